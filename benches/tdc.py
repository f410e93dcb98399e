#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# tdc.py  TDC transfer sweep on the DCO and divider output stage
#-------------------------------------------------------------------------------
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

#===============================================================================
# Settings
#===============================================================================
BAND             = 4          # near 0.8 GHz at tt, mid fine code
FINE             = 512
STEPS_PER_CYCLE  = 36
EDGE_S           = 60e-12
SOURCE_OHMS      = 100
START_S          = 12e-9      # plain start, for the running vring and a first period
SETTLE_S         = 12e-9      # ring settling with vring preset
CALIBRATE_CYCLES = 12
PERIOD_GUESS_S   = 1.2e-9     # only for the first run's step

# With 11 periods between fdiv edges and references 2 periods apart, the
# vernier lays 11 interleaved lines of points across the transfer. 116 points
# 0.077 codes apart make neighbouring lines overlap while the step holds to
# 0.006 codes. The ring period drifts more than that at some corners, so a
# short fill run places any code that still falls between the lines.
START_SUB        = -0.2       # first vernier reference, in codes after a ph0 edge
VERNIER_STEP     = 0.077      # codes a reference edge moves against the ring
VERNIER_POINTS   = 116
VERNIER_SPACING  = 2          # DCO periods between vernier reference edges
VERNIER_MODULUS  = 11         # DCO periods between fdiv edges in the vernier
HIGH_MARGIN      = 0.6        # codes kept clear of a saturation edge when judging
LOW_MARGIN       = 0.6
SAME_POSITION    = 0.05       # codes; closer neighbours may read in either order
FILL_SPACING     = 3          # DCO periods between reference edges of a fill run
FILL_LIMIT       = 8          # more missing codes than this are a fault, not a gap
VDD_SHARE_HIGH   = 0.8
VDD_SHARE_LOW    = 0.2

# Flag sequence in DCO periods: fdiv launches, then (cycle, codes after ph0,
# kind) for each reference edge. None places the edge between an fdiv edge
# and the counter clear that follows it.
SEQUENCE_FDIV = [0, 11, 19, 23, 31, 47]
SEQUENCE_REFS = [(3, 2, "settle"), (8, 4, "late"), (11, None, "below"), (16, 4, "normal"),
                 (26, 2, "early"), (30, 5.5, "before"), (41, 2, "high"), (47, 0.5, "top")]

OUTPUTS = ([f"phq{i}" for i in range(8)] + [f"cnta{i}" for i in range(3)]
           + [f"cntb{i}" for i in range(3)] + ["early", "late"])
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ROOT = Path.cwd()
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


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


#===============================================================================
# Waveforms
#===============================================================================
def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    if marker not in data:
        raise BenchError(f"{path} is not a binary raw file")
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
        raise BenchError(f"{path} has an unreadable header")
    values = np.frombuffer(data[cut + len(marker):], dtype=np.float64)
    if values.size < points * count:
        raise BenchError(f"{path} is short")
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


def local_period(edges, time):
    index = int(np.clip(np.searchsorted(edges, time), 2, len(edges) - 2))
    return (edges[index + 1] - edges[index - 2]) / 3


#===============================================================================
# Deck
#===============================================================================
def fixture(env):
    vdd = env["vdd"]
    phases = " ".join(f"ph{i}" for i in range(8))
    bands = " ".join(f"band{k}" for k in range(6))
    fines = " ".join(f"fine{k}" for k in range(10))
    rows = [f".include {env['header']}", f".include {env['netlist']}"]
    if ".subckt sky130_fd_sc_hd__buf_2 " not in Path(env["netlist"]).read_text().lower():
        rows.append(f".include {KIT}")
    rows += [f".include {ROOT / 'cells/dco.spice'}", "",
             f"vsup vdda 0 {vdd}", "vss vssa 0 0"]

    # static controls
    levels = {f"band{k}": (BAND >> k) & 1 for k in range(6)}
    levels.update({f"fine{k}": (FINE >> k) & 1 for k in range(10)})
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
    ]

    # The divider's own clock gate and retiming flop launch fdiv from ckv, and
    # a source sets which ckv edges launch it.
    rows += [
        "", "xfd_gate ckv vdda vssa vssa vdda vdda fd_clock sky130_fd_sc_hd__dlclkp_4",
        "rfd_d fd_s fd_d 100",
        "xfd_flop fd_clock fd_d vdda vssa vssa vdda vdda fdiv sky130_fd_sc_hd__dfrtp_2",
        "xq_fdiv fdiv vssa vssa vdda vdda fdiv_q sky130_fd_sc_hd__buf_2",
    ]

    # reference through the kit clock buffer
    rows += [
        "", "rref ref_s ref_in 100",
        "xrefbuf ref_in vssa vssa vdda vdda ref sky130_fd_sc_hd__clkbuf_4",
        "xrefq ref vssa vssa vdda vdda ref_q sky130_fd_sc_hd__buf_2",
        f"xtdc vdda vssa {phases} ref fdiv {' '.join(OUTPUTS)} tdc",
    ]
    rows += [f"xq_{name} {name} vssa vssa vdda vdda {name}_q sky130_fd_sc_hd__buf_2"
             for name in OUTPUTS]
    rows.append(".ic " + " ".join(f"v(ph{i})={1.2 if i < 4 else 0}" for i in range(8)))
    return rows


def pwl(name, node, edges, vdd, start_high=False):
    """Source with an edge of EDGE_S at each listed time, alternating levels."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for when in edges:
        points.append((when, level))
        level = vdd - level
        points.append((when + EDGE_S, level))
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"v{name} {node} 0 pwl({text})"]


def deck(env, title, ref_edges, fd_edges, stop, step, vring=None, saved=()):
    rows = [f"* tdc bench, {title}"] + fixture(env)
    if vring is not None:
        rows[-1] += f" v(xdco.vring)={vring:.4f}"
    rows += pwl("ref", "ref_s", ref_edges, env["vdd"])
    rows += pwl("fd", "fd_s", fd_edges, env["vdd"])
    saved = " ".join([f"v({name})" for name in ["ref", "fdiv", "ph0", "ph4"] + OUTPUTS] + list(saved))
    rows += [".options method=trap", ".control", "set filetype=binary",
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
             f"write {title}.raw {saved}", ".endc", ".end"]
    return "\n".join(rows) + "\n"


def run_deck(env, title, text):
    folder = env["dir"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{title}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{title}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{title}.log").write_text(result.stdout + result.stderr)
    raw = folder / f"{title}.raw"
    if result.returncode != 0 or not raw.exists():
        raise BenchError(f"ngspice failed on {title} (see {folder / (title + '.log')})")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() and "no error" not in line.lower():
            raise BenchError(f"ngspice reported on {title}: {line.strip()}")
    return read_raw(raw)


#===============================================================================
# Plan
#===============================================================================
def start(env):
    """Ring period and vring after a short start, from the plain operating point."""
    wave = run_deck(env, "start", deck(env, "start", [], [], START_S,
                                       PERIOD_GUESS_S / STEPS_PER_CYCLE, saved=["v(xdco.vring)"]))
    edges = ring_edges(wave)
    if len(edges) < 4:
        raise BenchError("the ring did not start")
    window = wave["time"] > START_S - 3e-9
    vring = float(np.mean(wave["v(xdco.vring)"][window]))
    return float(np.mean(np.diff(edges[-3:]))), vring


def calibrate(env, period, vring):
    """Ring period under reference activity, its edge phase and the fdiv launch.

    vring starts at its running level, so that the large fine DAC mirror is
    not kicked at start-up and the ring settles within SETTLE_S.
    """
    stop = SETTLE_S + CALIBRATE_CYCLES * period
    refs = []
    for k in range(CALIBRATE_CYCLES // VERNIER_SPACING + 2):
        rise = SETTLE_S + (VERNIER_SPACING * k - 2) * period
        refs += [rise, rise + VERNIER_SPACING * period / 2]
    launch_at = SETTLE_S + 3.5 * period
    step = period / STEPS_PER_CYCLE
    wave = run_deck(env, "calibrate", deck(env, "calibrate", refs, [launch_at, launch_at + 2 * period],
                                           stop, step, vring=vring))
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
    fdiv = crossings(wave["time"], wave["v(fdiv)"], env["vdd"] / 2)
    if len(fdiv) != 1:
        raise BenchError("calibration fdiv edge not seen")
    launch = (fdiv[0] - edges[edges < fdiv[0]][-1]) / period * 8
    seen = crossings(wave["time"], wave["v(ref)"], env["vdd"] / 2)
    sent = np.array(refs[0::2][: len(seen)]) + EDGE_S / 2
    delay = float(np.median(seen - sent))
    log(f"ring period {period * 1e9:.4f} ns, fdiv {launch:.2f} codes after a ph0 edge, "
        f"reference buffer {delay * 1e12:.0f} ps, vring {vring:.3f} V")

    def predict(count):
        return edges[-1] + period * np.arange(1, count + 1)
    return dict(predict=predict, period=period, launch=launch, vring=vring, step=step, delay=delay,
                refs=refs, fds=[launch_at, launch_at + 2 * period])


def plan(predict, period, launch):
    """Reference and fdiv edges: the flag sequence, then the vernier."""
    base = 2
    start = base + SEQUENCE_FDIV[-1] + 5
    span = VERNIER_SPACING * VERNIER_POINTS + VERNIER_MODULUS
    ring = predict(start + span + VERNIER_MODULUS)

    def edge(cycle, sub=0.0):
        return ring[cycle - 1] + sub * (ring[cycle] - ring[cycle - 1]) / 8

    # fdiv leaves on the ckv edge after fd_d rises, so fd_d moves at ph6
    def launch_edges(cycle, width=2):
        return [edge(cycle - 1, 6), edge(cycle - 1 + width, 6)]

    refs, fds = [], []
    for cycle in SEQUENCE_FDIV:
        fds += launch_edges(base + cycle)
    for cycle, sub, mark in SEQUENCE_REFS:
        if sub is None:
            # between an fdiv edge and the clear that follows it
            cycle, sub = cycle + int((launch + 3) // 8), (launch + 3) % 8
        rise = edge(base + cycle, sub)
        refs += [rise, rise + 1.5 * period]

    # vernier: every count meets every phase, and the phase moves by a step
    for cycle in range(start, start + span, VERNIER_MODULUS):
        fds += launch_edges(cycle, 4)
    for k in range(VERNIER_POINTS):
        rise = edge(start + 1 + VERNIER_SPACING * k, START_SUB + VERNIER_STEP * k)
        refs += [rise, rise + (VERNIER_SPACING + VERNIER_STEP / 8) * period / 2]
    return refs, fds, refs[-1] + 3 * period


#===============================================================================
# Measure
#===============================================================================
def bit(wave, name, time, vdd):
    value = float(np.interp(time, wave["time"], wave[f"v({name})"]))
    if value > VDD_SHARE_HIGH * vdd:
        return 1
    if value < VDD_SHARE_LOW * vdd:
        return 0
    return None


def read_outputs(wave, time, vdd):
    values = {name: bit(wave, name, time, vdd) for name in OUTPUTS}
    if any(value is None for value in values.values()):
        return None
    return values


def sample(wave, env, refs_rise, ring, fdiv):
    """One row a reference edge: position, reading and output timing."""
    vdd = env["vdd"]
    rows = []
    changes = {name: np.sort(np.concatenate([
        crossings(wave["time"], wave[f"v({name})"], vdd / 2, True),
        crossings(wave["time"], wave[f"v({name})"], vdd / 2, False)])) for name in OUTPUTS}
    for k, rise in enumerate(refs_rise):
        after = refs_rise[k + 1] if k + 1 < len(refs_rise) else wave["time"][-1]
        period = local_period(ring, rise)
        before_edges = ring[ring <= rise]
        last_fdiv = fdiv[fdiv <= rise]
        if not len(before_edges) or not len(last_fdiv):
            rows.append(None)
            continue
        sub = (rise - before_edges[-1]) / period * 8
        x = (rise - last_fdiv[-1]) / period * 8
        next_fdiv = fdiv[fdiv > rise]
        ahead = (next_fdiv[0] - rise) / period * 8 if len(next_fdiv) else np.inf
        outputs = read_outputs(wave, after - 30e-12, vdd)
        moves = [t - rise for name in OUTPUTS for t in changes[name] if rise < t < after]
        rows.append(dict(rise=rise, sub=sub, x=x, ahead=ahead, period=period,
                         outputs=outputs, moves=moves))
    return rows


def reading_of(row):
    out = row["outputs"]
    if out is None:
        return None
    phase, count, code = decode([out[f"phq{i}"] for i in range(8)],
                                [out[f"cnta{i}"] for i in range(3)],
                                [out[f"cntb{i}"] for i in range(3)])
    return phase, count, code, out["late"], out["early"]


def evaluate(env, wave, planned):
    vdd = env["vdd"]
    ring = ring_edges(wave)
    fdiv = crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    ref_rise = crossings(wave["time"], wave["v(ref)"], vdd / 2)
    if len(ref_rise) != planned:
        raise BenchError(f"{len(ref_rise)} reference edges seen, {planned} planned")
    rows = sample(wave, env, ref_rise, ring, fdiv)
    sequence = rows[: len(SEQUENCE_REFS)]
    vernier = rows[len(SEQUENCE_REFS):]
    period = float(np.median(np.diff(ring)))

    invalid = 0
    decoded = []
    for row in sequence + vernier:
        try:
            decoded.append(None if row is None else reading_of(row))
        except ValueError as error:
            log(f"unreadable outputs: {error}")
            decoded.append(None)
        invalid += int(decoded[-1] is None)
    read_sequence, read_vernier = decoded[: len(sequence)], decoded[len(sequence):]

    # offset of the code against the time since fdiv
    offsets = [row["x"] - (r[2] + 0.5) for row, r in zip(vernier, read_vernier)
               if r is not None and 8 <= r[2] <= 55]
    if len(offsets) < 10:
        raise BenchError("too few in-range vernier points to place the transfer")
    zero = float(np.median(offsets))
    log(f"code zero lies {zero:.2f} codes after fdiv")

    points = []
    for row, r in zip(vernier, read_vernier):
        if r is None:
            continue
        position = row["x"] - zero
        if LOW_MARGIN <= position <= 64 - HIGH_MARGIN:
            points.append((position, r[2]))
        elif position >= 64 + HIGH_MARGIN:
            points.append((position, 64 if r[1] == 7 else r[2]))

    # flag sequence: expected flags from the clears that the TDC has seen
    clears = fdiv + zero * period / 8
    cases = []
    previous = None
    for row, r, (_, _, mark) in zip(sequence, read_sequence, SEQUENCE_REFS):
        if row is None or r is None:
            previous = row
            continue
        if previous is not None and mark != "settle":
            seen = int(np.count_nonzero((clears > previous["rise"]) & (clears <= row["rise"])))
            cases.append((int(seen == 0), int(seen >= 2), r[3], r[4]))
            log(f"{mark:7s} x={row['x']:7.2f} code={r[2]:2d} late={r[3]} early={r[4]} clears={seen}")
        position = row["x"] - zero
        if mark in ("below", "before"):
            points.append((min(position, -LOW_MARGIN) if position < 0 or row["ahead"] < 16
                           else position, -1 if r[3] else r[2]))
        elif position >= 64 + HIGH_MARGIN:
            points.append((position, 64 if r[1] == 7 else r[2]))
        elif LOW_MARGIN <= position <= 64 - HIGH_MARGIN:
            points.append((position, r[2]))
        previous = row

    flags = flag_errors(cases)

    # phase transitions over one period from the vernier
    order = sorted((row["sub"] % 8, r[0]) for row, r in zip(vernier, read_vernier) if r is not None)
    order.append((order[0][0] + 8, order[0][1]))
    edges = {}
    for (s0, p0), (s1, p1) in zip(order[:-1], order[1:]):
        if p1 == (p0 + 1) % 8:
            edges.setdefault(p1, ((s0 + s1) / 2) % 8)
    if len(edges) != 8:
        raise BenchError(f"phase transitions found for {sorted(edges)} only")
    position = np.array([edges[p] for p in range(8)])
    position = np.where(position - np.arange(8) > 4, position - 8, position)
    width = np.diff(np.append(position, position[0] + 8))
    dnl = np.max(np.abs(width - 1))
    inl_line = position - np.arange(8)
    inl = np.max(np.abs(inl_line - inl_line.mean()))

    moves = [t for row in vernier + sequence if row for t in row["moves"]]
    timing = [t for row in sequence if row for t in row["moves"]]
    return dict(points=points, flags=flags, invalid=invalid, zero=zero, dnl=dnl, inl=inl,
                late=max(timing) if timing else None, early=min(moves) if moves else None)


def fill(env, cal, zero, codes):
    """Place one reference edge in the middle of each listed code.

    The run repeats the calibration stimulus first, so that its ring edges
    are those measured there, and the new edges follow within a few periods.
    """
    period, launch = cal["period"], cal["launch"]
    ring = cal["predict"](40 + 12 * len(codes))
    groups = []
    for code in codes:
        for group in groups:
            if code - group[-1] >= 8 * FILL_SPACING:
                group.append(code)
                break
        else:
            groups.append([code])
    refs, fds, cycle = list(cal["refs"]), list(cal["fds"]), 3
    for group in groups:
        fds += [ring[cycle - 2] + 6 * period / 8, ring[cycle] + 6 * period / 8]
        for code in group:
            rise = ring[cycle - 1] + (launch + zero + code + 0.5) * period / 8 - cal["delay"]
            refs += [rise, rise + 1.5 * period]
        cycle += int((launch + zero + group[-1]) // 8) + 4
    wave = run_deck(env, "fill", deck(env, "fill", refs, fds, refs[-1] + 3 * period,
                                      cal["step"], vring=cal["vring"]))
    ring_seen = ring_edges(wave)
    fdiv = crossings(wave["time"], wave["v(fdiv)"], env["vdd"] / 2)
    ref_rise = crossings(wave["time"], wave["v(ref)"], env["vdd"] / 2)
    if len(ref_rise) != len(refs) // 2:
        raise BenchError(f"{len(ref_rise)} reference edges seen in the fill run, {len(refs) // 2} planned")
    rows = sample(wave, env, ref_rise, ring_seen, fdiv)[len(cal["refs"]) // 2:]
    points = []
    for row in rows:
        try:
            reading = reading_of(row)
        except ValueError as error:
            raise BenchError(f"unreadable outputs in the fill run: {error}")
        if reading is None:
            raise BenchError("unreadable outputs in the fill run")
        points.append((row["x"] - zero, reading[2]))
    return points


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


def main():
    env = environment()
    period, vring = start(env)
    cal = calibrate(env, period, vring)
    refs, fds, stop = plan(cal["predict"], cal["period"], cal["launch"])
    wave = run_deck(env, "sweep", deck(env, "sweep", refs, fds, stop,
                                       cal["period"] / STEPS_PER_CYCLE, vring=vring))
    result = evaluate(env, wave, len(refs) // 2)
    missing = sorted(set(range(64)) - {reading for _, reading in result["points"]})
    if 0 < len(missing) <= FILL_LIMIT:
        log(f"codes {missing} fell between vernier lines, placing them again")
        result["points"] += fill(env, cal, result["zero"], missing)
    faults = transfer_errors(result["points"])
    log(f"faults {faults}, flag mismatches {result['flags']}, unreadable {result['invalid']}")
    result["errors"] = faults["total"] + result["flags"] + result["invalid"]
    result["codes"] = len({reading for _, reading in result["points"] if 0 <= reading <= 63})

    figure("transfer_errors", result["errors"])
    figure("codes_seen", result["codes"])
    figure("dnl_max_lsb", f"{result['dnl']:.3f}")
    figure("inl_max_lsb", f"{result['inl']:.3f}")
    if result["late"] is None or result["early"] is None:
        raise BenchError("no output edges after the reference")
    figure("t_out_late_ns", f"{result['late'] * 1e9:.3f}")
    figure("t_out_early_ns", f"{result['early'] * 1e9:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", f"{usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        log(f"tdc bench failed: {error}")
        sys.exit(1)
