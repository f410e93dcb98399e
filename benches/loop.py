#!/usr/bin/env python3
#------------------------------------------------------------------------------
# loop.py  closed-loop settling and step runs
#------------------------------------------------------------------------------
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

ROOT = Path.cwd()
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build/cosim/semra_cosim.so"
MMD_MODEL = ROOT / "build/cosim/mmd_behavioural.vvp"

F_REF = 50e6
T_REF = 1 / F_REF
REF_DELAY = 10e-9
SET_POINT = 31.5

SETTLE_N, SETTLE_F = 15, 24248            # N + F = 15.37 (F = 0.37 x 2^16, rounded)
STEP_N = 16                               # 0.8 GHz, integer mode
PHASE_OFFSET = -2                         # periods at loop close: the first samples read 16 to 32 steps early
PHASE_STEP = 2                            # periods added to one divider interval
# REF cycles. The bias settles in about 0.55 us at tt. DCO_WAIT is the
# product's default, which leaves vring (time constant about 40 ns) settled
# well before the loop closes.
BIAS_WAIT, DCO_WAIT = 32, 16
SETTLE_MAX_US = 5.0                       # the run stops at the lock flag, or here
HOLD_CYCLES = 64
STEP_LEAD_CYCLES = 40                     # after the acquisition gear (32 cycles) has ended
STEP_CYCLES = 32

# Closed-loop time step limit. At 50 ps (26 steps a period at 0.77 GHz) the DCO's
# frequency stays within 0.1% of a 2 ps run, and 25 ps doubles the CPU time.
STEP_LIMIT = "50p"

# KLU solves the closed-loop deck about 2.5 times faster than Sparse 1.3.
# bypass=1 is left out: with it the fit decks settled on an operating point
# that is no solution (208 mA from vdda), and the ring then failed to start.
# Without it the closed-loop operating point, where the disabled DCO leaves
# nets on off devices alone, failed at tt and ss_hot; 1 Tohm from every node
# to ground (1.8 pA at most) lets it converge at all three corners.
OPTIONS = "method=trap klu rshunt=1e12"

# Operating-point hints for the fit decks, whose bias and DCO start together.
# Without them the operating point at ff_cold does not converge.
NODESET = (".nodeset v(xbias.ncore)=0.65 v(xbias.pcore)=0.55 v(pbias)=0.32 v(nbias)=1.0"
           " v(xdco.xdac.pmain)=0.6 v(xdco.xdac.nref)=0.95 v(xdco.xdac.pfine)=0.6 v(xdco.vring)=1.3")

FIRST_WRITE = 4                           # REF cycle of the first register write
SET_UP_ORDER = ("FREQ", "LOOP", "PRESET", "TIMING", "CTRL")

ADDR = {"CTRL": 0, "FREQ": 1, "LOOP": 2, "PRESET": 3, "TIMING": 4, "STATUS": 5, "DEBUG": 7}
MODE = {"integer": 0, "fractional": 1}
SKIP_CAL = 1 << 24                        # PRESET: start from its codes, no band search

# cosim port map, in declaration order, each bus MSB first
COSIM_INPUTS = (["clk_ref", "rst_n", "fdiv"]
                + [f"phq{i}" for i in range(8)] + [f"cnta{i}" for i in range(3)]
                + [f"cntb{i}" for i in range(3)] + ["early", "late"])
LOGIC_OUTPUTS = ([f"band{i}" for i in range(6)] + [f"fine{i}" for i in range(10)]
                 + [f"m{i}" for i in range(5)] + ["mmd_rst", "bias_en", "dco_en", "byp_sel"])
STATUS_OUTPUTS = ["lock", "lol", "cal_fail"]


class BenchError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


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


# ---- ngspice runs

def ngspice(deck_text, name, folder, stops=0):
    """Run one deck. A deck that pauses on `stop when` conditions and resumes
    prints an interruption, and sometimes an iteration-limit line, for each
    stop met, so those fail a run only beyond that count."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    log = folder / f"{name}.log"
    # the step and settling runs overlap, so CPU time is taken from this
    # child's own resource usage rather than from os.times()
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text()
    if run_failed(text, returncode, stops):
        raise BenchError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return text, cpu


def run_failed(text, returncode, stops):
    lower = text.lower()
    failed = ("unable to open input file", "timestep too small", "no such model", "could not find",
              "source stepping failed")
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


def deck_head(env, title, dco_kind, mmd_kind):
    lines = [f"* {title}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {KIT_CELLS}"]
    lines += [f".include {ROOT / 'cells/dco.spice'}" if dco_kind == "transistor"
              else f".include {ROOT / 'model/dco_behavioural.spice'}"]
    lines += [f".include {ROOT / 'cells/mmd.spice'}" if mmd_kind == "transistor"
              else f".include {ROOT / 'model/mmd_behavioural.spice'}"]
    if dco_kind != "transistor":
        lines += [f".include {env['dir'] / 'dco_fit.spice'}",
                  ".subckt dco vdda vssa pbias en " + " ".join(f"band{i}" for i in range(6))
                  + " " + " ".join(f"fine{i}" for i in range(10)) + " " + " ".join(f"ph{i}" for i in range(8)),
                  "xmodel vdda vssa pbias en " + " ".join(f"band{i}" for i in range(6))
                  + " " + " ".join(f"fine{i}" for i in range(10)) + " " + " ".join(f"ph{i}" for i in range(8))
                  + " dco_behavioural", ".ends dco"]
    if mmd_kind != "transistor":
        lines += [".subckt mmd vdda vssa ckv m0 m1 m2 m3 m4 rst fdiv",
                  "xmodel vdda vssa ckv m0 m1 m2 m3 m4 rst fdiv mmd_behavioural", ".ends mmd"]
    lines += [f".include {ROOT / 'cells/semra_analog.spice'}",
              "vdda vdda 0 {vdd}",
              "vddd vddd 0 {vdd}",
              "cload clk_out 0 100f"]
    return lines


def analog_instance():
    ports = (["vdda", "0", "vddd", "ref_in", "clk_out"] + LOGIC_OUTPUTS + ["ref_q", "fdiv_q"]
             + [f"phq{i}_q" for i in range(8)] + [f"cnta{i}_q" for i in range(3)]
             + [f"cntb{i}_q" for i in range(3)] + ["early_q", "late_q"])
    return wrap("xa " + " ".join(ports) + " semra_analog")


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


# ---- lean fit of the DCO in place

def ring_kick(prefix=""):
    """Start the ring from one differential state, as the dco bench does."""
    high = {0, 1, 2, 3}
    return ".ic " + " ".join(f"v({prefix}ph{i})={1.2 if i in high else 0}" for i in range(8))


def frequency_run(env, band, fine, folder, tag, settled=False):
    """DCO frequency with the ring loaded as in the top: TDC samplers and four
    d2s_buffer inputs, the reference and divider held still.

    vring settles with a time constant of about 40 ns after the start, which
    moves the frequency by about 0.7%, so the runs that set the preset codes
    and the gain measure 20 periods from 110 ns on. The band search only needs
    the order of the bands, so its runs measure six periods from the start."""
    if settled:
        stop, start, first, last = "170n", " td=110n", 1, 21
    else:
        stop, start, first, last = "32n", "", 3, 9
    vdd = env["vdd"]
    band_levels = " ".join("vdda" if (band >> i) & 1 else "0" for i in range(6))
    fine_levels = " ".join("vdda" if (fine >> i) & 1 else "0" for i in range(10))
    phases = " ".join(f"ph{i}" for i in range(8))
    lines = [f"* loop fit band {band} fine {fine}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {KIT_CELLS}",
             f".include {ROOT / 'cells/dco.spice'}",
             "vdda vdda 0 {vdd}",
             "xbias vdda 0 vdda pbias nbias bias",
             wrap(f"xdco vdda 0 pbias vdda {band_levels} {fine_levels} {phases} dco"),
             "xd2s_out vdda 0 ph0 ph4 clk_v d2s_buffer",
             "xd2s_ckv vdda 0 ph2 ph6 ckv d2s_buffer",
             "xd2s_dum1 vdda 0 ph1 ph5 dummy1 d2s_buffer",
             "xd2s_dum3 vdda 0 ph3 ph7 dummy3 d2s_buffer",
             wrap(f"xtdc vdda 0 {phases} 0 0 " + " ".join(f"q{i}" for i in range(8))
                  + " a0 a1 a2 b0 b1 b2 early late tdc"),
             ring_kick(), NODESET, f".options {OPTIONS}",
             ".control", f"tran 20p {stop} 0 25p",
             f"meas tran t0 when v(clk_v)={vdd / 2} rise={first}{start}",
             f"meas tran t1 when v(clk_v)={vdd / 2} rise={last}{start}",
             f"let freq = {last - first}/(t1-t0)", "print freq", ".endc", ".end"]
    text, cpu = ngspice("\n".join(lines) + "\n", tag, folder)
    return measured(text, "freq"), cpu


def fit_target(env, target, folder, cpu_total, points):
    band = 0
    for bit in reversed(range(6)):
        trial = band | (1 << bit)
        frequency, cpu = frequency_run(env, trial, 512, folder, f"fit_{int(target/1e6)}_b{trial}")
        cpu_total[0] += cpu
        points.append((trial, 512, frequency))
        if frequency > target:
            band = trial
    low, cpu = frequency_run(env, band, 256, folder, f"fit_{int(target/1e6)}_lo", settled=True)
    cpu_total[0] += cpu
    high, cpu = frequency_run(env, band, 768, folder, f"fit_{int(target/1e6)}_hi", settled=True)
    cpu_total[0] += cpu
    points += [(band, 256, low), (band, 768, high)]
    kdco = (high - low) / 512
    if not kdco > 0:
        raise BenchError(f"frequency does not rise with the fine code in band {band}")
    fine = round(256 + (target - low) / kdco)
    if not 0 <= fine <= 1023:
        raise BenchError(f"{target/1e6:.1f} MHz lies outside band {band}'s fine range (code {fine})")
    say(f"fit {target/1e6:.2f} MHz: band {band}, fine {fine}, KDCO {kdco/1e3:.1f} kHz")
    return band, fine, kdco


def fit_step_target(env, first, target, folder, cpu_total, points):
    """The step run's codes, in the settling run's band when it reaches."""
    band, fine, kdco = first
    settle_target = (SETTLE_N + SETTLE_F / 65536) * F_REF
    guess = round(fine + (target - settle_target) / kdco)
    if not 64 <= guess <= 960:
        return fit_target(env, target, folder, cpu_total, points)
    frequency, cpu = frequency_run(env, band, guess, folder, f"fit_{int(target / 1e6)}_check", settled=True)
    cpu_total[0] += cpu
    points.append((band, guess, frequency))
    fine = round(guess + (target - frequency) / kdco)
    if not 0 <= fine <= 1023:
        raise BenchError(f"{target / 1e6:.1f} MHz lies outside band {band}'s fine range (code {fine})")
    say(f"fit {target / 1e6:.2f} MHz: band {band}, fine {fine}, KDCO {kdco / 1e3:.1f} kHz")
    return band, fine, kdco


def write_fit_table(env, band, points, cpu_total):
    """Three codes of the settling band for the behavioural DCO."""
    chosen = {fine: hz for b, fine, hz in points if b == band}
    if 512 not in chosen:
        chosen[512], cpu = frequency_run(env, band, 512, env["dir"], "fit_mid", settled=True)
        cpu_total[0] += cpu
    rows = sorted(chosen.items())[:1] + sorted(chosen.items())[-2:] if len(chosen) > 3 else sorted(chosen.items())
    csv = env["dir"] / "dco_points.csv"
    csv.write_text("band,fine,frequency_hz\n" + "".join(f"{band},{fine},{hz:.6e}\n" for fine, hz in rows))
    result = subprocess.run([sys.executable, str(ROOT / "model/fit_dco.py"), "--points", str(csv),
                             "--band", str(band), "--out", str(env["dir"] / "dco_fit.spice")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("fit_dco.py failed: " + result.stderr.strip())


# ---- d_cosim pin order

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
    # warm-start straps, all low: a cold start
    "warm": ["d_low"] * 21,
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


# ---- register writes through a d_source

def register_file(path, writes, debug_address):
    """writes: [(cycle, address, value)]; each lands on the REF edge of `cycle`.

    Each address of the start-up writes but CTRL is read back for one cycle
    after them, so a write that was lost shows in the record. Returns the
    read-backs as [(cycle, address, expected)]."""
    rows = ["* time rst_n reg_we reg_addr[4:0] reg_wdata[31:0]"]

    def row(when, reset, we, address, data):
        bits = [reset, we] + [(address >> i) & 1 for i in reversed(range(5))] \
            + [(data >> i) & 1 for i in reversed(range(32))]
        rows.append(f"{when:.6e} " + " ".join(f"{bit}s" for bit in bits))

    set_up = writes[:len(SET_UP_ORDER)]
    last = set_up[-1][0]
    checked = [(address, value) for _, address, value in set_up if address != ADDR["CTRL"]]
    reads = [(last + 1 + index, address, value) for index, (address, value) in enumerate(checked)]
    events = sorted([(cycle, 1, address, value) for cycle, address, value in writes]
                    + [(cycle, 0, address, 0) for cycle, address, _ in reads])
    row(0.0, 0, 0, debug_address, 0)
    row(REF_DELAY + 1.5 * T_REF, 1, 0, debug_address, 0)
    for cycle, we, address, value in events:
        row(REF_DELAY + (cycle - 0.5) * T_REF, 1, we, address, value)
        row(REF_DELAY + (cycle + 0.25) * T_REF, 1, 0, debug_address, 0)
    path.write_text("\n".join(rows) + "\n")
    return reads


def set_up_writes(freq_word, kp, ki, preset, mode):
    """The start-up writes, CTRL last. The reset synchroniser releases the
    registers on the second REF edge after rst_n, so the first write waits
    for the edge after that."""
    values = {"FREQ": freq_word, "LOOP": (ki << 16) | kp, "PRESET": preset,
              "TIMING": BIAS_WAIT | (DCO_WAIT << 8), "CTRL": 1 | (MODE[mode] << 1)}
    return [(FIRST_WRITE + index, ADDR[name], values[name]) for index, name in enumerate(SET_UP_ORDER)]


def check_read_back(vcd, reads):
    wires = waves.read_vcd(vcd)
    names = [f"d_rdata{i}" for i in reversed(range(32))]
    for cycle, address, expected in reads:
        seen = waves.bus_at(wires, names, REF_DELAY + cycle * T_REF)
        if seen != expected:
            raise BenchError(f"register {address} reads {seen:#x} after the write of {expected:#x}")


def signed_field(value, width):
    return value & ((1 << width) - 1)


def closed_loop_deck(env, title, dco_kind, mmd_kind, register_path):
    lines = deck_head(env, title, dco_kind, mmd_kind)
    lines += [f"vref ref_src 0 pulse(0 {{vdd}} {REF_DELAY} 100p 100p {T_REF/2 - 100e-12} {T_REF})",
              "rref ref_src ref_in 50",
              analog_instance()]
    inputs_q = ["ref_q", "fdiv_q"] + [f"{name}_q" for name in COSIM_INPUTS[3:]]
    lines += [wrap("abridge_in [" + " ".join(inputs_q) + "] [" + " ".join(
        "d_" + n for n in ["clk_ref", "fdiv"] + COSIM_INPUTS[3:]) + "] to_logic"),
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        f"aregs [d_rst_n d_we " + " ".join(f"d_addr{i}" for i in reversed(range(5))) + " "
        + " ".join(f"d_wdata{i}" for i in reversed(range(32))) + "] registers",
        f'.model registers d_source(input_file="{register_path.name}")']
    pins_in, pins_out = cosim_pins()
    lines += ["alow d_low pulldown", ".model pulldown d_pulldown(load=1e-15)",
              wrap("acosim [" + " ".join(pins_in) + "] [" + " ".join(pins_out) + "] logic"),
              f'.model logic d_cosim(simulation="{COSIM}" delay=0.4e-9 irreversible=1)',
              wrap("abridge_out [" + " ".join(f"d_{n}" for n in LOGIC_OUTPUTS + ["lock"]) + "] ["
                   + " ".join(LOGIC_OUTPUTS + ["lock_a"]) + "] from_logic"),
              ".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1e-15)",
              "rlock lock_a 0 1meg",
              # only what the figures need, so a 5 us run stays small
              ".save v(clk_out) v(xa.clk_v) v(lock_a) i(vdda)"]
    return lines


def settle_control(env, t_max, vcd):
    """Stop two REF cycles after the lock flag rises, or at t_max.

    The lock flag rises after 64 cycles within the lock window, so the last
    64 cycles of the run are the ones that the figures judge."""
    return [f".tran 20p {t_max:.4e} 0 {STEP_LIMIT}", f".options {OPTIONS}",
            ".control",
            f"stop when v(lock_a) > {env['vdd'] / 2}",
            "run",
            "let locked_at = time[length(time)-1]",
            "print locked_at",
            f"let end_at = locked_at + {2 * T_REF:.4e}",
            'set end_text = "$&end_at"',
            "delete all",
            "stop when time > $end_text",
            "resume",
            "let ended_at = time[length(time)-1]",
            "print ended_at",
            f"eprvcd {RECORD} > {vcd}",
            "wrdata clk_v.txt v(xa.clk_v)",
            ".endc", ".end"]


def step_control(t_step, t_end, vcd):
    return [f".tran 20p {t_end:.4e} 0 {STEP_LIMIT}", f".options {OPTIONS}",
            ".control", "run",
            f"meas tran vdda_avg avg i(vdda) from={t_step:.4e} to={t_end:.4e}",
            "let ended_at = time[length(time)-1]",
            "print ended_at",
            f"eprvcd {RECORD} > {vcd}",
            ".endc", ".end"]


RECORD = " ".join(["d_clk_ref", "d_lock", "d_lol", "d_mmd_rst"] + [f"d_rdata{i}" for i in reversed(range(32))])


# ---- reading the logic's DEBUG word per REF cycle

def debug_trace(path):
    wires = waves.read_vcd(path)
    names = [f"d_rdata{i}" for i in reversed(range(32))]
    edges = waves.rising_times(wires["d_clk_ref"])
    if len(edges) < 10:
        raise BenchError(f"only {len(edges)} REF edges in {path}")
    trace = []
    for edge in edges[1:]:
        word = waves.bus_at(wires, names, edge)
        error = word & 0xFFFF
        if error & 0x8000:
            error -= 0x10000
        trace.append({"time": edge, "error": error / 256, "fine": (word >> 16) & 0x3FF,
                      "code": (word >> 26) & 0x3F,
                      "lock": waves.value_at(wires["d_lock"], edge) == "1",
                      "mmd_rst": waves.value_at(wires["d_mmd_rst"], edge) == "1"})
    return trace


def loop_start(trace):
    for index in range(1, len(trace)):
        if trace[index - 1]["mmd_rst"] and not trace[index]["mmd_rst"]:
            return index
    raise BenchError("the divider was never released (no loop close seen)")


def rms(values):
    return (sum(value * value for value in values) / len(values)) ** 0.5


# ---- the two runs

def settle_run(env, fit, dco_kind, mmd_kind):
    folder = env["dir"]
    band, fine, kdco = fit
    kp = round(0.080 * F_REF / (8 * kdco) * 1024)
    ki = round(0.0025 * F_REF / (8 * kdco) * 4096)
    preset = (band | (fine << 6) | (signed_field(PHASE_STEP, 4) << 16)
              | (signed_field(PHASE_OFFSET, 4) << 20) | SKIP_CAL)
    writes = set_up_writes((SETTLE_N << 16) | SETTLE_F, kp, ki, preset, "fractional")
    reads = register_file(folder / "settle_registers.txt", writes, ADDR["DEBUG"])
    if mmd_kind != "transistor":
        # Icarus opens the divider model by a path relative to the run folder
        link = folder / "build"
        if not link.exists():
            link.symlink_to(ROOT / "build")
    lines = closed_loop_deck(env, "loop settling run", dco_kind, mmd_kind, Path("settle_registers.txt"))
    lines += settle_control(env, SETTLE_MAX_US * 1e-6, "settle.vcd")
    text, cpu = ngspice("\n".join(lines) + "\n", "settle", folder, stops=2)
    check_read_back(folder / "settle.vcd", reads)
    trace = debug_trace(folder / "settle.vcd")
    start = loop_start(trace)
    window = trace[-HOLD_CYCLES:]
    errors = [entry["error"] for entry in window]
    # CLK_OUT carries REF until the lock flag rises, so the frequency is read
    # at the output buffer ahead of the clock switch.
    rows = waves.read_table(folder / "clk_v.txt")
    t_from = window[0]["time"]
    times = [row[0] for row in rows if row[0] >= t_from]
    values = [row[1] for row in rows if row[0] >= t_from]
    edges = waves.crossings(times, values, env["vdd"] / 2)
    target = (SETTLE_N + SETTLE_F / 65536) * F_REF
    frequency = waves.fitted_frequency(edges)
    locked = [index for index, entry in enumerate(trace) if entry["lock"]]
    first_errors = [entry["error"] for entry in trace[start:start + 3]]
    return {
        "phase_error_lsb": rms(errors),
        "freq_error_ppm": abs(frequency / target - 1) * 1e6,
        "lock_flag": int(trace[-1]["lock"]),
        "initial_phase_error_lsb": max(abs(error) for error in first_errors),
        "lock_time_us": (trace[locked[0]]["time"] - trace[start]["time"]) * 1e6 if locked else -1,
        "settle_cpu_min": cpu / 60,
        "trace": trace,
    }


def step_run(env, fit):
    folder = env["dir"]
    band, fine, kdco = fit
    kp = round(0.080 * F_REF / (8 * kdco) * 1024)
    ki = round(0.0025 * F_REF / (8 * kdco) * 4096)
    writes = set_up_writes(STEP_N << 16, kp, ki,
                           band | (fine << 6) | (signed_field(PHASE_STEP, 4) << 16) | SKIP_CAL, "integer")
    close_cycle = writes[-1][0] + BIAS_WAIT + DCO_WAIT + 4
    step_cycle = close_cycle + STEP_LEAD_CYCLES
    writes.append((step_cycle, ADDR["CTRL"], 1 | (MODE["integer"] << 1) | (1 << 4)))
    reads = register_file(folder / "step_registers.txt", writes, ADDR["DEBUG"])
    t_step = REF_DELAY + step_cycle * T_REF
    t_end = t_step + (STEP_CYCLES + 1) * T_REF
    lines = closed_loop_deck(env, "loop step run", "transistor", "transistor", Path("step_registers.txt"))
    lines += step_control(t_step, t_end, "step.vcd")
    text, cpu = ngspice("\n".join(lines) + "\n", "step", folder)
    check_read_back(folder / "step.vcd", reads)
    trace = debug_trace(folder / "step.vcd")
    start = loop_start(trace)
    before = [entry for entry in trace if entry["time"] < t_step]
    after = [entry for entry in trace if entry["time"] > t_step + T_REF]
    if start >= len(before) - 4:
        raise BenchError("the loop closed too late for the step")
    if len(after) < STEP_CYCLES - 2:
        raise BenchError(f"only {len(after)} cycles after the step")
    # the step crosses into the divider's domain, so it shows a few cycles late
    code_before = before[-1]["code"]
    code_jump = min(entry["code"] - code_before for entry in after[:8])
    fine_before = before[-1]["fine"]
    fine_move = max((entry["fine"] - fine_before for entry in after[:12]), key=abs)
    # a later divider edge lowers the code, so the DCO must speed up: fine rises
    sign_ok = int(code_jump < 0 and fine_move > 0)
    count_ok = int(abs(code_jump - (-8 * PHASE_STEP)) <= 2)
    power = -measured(text, "vdda_avg") * env["vdd"] * 1e3
    return {
        "step_code_jump": code_jump,
        "step_count_ok": count_ok,
        "step_sign_ok": sign_ok,
        "step_fine_move": fine_move,
        "step_start_error_lsb": max(abs(entry["error"]) for entry in before[-4:]),
        "step_final_error_lsb": abs(after[-1]["error"]),
        "power_mw": power,
        "step_cpu_min": cpu / 60,
    }


def main():
    env = environment()
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing; run make cosim first")
    folder = env["dir"]
    cpu_fit = [0.0]
    points = []
    fit_settle = fit_target(env, (SETTLE_N + SETTLE_F / 65536) * F_REF, folder, cpu_fit, points)
    fit_step = fit_step_target(env, fit_settle, STEP_N * F_REF, folder, cpu_fit, points)
    figure("band_768", fit_settle[0])
    figure("fine_768", fit_settle[1])
    figure("kdco_khz_768", round(fit_settle[2] / 1e3, 2))
    figure("band_800", fit_step[0])
    figure("fine_800", fit_step[1])
    figure("fit_cpu_min", round(cpu_fit[0] / 60, 2))

    # The step and settling runs are independent ngspice runs of one thread
    # each, so they run side by side to halve the bench's wall time. At ss_hot
    # and ff_cold the settling run (behavioural DCO and divider) is left out of
    # CI until that path is validated; LOOP_OUTER_SETTLE=1 (make loop-outer)
    # runs it.
    on_transistors = env["corner"] == "tt"
    settle_here = on_transistors or os.environ.get("LOOP_OUTER_SETTLE") == "1"
    if settle_here and not on_transistors:
        write_fit_table(env, fit_settle[0], points, cpu_fit)
        if not MMD_MODEL.exists():
            raise BenchError(f"{MMD_MODEL} is missing; run make models first")
    kind = "transistor" if on_transistors else "behavioural"
    with ThreadPoolExecutor(max_workers=2) as pool:
        step_job = pool.submit(step_run, env, fit_step)
        settle_job = pool.submit(settle_run, env, fit_settle, kind, kind) if settle_here else None
        step = step_job.result()
        settle = settle_job.result() if settle_job else None

    for name in ("step_code_jump", "step_count_ok", "step_sign_ok", "step_fine_move",
                 "step_start_error_lsb", "step_final_error_lsb", "step_cpu_min"):
        figure(name, round(step[name], 3))
    figure("power_mw", round(step["power_mw"], 3))
    if settle is None:
        say(f"no settling run at {env['corner']}: it runs at tt, or with LOOP_OUTER_SETTLE=1")
        return
    figure("settle_on_transistors", int(on_transistors))
    for name in ("phase_error_lsb", "freq_error_ppm", "lock_flag", "initial_phase_error_lsb",
                 "lock_time_us", "settle_cpu_min"):
        figure(name, round(settle[name], 3))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waves.WaveError) as error:
        say(f"loop bench failed: {error}")
        sys.exit(1)
