#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# tdc.py  TDC transfer sweep, phase thresholds and output timing
#-------------------------------------------------------------------------------
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

# The folder leaves the path again after the import, because benches/model.py
# would hide the model package from a test or tool that loads this file.
sys.path.insert(0, str(Path(__file__).resolve().parent))
import figure_lines  # noqa: E402
del sys.path[0]

#===============================================================================
# Settings
#===============================================================================
TARGET_HZ        = 0.8e9      # the ring runs at the slowest band that reaches it
BAND_GUESS       = 3          # first band of the search, where the ring settles
BAND_PROBE       = 9          # second band, for the slope of the period over the band
SEGMENT_S        = 6e-9       # time at the second band, two periods at ss_cold
FINE             = 512
TOP_FINE         = 1023       # where no band reaches the target, band 0 runs at its top code
STEPS_PER_CYCLE  = 36
START_STEP_S     = 1 / (50 * TARGET_HZ)   # start runs, whose periods choose the band
EDGE_S           = 60e-12
SOURCE_OHMS      = 100
START_S          = 12e-9      # plain start, for the running vring and a first period
SETTLE_S         = 12e-9      # ring settling with vring preset
CALIBRATE_CYCLES = 18         # the divider, released two periods in, has cleared once by the end

# The divider divides by 10 during the sweep, so codes 0 to 79 follow each
# divider edge. References 2.5 periods and 0.22 code apart fall on four lines
# 20 codes apart, and each line moves 0.88 code a visit, so 104 references
# cover codes 0 to 80 without a gap even if the ring's period drifts by 0.15%
# over the sweep, and their sub-positions spread over the period. References
# stay high and low for 1.25 periods, which the strobes a period after the
# reference and the retimer reset need.
MODULUS          = 10
SPACING          = 2.5        # DCO periods between references
VERNIER_STEP     = 0.22       # codes a reference moves against the ring
VERNIER_POINTS   = 104
FIRST_SUB        = 0.3        # codes after a ph0 edge
LEAD_CYCLES      = 3.5        # ring periods from the saved state to the first reference
EARLY_GAP        = 24         # DCO periods before the last reference, two divider edges
LOCKED_SPACING   = 10.5       # DCO periods between the closing references, one clear each
LOCKED_POINTS    = 8
HIGH_MARGIN      = 0.6        # codes kept clear of a saturation edge when judging
LOW_MARGIN       = 0.6
CLEAR_LAG        = 3.0        # codes from code zero to the clear, which the flags see
CLEAR_SPREAD     = 1.5        # codes either side of it where a flag may go either way
SAME_POSITION    = 0.05       # codes; closer neighbours may read in either order
FILL_LIMIT       = 8          # more missing codes than this are a fault, not a gap
VDD_SHARE_HIGH   = 0.8
VDD_SHARE_LOW    = 0.2

# Phase thresholds: a coarse pass of references a quarter code apart, then a
# fine pass inside each bracket, with references every period. The divider
# loads ckv but stays in reset. Running, it cost a fifth more CPU at tt and
# brought the thresholds no nearer the sweep's.
COARSE_STEP      = 0.25
COARSE_POINTS    = 33
FINE_POINTS      = 4          # per threshold
FIT_SPACING      = 1          # DCO periods between references
FIT_HIGH         = 0.5        # DCO periods each reference stays high
FIT_STEPS        = 72         # time steps a DCO period; 36 moved thresholds by 0.2 step at ff_cold
MIXED_SPAN       = 0.18       # codes over which one threshold may read either way

OUTPUTS = ([f"phq{i}" for i in range(8)] + [f"cnta{i}" for i in range(3)]
           + [f"cntb{i}" for i in range(3)] + ["early", "late"])
GROUPS = {"phq": OUTPUTS[:8], "cnta": OUTPUTS[8:11], "cntb": OUTPUTS[11:14], "flag": OUTPUTS[14:]}
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# KLU, 1 Tohm from every node and hints for the bias and the DAC references
# let the operating point converge at ff_cold, where gmin and source stepping
# fail without them.
OPTIONS = "method=trap klu rshunt=1e12"
NODESET = (".nodeset v(xbias.ncore)=0.65 v(xbias.pcore)=0.55 v(pbias)=0.32 v(nbias)=1.0"
           " v(xdco.xdac.pmain)=0.6 v(xdco.xdac.nref)=0.95 v(xdco.xdac.pfine)=0.6 v(xdco.vring)=1.3")


# figures that the sign-off rows read
ROWS = ("transfer_errors",)
SWEEP = ("transfer_errors", "codes_seen", "dnl_max_lsb", "inl_max_lsb", "t_out_late_ns", "t_out_early_ns")


class BenchError(Exception):
    pass


class RunError(BenchError, figure_lines.RunFailure):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


#===============================================================================
# Decode and transfer errors
#===============================================================================
def decode(phq, cnta, cntb):
    """Phase, count and code from the output bits, as the logic reads them.

    phq is eight bits, cnta and cntb three bits each, LSB first. A phase
    pattern with no unique rising position is an error.
    """
    bits = list(phq) + list(cnta) + list(cntb)
    if len(phq) != 8 or len(cnta) != 3 or len(cntb) != 3:
        raise ValueError("decode needs 8 phase bits and two 3-bit counts")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"output bits are not all 0 or 1: {bits}")
    found = [i for i in range(8) if phq[i] == 1 and phq[(i + 1) % 8] == 0]
    if len(found) != 1:
        raise ValueError(f"phase pattern {phq} has no single edge")
    phase = found[0]
    source = cntb if phase < 4 else cnta
    count = sum(bit << k for k, bit in enumerate(source))
    return phase, count, 8 * count + phase


def transfer_errors(points, same=SAME_POSITION):
    """Count transfer faults in (position, reading) pairs.

    A reading is a code 0 to 63, -1 for low saturation or 64 for high
    saturation. Faults are: a code 0 to 63 never read, a step of 4 codes or
    more between neighbours, a step down between neighbours, and a step down
    that involves a saturation (a saturation with the wrong sign). Two points
    at a transition that lie closer than `same` may read in either order.
    """
    if points is None or len(points) < 2:
        raise ValueError("a transfer needs at least two points")
    rows = []
    for entry in points:
        try:
            position, reading = entry
        except (TypeError, ValueError):
            raise ValueError(f"malformed point {entry!r}")
        if not isinstance(reading, (int, np.integer)) or isinstance(reading, bool):
            raise ValueError(f"reading {reading!r} is not an integer")
        if not -1 <= reading <= 64:
            raise ValueError(f"reading {reading} is out of range")
        position = float(position)
        if not np.isfinite(position):
            raise ValueError("position is not finite")
        rows.append((position, int(reading)))
    rows.sort()
    readings = [reading for _, reading in rows]

    missing = len(set(range(64)) - set(readings))
    jumps = steps_down = wrong_sign = 0
    for (x0, before), (x1, after) in zip(rows[:-1], rows[1:]):
        if after < before and x1 - x0 < same and before - after == 1:
            continue
        if after < before:
            if before in (-1, 64) or after in (-1, 64):
                wrong_sign += 1
            else:
                steps_down += 1
        elif after - before >= 4:
            jumps += 1
    return dict(missing=missing, jumps=jumps, steps_down=steps_down, wrong_sign=wrong_sign,
                total=missing + jumps + steps_down + wrong_sign)


def flag_errors(cases):
    """Count (expected_late, expected_early, late, early) rows that disagree."""
    if cases is None:
        raise ValueError("no flag cases")
    count = 0
    for case in cases:
        if len(case) != 4 or any(value not in (0, 1) for value in case):
            raise ValueError(f"malformed flag case {case!r}")
        want_late, want_early, late, early = case
        count += int(want_late != late or want_early != early)
    return count


def locate(reference, edges, zero):
    """Code position of a reference after the divider edge whose clear it follows.

    reference and edges are in periods, zero is the code at which counting
    starts after an edge. The latest edge that leaves the position at zero or
    above is taken, so a reference that the TDC samples just before a clear
    belongs to the interval before it. None when no edge qualifies.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or not np.isfinite(reference):
        raise ValueError("edge and reference times must be finite")
    positions = 8 * (reference - edges) - zero
    valid = positions[positions >= 0]
    return float(valid.min()) if len(valid) else None


#===============================================================================
# Phase thresholds
#===============================================================================
def threshold_brackets(samples):
    """Bracket the eight phase thresholds from (sub-position, phase bits) pairs.

    A sub-position is in codes after a ph0 edge, 0 to 8. Phase bit p rises
    where the sampler for pair p decides for phase p, and the bracket for
    threshold p is the pair of neighbouring sub-positions (cyclic) across
    which bit p goes from 0 to 1. Samples within MIXED_SPAN codes of each
    other may read either way, because with 36 time steps a period a
    threshold at ff_cold moved by up to 0.15 step from one reference to
    another, and such a group counts as one rise or fall whose bracket spans
    it. Each bit must then rise once and fall once.
    """
    if samples is None or len(samples) < 8:
        raise ValueError("too few samples to bracket eight thresholds")
    rows = []
    for entry in samples:
        try:
            sub, bits = entry
            bits = [int(bit) for bit in bits]
        except (TypeError, ValueError):
            raise ValueError(f"malformed sample {entry!r}")
        sub = float(sub)
        if not np.isfinite(sub) or len(bits) != 8 or any(bit not in (0, 1) for bit in bits):
            raise ValueError(f"malformed sample {entry!r}")
        rows.append((sub % 8, bits))
    rows.sort(key=lambda row: row[0])
    brackets = []
    for p in range(8):
        changes = []
        for i, (sub, bits) in enumerate(rows):
            next_sub, next_bits = rows[(i + 1) % len(rows)]
            if bits[p] != next_bits[p]:
                changes.append([sub, next_sub + 8 if next_sub < sub else next_sub, next_bits[p] - bits[p]])
        groups = []
        for low, high, sign in changes:
            if groups and low - groups[-1][1] <= MIXED_SPAN:
                groups[-1][2] = high
                groups[-1][3] += sign
            else:
                groups.append([low, high, high, sign])
        if len(groups) > 1 and groups[0][0] + 8 - groups[-1][1] <= MIXED_SPAN:
            last = groups.pop()
            groups[0] = [last[0], last[1], groups[0][2] + 8, groups[0][3] + last[3]]
        rises = [group for group in groups if group[3] == 1]
        if len(rises) != 1 or len(groups) != 2 or sorted(group[3] for group in groups) != [-1, 1]:
            raise ValueError(f"phase bit {p} does not rise and fall once over the period")
        low, high = rises[0][0], rises[0][2]
        shift = 8 * np.floor(low / 8)
        brackets.append((float(low - shift), float(high - shift)))
    return brackets


def fine_targets(brackets, count=FINE_POINTS):
    """Sub-positions that split each bracket into count + 1 equal parts."""
    targets = []
    for low, high in brackets:
        if not high > low:
            raise ValueError(f"empty bracket {low}, {high}")
        targets += [(low + (high - low) * (k + 1) / (count + 1)) % 8 for k in range(count)]
    return sorted(targets)


def estimate_thresholds(samples):
    """Thresholds at the bracket centres, as an ascending ladder, and the largest half-width."""
    brackets = threshold_brackets(samples)
    centres = np.array([(low + high) / 2 for low, high in brackets])
    centres = centres - 8 * np.round((centres - np.arange(8) - centres[0]) / 8)
    centres = centres - 8 * np.round(np.mean(centres - np.arange(8)) / 8)
    return centres, float(max(high - low for low, high in brackets) / 2)


def nonlinearity(thresholds):
    """Threshold errors against an even ladder, in steps, with their mean removed."""
    values = np.asarray(thresholds, dtype=float)
    if values.shape != (8,) or not np.all(np.isfinite(values)):
        raise ValueError("eight finite thresholds are needed")
    offsets = values - np.arange(8)
    offsets = offsets - 8 * np.round((offsets - offsets[0]) / 8)
    return offsets - offsets.mean()


#===============================================================================
# Waveforms
#===============================================================================
def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    if marker not in data:
        raise RunError(f"{path} is not a binary raw file")
    cut = data.index(marker)
    header = data[:cut].decode(errors="replace").splitlines()
    names, points, count, listing = [], None, None, False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            listing = True
        elif listing and line.strip():
            names.append(line.split()[1].lower())
    if not count or not points or len(names) != count:
        raise RunError(f"{path} has an unreadable header")
    values = np.frombuffer(data[cut + len(marker):], dtype=np.float64)
    if values.size < points * count:
        raise RunError(f"{path} is short")
    values = values[: points * count].reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    sign = 1.0 if rising else -1.0
    above = sign * (value - level) > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ring_edges(wave):
    return crossings(wave["time"], wave["v(ph0)"] - wave["v(ph4)"], 0.0)


def ring_cycles(times, ring, period):
    """Times in ring periods, counted on the ring's own edges.

    Early in the sweep the ring's period can lie 0.2% above its median, which
    moves a point 38 codes after a divider edge by 0.09 code if the median is
    used. Outside the edges the count runs on at the given period.
    """
    times = np.asarray(times, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if len(ring) < 2 or not np.all(np.diff(ring) > 0) or not period > 0:
        raise BenchError("ring edges cannot place the references")
    cycles = np.interp(times, ring, np.arange(len(ring), dtype=float))
    cycles = np.where(times < ring[0], (times - ring[0]) / period, cycles)
    return np.where(times > ring[-1], len(ring) - 1 + (times - ring[-1]) / period, cycles)


def bit(wave, name, time, vdd):
    value = float(np.interp(time, wave["time"], wave[f"v({name})"]))
    if value > VDD_SHARE_HIGH * vdd:
        return 1
    if value < VDD_SHARE_LOW * vdd:
        return 0
    return None


#===============================================================================
# Deck
#===============================================================================
def fixture(env, band):
    vdd = env["vdd"]
    phases = " ".join(f"ph{i}" for i in range(8))
    bands = " ".join(f"band{k}" for k in range(6))
    fines = " ".join(f"fine{k}" for k in range(10))
    ms = " ".join(f"m{k}" for k in range(5))
    rows = [f".include {env['header']}", f".include {env['netlist']}"]
    if ".subckt sky130_fd_sc_hd__buf_2 " not in Path(env["netlist"]).read_text().lower():
        rows.append(f".include {KIT}")
    rows += [f".include {ROOT / 'cells/dco.spice'}", f".include {ROOT / 'cells/mmd.spice'}", "",
             f"vsup vdda 0 {vdd}", "vss vssa 0 0"]

    # static controls
    levels = {f"band{k}": (band >> k) & 1 for k in range(6)}
    levels.update({f"fine{k}": (env.get("fine", FINE) >> k) & 1 for k in range(10)})
    levels.update({f"m{k}": (MODULUS >> k) & 1 for k in range(5)})
    levels.update({"bias_en": 1, "dco_en": 1})
    for name, level in levels.items():
        rows += [f"v{name} {name}_s 0 {vdd if level else 0}",
                 f"r{name} {name}_s {name} {SOURCE_OHMS}"]

    # analog blocks as at the top level
    rows += [
        "", "xbias vdda vssa bias_en pbias nbias bias",
        f"xdco vdda vssa pbias dco_en {bands} {fines} {phases} dco",
        "xd2s_out vdda vssa ph0 ph4 clk_v d2s_buffer",
        "xd2s_ckv vdda vssa ph2 ph6 ckv d2s_buffer",
        "xd2s_dum1 vdda vssa ph1 ph5 dummy1 d2s_buffer",
        "xd2s_dum3 vdda vssa ph3 ph7 dummy3 d2s_buffer",
        "xload_v clk_v vssa vssa vdda vdda clk_v_x sky130_fd_sc_hd__inv_2",
        "xload_1 dummy1 vssa vssa vdda vdda dummy1_x sky130_fd_sc_hd__inv_2",
        "xload_3 dummy3 vssa vssa vdda vdda dummy3_x sky130_fd_sc_hd__inv_2",
        "xq_fdiv fdiv vssa vssa vdda vdda fdiv_q sky130_fd_sc_hd__buf_2",
    ]
    rows.append(f"xmmd vdda vssa ckv {ms} mmd_rst fdiv mmd")

    # reference through the kit clock buffer, outputs into the logic's buffers
    rows += [
        "", "rref ref_s ref_in 100",
        "xrefbuf ref_in vssa vssa vdda vdda ref sky130_fd_sc_hd__clkbuf_4",
        "xrefq ref vssa vssa vdda vdda ref_q sky130_fd_sc_hd__buf_2",
        f"xtdc vdda vssa {phases} ref fdiv {' '.join(OUTPUTS)} tdc",
    ]
    rows += [f"xq_{name} {name} vssa vssa vdda vdda {name}_q sky130_fd_sc_hd__buf_2"
             for name in OUTPUTS]
    # ramp at vdda keeps the DAC's gate filters bypassed, as after en in the IP
    rows.append(".ic " + " ".join(f"v(ph{i})={1.2 if i < 4 else 0}" for i in range(8))
                + f" v(xdco.xdac.ramp)={vdd:.4g}")
    return rows


def pwl(name, node, edges, vdd, start_high=False, breakpoints=True):
    """Source with an edge of EDGE_S at each listed time, alternating levels.

    Without breakpoints the same waveform comes from a B source. A pwl
    voltage source puts a breakpoint on every corner, and ngspice cuts the
    step to a tenth after each, which cost the sweep 13% more time points.
    """
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for when in edges:
        points.append((when, level))
        level = vdd - level
        points.append((when + EDGE_S, level))
    if breakpoints:
        text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        return [f"v{name} {node} 0 pwl({text})"]
    # a B source's pwl runs on along its last segment, so it ends on a flat one
    points.append((points[-1][0] + 1.0, level))
    pairs = [f"{t:.6e}, {v:.4g}" for t, v in points]
    lines = [", ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return [f"b{name} {node} 0 v=pwl(time, {lines[0]}"] + [f"+ , {line}" for line in lines[1:]] + ["+ )"]


def deck(env, title, band, ref_edges, release, stop, step, vring=None, saved=(), state=None,
         keep_state=False, breakpoints=True):
    """A run with the divider held in reset until release.

    release None holds the divider throughout, and zero leaves it running
    from the start. state is a list of .ic rows that replace the ring kick,
    and keep_state writes every node to state.raw for the next run.
    """
    rows = [f"* tdc bench, {title}"] + fixture(env, band)
    if state is not None:
        rows[-1:] = state
    elif vring is not None:
        rows[-1] += f" v(xdco.vring)={vring:.4f}"
    rows += pwl("ref", "ref_s", ref_edges, env["vdd"], breakpoints=breakpoints)
    if release is not None and release <= 0:
        rows += pwl("rst", "mmd_rst_s", [], env["vdd"])
    else:
        rows += pwl("rst", "mmd_rst_s", [] if release is None else [release], env["vdd"], start_high=True)
    rows.append(f"rmmd_rst mmd_rst_s mmd_rst {SOURCE_OHMS}")
    names = ["ref", "fdiv", "ph0", "ph4"] + OUTPUTS + [f"{name}_q" for name in OUTPUTS]
    saved = " ".join([f"v({name})" for name in names] + list(saved))
    rows += ([] if state is not None else [NODESET]) + [
        f".options {OPTIONS}", ".control", "set filetype=binary",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", "rusage all", f"write {title}.raw {saved}"]
    if keep_state:
        rows.append("write state.raw")
    rows += [".endc", ".end"]
    return "\n".join(rows) + "\n"


def state_rows(path):
    """.ic rows that start a run from the last point of a saved run.

    Device-internal nodes and branch currents do not carry over, and the
    operating point with every node held sets them again.
    """
    if not Path(path).exists():
        raise RunError(f"no saved state at {path}")
    last = {name: values[-1] for name, values in read_raw(path).items()}
    rows = []
    for name, value in sorted(last.items()):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node == "time" or "#" in node or "(" in node or not np.isfinite(value):
            continue
        rows.append(f".ic v({node})={value:.6g}")
    if len(rows) < 200 or ".ic v(xdco.vring)" not in "\n".join(rows):
        raise RunError(f"{path} holds too few nodes for a saved state ({len(rows)})")
    return rows


def run_deck(env, title, text):
    folder = env["dir"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{title}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{title}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{title}.log").write_text(result.stdout + result.stderr)
    raw = folder / f"{title}.raw"
    if result.returncode != 0 or not raw.exists():
        raise RunError(f"ngspice failed on {title} (see {folder / (title + '.log')})")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() and "no error" not in line.lower():
            raise RunError(f"ngspice reported on {title}: {line.strip()}")
    return read_raw(raw)


#===============================================================================
# Ring start, band and calibration
#===============================================================================
def band_sources(env, segments):
    """Band bits that step through (start time, band) segments."""
    vdd, rows = env["vdd"], []
    for k in range(6):
        level = [((band >> k) & 1) * vdd for _, band in segments]
        points = [(0.0, level[0])]
        for (when, _), before, after in zip(segments[1:], level[:-1], level[1:]):
            if before != after:
                points += [(when, before), (when + EDGE_S, after)]
        text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        rows.append(f"vband{k} band{k}_s 0 pwl({text})")
    return rows


def start(env, bands):
    """Period and vring at each band, from a plain start at the first one.

    The first band runs for START_S, which brings vring near its running
    level, and each later band for SEGMENT_S, which is long enough for the
    ring's frequency but not for vring, so only the first band's vring is
    returned.
    """
    segments = [(0.0, bands[0])] + [(START_S + k * SEGMENT_S, band) for k, band in enumerate(bands[1:])]
    stop = START_S + (len(bands) - 1) * SEGMENT_S
    title = f"start{bands[0]}" + ("" if env.get("fine", FINE) == FINE else f"_fine{env['fine']}")
    text = deck(env, title, bands[0], [], None, stop, START_STEP_S, saved=["v(xdco.vring)"])
    if len(bands) > 1:
        text = "\n".join(row for row in text.split("\n") if not row.startswith("vband"))
        text = text.replace(".endc\n.end\n", ".endc\n" + "\n".join(band_sources(env, segments)) + "\n.end\n")
    wave = run_deck(env, title, text)
    edges = ring_edges(wave)
    periods = {}
    for k, (begin, band) in enumerate(segments):
        end = segments[k + 1][0] if k + 1 < len(segments) else stop
        inside = edges[(edges > max(begin + 0.7e-9, end - 4.5e-9)) & (edges < end)]
        if len(inside) < 2:
            raise BenchError(f"the ring did not run in band {band}")
        periods[band] = float(np.mean(np.diff(inside[-3:])))
    window = (wave["time"] > START_S - 3e-9) & (wave["time"] < START_S)
    return periods, float(np.mean(wave["v(xdco.vring)"][window]))


def choose_band(env):
    """The slowest band whose frequency at fine code FINE is at or above TARGET_HZ, with its vring.

    The period grows nearly linearly with the band, so two bands in one run
    place the target, and start runs at the band found and its neighbour
    confirm it. Where no band reaches the target, band 0 at fine code
    TOP_FINE is returned, and the last value tells whether that reaches it.
    """
    periods, vring = start(env, [BAND_GUESS, BAND_PROBE])
    measured = {BAND_GUESS: (periods[BAND_GUESS], vring)}
    slope = (periods[BAND_PROBE] - periods[BAND_GUESS]) / (BAND_PROBE - BAND_GUESS)
    if not slope > 0:
        raise BenchError(f"the period does not grow with the band: {periods}")
    band = int(np.clip(np.floor(BAND_GUESS + (1 / TARGET_HZ - periods[BAND_GUESS]) / slope), 0, 63))

    def reaches(band):
        if band not in measured:
            found, vring = start(env, [band])
            measured[band] = (found[band], vring)
        return measured[band][0] * TARGET_HZ <= 1

    found = search_band(reaches, band)
    if found is not None:
        return found, measured[found][0], measured[found][1], True

    # the ring's highest frequency, set in env for every later run
    env["fine"] = TOP_FINE
    periods, vring = start(env, [0])
    log(f"no band reaches {TARGET_HZ / 1e9:.2f} GHz at fine {FINE}: band 0 runs at "
        f"{1e-9 / measured[0][0]:.4f} GHz there and {1e-9 / periods[0]:.4f} GHz at fine {TOP_FINE}")
    if periods[0] * TARGET_HZ <= 1:
        return 0, periods[0], vring, True
    return 0, periods[0], vring, False


def search_band(reaches, band):
    """The highest band for which reaches(band) holds, from a first guess, or None."""
    if reaches(band):
        while band < 63 and reaches(band + 1):
            band += 1
        return band
    while band > 0:
        band -= 1
        if reaches(band):
            return band
    return None


def calibrate(env, band, period, vring):
    """Ring period under reference activity, with vring preset, and the state for the sweep.

    vring starts at its running level, so that the large fine DAC mirror is
    not kicked at start-up and the ring settles within SETTLE_S. The divider
    is released two periods after that, as the sweep needs it, and the run
    ends after its first edge. The sweep and the fill run start from the last
    point, so the divider edges of all three runs fall alike.
    """
    stop = SETTLE_S + CALIBRATE_CYCLES * period
    refs = []
    for k in range(CALIBRATE_CYCLES // 3 + 1):
        rise = SETTLE_S + (3 * k - 2) * period
        refs += [rise, rise + 1.5 * period]
    step = period / STEPS_PER_CYCLE
    release = SETTLE_S + 2 * period
    (env["dir"] / "state.raw").unlink(missing_ok=True)
    wave = run_deck(env, "calibrate", deck(env, "calibrate", band, refs, release, stop, step, vring=vring,
                                           keep_state=True, breakpoints=False))
    state = state_rows(env["dir"] / "state.raw")
    (env["dir"] / "state.raw").unlink()
    end = float(wave["time"][-1])
    fdiv = crossings(wave["time"], wave["v(fdiv)"], env["vdd"] / 2)
    if not len(fdiv) or fdiv[0] < release:
        raise BenchError("the divider gave no edge in the calibration run")
    edges = ring_edges(wave)
    edges = edges[edges > SETTLE_S - period]
    if len(edges) < CALIBRATE_CYCLES - 2:
        raise BenchError("too few ring edges in the calibration")
    periods = np.diff(edges)
    if np.ptp(periods) > 0.01 * periods.mean():
        raise BenchError(f"ring period still moving after settling: {periods}")
    pairs = (edges[2:] - edges[:-2]) / 2
    slope, level = np.polyfit(edges[1:-1], pairs, 1)
    period = float(level + slope * edges[-1])
    delay = buffer_delay(wave, refs, env["vdd"])
    log(f"band {band}, ring period {period * 1e9:.4f} ns, reference buffer {delay * 1e12:.0f} ps, "
        f"vring {vring:.3f} V")
    return dict(period=period, vring=vring, step=step, delay=delay, band=band, state=state,
                fdiv=fdiv - end, edge=float(edges[-1] - end))


def buffer_delay(wave, planned, vdd):
    """Time from the start of a planned source edge to the reference at the TDC."""
    seen = crossings(wave["time"], wave["v(ref)"], vdd / 2)
    sent = np.asarray(planned[0::2][: len(seen)])
    if len(seen) != len(planned) // 2:
        raise BenchError(f"{len(seen)} reference edges seen, {len(planned) // 2} planned")
    return float(np.median(seen - sent))


#===============================================================================
# Transfer sweep
#===============================================================================
def plan(cal):
    """Reference edges of the sweep, which starts from the calibration's last point."""
    period = cal["period"]
    lines = MODULUS / SPACING
    if abs(lines - round(lines)) > 1e-9:
        raise BenchError(f"references {SPACING} periods apart do not fall on lines at modulus {MODULUS}")
    edge = cal["edge"] + np.ceil((LEAD_CYCLES * period - cal["edge"]) / period) * period
    first = edge + FIRST_SUB / 8 * period - cal["delay"]
    rises = [first + k * (SPACING + VERNIER_STEP / 8) * period for k in range(VERNIER_POINTS)]
    rises.append(rises[-1] + (EARLY_GAP + 0.45) * period)

    # One divider edge between neighbours, as in lock, so every precharge
    # follows a clear
    for _ in range(LOCKED_POINTS):
        rises.append(rises[-1] + LOCKED_SPACING * period)
    refs = []
    for rise in rises:
        refs += [rise, rise + SPACING / 2 * period]
    return refs, refs[-1] + 2 * period


def sample(wave, env, rises, ring):
    """Outputs read just before the next reference, and their changes after this one."""
    vdd = env["vdd"]
    changes = {}
    for name in OUTPUTS:
        trace = wave[f"v({name}_q)"]
        changes[name] = np.sort(np.concatenate([crossings(wave["time"], trace, vdd / 2, True),
                                                crossings(wave["time"], trace, vdd / 2, False)]))
    rows = []
    for k, rise in enumerate(rises):
        after = rises[k + 1] if k + 1 < len(rises) else wave["time"][-1]
        before = ring[ring <= rise]
        if len(before) < 3:
            rows.append(None)
            continue
        index = len(before) - 1
        low, high = index - 2, min(index + 2, len(ring) - 1)
        period = (ring[high] - ring[low]) / (high - low)
        values = {name: bit(wave, f"{name}_q", after - 30e-12, vdd) for name in OUTPUTS}
        moves = {group: [t - rise for name in names for t in changes[name] if rise < t < after]
                 for group, names in GROUPS.items()}
        rows.append(dict(rise=rise, period=period, sub=(rise - before[-1]) / period * 8,
                         values=values, moves=moves))
    return rows


def reading_of(row):
    values = row["values"]
    if any(value is None for value in values.values()):
        raise ValueError("an output is between logic levels")
    phase, count, code = decode([values[f"phq{i}"] for i in range(8)],
                                [values[f"cnta{i}"] for i in range(3)],
                                [values[f"cntb{i}"] for i in range(3)])
    return phase, count, code, values["late"], values["early"]


def check_divider(fdiv, period, modulus=MODULUS):
    """Fail unless every divider interval is modulus ring periods."""
    intervals = np.round(np.diff(np.asarray(fdiv, dtype=float)) / period)
    if len(intervals) < 1 or not np.all(np.isfinite(intervals)):
        raise BenchError("no divider interval to check")
    if np.any(intervals != modulus):
        raise BenchError(f"the divider gave intervals of {sorted(set(intervals.astype(int).tolist()))} "
                         f"periods, the sweep is planned for {modulus}")


def evaluate(env, wave, earlier=()):
    """Transfer points, flag cases and sub-positions of a sweep.

    earlier holds divider edges of the run that the sweep continues, in the
    sweep's time, which place the references ahead of its own first edge.
    """
    vdd = env["vdd"]
    ring = ring_edges(wave)
    fdiv = np.concatenate([np.asarray(earlier, dtype=float),
                           crossings(wave["time"], wave["v(fdiv)"], vdd / 2)])
    rises = crossings(wave["time"], wave["v(ref)"], vdd / 2)
    if len(fdiv) < 3:
        raise BenchError("the divider did not run")
    period = float(np.median(np.diff(ring)))
    check_divider(fdiv, period)
    rows = sample(wave, env, rises, ring)

    invalid = 0
    readings = []
    for row in rows:
        reading = None
        if row is not None and row["rise"] > fdiv[0]:
            try:
                reading = reading_of(row)
            except ValueError as error:
                log(f"unreadable outputs at {row['rise'] * 1e9:.3f} ns: {error}")
                invalid += 1
        readings.append(reading)

    # code zero against the divider edge
    clears = ring_cycles(fdiv, ring, period)
    offsets = []
    for row, reading in zip(rows, readings):
        if reading is None:
            continue
        x = 8 * (ring_cycles(row["rise"], ring, period) - clears[fdiv <= row["rise"]][-1])
        if 8 <= reading[2] <= 55:
            offsets.append(x - (reading[2] + 0.5))
    if len(offsets) < 10:
        raise BenchError("too few in-range points to place the transfer")
    zero = float(np.median(offsets))
    log(f"code zero lies {zero:.2f} codes after fdiv")

    points, cases, subs = [], [], []
    previous = None
    for row, reading in zip(rows, readings):
        if reading is None:
            previous = None
            continue
        cycle = float(ring_cycles(row["rise"], ring, period))
        near = 8 * (cycle - clears) - zero
        position = locate(cycle, clears, zero)
        if position is None:
            continue
        if np.any(np.abs(near) < LOW_MARGIN):
            pass
        elif LOW_MARGIN <= position <= 64 - HIGH_MARGIN:
            points.append((position, reading[2]))
        elif position >= 64 + HIGH_MARGIN:
            points.append((position, 64 if reading[1] == 7 else reading[2]))
        subs.append((row["sub"], [row["values"][f"phq{i}"] for i in range(8)]))

        # A clear that may fall on either side of a flag read is not judged.
        unsure = bool(np.any(np.abs(near - CLEAR_LAG) < CLEAR_SPREAD))
        if previous is not None and not unsure and not previous[1]:
            seen = int(np.count_nonzero((previous[0] <= CLEAR_LAG) & (near > CLEAR_LAG)))
            cases.append((int(seen == 0), int(seen >= 2), reading[3], reading[4]))
        previous = (near, unsure)

    return dict(points=points, cases=cases, invalid=invalid, zero=zero, subs=subs, rows=rows,
                fdiv=fdiv, period=period)


def phase_steps(samples):
    """Largest code width error and threshold error over the period, in steps."""
    thresholds, _ = estimate_thresholds(samples)
    width = np.diff(np.append(thresholds, thresholds[0] + 8))
    return float(np.max(np.abs(width - 1))), float(np.max(np.abs(nonlinearity(thresholds))))


def fill(env, cal, sweep, codes):
    """Place one reference in the middle of each listed code.

    The run starts from the calibration's last point, as the sweep does, so
    that its divider edges fall where the sweep's did. Each divider interval
    takes as many of the codes as the reference spacing allows.
    """
    period, zero = sweep["period"], sweep["zero"]
    edges = sweep["fdiv"]
    left = sorted(codes)
    refs, last = [], -np.inf
    for edge in edges:
        for code in list(left):
            rise = edge + (zero + code + 0.5) * period / 8 - sweep["delay"]
            if rise >= LEAD_CYCLES * period and rise - last >= SPACING * period:
                refs += [rise, rise + SPACING / 2 * period]
                last = rise
                left.remove(code)
        if not left:
            break
    if left:
        raise BenchError("the fill run ran out of divider edges")
    wave = run_deck(env, "fill", deck(env, "fill", cal["band"], refs, 0.0, refs[-1] + 2 * period,
                                      cal["step"], state=cal["state"], breakpoints=False))
    fdiv = np.concatenate([cal["fdiv"], crossings(wave["time"], wave["v(fdiv)"], env["vdd"] / 2)])
    rises = crossings(wave["time"], wave["v(ref)"], env["vdd"] / 2)
    if len(rises) != len(refs) // 2:
        raise BenchError(f"{len(rises)} reference edges seen in the fill run, {len(refs) // 2} planned")
    ring = ring_edges(wave)
    clears = ring_cycles(fdiv, ring, period)
    points = []
    for row in sample(wave, env, rises, ring):
        try:
            reading = reading_of(row)
        except (ValueError, TypeError) as error:
            raise BenchError(f"unreadable outputs in the fill run: {error}")
        position = locate(float(ring_cycles(row["rise"], ring, period)), clears, zero)
        if position is None:
            raise BenchError("a fill reference came before the first divider edge")
        points.append((position, reading[2]))
    return points


#===============================================================================
# Phase thresholds for the model
#===============================================================================
def threshold_pass(env, cal, targets, title, ring=None, delay=0.0):
    """One run with a reference at each target sub-position, FIT_SPACING periods or more apart.

    Without ring edges the references follow the start period. With the ring
    edges and buffer delay of an earlier pass, which this run repeats until
    its first reference, they land on their targets.
    """
    period = cal["period"]
    if ring is None:
        ring = SETTLE_S + period * np.arange((FIT_SPACING + 2) * len(targets) + 16)
    ring = np.asarray(ring)
    first = int(np.searchsorted(ring, SETTLE_S)) + 2
    refs, cycle, previous = [], first, None
    for target in targets:
        cycle += FIT_SPACING if previous is None or target > previous else FIT_SPACING + 1
        edge = ring[cycle] if cycle < len(ring) else ring[-1] + (cycle - len(ring) + 1) * period
        refs += [edge + target * period / 8 - delay, edge + target * period / 8 - delay + FIT_HIGH * period]
        previous = target
    wave = run_deck(env, title, deck(env, title, cal["band"], refs, None, refs[-1] + 1.5 * period,
                                     cal["step"], vring=cal["vring"]))
    edges = ring_edges(wave)
    rises = crossings(wave["time"], wave["v(ref)"], env["vdd"] / 2)
    if len(rises) != len(targets):
        raise BenchError(f"{len(rises)} reference edges seen in {title}, {len(targets)} planned")
    samples = []
    for k, rise in enumerate(rises):
        after = rises[k + 1] if k + 1 < len(rises) else wave["time"][-1]
        before, later = edges[edges <= rise], edges[edges > rise]
        if not len(before) or not len(later):
            raise BenchError(f"{title}: a reference lies outside the ring edges")
        bits = [bit(wave, f"phq{i}", after - 30e-12, env["vdd"]) for i in range(8)]
        if any(value is None for value in bits):
            raise BenchError(f"{title}: a phase output is between logic levels")
        samples.append(((rise - before[-1]) / (later[0] - before[-1]) * 8, bits))
    return samples, edges, buffer_delay(wave, refs, env["vdd"])


def phase_thresholds(header, netlist, folder, vdd, band=None, steps=FIT_STEPS):
    """Measure the eight phase thresholds of the TDC over one DCO period.

    Runs the DCO, its loads and the TDC at a corner (the header's), with the
    divider held in reset, and returns a dict: thresholds (eight positions, in steps
    after the ring's ph0 edge as the reference reaches the TDC, where phases
    0 to 7 begin), nonlinearity (their errors against an even ladder, mean
    removed, in steps), resolution (largest half-width of a final bracket,
    in steps), period_s, band and cpu_s. The band defaults to the one the
    transfer sweep uses, at or just above TARGET_HZ at fine code FINE, and
    steps is the number of time steps a DCO period.
    """
    env = dict(header=str(Path(header).resolve()), netlist=str(Path(netlist).resolve()),
               dir=Path(folder).resolve(), vdd=float(vdd))
    env["dir"].mkdir(parents=True, exist_ok=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if band is None:
        band, period, vring, _ = choose_band(env)
    else:
        periods, vring = start(env, [band])
        period = periods[band]
    cal = dict(period=period, vring=vring, step=period / steps, band=band)
    coarse = [(0.5 * COARSE_STEP + k * COARSE_STEP) % 8 for k in range(COARSE_POINTS)]
    samples, ring, delay = threshold_pass(env, cal, coarse, "coarse")
    brackets = threshold_brackets(samples)
    fine, _, _ = threshold_pass(env, cal, fine_targets(brackets), "fine", ring, delay)
    thresholds, resolution = estimate_thresholds(samples + fine)
    settled = ring[ring > SETTLE_S]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return dict(thresholds=[float(t) for t in thresholds],
                nonlinearity=[float(e) for e in nonlinearity(thresholds)],
                resolution=resolution,
                period_s=float(np.mean(np.diff(settled))), band=band,
                cpu_s=after.ru_utime + after.ru_stime - usage.ru_utime - usage.ru_stime)


#===============================================================================
# Main
#===============================================================================
def environment():
    try:
        env = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                   dir=Path(os.environ["SIGNOFF_DIR"]), vdd=float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise BenchError(f"sign-off environment incomplete: {error}")
    env["dir"].mkdir(parents=True, exist_ok=True)
    return env


def report(values, problems, stopped=None):
    """Print the measured figures, then a failed line for each row figure
    without a value, and return the exit status."""
    return figure_lines.report("tdc", ROWS, values, problems, stopped)


def main(values, problems):
    """Fills values with every figure that could be measured, and problems
    with (names, reason) for those that could not."""
    env = environment()
    try:
        band, period, vring, reached = choose_band(env)
        cal = calibrate(env, band, period, vring)
        refs, stop = plan(cal)
    except (BenchError, ValueError) as error:
        problems.append((SWEEP, figure_lines.because("band and calibration", error)))
        return
    try:
        wave = run_deck(env, "sweep", deck(env, "sweep", band, refs, 0.0, stop, cal["step"],
                                           state=cal["state"], breakpoints=False))
        sweep = evaluate(env, wave, cal["fdiv"])
    except (BenchError, ValueError) as error:
        # the calibration's period is all there is to show
        values["f_ghz"] = f"{1e-9 / cal['period']:.4f}"
        values["band"] = band
        values["fine"] = env.get("fine", FINE)
        problems.append((SWEEP, figure_lines.because("the sweep", error)))
        return
    sweep["delay"] = cal["delay"]
    values["f_ghz"] = f"{1e-9 / sweep['period']:.4f}"
    values["band"] = band
    values["fine"] = env.get("fine", FINE)

    # transfer, the row's figure only with the ring at the target
    try:
        missing = sorted(set(range(64)) - {reading for _, reading in sweep["points"]})
        if 0 < len(missing) <= FILL_LIMIT:
            log(f"codes {missing} fell between vernier lines, placing them again")
            sweep["points"] += fill(env, cal, sweep, missing)
        faults = transfer_errors(sweep["points"])
        flags = flag_errors(sweep["cases"])
        log(f"faults {faults}, flag mismatches {flags} of {len(sweep['cases'])}, "
            f"unreadable {sweep['invalid']}")
        errors = faults["total"] + flags + sweep["invalid"]
        if reached:
            values["transfer_errors"] = errors
        else:
            values["transfer_errors_below_target"] = errors
            problems.append((("transfer_errors",), f"the ring does not reach {TARGET_HZ / 1e9:.2f} GHz "
                                                   "(count under transfer_errors_below_target)"))
        values["codes_seen"] = len({reading for _, reading in sweep["points"] if 0 <= reading <= 63})
    except (BenchError, ValueError) as error:
        problems.append((("transfer_errors", "codes_seen"), figure_lines.because("transfer errors", error)))

    try:
        dnl, inl = phase_steps(sweep["subs"])
        values["dnl_max_lsb"] = f"{dnl:.3f}"
        values["inl_max_lsb"] = f"{inl:.3f}"
    except ValueError as error:
        problems.append((("dnl_max_lsb", "inl_max_lsb"), f"phase thresholds: {error}"))

    timing = {group: [t for row in sweep["rows"] if row for t in row["moves"][group]]
              for group in GROUPS}
    if all(timing.values()):
        everything = [t for times in timing.values() for t in times]
        values["t_out_late_ns"] = f"{max(everything) * 1e9:.3f}"
        values["t_out_early_ns"] = f"{min(everything) * 1e9:.3f}"
        for group, times in timing.items():
            values[f"t_{group}_late_ns"] = f"{max(times) * 1e9:.3f}"
            values[f"t_{group}_early_ns"] = f"{min(times) * 1e9:.3f}"
    else:
        problems.append((("t_out_late_ns", "t_out_early_ns"), "an output group never changed after a reference"))


def bench():
    values, problems = {}, []
    stopped = figure_lines.guarded(main, BenchError, values, problems)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = f"{usage.ru_utime + usage.ru_stime:.0f}"
    return report(values, problems, stopped)


if __name__ == "__main__":
    sys.exit(bench())
