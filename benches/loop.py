#!/usr/bin/env python3
#------------------------------------------------------------------------------
# loop.py  closed-loop step and settling runs
#------------------------------------------------------------------------------
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import figure_lines  # noqa: E402
import waves  # noqa: E402
import fit_dco  # noqa: E402
import fit_file  # noqa: E402

ROOT = Path.cwd()
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build/cosim/semra_cosim.so"
MMD_MODEL = ROOT / "build/cosim/mmd_behavioural.vvp"
ANALOG_TOP = ROOT / "cells/semra_analog.spice"

F_REF = 50e6
T_REF = 1 / F_REF
SET_POINT = 31.5
STEPS_PER_PERIOD = 50                     # time steps a DCO period, for every frequency figure

# ---- settling run
SETTLE_N, SETTLE_F = 15, 24248            # N + F = 15.37 (F = 0.37 x 2^16, rounded)
SETTLE_OFFSET = -2                        # periods at loop close: the first used samples read 16 steps high
SETTLE_MAX_CYCLES = 200
HOLD_CYCLES = 64
REF_DELAY = 10e-9
FIRST_WRITE = 2                           # REF edge of the first register write, rst_n rising at RELEASE_AT
MODEL_WAITS = (2, 2)                      # TIMING bias_wait and dco_wait of a behavioural run
CLOSE_CYCLES = 4                          # the logic's loop close ahead of the divider's release
SET_UP_ORDER = ("FREQ", "LOOP", "PRESET", "TIMING", "CTRL")

# ---- step run
STEP_N = 16                               # 0.8 GHz, integer mode, the warm start's word
STEP_PERIODS = 2                          # warm_offset: added to the interval ahead of the first used sample
# The warm start's loop close adds LEAD - 4 periods to the same interval, so
# the samples before it read that many periods above the set point.
ALIGN_PERIODS = 1
SAMPLES_AFTER = 12
STEP_EDGES = 27                           # REF edges in the run; the first used sample is that of edge 13
# The REF cycles ahead of the divider's release (after edge 8) only step the
# logic through its warm start, so each is shortened by whole periods of the
# saved ring, which leaves REF about where it was against the ring from edge
# 8 on.
STEP_RELEASE_EDGE = 8
SHORTEST = 4.5e-9                         # shortest REF cycle ahead of the release
STEP_REF_DELAY = 6e-9
RELEASE_AT = 1e-9                         # rst_n rises before the first REF edge
GAIN_WRITE_EDGE = 4
HOLD_AFTER_REF = 1.5e-9                   # reset levels held past the logic's first evaluation
# REF rises this share of a DCO period after a rising output edge of the
# saved ring, which puts the samples ahead of the step in the middle of a code
# half a step below their target (set at tt). The ring runs about 0.15% above
# the state run's frequency, so the short cycles leave REF 0.15 of a period
# earlier against it than regular ones would, which this value makes up.
ARM_PHASE = 0.40

# ---- settled DCO runs
SETTLE_START = 110e-9                     # vring settles with a time constant of about 40 ns
STATE_SETTLE = 30e-9                      # after a code change from a saved state
STATE_CODES = 8                           # the step state's code may miss 0.8 GHz by this much
SETTLE_PERIODS = 20
# bands and segment lengths of the band run, fast bands first
BAND_SEGMENTS = ((0, 12e-9), (4, 12e-9), (8, 14e-9), (16, 20e-9))
BAND_RUN_HZ = 1.6e9                       # the band run's step serves the fastest ring, at ff_hot
FINE_LOW, FINE_HIGH = 64, 960             # codes a fitted target may take
BAND_TRIES = 4

OPTIONS = "method=trap klu rshunt=1e12"
# Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole deck,
# which tripled the time points of the transistor loop. xtrtol keeps the
# default that every block bench runs with.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset xtrtol=7\n"

# Operating-point hints for decks whose bias and DCO start together.
# Without them the operating point at ff_cold does not converge.
NODESET = (".nodeset v(xa.xbias.ncore)=0.65 v(xa.xbias.pcore)=0.55 v(xa.pbias)=0.32 v(xa.nbias)=1.0"
           " v(xa.xdco.xdac.pmain)=0.6 v(xa.xdco.xdac.nref)=0.95 v(xa.xdco.xdac.pfine)=0.6"
           " v(xa.xdco.vring)=1.3")

ADDR = {"CTRL": 0, "FREQ": 1, "LOOP": 2, "PRESET": 3, "TIMING": 4, "STATUS": 5, "CAL": 6, "DEBUG": 7}
MODE = {"integer": 0, "fractional": 1}
SKIP_CAL = 1 << 24                        # PRESET: start from its codes, no band search

# cosim port map, in declaration order, each bus MSB first
COSIM_INPUTS = (["clk_ref", "rst_n", "fdiv"]
                + [f"phq{i}" for i in range(8)] + [f"cnta{i}" for i in range(3)]
                + [f"cntb{i}" for i in range(3)] + ["early", "late"])
LOGIC_OUTPUTS = ([f"band{i}" for i in range(6)] + [f"fine{i}" for i in range(10)]
                 + [f"m{i}" for i in range(5)] + ["mmd_rst", "bias_en", "dco_en", "byp_sel"])

# Blocks of the analog top that the settled DCO runs keep, so their nodes
# carry the same names as in the closed loop. The DCO itself is placed by the
# bench with its own port order, so a wiring fault in the top is not fitted.
RING_BLOCKS = ("xbias", "xd2s_out", "xd2s_ckv", "xd2s_dum1", "xd2s_dum3", "xtdc",
               "xdum1_load", "xdum3_load")


# figures that the sign-off rows read, and those that each run gives
ROWS = ("phase_error_lsb", "freq_error_ppm", "lock_flag", "step_code_error_lsb", "step_correction_ratio",
        "agreement_pct", "half_time_diff_pct", "power_mw")
SETTLE = ("phase_error_lsb", "freq_error_ppm", "lock_flag", "lock_time_us")
WINDOW = ("phase_error_lsb", "freq_error_ppm", "lock_time_us")
STEP = ("step_code_error_lsb", "step_correction_ratio", "power_mw", "agreement_pct")
BEHAVIOURAL = tuple(f"{name}_behavioural" for name in SETTLE)


class BenchError(Exception):
    pass


class NoBand(BenchError):
    """No band holds a frequency within its fine codes FINE_LOW to FINE_HIGH."""


class RunError(BenchError, figure_lines.RunFailure):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def environment():
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff")


def step_limit(frequency):
    return f"{1 / (STEPS_PER_PERIOD * frequency) * 1e12:.2f}p"


#==============================================================================
# ngspice runs
#==============================================================================
def ngspice(deck_text, name, folder, stops=0):
    """Run one deck and return its log and CPU seconds. A deck that pauses on
    `stop when` conditions and resumes prints an interruption, and sometimes
    an iteration-limit line, for each stop met, so those fail a run only
    beyond that count."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    # runs overlap, so CPU time is taken from this child's own resource usage
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text()
    if run_failed(text, returncode, stops):
        raise RunError(f"ngspice failed on {name}; see {log}")
    return text, cpu


def run_failed(text, returncode, stops):
    lower = text.lower()
    # libvvp runs once a process, so a second transient leaves the Icarus
    # divider with no ports and fdiv low, and ngspice goes on regardless
    failed = ("unable to open input file", "timestep too small", "no such model", "could not find",
              "source stepping failed", "can not be reused", "mismatched xspice/co-simulator")
    met = lower.count("condition met: stop")
    interrupted = lower.count("simulation interrupted")
    iteration_limit = lower.count("too many iterations without convergence")
    return (returncode != 0 or "\nError" in text or any(word in lower for word in failed)
            or met > stops or interrupted > met or iteration_limit > met)


def measured(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise BenchError(f"ngspice printed no value for {name}")


def wrap(line, width=100):
    words, out, current = line.split(), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


def includes(env):
    return [f".include {env['header']}", f".include {env['netlist']}", f".include {KIT_CELLS}"]


#==============================================================================
# Settled DCO runs
#==============================================================================
def ring_blocks():
    """The ring's blocks and loads as the analog top places them."""
    lines, keep = [], False
    for line in ANALOG_TOP.read_text().splitlines():
        if line.startswith("+"):
            if keep:
                lines.append(line)
            continue
        keep = line.split()[0] in RING_BLOCKS if line.strip() and not line.startswith("*") else False
        if keep:
            lines.append(line)
    if sum(1 for line in lines if not line.startswith("+")) != len(RING_BLOCKS):
        raise BenchError(f"{ANALOG_TOP} does not place every block of {', '.join(RING_BLOCKS)}")
    return lines


def ring_top():
    """The ring of the analog top with the same instance and net names, its
    controls as ports and the reference and divider input of the TDC held."""
    ports = (["vdda", "vssa", "bias_en_a", "dco_en_a"] + [f"band{i}_a" for i in range(6)]
             + [f"fine{i}_a" for i in range(10)] + ["ref", "fdiv"])
    dco = (["xdco", "vdda", "vssa", "pbias", "dco_en_a"] + [f"band{i}_a" for i in range(6)]
           + [f"fine{i}_a" for i in range(10)] + [f"ph{i}" for i in range(8)] + ["dco"])
    return ([wrap(".subckt ring_top " + " ".join(ports)), wrap(" ".join(dco))] + ring_blocks()
            + [".ends ring_top"])


def ring_kick():
    """Start the ring from one differential state, as the dco bench does."""
    high = {0, 1, 2, 3}
    return ".ic " + " ".join(f"v(xa.ph{i})={1.2 if i in high else 0}" for i in range(8))


def fit_deck(env, title, band_levels, fine, stop, store_from, state_folder=None, step_cap=0.8e9):
    """A deck of the ring loaded as in the top: TDC samplers and four
    d2s_buffer inputs, the reference and divider held still. band_levels
    gives each band bit's source; the ring starts from its kick or from the
    last point of a saved state."""
    levels = (["vdda", "vdda"] + [f"band_bit{i}" for i in range(6)]
              + ["vdda" if (fine >> i) & 1 else "0" for i in range(10)] + ["0", "0"])
    lines = [f"* {title}"] + includes(env)
    lines += [f".include {ROOT / 'cells/dco.spice'}"] + ring_top()
    lines += ["vdda vdda 0 {vdd}"] + [f"vband{i} band_bit{i} 0 {level}" for i, level in enumerate(band_levels)]
    lines += [wrap("xa vdda 0 " + " ".join(levels) + " ring_top")]
    # a start from the kick is a start just after en, with the DAC's gate
    # filters bypassed; a saved state carries the bypass ramp on
    lines += state_lines(state_folder) if state_folder else [ring_kick(), f".ic v(xa.xdco.xdac.ramp)={env['vdd']}",
                                                             NODESET]
    lines += [f".options {OPTIONS}", f".tran 20p {stop:.4e} {store_from:.4e} {step_limit(step_cap)}"]
    return lines


def band_run(env, folder, cpu_total):
    """Frequencies of a few bands at fine 512 in one run, the band switched
    every segment. The band search only needs their order, so each segment
    reads its periods from 2.5 ns after the switch."""
    vdd = env["vdd"]
    times, bits = [0.0], [[0] * 6]
    for band, length in BAND_SEGMENTS:
        times.append(times[-1] + length)
        bits.append([(band >> i) & 1 for i in range(6)])
    sources = []
    for i in range(6):
        points = []
        for index, (band, _) in enumerate(BAND_SEGMENTS):
            level = vdd * ((band >> i) & 1)
            points += [f"{times[index] + (20e-12 if index else 0):.4e} {level}",
                       f"{times[index + 1]:.4e} {level}"]
        sources.append("pwl(" + " ".join(points) + ")")
    lines = fit_deck(env, "loop band run", sources, 512, times[-1], 0.0, step_cap=BAND_RUN_HZ)
    lines += [".save v(xa.clk_v)", ".control", "run", "wrdata band_run.txt v(xa.clk_v)", ".endc", ".end"]
    _, cpu = ngspice("\n".join(lines) + "\n", "band_run", folder)
    cpu_total[0] += cpu
    rows = waves.read_table(folder / "band_run.txt")
    edges = waves.crossings([row[0] for row in rows], [row[1] for row in rows], vdd / 2)
    found = []
    for index, (band, _) in enumerate(BAND_SEGMENTS):
        start = times[index] + (5e-9 if index == 0 else 2.5e-9)
        found.append((band, waves.fitted_frequency(waves.edges_between(edges, start, times[index + 1]))))
    return found


def band_for(found, target):
    """The highest band whose fine 512 still lies above target, from 1/f
    interpolated linearly in the band between the measured ones."""
    found = sorted(found)
    if target >= found[0][1]:
        return found[0][0]
    for (b0, f0), (b1, f1) in zip(found, found[1:]):
        if f1 <= target:
            return int(b0 + (b1 - b0) * (1 / target - 1 / f0) / (1 / f1 - 1 / f0))
    (b0, f0), (b1, f1) = found[-2:]
    return min(63, int(b0 + (b1 - b0) * (1 / target - 1 / f0) / (1 / f1 - 1 / f0)))


def band_step(found, band, frequency, target):
    """The band where fine 512 gives target, from the settled `frequency` at
    fine 512 of `band` and the band run's slope of 1/f over the bands near
    it, freed of a common factor in the band run's frequencies."""
    found = sorted(found)
    pairs = list(zip(found, found[1:]))
    (b0, f0), (b1, f1) = next(((low, high) for low, high in pairs if band <= high[0]), pairs[-1])
    slope = (1 / f1 - 1 / f0) / (b1 - b0)
    if not slope > 0:
        raise BenchError("the band run's frequencies do not fall with the band")
    # the band run's common factor, taken out of its slope
    slope *= (1 / frequency) / (1 / f0 + slope * (band - b0))
    return int(band + (1 / target - 1 / frequency) / slope)


def frequency_run(env, band, fine, folder, tag, state_folder=None, save_state=False):
    """Settled DCO frequency at one band and fine code. From the kick, vring
    needs about 110 ns; from a saved state at a nearby code it needs
    STATE_SETTLE. A run that saves its state keeps every node from the start
    of its measurement and writes them out, and its last point starts the
    next run."""
    vdd = env["vdd"]
    start = STATE_SETTLE if state_folder else SETTLE_START
    stop = start + (SETTLE_PERIODS + 2) / 0.6e9
    band_levels = ["{vdd}" if (band >> i) & 1 else "0" for i in range(6)]
    lines = fit_deck(env, f"loop fit band {band} fine {fine}", band_levels, fine, stop,
                     start if save_state else 0.0, state_folder)
    lines += [".save all" if save_state else ".save v(xa.clk_v)", ".control", "run",
              f"meas tran t0 when v(xa.clk_v)={vdd / 2} rise=1 td={start:.4e}",
              f"meas tran t1 when v(xa.clk_v)={vdd / 2} rise={1 + SETTLE_PERIODS} td={start:.4e}",
              f"let freq = {SETTLE_PERIODS}/(t1-t0)", "print freq"]
    if save_state:
        lines += ["wrdata state_edges.txt v(xa.clk_v)", "write state.raw"]
    lines += [".endc", ".end"]
    text, cpu = ngspice("\n".join(lines) + "\n", tag, folder)
    return measured(text, "freq"), cpu


def quadratic(samples):
    """(a, b, c) of a + b*x + c*x^2 through three (fine, frequency) points."""
    (x0, y0), (x1, y1), (x2, y2) = samples
    slope01, slope12 = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    c = (slope12 - slope01) / (x2 - x0)
    b = slope01 - c * (x0 + x1)
    return y0 - x0 * (b + c * x0), b, c


def solve_fine(coefficients, target):
    """Fine code where the quadratic reaches `target`, and its slope there."""
    a, b, c = coefficients
    fine = 512.0
    for _ in range(30):
        slope = b + 2 * c * fine
        if not slope > 0:
            raise BenchError("the fitted frequency does not rise with the fine code")
        fine -= (a + fine * (b + c * fine) - target) / slope
    return fine, b + 2 * c * fine


def place_in_band(samples, target):
    """(fine, gain) of target in a band fitted by its three samples, or the
    direction of the band that holds it: -1 for a faster band (lower index),
    +1 for a slower one. The quadratic is only judged between FINE_LOW and
    FINE_HIGH, where its samples bound it."""
    coefficients = quadratic(samples)
    a, b, c = coefficients
    at = {code: a + code * (b + c * code) for code in (FINE_LOW, FINE_HIGH)}
    if target > at[FINE_HIGH]:
        return None, None, -1
    if target < at[FINE_LOW]:
        return None, None, 1
    fine, gain = solve_fine(coefficients, target)
    return fine, gain, 0


def band_fit(env, band, folder, cpu_total, points):
    """Settled frequencies at fine 256, 512 and 768 of one band: 512 from the
    kick, with its state saved, and the other two from that state."""
    state = folder / f"state_b{band}"
    middle, cpu = frequency_run(env, band, 512, state, "fine512", save_state=True)
    cpu_total[0] += cpu
    samples = [(512, middle)]
    # both codes start from the same state, so they run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {fine: pool.submit(frequency_run, env, band, fine, folder / f"b{band}_f{fine}", f"fine{fine}",
                                  state_folder=state)
                for fine in (256, 768)}
        for fine, job in jobs.items():
            frequency, cpu = job.result()
            cpu_total[0] += cpu
            samples.append((fine, frequency))
    samples.sort()
    points += [(band, fine, hz) for fine, hz in samples]
    return samples, state


def fit_band_for(env, target, folder, cpu_total, points, found, fits):
    """Band and fine code of target, the gain there and the band's fit.
    A band already fitted serves when the code lies within FINE_LOW to
    FINE_HIGH. Otherwise the band run names the first band, and each fit
    that misses names the next from its own fine 512, at least one band
    toward the target."""
    for band, (samples, _) in fits.items():
        fine, gain, _ = place_in_band(samples, target)
        if fine is not None:
            say(f"fit {target/1e6:.2f} MHz: band {band}, fine {fine:.1f}, KDCO {gain/1e3:.2f} kHz")
            return band, fine, gain
    band = band_for(found, target)
    for _ in range(BAND_TRIES):
        if band not in fits:
            fits[band] = band_fit(env, band, folder, cpu_total, points)
        samples, _ = fits[band]
        fine, gain, side = place_in_band(samples, target)
        if fine is not None:
            say(f"fit {target/1e6:.2f} MHz: band {band}, fine {fine:.1f}, KDCO {gain/1e3:.2f} kHz")
            return band, fine, gain
        edge = 0 if side < 0 else 63
        if band == edge:
            raise NoBand(f"{target/1e6:.1f} MHz lies beyond band {band}'s fine codes {FINE_LOW} to {FINE_HIGH}")
        guess = band_step(found, band, dict(samples)[512], target)
        band = min(63, max(0, min(band - 1, guess) if side < 0 else max(band + 1, guess)))
    raise BenchError(f"no band found for {target/1e6:.1f} MHz in {BAND_TRIES} fits")


def step_state(env, band, fine, gain, state, folder, cpu_total, points):
    """The step run's start: the ring at the preset code of 0.8 GHz, run on
    from the band's saved state and saved again. Runs after a code change
    of 256 read the frequency to about 0.1% (note 6.16), so the code from
    their quadratic may miss by a few codes; one within STATE_CODES of the
    target stands (0.1% at 0.8 GHz), and further off the code is moved once."""
    target = STEP_N * F_REF
    code = round(fine)
    for attempt in range(2):
        frequency, cpu = frequency_run(env, band, code, folder / "state", f"state{attempt}",
                                       state_folder=state, save_state=True)
        cpu_total[0] += cpu
        error = (target - frequency) / gain
        if abs(error) <= STATE_CODES:
            break
        code = round(code + error)
    else:
        raise BenchError(f"the state runs did not reach 0.8 GHz ({frequency/1e6:.3f} MHz at code {code})")
    points.append((band, code, frequency))
    say(f"state 800.00 MHz: band {band}, fine {code}, {frequency/1e6:.4f} MHz")
    return {"band": band, "fine": code, "kdco": gain, "frequency": frequency, "state": folder / "state"}


def model_frequency(env, band, fine):
    """Frequency of the behavioural DCO at a code of the band in its table."""
    try:
        points = fit_dco.read_points(env["dir"] / "dco_points.csv")
        a, b, c = fit_dco.fit_single_band(points, band)
    except fit_dco.FitError as error:
        raise BenchError(f"cannot read the behavioural DCO's table: {error}")
    return a + fine * (b + fine * c)


def write_fit_table(env, band, samples):
    """The band's three settled codes for the behavioural DCO."""
    table = env["dir"] / "dco_points.csv"
    table.write_text("band,fine,frequency_hz\n" + "".join(f"{band},{fine},{hz:.6e}\n" for fine, hz in samples))
    result = subprocess.run([sys.executable, str(ROOT / "model/fit_dco.py"), "--points", str(table),
                             "--band", str(band), "--out", str(env["dir"] / "dco_fit.spice")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError("fit_dco.py failed: " + result.stderr.strip())


#==============================================================================
# Saved state
#==============================================================================
def state_lines(state_folder):
    """.ic lines that start the closed loop from the last point of the state
    run. Its ring blocks carry the same names under xa as in the analog top,
    so every node under xa carries over; device-internal nodes do not."""
    last = waves.read_raw_last(state_folder / "state.raw")
    lines = [f".ic v({name})={value:.6g}" for name, value in sorted(last.items())
             if name.startswith("xa.") and "#" not in name]
    if len(lines) < 100:
        raise BenchError(f"only {len(lines)} nodes of the state run carry over to the loop deck")
    return lines


#==============================================================================
# REF edges
#==============================================================================
def short_cycle(frequency):
    """The shortest REF cycle of at least SHORTEST that differs from T_REF by
    whole periods of a DCO at `frequency`."""
    periods = int((T_REF - SHORTEST) * frequency)
    if periods < 1:
        raise BenchError(f"no whole period of {frequency / 1e6:.1f} MHz fits in a short REF cycle")
    return T_REF - periods / frequency


def edge_time(edge, ref_delay, short=()):
    """Time of REF edge `edge` (a fraction lies within its cycle): the first
    cycles last as `short` lists, the rest T_REF."""
    whole = int(edge)
    lengths = list(short[:whole]) + [T_REF] * max(0, whole - len(short))
    last = short[whole] if whole < len(short) else T_REF
    return ref_delay + sum(lengths) + (edge - whole) * last


def ref_source(ref_delay, short=()):
    """REF at the source, 100 ps edges: a pulse from the first regular cycle
    on, and ahead of it a PWL in series for the short cycles."""
    start = edge_time(len(short), ref_delay, short)
    node = "ref_short" if short else "0"
    lines = [f"vref ref_src {node} pulse(0 {{vdd}} {start:.6e} 100p 100p {T_REF/2 - 100e-12} {T_REF})"]
    if short:
        points = ["0 0"]
        for edge, period in enumerate(short):
            rise = edge_time(edge, ref_delay, short)
            points += [f"{rise:.6e} 0", f"{rise + 100e-12:.6e} {{vdd}}", f"{rise + period / 2:.6e} {{vdd}}",
                       f"{rise + period / 2 + 100e-12:.6e} 0"]
        lines.append(wrap("vref_short ref_short 0 pwl(" + " ".join(points) + ")"))
    return lines


def settle_short_cycles(writes, frequency):
    """REF cycles of a behavioural settling run up to the divider's release.
    dco_en rises MODEL_WAITS[0] + 1 edges after the CTRL write and the
    release follows MODEL_WAITS[1] + CLOSE_CYCLES edges later. The cycles
    ahead of dco_en last SHORTEST, and those after it short_cycle() of the
    behavioural DCO's frequency at the preset code."""
    control = max(edge for edge, address, _ in writes if address == ADDR["CTRL"])
    dco_edge = control + 1 + MODEL_WAITS[0]
    release_edge = dco_edge + MODEL_WAITS[1] + CLOSE_CYCLES
    return (SHORTEST,) * dco_edge + (short_cycle(frequency),) * (release_edge - dco_edge)


def check_release(trace, short):
    """The divider must stay in reset through the short REF cycles."""
    released = [j for j, sample in enumerate(trace) if sample["released"]]
    if released and released[0] <= len(short):
        raise BenchError(f"the divider ran from REF edge {released[0] - 1}, within the short REF cycles")


#==============================================================================
# Register writes through a d_source
#==============================================================================
def register_file(path, writes, reads, debug_address, ref_delay, release, short=()):
    """writes: [(edge, address, value)], each landing on REF edge `edge`
    (edge 0 rises at ref_delay); reads: [(edge, address)], each address
    held on the bus for the cycle before that edge."""
    rows = ["* time rst_n reg_we reg_addr[4:0] reg_wdata[31:0]"]

    def row(when, reset, we, address, data):
        bits = [reset, we] + [(address >> i) & 1 for i in reversed(range(5))] \
            + [(data >> i) & 1 for i in reversed(range(32))]
        rows.append(f"{when:.6e} " + " ".join(f"{bit}s" for bit in bits))

    events = sorted([(edge, 1, address, value) for edge, address, value in writes]
                    + [(edge, 0, address, 0) for edge, address in reads])
    row(0.0, 0, 0, debug_address, 0)
    row(release, 1, 0, debug_address, 0)
    for edge, we, address, value in events:
        row(edge_time(edge - 0.5, ref_delay, short), 1, we, address, value)
        row(edge_time(edge + 0.25, ref_delay, short), 1, 0, debug_address, 0)
    path.write_text("\n".join(rows) + "\n")


def set_up_writes(freq_word, kp, ki, preset, timing, mode):
    """The start-up writes, CTRL last. The reset synchroniser releases the
    registers on the second REF edge after rst_n, so the first write waits
    for the edge after that (note 6.10)."""
    values = {"FREQ": freq_word, "LOOP": (ki << 16) | kp, "PRESET": preset, "TIMING": timing,
              "CTRL": 1 | (MODE[mode] << 1)}
    return [(FIRST_WRITE + index, ADDR[name], values[name]) for index, name in enumerate(SET_UP_ORDER)]


def read_backs(writes):
    """Each written register but CTRL, read in turn after the last write."""
    last = max(edge for edge, _, _ in writes)
    checked = [(address, value) for _, address, value in writes if address != ADDR["CTRL"]]
    return [(last + 1 + index, address, value) for index, (address, value) in enumerate(checked)]


def check_read_back(wires, reads, ref_delay, short=()):
    names = [f"d_rdata{i}" for i in reversed(range(32))]
    for edge, address, expected in reads:
        seen = waves.bus_at(wires, names, edge_time(edge, ref_delay, short))
        if seen != expected:
            raise BenchError(f"register {address} reads {seen:#x} where {expected:#x} was written")


def signed_field(value, width):
    return value & ((1 << width) - 1)


def loop_gains(kdco):
    """LOOP register gains for the plan's 0.080 and 0.0025 a cycle."""
    kp = round(0.080 * F_REF / (8 * kdco) * 1024)
    ki = round(0.0025 * F_REF / (8 * kdco) * 4096)
    return kp, ki


#==============================================================================
# d_cosim pin order
#==============================================================================
# Each port bit of semra_cosim, LSB first, as a digital node of the deck.
PORT_BITS = {
    "din": (["d_clk_ref", "d_rst_n", "d_fdiv"] + [f"d_phq{i}" for i in range(8)]
            + [f"d_cnta{i}" for i in range(3)] + [f"d_cntb{i}" for i in range(3)] + ["d_early", "d_late"]),
    "reg_ctl": [f"d_addr{i}" for i in range(5)] + ["d_we"],
    "wdata_hi": [f"d_wdata{i}" for i in range(16, 32)],
    "wdata_lo": [f"d_wdata{i}" for i in range(16)],
    "dout": ([f"d_band{i}" for i in range(6)] + [f"d_fine{i}" for i in range(10)]
             + [f"d_m{i}" for i in range(5)]
             + ["d_mmd_rst", "d_bias_en", "d_dco_en", "d_byp_sel", "d_lock", "d_lol", "d_cal_fail"]),
    "rdata_hi": [f"d_rdata{i}" for i in range(16, 32)],
    "rdata_lo": [f"d_rdata{i}" for i in range(16)],
    "warm": [f"d_warm{i}" for i in range(21)],
}


def cosim_pins():
    """Pin lists in the order the built library takes them.

    Verilator groups ports by storage width, so the order is read from the
    headers that vlnggen generated rather than from the source."""
    order = []
    for header in ("inputs.h", "outputs.h"):
        path = COSIM.parent / header
        try:
            text = path.read_text()
        except OSError:
            raise BenchError(f"{path} is missing; run make cosim first")
        pins = []
        for line in text.splitlines():
            if not line.startswith("VL_DATA("):
                continue
            fields = [field.strip() for field in line[len("VL_DATA("):].rstrip(")").split(",")]
            if len(fields) != 4 or fields[1] not in PORT_BITS:
                raise BenchError(f"unexpected port line in {path}: {line}")
            name, msb, lsb = fields[1], int(fields[2]), int(fields[3])
            bits = PORT_BITS[name]
            if lsb != 0 or msb != len(bits) - 1:
                raise BenchError(f"port {name} is [{msb}:{lsb}] in {path}, expected [{len(bits) - 1}:0]")
            pins += list(reversed(bits))
        if not pins:
            raise BenchError(f"{path} lists no ports")
        order.append(pins)
    return order


def reset_levels(band=0, fine=0, start=False):
    """Logic outputs while the logic is held in reset, by port bit."""
    levels = {f"band{i}": (band >> i) & 1 for i in range(6)}
    levels.update({f"fine{i}": (fine >> i) & 1 for i in range(10)})
    levels.update({f"m{i}": (STEP_N >> i) & 1 for i in range(5)})
    levels.update({"mmd_rst": 1, "bias_en": int(start), "dco_en": int(start), "byp_sel": 1})
    return levels


def reset_hold(levels):
    """d_cosim drives every output low until the logic's first evaluation,
    which comes 0.4 ns after the first REF edge, and a bias or DCO enable
    that drops for those few ns restarts the bias and the ring from scratch.
    An OR with a pulse that ends past that edge gives the blocks the logic's
    reset levels from the first point on; the logic drives the same levels
    by then. Returns the gate lines and the digital net of each output."""
    nets = {name: f"d_{name}" for name in LOGIC_OUTPUTS}
    lines = ['ahold [d_hold] hold_pulse', '.model hold_pulse d_source(input_file="reset_hold.txt")',
             ".model hold_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)"]
    for name in LOGIC_OUTPUTS:
        if levels[name]:
            lines.append(f"ahold_{name} [d_{name} d_hold] d_{name}_held hold_or")
            nets[name] = f"d_{name}_held"
    return lines, nets


def warm_straps(band=0, fine=0, offset=0, start=False):
    """warm[20:0] = {offset, fine, band, start} as d_pullup and d_pulldown."""
    value = int(start) | (band << 1) | (fine << 7) | (signed_field(offset, 4) << 17)
    lines = [".model strap_high d_pullup(load=1e-15)", ".model strap_low d_pulldown(load=1e-15)"]
    for bit in range(21):
        lines.append(f"awarm{bit} d_warm{bit} {'strap_high' if (value >> bit) & 1 else 'strap_low'}")
    return lines


#==============================================================================
# Closed-loop deck
#==============================================================================
def closed_loop_deck(env, title, kind, folder, register_path, ref_delay, straps, levels, swing=1.2,
                     short=()):
    lines = [f"* {title}"] + includes(env)
    if kind == "transistor":
        lines += [f".include {ROOT / 'cells/dco.spice'}", f".include {ROOT / 'cells/mmd.spice'}"]
    else:
        phases = " ".join(f"ph{i}" for i in range(8))
        bits = " ".join(f"band{i}" for i in range(6)) + " " + " ".join(f"fine{i}" for i in range(10))
        lines += [f".include {ROOT / 'model/dco_behavioural.spice'}",
                  f".include {ROOT / 'model/mmd_behavioural.spice'}",
                  f".include {env['dir'] / 'dco_fit.spice'}",
                  wrap(f".subckt dco vdda vssa pbias en {bits} {phases}"),
                  wrap(f"xmodel vdda vssa pbias en {bits} {phases} dco_behavioural"
                       f" vswing={swing:.4f}"), ".ends dco",
                  ".subckt mmd vdda vssa ckv m0 m1 m2 m3 m4 rst fdiv",
                  "xmodel vdda vssa ckv m0 m1 m2 m3 m4 rst fdiv mmd_behavioural", ".ends mmd"]
    lines += [f".include {ANALOG_TOP}",
              "vdda vdda 0 {vdd}",
              "vddd vddd 0 {vdd}",
              "cload clk_out 0 100f"] + ref_source(ref_delay, short) + [
              "rref ref_src ref_in 50"]
    ports = (["vdda", "0", "vddd", "ref_in", "clk_out"] + LOGIC_OUTPUTS + ["ref_q", "fdiv_q"]
             + [f"{name}_q" for name in COSIM_INPUTS[3:]])
    lines += [wrap("xa " + " ".join(ports) + " semra_analog")]
    inputs_q = ["ref_q", "fdiv_q"] + [f"{name}_q" for name in COSIM_INPUTS[3:]]
    lines += [wrap("abridge_in [" + " ".join(inputs_q) + "] [" + " ".join(
        "d_" + name for name in ["clk_ref", "fdiv"] + COSIM_INPUTS[3:]) + "] to_logic"),
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        wrap("aregs [d_rst_n d_we " + " ".join(f"d_addr{i}" for i in reversed(range(5))) + " "
             + " ".join(f"d_wdata{i}" for i in reversed(range(32))) + "] registers"),
        f'.model registers d_source(input_file="{register_path.name}")']
    lines += straps
    (folder / "reset_hold.txt").write_text(f"0 1s\n{ref_delay + HOLD_AFTER_REF:.4e} 0s\n")
    hold, nets = reset_hold(levels)
    lines += hold
    pins_in, pins_out = cosim_pins()
    lines += [wrap("acosim [" + " ".join(pins_in) + "] [" + " ".join(pins_out) + "] logic"),
              f'.model logic d_cosim(simulation="{COSIM}" delay=0.4e-9 irreversible=1)',
              wrap("abridge_out [" + " ".join([nets[name] for name in LOGIC_OUTPUTS] + ["d_lock"]) + "] ["
                   + " ".join(LOGIC_OUTPUTS + ["lock_a"]) + "] from_logic"),
              ".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1e-15)",
              "rlock lock_a 0 1meg"]
    return lines


RECORD = " ".join(["d_clk_ref", "d_lock", "d_lol", "d_mmd_rst"] + [f"d_rdata{i}" for i in reversed(range(32))])


#==============================================================================
# DEBUG words
#==============================================================================
def debug_format(package=ROOT / "rtl/semra_pkg.sv"):
    """(error fraction bits, error width) of the DEBUG word, from the logic's
    package, so the bench follows a change of the error format. DEBUG holds
    the error from bit 0, the fine code above it and the raw code on top."""
    values = {}
    try:
        text = Path(package).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {package}: {error}")
    for name in ("ERROR_FRACTION", "DEBUG_ERROR_WIDTH"):
        found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not found:
            raise BenchError(f"{package} defines no {name}")
        values[name] = int(found.group(1))
    if values["DEBUG_ERROR_WIDTH"] + 16 != 32:
        raise BenchError(f"DEBUG holds {values['DEBUG_ERROR_WIDTH']} error bits, the bench reads 16")
    return values["ERROR_FRACTION"], values["DEBUG_ERROR_WIDTH"]


def decode_debug(word, fraction, width):
    error = word & ((1 << width) - 1)
    if error >> (width - 1):
        error -= 1 << width
    return error / (1 << fraction), (word >> width) & 0x3FF, (word >> (width + 10)) & 0x3F


def debug_words(wires, edges, bus_edges=()):
    """The DEBUG word just before each REF edge, as {error, fine, code}.

    At edge k the word holds the error and fine code registered at edge k-1
    from the TDC sample of edge k-2, and the raw code captured on the falling
    edge after edge k-1, which is the sample of edge k-1. Words of the edges
    in bus_edges carry a register write or read-back instead."""
    fraction, width = debug_format()
    names = [f"d_rdata{i}" for i in reversed(range(32))]
    words = []
    for index, edge in enumerate(edges):
        error, fine, code = decode_debug(waves.bus_at(wires, names, edge), fraction, width)
        words.append({"error": error, "fine": fine, "code": code,
                      "lock": waves.value_at(wires["d_lock"], edge) == "1",
                      "lol": waves.value_at(wires["d_lol"], edge) == "1",
                      "mmd_rst": waves.value_at(wires["d_mmd_rst"], edge) == "1",
                      "valid": index not in bus_edges})
    return words


def samples(words, edges):
    """Per TDC sample j (REF edge j): its raw code, the error the loop
    computed from it and the fine code it set, applied from edge j + 1."""
    out = []
    for j in range(len(words) - 2):
        out.append({"time": edges[j], "code": words[j + 1]["code"], "error": words[j + 2]["error"],
                    "fine": words[j + 2]["fine"], "lock": words[j + 2]["lock"],
                    "lol": words[j + 2]["lol"], "released": not words[j]["mmd_rst"],
                    "valid": words[j + 1]["valid"] and words[j + 2]["valid"]})
    return out


def rms(values):
    return (sum(value * value for value in values) / len(values)) ** 0.5


#==============================================================================
# Step run
#==============================================================================
UPDATE_DELAY = 0.6e-9                     # logic delay, bridge edge and buffer after a REF edge
SETTLE_ALLOWANCE = 2e-9                   # after a fine update, before f_after is read


def first_used(trace, preset_fine):
    """Index of the first used sample: the first whose fine code differs from
    the preset, with a sample before it taken with the divider running."""
    if len(trace) < 3:
        raise BenchError(f"only {len(trace)} TDC samples in the step run")
    used = next((j for j, sample in enumerate(trace) if sample["valid"] and sample["fine"] != preset_fine),
                None)
    if used is None:
        raise BenchError("the loop never moved the fine code: no used sample")
    if used < 5 or not trace[used - 1]["released"] or not trace[used - 1]["valid"]:
        raise BenchError(f"the first used sample {used} has no sample before it with the divider running")
    if used + 2 > len(trace):
        raise BenchError("the run ends at the first used sample")
    return used


def trajectory(trace, used):
    return [(index, sample["error"], sample["code"], sample["fine"]) for index, sample in enumerate(trace[used:])]


def step_figures(trace, edges, supply, preset_fine, kp, kdco, vdd):
    """Figures of the step run from its samples (see samples()), the rising
    edge times at the output buffer and the supply current [(time, amps)].

    The sample before the first used one was taken with the divider running
    and the same fine code, so the code change between the two holds the
    step and the warm start's alignment periods alone."""
    used = first_used(trace, preset_fine)
    before, first = trace[used - 1], trace[used]
    change = first["code"] - before["code"]
    code_error = abs(change + 8 * ALIGN_PERIODS + 8 * STEP_PERIODS)
    landing = before["code"] - 8 * ALIGN_PERIODS - SET_POINT

    # one REF cycle each side of the first fine update
    update = trace[used + 1]["time"] + UPDATE_DELAY
    f_before = waves.fitted_frequency(waves.edges_between(edges, update - T_REF + 1e-9, update))
    f_after = waves.fitted_frequency(waves.edges_between(edges, update + SETTLE_ALLOWANCE, update + T_REF))
    asked = -kp / 1024 * first["error"] * kdco
    if asked == 0:
        raise BenchError("the first used sample reads no phase error")
    ratio = (f_after - f_before) / asked

    start, stop = trace[used - 4]["time"], trace[used]["time"]
    window = [amps for time, amps in supply if start <= time < stop]
    if len(window) < 10:
        raise BenchError("too few supply points before the first used sample")
    power = -sum(window) / len(window) * vdd

    after = trace[used:]
    return {
        "step_code_error_lsb": code_error,
        "step_correction_ratio": ratio,
        "samples_after_step": len(after) - 1,
        "power_mw": power * 1e3,
        "step_code_change": change,
        "step_landing_lsb": landing,
        "step_first_error_lsb": first["error"],
        "step_f_before_mhz": f_before / 1e6,
        "step_f_after_mhz": f_after / 1e6,
        "step_fine_change": after[0]["fine"] - preset_fine,
        "step_pre_code": before["code"],
        "trajectory": trajectory(trace, used),
    }


def arm_ref_delay(state_folder, state_end, period):
    """Delay of the first REF edge so that it falls ARM_PHASE of a period
    after a rising output edge of the ring, which runs on from the state."""
    rows = waves.read_table(state_folder / "state_edges.txt")
    times = [row[0] for row in rows]
    values = [row[1] for row in rows]
    crossings = waves.crossings(times, values, max(values) / 2)
    if len(crossings) < 5:
        raise BenchError("too few output edges in the state run to place REF")
    last = crossings[-1] - state_end
    count = -(-(STEP_REF_DELAY - last) // period)
    return last + count * period + ARM_PHASE * period - 50e-12


def step_run(env, fit, kind="transistor", folder_name="step"):
    folder = env["dir"] / folder_name
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    band, fine, kdco = fit["band"], fit["fine"], fit["kdco"]
    kp, ki = loop_gains(kdco)
    state_end = waves.read_raw_last(fit["state"] / "state.raw")["time"]
    ref_delay = arm_ref_delay(fit["state"], state_end, 1 / fit["frequency"])
    short = (short_cycle(fit["frequency"]),) * STEP_RELEASE_EDGE
    writes = [(GAIN_WRITE_EDGE, ADDR["LOOP"], (ki << 16) | kp)]
    reads = [(GAIN_WRITE_EDGE + 2, ADDR["CAL"], (ki << 16) | kp)]
    register_file(folder / "step_registers.txt", writes, [(edge, address) for edge, address, _ in reads],
                  ADDR["DEBUG"], ref_delay, RELEASE_AT, short)
    straps = warm_straps(band, fine, STEP_PERIODS, start=True)
    lines = closed_loop_deck(env, "loop step run", kind, folder, Path("step_registers.txt"), ref_delay,
                             straps, reset_levels(band, fine, start=True), short=short)
    lines += state_lines(fit["state"])
    t_end = edge_time(STEP_EDGES, ref_delay, short) + 2e-9
    lines += [".save v(xa.clk_v) i(vdda)", f".tran 20p {t_end:.4e} 0 {step_limit(STEP_N * F_REF)}",
              f".options {OPTIONS}", ".control", "run",
              f"eprvcd {RECORD} > step.vcd",
              "wrdata step_clk_v.txt v(xa.clk_v)",
              "wrdata step_supply.txt i(vdda)",
              ".endc", ".end"]
    text, cpu = ngspice("\n".join(lines) + "\n", "step", folder)
    wires = waves.read_vcd(folder / "step.vcd")
    check_read_back(wires, reads, ref_delay, short)
    edges = waves.rising_times(wires["d_clk_ref"])
    bus = {edge for edge, _, _ in writes} | {edge for edge, _, _ in reads}
    trace = samples(debug_words(wires, edges, bus), edges)
    check_release(trace, short)
    rows = waves.read_table(folder / "step_clk_v.txt")
    clock_edges = waves.crossings([row[0] for row in rows], [row[1] for row in rows], vdd / 2)
    supply = [(row[0], row[1]) for row in waves.read_table(folder / "step_supply.txt")]
    result = step_figures(trace, clock_edges, supply, fine, kp, kdco, vdd)
    with open(folder / "step_trajectory.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "error_lsb", "code", "fine"])
        writer.writerows(result["trajectory"])
    result["step_cpu_min"] = cpu / 60
    result["kp"], result["ki"] = kp, ki
    result["ref_delay"] = ref_delay
    return result


#==============================================================================
# Agreement with the model
#==============================================================================
MODEL_TOP = ROOT / "build/loop_model/Vloop_model_top"


def write_model_fit(path, env, band, samples, fine, frequency):
    """A fit file for the real-number model from this bench's own fit: the
    period law through the band's three settled codes, moved to give
    `frequency` at `fine` (every band gets the same law; the run never
    leaves the band), ideal TDC thresholds, the DCO running from the first
    update, no noise."""
    a, b, c = quadratic([(code, 1 / hz) for code, hz in samples])
    law = (a + 1 / frequency - (a + fine * (b + c * fine)), b, c)
    values = dict(fref_hz=F_REF, temp_c=float(os.environ.get("SIGNOFF_TEMP", "25")), dco_temp_coeff=0.0,
                  dco_tau_ps=0.0, dco_start_ps=1.0, dco_start_drift=0.0, dco_start_tau_ps=1.0,
                  bias_settle_ps=0.0, tdc_out_ps=2000.0, mmd_delay_ps=400.0, mmd_ckv_phase=0.25,
                  noise_white_hz2=0.0, noise_flicker_hz2=0.0, noise_placeholder=1,
                  tdc_counter_phase=0.0)
    fit_file.write_fit(path, env["corner"], values, [law] * 64, [float(i) for i in range(8)],
                       notes=["Written by benches/loop.py from its own settled DCO runs for the",
                              f"agreement of the step run; band {band} alone is fitted."])


def model_trace(path):
    """Words of the model run's trace, as debug_words() gives them."""
    fraction_width = debug_format()
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 7:
            raise BenchError(f"unparsed model trace line: {line}")
        try:
            edge, time, word = int(fields[0]), float(fields[1]) * 1e-12, int(fields[2])
            reset, lock, lol = (int(fields[3]), int(fields[4]), int(fields[5]))
            tau = float(fields[6])
        except ValueError:
            raise BenchError(f"unparsed model trace line: {line}")
        error, fine, code = decode_debug(word, *fraction_width)
        rows.append(({"error": error, "fine": fine, "code": code,
                      "lock": lock == 1, "lol": lol == 1, "mmd_rst": reset == 1,
                      "valid": edge != GAIN_WRITE_EDGE}, time, tau))
    if len(rows) < 10:
        raise BenchError(f"the model run traced {len(rows)} REF edges")
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def model_run(env, fit, kp, ki, ref_delay, shift, folder, tag):
    fit_path = folder / "model_fit.txt"
    trace = folder / f"{tag}.txt"
    command = [str(MODEL_TOP), f"+semra_fit={fit_path}", f"+band={fit['band']}", f"+fine={fit['fine']}",
               f"+offset={STEP_PERIODS}", f"+kp={kp}", f"+ki={ki}", f"+edges={STEP_EDGES}",
               f"+gain_edge={GAIN_WRITE_EDGE}", f"+ref_delay_ps={ref_delay * 1e12:.3f}",
               f"+release_ps={RELEASE_AT * 1e12:.3f}", f"+ref_step_ps={shift * 1e12:.3f}",
               "+ref_step_at_ps=0", "+noise_on=0", f"+trace={trace}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{tag}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"the model run failed; see {folder / (tag + '.log')}")
    return model_trace(trace)


def agreement_figures(transistor, model):
    """Largest difference of the two phase-error trajectories over the
    samples from the step on, as a share of the step (16 steps)."""
    count = min(len(transistor), len(model))
    if count < SAMPLES_AFTER + 1:
        raise BenchError(f"only {count} samples to compare after the step")
    worst = max(abs(a[1] - b[1]) for a, b in zip(transistor[:count], model[:count]))
    return 100 * worst / (8 * STEP_PERIODS)


def model_agreement(env, fit, step):
    """The model from the same start: same straps, gains, REF timing and DCO
    frequency, its TDC reference shifted so the samples ahead of the step
    read the same code as on transistors, near its middle."""
    if not MODEL_TOP.exists():
        raise RunError(f"{MODEL_TOP} is missing; run make loop-model first")
    folder = env["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    # the DCO drifts on after the state run (note 6.16), so the model runs at
    # the frequency that the transistor DCO showed ahead of the step
    write_model_fit(folder / "model_fit.txt", env, fit["band"], fit["samples"], fit["fine"],
                    step["step_f_before_mhz"] * 1e6)
    period = 1 / (step["step_f_before_mhz"] * 1e6)
    shift = 0.0
    for attempt in range(2):
        words, times, taus = model_run(env, fit, step["kp"], step["ki"], step["ref_delay"], shift, folder,
                                       f"model{attempt}")
        trace = samples(words, times)
        used = first_used(trace, fit["fine"])
        # the tau read before edge used + 1 is that of the sample before the step
        miss = step["step_pre_code"] + 0.5 - taus[used]
        if abs(miss) <= 0.25:
            break
        shift += miss * period / 8
    return agreement_figures(step["trajectory"], trajectory(trace, used)), shift


#==============================================================================
# Settling run
#==============================================================================
# With the behavioural DCO and divider the bias, the d2s dummies that load a
# transistor ring alike, and the kit buffers that feed only the two models are
# left out of the analog top; the models take the logic's levels directly.
# The reference buffer, the TDC with its output buffers, both d2s_buffers and
# the clock switch stay as transistors.
MODEL_FED = [f"band{i}" for i in range(6)] + [f"fine{i}" for i in range(10)] + \
    [f"m{i}" for i in range(5)] + ["mmd_rst", "dco_en", "bias_en"]
MODEL_FREE_BLOCKS = ("xbias", "xd2s_dum1", "xd2s_dum3", "xdum1_load", "xdum3_load")


def behavioural_top(folder):
    """The analog top for the behavioural settling run, written from
    cells/semra_analog.spice so the two never drift apart."""
    dropped = {f"xb_{name}" for name in MODEL_FED} | set(MODEL_FREE_BLOCKS)
    out, skip = [], False
    for line in ANALOG_TOP.read_text().splitlines():
        if line.startswith("+"):
            if not skip:
                out.append(line)
            continue
        words = line.split()
        skip = bool(words) and not line.startswith("*") and words[0] in dropped
        if skip:
            continue
        out.append(line)
    text = "\n".join(out) + "\n"
    for name in MODEL_FED:
        text = text.replace(f" {name}_a ", f" {name} ").replace(f" {name}_a\n", f" {name}\n")
    leftover = {word for word in text.split() if word.endswith("_a") and word[:-2] in MODEL_FED}
    if leftover:
        raise BenchError(f"behavioural top keeps buffered nets: {' '.join(sorted(leftover))}")
    path = folder / "semra_analog_behavioural.spice"
    path.write_text(text)
    return path


def settle_figures(trace, edges, target):
    """Figures of the settling run. The lock flag read before edge j + 2
    first rose after edge j + 1, and the HOLD_CYCLES samples from edge
    j + 2 on follow it. Without a rise the run gives its flag, its first
    errors and nothing for the window."""
    released = [j for j, sample in enumerate(trace) if sample["released"]]
    if not released:
        raise BenchError("the divider was never released (no loop close seen)")
    used = [j for j in released if trace[j]["valid"] and trace[j]["fine"] != trace[released[0]]["fine"]]
    start = used[0] - 1 if used else released[0]
    result = {
        "lock_flag": int(trace[-1]["lock"]),
        "initial_phase_error_lsb": max(abs(sample["error"]) for sample in trace[start:start + 3]),
        "trajectory": [(index, sample["error"], sample["code"], sample["fine"])
                       for index, sample in enumerate(trace[start:])],
    }
    locked = [j for j, sample in enumerate(trace) if sample["lock"]]
    if not locked:
        return result
    window = trace[locked[0] + 2:locked[0] + 2 + HOLD_CYCLES]
    if len(window) < HOLD_CYCLES:
        raise BenchError(f"only {len(window)} samples after the lock flag rose")
    frequency = waves.fitted_frequency(waves.edges_between(edges, window[0]["time"], window[-1]["time"]))
    result.update({
        "phase_error_lsb": rms([sample["error"] for sample in window]),
        "freq_error_ppm": abs(frequency / target - 1) * 1e6,
        "lock_time_us": (trace[locked[0]]["time"] - trace[start]["time"]) * 1e6,
    })
    return result


def settle_run(env, fit, kind, swing=1.2, product_waits=False):
    """swing: the ring's high level, which the behavioural phases take.
    product_waits gives a behavioural run the transistor run's waits, so the
    two start alike."""
    folder = env["dir"] / f"settle_{kind}"
    folder.mkdir(parents=True, exist_ok=True)
    band, fine, kdco = fit
    kp, ki = loop_gains(kdco)
    preset = band | (fine << 6) | (signed_field(SETTLE_OFFSET, 4) << 20) | SKIP_CAL
    # the bias and the transistor ring need their product waits; the models do not
    short_waits = kind != "transistor" and not product_waits
    timing = (MODEL_WAITS[0] | (MODEL_WAITS[1] << 8)) if short_waits else (32 | (16 << 8))
    writes = set_up_writes((SETTLE_N << 16) | SETTLE_F, kp, ki, preset, timing, "fractional")
    reads = read_backs(writes)
    short = settle_short_cycles(writes, model_frequency(env, band, fine)) if short_waits else ()
    register_file(folder / "settle_registers.txt", writes, [(edge, address) for edge, address, _ in reads],
                  ADDR["DEBUG"], REF_DELAY, RELEASE_AT, short)
    if kind != "transistor":
        # Icarus opens the divider model by a path relative to the run folder
        link = folder / "build"
        if not link.exists():
            link.symlink_to(ROOT / "build")
    lines = closed_loop_deck(env, "loop settling run", kind, folder, Path("settle_registers.txt"), REF_DELAY,
                             warm_straps(), reset_levels(), swing, short)
    if kind != "transistor":
        top = behavioural_top(folder)
        lines = [line.replace(f".include {ANALOG_TOP}", f".include {top}") for line in lines]
    target = (SETTLE_N + SETTLE_F / 65536) * F_REF
    t_max = edge_time(SETTLE_MAX_CYCLES + HOLD_CYCLES + 3, REF_DELAY, short)
    lines += [".save v(xa.clk_v) v(lock_a)", f".tran 20p {t_max:.4e} 0 {step_limit(target)}",
              f".options {OPTIONS}", ".control",
              f"stop when v(lock_a) > {env['vdd'] / 2}",
              "run",
              "let locked_at = time[length(time)-1]",
              # A resume after the run has reached its end starts the whole
              # transient again, with the Icarus divider dead (see run_failed).
              f"if locked_at < {t_max - T_REF:.4e}",
              # the last word of the window after the flag is read HOLD_CYCLES + 2 edges on
              f"let end_at = locked_at + {(HOLD_CYCLES + 2.5) * T_REF:.4e}",
              'set end_text = "$&end_at"',
              "delete all",
              "stop when time > $end_text",
              "resume",
              "end",
              f"eprvcd {RECORD} > settle.vcd",
              "wrdata settle_clk_v.txt v(xa.clk_v)",
              ".endc", ".end"]
    text, cpu = ngspice("\n".join(lines) + "\n", "settle", folder, stops=2)
    wires = waves.read_vcd(folder / "settle.vcd")
    check_read_back(wires, reads, REF_DELAY, short)
    edges = waves.rising_times(wires["d_clk_ref"])
    bus = {edge for edge, _, _ in writes} | {edge for edge, _, _ in reads}
    trace = samples(debug_words(wires, edges, bus), edges)
    check_release(trace, short)
    rows = waves.read_table(folder / "settle_clk_v.txt")
    clock_edges = waves.crossings([row[0] for row in rows], [row[1] for row in rows], env["vdd"] / 2)
    result = settle_figures(trace, clock_edges, target)
    with open(folder / "settle_trajectory.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "error_lsb", "code", "fine"])
        writer.writerows(result["trajectory"])
    result["settle_cpu_min"] = cpu / 60
    return result


#==============================================================================
# Bench
#==============================================================================
def main(values, problems):
    """Fills values with every figure that could be measured, and problems
    with (names, reason) for those that could not."""
    env = environment()
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing; run make cosim first")
    folder = env["dir"]
    # make loop-settle puts the settling run on transistors beside a
    # behavioural one from the same start (compare); the fault run outside CI
    # makes the step run alone
    settle_kind = os.environ.get("LOOP_SETTLE", "behavioural")
    runs = os.environ.get("LOOP_RUNS", "step settle").split()
    if settle_kind not in ("behavioural", "transistor", "compare") or not set(runs) <= {"step", "settle"}:
        raise BenchError("LOOP_SETTLE is behavioural, transistor or compare; LOOP_RUNS lists step and settle")
    if settle_kind == "compare" and "step" in runs:
        raise BenchError("LOOP_SETTLE=compare makes the two settling runs alone (LOOP_RUNS=settle)")
    problems.append((("half_time_diff_pct",), "not built yet, it comes with the model comparison (review E5)"))
    for run, names in (("step", STEP), ("settle", SETTLE)):
        if run not in runs:
            problems.append((names, f"LOOP_RUNS leaves out the {run} run"))
    before_fits = len(problems)

    cpu_fit = [0.0]
    points = []
    fits = {}
    settle_target = (SETTLE_N + SETTLE_F / 65536) * F_REF
    try:
        found = band_run(env, folder, cpu_fit)
    except (BenchError, waves.WaveError) as error:
        problems.append((SETTLE + STEP, figure_lines.because("the band run", error)))
        return
    settle_fit = None
    if "settle" in runs:
        try:
            band, fine, gain = fit_band_for(env, settle_target, folder, cpu_fit, points, found, fits)
            settle_fit = (band, round(fine), gain)
        except (BenchError, waves.WaveError) as error:
            problems.append((SETTLE, figure_lines.because("the settling run", error)))
    if settle_fit:
        if settle_kind != "transistor":
            if not MMD_MODEL.exists():
                raise BenchError(f"{MMD_MODEL} is missing; run make models first")
            write_fit_table(env, settle_fit[0], fits[settle_fit[0]][0])
        values["band_768"] = settle_fit[0]
        values["fine_768"] = settle_fit[1]
        values["kdco_khz_768"] = round(settle_fit[2] / 1e3, 3)

    # The settling run starts as soon as its band is fitted, and the step
    # run's fit and state run go on beside it. Each is a single-threaded
    # ngspice process.
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = step_job = step_fitted = None
        if settle_fit:
            # the behavioural phases swing to vring, as the ring does
            swing = waves.read_raw_last(fits[settle_fit[0]][1] / "state.raw")["xa.xdco.vring"]
            settle_job = pool.submit(settle_run, env, settle_fit,
                                     "transistor" if settle_kind == "compare" else settle_kind, swing)
            if settle_kind == "compare":
                step_job = pool.submit(settle_run, env, settle_fit, "behavioural", swing, True)
        if "step" in runs:
            try:
                band, fine, gain = fit_band_for(env, STEP_N * F_REF, folder, cpu_fit, points, found, fits)
                step_fitted = step_state(env, band, fine, gain, fits[band][1], folder, cpu_fit, points)
                step_fitted["samples"] = fits[band][0]
                values["band_800"] = step_fitted["band"]
                values["fine_800"] = step_fitted["fine"]
                values["kdco_khz_800"] = round(step_fitted["kdco"] / 1e3, 3)
                step_job = pool.submit(step_run, env, step_fitted)
            except (BenchError, waves.WaveError) as error:
                problems.append((STEP, figure_lines.because("the step run and power", error)))
        values["fit_cpu_min"] = round(cpu_fit[0] / 60, 2)
        # how far the ring falls short where a target has no band
        if points and len(problems) > before_fits:
            band, code, hz = max(points, key=lambda point: point[2])
            say(f"highest settled frequency of the fit runs: {hz/1e6:.2f} MHz at band {band}, fine {code}")
            values["f_fit_max_mhz"] = round(hz / 1e6, 3)
        if settle_kind == "compare":
            step = finish(step_job, "the behavioural settling run", BEHAVIOURAL, problems)
        else:
            step = finish(step_job, "the step run", STEP, problems)
        settle = finish(settle_job, "the settling run", SETTLE, problems)
    if settle_kind == "compare":
        if step:
            for name in ("phase_error_lsb", "freq_error_ppm", "lock_flag", "initial_phase_error_lsb",
                         "lock_time_us", "settle_cpu_min"):
                if name in step:
                    values[f"{name}_behavioural"] = round(step[name], 3)
        step = None

    total = cpu_fit[0] / 60
    if step:
        try:
            agreement, shift = model_agreement(env, step_fitted, step)
            values["agreement_pct"] = round(agreement, 2)
            values["model_ref_shift_ps"] = round(shift * 1e12, 1)
        except (BenchError, waves.WaveError) as error:
            problems.append((("agreement_pct",), figure_lines.because("the agreement", error)))
    if step:
        for name in ("step_code_error_lsb", "step_correction_ratio", "samples_after_step", "power_mw",
                     "step_code_change", "step_landing_lsb", "step_first_error_lsb", "step_fine_change",
                     "step_f_before_mhz", "step_f_after_mhz", "kp", "ki", "step_cpu_min"):
            values[name] = round(step[name], 4)
        total += step["step_cpu_min"]
    if settle:
        values["settle_on_transistors"] = int(settle_kind != "behavioural")
        for name in ("phase_error_lsb", "freq_error_ppm", "lock_flag", "initial_phase_error_lsb",
                     "lock_time_us", "settle_cpu_min"):
            if name in settle:
                values[name] = round(settle[name], 3)
        if "phase_error_lsb" not in settle:
            problems.append((WINDOW, "the lock flag never rose in the settling run"))
        total += settle["settle_cpu_min"]
    values["loop_cpu_min"] = round(total, 2)


def finish(job, name, names, problems):
    """The result of a run, or None with the reason for its figures added to problems."""
    if job is None:
        return None
    try:
        return job.result()
    except (BenchError, waves.WaveError) as error:
        problems.append((names, figure_lines.because(name, error)))
        return None


def report(values, problems, stopped=None):
    """Print the measured figures, then a failed line for each row figure
    without a value, and return the exit status."""
    return figure_lines.report("loop", ROWS, values, problems, stopped)


def bench():
    values, problems = {}, []
    stopped = figure_lines.guarded(main, (BenchError, waves.WaveError), values, problems)
    return report(values, problems, stopped)


if __name__ == "__main__":
    sys.exit(bench())
