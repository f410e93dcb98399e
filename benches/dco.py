#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# dco.py  DCO band and fine-code sweep with common-mode start
#-------------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# The folder leaves the path again after the import, because benches/model.py
# would hide the model package from a test or tool that loads this file.
sys.path.insert(0, str(Path(__file__).resolve().parent))
import figure_lines  # noqa: E402
import tdc_front  # noqa: E402
del sys.path[0]

BANDS = 64
CODES = (0, 512, 1023)
GROUP = 4
CYCLES = 4
SETTLE_CYCLES = 2
STEPS_PER_CYCLE = 50
EDGE = 70e-12
SOURCE_OHMS = 100
SEED_MV = 1.0
# A start run stops at the first length and is run again at the next only
# when the ring has not reached full swing, because the starts take 4 to 10 ns.
CM_STOPS = (20e-9, 40e-9, 100e-9)
CM_LIMIT = CM_STOPS[-1]
EN_EDGE = 2e-9
EN_STOPS = (20e-9, 40e-9)
EN_RUN = EN_STOPS[-1]

# The disabled operating point needs hints for the bias and the DAC references
NODESET = (".nodeset v(xbias.ncore)=0.65 v(xbias.pcore)=0.55 v(pbias)=0.32 v(nbias)=1.0"
           " v(xdco.xdac.pmain)=0.6 v(xdco.xdac.nref)=0.95 v(xdco.xdac.pfine)=0.75"
           " v(xdco.xdac.gmain)=0.6 v(xdco.xdac.gfine)=0.75")
TARGET_768 = 768.5e6
TARGET_RIPPLE = 0.8e9
RETRIES = 2

# Logic-supply ripple into en's kit buffer, 20 mV amplitude (40 mV peak to peak)
RIPPLE_V = 0.020
RIPPLE_HZ = 6.25e6
RIPPLE_PERIODS = 1.2
RIPPLE_SETTLE = 20e-9
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# The first group has no measured neighbours, so its periods come from this
# rough tt fit with a wide margin. Later groups extrapolate their own.
PRIOR_PERIOD = 0.99e-9
PRIOR_SLOPE = 0.051e-9
PRIOR_CODE = {0: 1.09, 512: 1.0, 1023: 0.935}
PRIOR_MARGIN = 1.3
FIT_MARGIN = 1.04
PRIOR_SLACK = 1.15
# A short run of band 0 at code 512 scales the prior to the corner. Its step
# serves a ring up to FASTEST_HZ and its run holds its periods down to SLOWEST_HZ.
FASTEST_HZ = 1.7e9
SLOWEST_HZ = 0.4e9
PROBE_CYCLES = 3

# Band reach, measured directly at 90% of the top band's fine span and 10% of the lowest's
REACH = {"top_band_f90_ghz": (0, 921), "low_band_f10_ghz": (BANDS - 1, 102)}

# Temperature drift at the 0.8 GHz band and code 512
DRIFT_DEGREES = 20.0
TEMP_TOP = 125.0
DRIFT_CODE = 512
# Both runs share the start transient (about 0.2% at 60 ns at tt), so the
# same window in each takes it out of the difference to within 5 ppm/C.
DRIFT_SETTLE = 60e-9
DRIFT_CYCLES = 20

# Next stages of the ring
CLK_OUT_LOAD = "100f"
MMD_INPUT_P = 8.78
MMD_INPUT_N = 6.0

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class BenchError(Exception):
    pass


class RunError(BenchError, figure_lines.RunFailure):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


#-------------------------------------------------------------------------------
# Deck
#-------------------------------------------------------------------------------

def ring_loads(netlist):
    """The ring's next stages as in the analog top, on vdda and vssa, with the
    TDC's input stage from netlist standing for the TDC."""
    phases = " ".join(f"ph{i}" for i in range(8))
    outputs = (" ".join(f"phq{i}" for i in range(8))
               + " cnta0 cnta1 cnta2 cntb0 cntb1 cntb2 early late")
    rows = ["* ring loads",
            "vref    ref_s    0 0",
            f"rref    ref_s    ref {SOURCE_OHMS}",
            "vfdiv   fdiv_s   0 0",
            f"rfdiv   fdiv_s   fdiv {SOURCE_OHMS}",
            "vsel    sel_s    0 0",
            f"rsel    sel_s    sel {SOURCE_OHMS}",
            "xd2s_out  vdda vssa ph0 ph4 clk_v  d2s_buffer",
            "xd2s_ckv  vdda vssa ph2 ph6 ckv    d2s_buffer",
            "xd2s_dum1 vdda vssa ph1 ph5 dummy1 d2s_buffer",
            "xd2s_dum3 vdda vssa ph3 ph7 dummy3 d2s_buffer",
            "xswitch   vdda vssa clk_v ref sel clk_out clk_switch",
            f"cclk_out  clk_out vssa {CLK_OUT_LOAD}",
            # One inverter of the mmd's whole ckv gate width (its control
            # and first 2/3 cell) stands for the divider, whose 188 devices
            # would add a third to the deck.
            f"xmmd_p    ckv_x ckv vdda vdda sky130_fd_pr__pfet_01v8 w={MMD_INPUT_P:g} l=0.15"
            f" ad={MMD_INPUT_P * 0.29:.4g} as={MMD_INPUT_P * 0.29:.4g}"
            f" pd={2 * MMD_INPUT_P + 0.58:.4g} ps={2 * MMD_INPUT_P + 0.58:.4g}",
            f"xmmd_n    ckv_x ckv vssa vssa sky130_fd_pr__nfet_01v8 w={MMD_INPUT_N:g} l=0.15"
            f" ad={MMD_INPUT_N * 0.29:.4g} as={MMD_INPUT_N * 0.29:.4g}"
            f" pd={2 * MMD_INPUT_N + 0.58:.4g} ps={2 * MMD_INPUT_N + 0.58:.4g}",
            "xdum1_load dummy1 vssa vssa vdda vdda dummy1_x sky130_fd_sc_hd__inv_2",
            "xdum3_load dummy3 vssa vssa vdda vdda dummy3_x sky130_fd_sc_hd__inv_2",
            f"xtdc      vdda vssa {phases} ref fdiv",
            f"+         {outputs} {tdc_front.NAME}"]
    return tdc_front.front_rows(netlist) + rows


def fixture(header, netlist, parent, enable=None, ripple=0.0):
    """Bias and DCO with their next stages. With enable (a source value such
    as a pwl), en comes through a kit buffer on vddd as in the IP, and ripple
    (V) rides on vddd at RIPPLE_HZ."""
    phases = " ".join(f"ph{i}" for i in range(8))
    bands = " ".join(f"band{k}" for k in range(6))
    fines = " ".join(f"fine{k}" for k in range(10))
    rows = [
        f".include {KIT_CELLS}",
        f".include {header}",
        f".include {netlist}",
        f".include {parent}",
        "",
        "vsup    vdda     0 {vdd}",
        "vdco    vdda_dco 0 {vdd}",
        "vss     vssa     0 0",
        "vbiasen bias_en_s 0 {vdd}",
        f"rbiasen bias_en_s bias_en {SOURCE_OHMS}",
    ]
    if enable is None:
        rows += ["vdcoen  dco_en_s 0 {vdd}", f"rdcoen  dco_en_s dco_en {SOURCE_OHMS}"]
    else:
        logic = f"sin({{vdd}} {ripple} {RIPPLE_HZ:.6g})" if ripple else "{vdd}"
        rows += [
            f"vddd    vddd     0 {logic}",
            f"vdcoen  dco_en_s 0 {enable}",
            f"rdcoen  dco_en_s dco_en_in {SOURCE_OHMS}",
            "xenbuf  dco_en_in vssa vssa vddd vddd dco_en sky130_fd_sc_hd__buf_2"]
    rows += [
        "xbias   vdda vssa bias_en pbias nbias bias",
        f"xdco    vdda_dco vssa pbias dco_en {bands}",
        f"+       {fines}",
        f"+       {phases} dco",
        "",
    ]
    return rows + ring_loads(netlist)


def pwl(name, node, points):
    if len(points) == 1:
        points = points + [(1.0, points[0][1])]
    text = " ".join(f"{t:.5g} {v:.4g}" for t, v in points)
    return [f"v{name} {node}_s 0 pwl({text})", f"r{name} {node}_s {node} {SOURCE_OHMS}"]


def bit_sources(segments, vdd):
    # segments: list of (start, band, code); every input changes at a segment start
    rows = []
    for prefix, width, field in (("band", 6, 1), ("fine", 10, 2)):
        for k in range(width):
            level = lambda seg: (seg[field] >> k & 1) * vdd
            points = [(0.0, level(segments[0]))]
            for prev, seg in zip(segments, segments[1:]):
                if level(prev) != level(seg):
                    points += [(seg[0], level(prev)), (seg[0] + EDGE, level(seg))]
            rows += pwl(f"{prefix}{k}", f"{prefix}{k}", points)
    return rows


def kick():
    # one differential state of the ring
    high = {0, 1, 2, 3}
    return ".ic " + " ".join(f"v(ph{i})={1.2 if i in high else 0}" for i in range(8))


def bypass_on(vdd, prefix="xdco."):
    # An operating point with en high has the gate filters engaged, and the
    # ring's start then leaves the gates off by up to a few mV for some us.
    # Holding ramp at vdda keeps the filters bypassed for about 1.5 us, as
    # after en in the IP, so the diodes set the gates while the ring runs.
    return f".ic v({prefix}xdac.ramp)={vdd:.4g}"


def sweep_deck(base, plan, tstop, tmax, vdd):
    rows = ["* dco sweep"] + base + [""]
    rows += bit_sources([(p["start"], p["band"], p["code"]) for p in plan], vdd)
    rows += ["", kick(), bypass_on(vdd), ".options method=trap klu", "", ".control",
             f"tran {tmax:.4g} {tstop:.5g} 0 {tmax:.4g}", "rusage all",
             "let dif = v(ph0) - v(ph4)",
             "let idco = -i(vdco)"]
    for n, p in enumerate(plan):
        rows += [
            f"meas tran ta{n} when dif=0 rise=1 td={p['measure']:.5g}",
            f"meas tran tb{n} when dif=0 rise={CYCLES + 1} td={p['measure']:.5g}",
            f"meas tran vr{n} avg v(xdco.vring) from={p['measure']:.5g} to={p['end']:.5g}",
            f"meas tran am{n} max dif from={p['measure']:.5g} to={p['end']:.5g}",
            f"meas tran id{n} avg idco from={p['measure']:.5g} to={p['end']:.5g}",
            f"echo point {n} $&ta{n} $&tb{n} $&vr{n} $&am{n} $&id{n}",
        ]
    rows += [".endc", ".end"]
    return "\n".join(rows) + "\n"


def cm_deck(base, band, code, high, tstop, tmax, vdd):
    rows = ["* dco common-mode start"] + base + [""]
    rows += bit_sources([(0.0, band, code)], vdd)
    # Both sides of every stage start equal (high, low, high, low), the state
    # that only the latches oppose. ph4 starts slightly low as the mismatch.
    level = {0: high, 4: high - SEED_MV * 1e-3, 5: 0, 1: 0, 2: high, 6: high, 7: 0, 3: 0}
    # With both inputs low the TDC's ph1/ph5 and ph3/ph7 shifters keep any
    # state, and at ss_cold the operating point found none. They start as the
    # ring's last differential state (kick) left them.
    shifters = {"ls1": 0, "ls5": vdd, "ls3": 0, "ls7": vdd}
    rows += ["", ".ic " + " ".join(f"v(ph{i})={level[i]:.6g}" for i in range(8)),
             ".ic " + " ".join(f"v(xtdc.{node})={value:.4g}" for node, value in shifters.items()),
             bypass_on(vdd), ".options method=trap klu", "", ".control",
             f"tran {tmax:.4g} {tstop:.5g} 0 {tmax:.4g}", "rusage all",
             "let dif = v(ph0) - v(ph4)",
             "wrdata cm_wave.txt dif",
             ".endc", ".end"]
    return "\n".join(rows) + "\n"


def enable_deck(base, band, code, tstop, tmax, vdd):
    rows = ["* dco start at enable"] + base + [""]
    rows += bit_sources([(0.0, band, code)], vdd)
    rows += ["", NODESET, ".options method=trap klu", "", ".control",
             f"tran {tmax:.4g} {tstop:.5g} 0 {tmax:.4g}", "rusage all",
             "let dif = v(ph0) - v(ph4)",
             "wrdata en_wave.txt dif",
             ".endc", ".end"]
    return "\n".join(rows) + "\n"


def ripple_deck(base, band, code, tstop, tmax, vdd):
    rows = ["* dco logic-supply ripple"] + base + [""]
    rows += bit_sources([(0.0, band, code)], vdd)
    rows += ["", kick(), ".options method=trap klu", "", ".control",
             f"tran {tmax:.4g} {tstop:.5g} 0 {tmax:.4g}", "rusage all",
             "let dif = v(ph0) - v(ph4)",
             "wrdata ripple_wave.txt dif",
             ".endc", ".end"]
    return "\n".join(rows) + "\n"


def drift_deck(base, band, code, temp, tstop, tmax, vdd):
    # A second .temp card overrides the header's
    rows = ["* dco temperature drift"] + base + ["", f".temp {temp:.4g}"]
    rows += bit_sources([(0.0, band, code)], vdd)
    rows += ["", kick(), bypass_on(vdd), ".options method=trap klu", "", ".control",
             f"tran {tmax:.4g} {tstop:.5g} 0 {tmax:.4g}", "rusage all",
             "let dif = v(ph0) - v(ph4)",
             f"meas tran ta when dif=0 rise=1 td={DRIFT_SETTLE:.5g}",
             f"meas tran tb when dif=0 rise={DRIFT_CYCLES + 1} td={DRIFT_SETTLE:.5g}",
             "echo drift $&ta $&tb",
             ".endc", ".end"]
    return "\n".join(rows) + "\n"


def supply(header):
    # Digital controls swing to the corner supply. signoff states it, and a
    # hand run falls back on the header's own .param vdd.
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    with open(header) as handle:
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", handle.read(), re.M | re.I)
    if not match:
        raise BenchError("the supply is neither in SIGNOFF_VDD nor in the header")
    return float(match.group(1))


def temperature(header):
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    with open(header) as handle:
        match = re.search(r"^\.temp\s+(-?[0-9.]+)", handle.read(), re.M | re.I)
    if not match:
        raise BenchError("the temperature is neither in SIGNOFF_TEMP nor in the header")
    return float(match.group(1))


def second_temperature(temp):
    # hot corners step down, so the pair stays inside the rated range
    return temp + DRIFT_DEGREES if temp + DRIFT_DEGREES <= TEMP_TOP else temp - DRIFT_DEGREES


#-------------------------------------------------------------------------------
# Running ngspice
#-------------------------------------------------------------------------------

def run_deck(rundir, name, text):
    path = os.path.join(rundir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=rundir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(rundir, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} on {name}")
    if re.search(r"timestep too small|singular matrix|no such model|could not find",
                 output, re.I):
        raise RunError(f"ngspice reported a simulation failure in {name}.log")
    return output


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def band_codes(band):
    extra = [code for b, code in REACH.values() if b == band]
    return sorted(set(CODES) | set(extra))


def estimate_period(band, code, fits):
    # a code between the swept ones takes the slower neighbour's period
    code = max(c for c in CODES if c <= code)
    if code in fits:
        slope, offset = fits[code]
        return offset + slope * band
    return (PRIOR_PERIOD + PRIOR_SLOPE * band) * PRIOR_CODE[code]


def fit_periods(results):
    fits = {}
    for code in CODES:
        pts = [(b, 1.0 / f) for (b, c), f in results.items() if c == code]
        if len(pts) < 2:
            continue
        n = len(pts)
        mean_b = sum(b for b, _ in pts) / n
        mean_t = sum(t for _, t in pts) / n
        var = sum((b - mean_b) ** 2 for b, _ in pts)
        slope = sum((b - mean_b) * (t - mean_t) for b, t in pts) / var if var else 0.0
        fits[code] = (slope, mean_t - slope * mean_b)
    return fits


def sweep_plan(bands, fits, margin, scale):
    plan = []
    start = 0.0
    for band in bands:
        for code in band_codes(band):
            estimate = estimate_period(band, code, fits) * scale
            period = estimate * margin
            measure = start + SETTLE_CYCLES * period
            end = measure + (CYCLES + 1) * period
            plan.append(dict(band=band, code=code, start=start, measure=measure,
                             end=end, period=period, estimate=estimate))
            start = end
    return plan, start


def sweep_group(rundir, base, bands, fits, margin, scale, tag, vdd):
    """Frequencies of every window that held its cycles, and whether all did
    with at least STEPS_PER_CYCLE steps a cycle."""
    plan, stop = sweep_plan(bands, fits, margin, scale)
    # The step limit follows the fastest point of the group, with more slack
    # for the prior's shape than for a fit to measured bands.
    slack = 1.03 if fits else PRIOR_SLACK
    tmax = min(p["estimate"] for p in plan) / slack / STEPS_PER_CYCLE
    output = run_deck(rundir, tag, sweep_deck(base, plan, stop, tmax, vdd))
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[0] == "point":
            found[int(fields[1])] = [number(x) for x in fields[2:]]
    points = {}
    for n, p in enumerate(plan):
        values = found.get(n)
        if not values or None in values:
            continue
        first, last, vring, amplitude, current = values
        if not p["measure"] < first < last < p["end"]:
            continue
        points[(p["band"], p["code"])] = dict(
            freq=CYCLES / (last - first), vring=vring, amplitude=amplitude,
            current=current, estimate=p["estimate"])
    complete = len(points) == len(plan)
    if points and 1.0 / max(v["freq"] for v in points.values()) / tmax < STEPS_PER_CYCLE:
        complete = False
    return points, complete


def rescale(points, scale):
    """Period scale for a retry, from the windows that did hold their cycles."""
    if not points:
        return scale
    return scale * min(1.0 / v["freq"] / v["estimate"] for v in points.values())


def probe_deck(base, tstop, tmax, vdd):
    rows = ["* dco speed probe"] + base + [""]
    rows += bit_sources([(0.0, 0, 512)], vdd)
    rows += ["", kick(), bypass_on(vdd), ".options method=trap klu", "", ".control",
             f"tran {tmax:.4g} {tstop:.5g} 0 {tmax:.4g}", "rusage all",
             "let dif = v(ph0) - v(ph4)",
             "meas tran ta when dif=0 rise=2",
             f"meas tran tb when dif=0 rise={PROBE_CYCLES + 2}",
             "echo probe $&ta $&tb", ".endc", ".end"]
    return "\n".join(rows) + "\n"


def probe_scale(rundir, base, vdd):
    """Ratio of band 0's period at code 512 to the prior's, from its first periods."""
    tstop = (PROBE_CYCLES + 2.5) / SLOWEST_HZ
    tmax = 1.0 / FASTEST_HZ / STEPS_PER_CYCLE
    output = run_deck(rundir, "probe", probe_deck(base, tstop, tmax, vdd))
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "probe":
            first, last = number(fields[1]), number(fields[2])
            if first is not None and last is not None and 0 < first < last:
                return (last - first) / PROBE_CYCLES / estimate_period(0, 512, {})
    log(f"the probe found no {PROBE_CYCLES} periods of band 0, so the sweep starts from the prior")
    return 1.0


def sweep(rundir, base, vdd):
    """Every band at its codes; returns the points found and the bands that failed."""
    results = {}
    detail = {}
    failed = []
    corner_scale = probe_scale(rundir, base, vdd)
    for first in range(0, BANDS, GROUP):
        bands = list(range(first, min(first + GROUP, BANDS)))
        fits = fit_periods({k: v for k, v in results.items() if k[1] in CODES})
        margin = FIT_MARGIN if fits else PRIOR_MARGIN
        scale = 1.0 if fits else corner_scale
        points, complete = {}, False
        for attempt in range(RETRIES + 1):
            tag = f"sweep_band{first}" + (f"_retry{attempt}" if attempt else "")
            points, complete = sweep_group(rundir, base, bands, fits, margin, scale, tag, vdd)
            if complete:
                break
            log(f"bands {bands[0]} to {bands[-1]}: a window held under {CYCLES} cycles "
                f"or under {STEPS_PER_CYCLE} steps a cycle, widening")
            # A slow ring leaves windows short, a fast one leaves the step
            # too coarse, so a retry takes its periods from what was measured.
            scale = rescale(points, scale)
            margin *= 1.6
        if not complete:
            log(f"bands {bands[0]} to {bands[-1]} did not oscillate steadily")
            failed += bands
            continue
        for key, value in points.items():
            results[key] = value["freq"]
            detail[key] = value
        log(f"bands {bands[0]} to {bands[-1]}: "
            f"{min(v['freq'] for v in points.values()) / 1e9:.4f} to "
            f"{max(v['freq'] for v in points.values()) / 1e9:.4f} GHz")
    return results, detail, failed


def cm_start(rundir, base, band, code, reference, vdd):
    high = reference["vring"]
    target = 0.9 * reference["amplitude"]
    tmax = 1.0 / reference["freq"] / STEPS_PER_CYCLE
    for stop in CM_STOPS:
        tag = f"cm_band{band}"
        clear(os.path.join(rundir, "cm_wave.txt"))
        run_deck(rundir, tag, cm_deck(base, band, code, high, stop, tmax, vdd))
        wave = read_pairs(os.path.join(rundir, "cm_wave.txt"))
        if wave is None:
            raise RunError(f"{tag}: cm_wave.txt is missing or garbled")
        start = swing_start(wave, target)
        if start is not None:
            return start
    return None


def enable_start(rundir, header, netlist, parent, band, code, reference, vdd):
    """Time from the en edge at its kit buffer to full swing, from the disabled state."""
    edge = f"pwl(0 0 {EN_EDGE:.4g} 0 {EN_EDGE + EDGE:.4g} {{vdd}})"
    base = fixture(header, netlist, parent, enable=edge)
    tmax = 1.0 / reference["freq"] / STEPS_PER_CYCLE
    tag = f"en_band{band}"
    for stop in EN_STOPS:
        clear(os.path.join(rundir, "en_wave.txt"))
        run_deck(rundir, tag, enable_deck(base, band, code, EN_EDGE + stop, tmax, vdd))
        wave = read_pairs(os.path.join(rundir, "en_wave.txt"))
        if wave is None:
            raise RunError(f"{tag}: en_wave.txt is missing or garbled")
        start = swing_start(wave, 0.9 * reference["amplitude"])
        if start is not None:
            return start - EN_EDGE
    return None


def swing_start(wave, target):
    # A ring that latches without oscillating also reaches the target once, so
    # the first crossing only counts if the opposite side follows.
    first = next(((t, v) for t, v in wave if abs(v) >= target), None)
    if first is None:
        return None
    sign = 1 if first[1] > 0 else -1
    if any(t > first[0] and v * sign <= -target for t, v in wave):
        return first[0]
    return None


def clear(path):
    # a run that writes no wave must not leave the last run's to be read
    if os.path.exists(path):
        os.remove(path)


def read_pairs(path):
    wave = []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) >= 2:
                    wave.append((float(fields[0]), float(fields[1])))
    except (OSError, ValueError):
        return None
    return wave


def rising_crossings(times, values):
    """Upward zero crossings, each from a cubic through the four nearest points."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    index = index[(index >= 1) & (index + 2 < values.size)]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    guess = t0 - v0 * (t1 - t0) / (v1 - v0)
    # Lagrange cubic on points i-1 .. i+2, refined by Newton from the chord
    nodes = [times[index + k] for k in (-1, 0, 1, 2)]
    heights = [values[index + k] for k in (-1, 0, 1, 2)]
    found = guess.copy()
    for _ in range(4):
        value = np.zeros_like(found)
        slope = np.zeros_like(found)
        for j in range(4):
            basis = np.ones_like(found)
            derivative = np.zeros_like(found)
            for m in range(4):
                if m == j:
                    continue
                scale = nodes[j] - nodes[m]
                derivative = derivative * (found - nodes[m]) / scale + basis / scale
                basis = basis * (found - nodes[m]) / scale
            value += heights[j] * basis
            slope += heights[j] * derivative
        step = np.where(slope > 0, value / np.where(slope > 0, slope, 1.0), 0.0)
        found = np.clip(found - step, t0, t1)
    return found


def ripple_deviation(crossings, ripple_hz, start):
    """Peak frequency deviation at the ripple frequency, in % of the mean.

    Each period after start gives one frequency sample at its midpoint. A
    quadratic trend takes out the ring's slow settling.
    """
    crossings = np.asarray(crossings, dtype=float)
    crossings = crossings[crossings >= start]
    if crossings.size < 20 or np.any(np.diff(crossings) <= 0):
        return None
    span = crossings[-1] - crossings[0]
    if span * ripple_hz < 1:
        return None
    freq = 1.0 / np.diff(crossings)
    mid = 0.5 * (crossings[1:] + crossings[:-1])
    x = (mid - mid.mean()) / span
    angle = 2 * math.pi * ripple_hz * mid
    design = np.column_stack([np.ones_like(x), x, x * x, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(design, freq, rcond=None)
    return 100.0 * math.hypot(solution[3], solution[4]) / solution[0]


def ripple_case(rundir, header, netlist, parent, band, code, period, vdd):
    base = fixture(header, netlist, parent, enable="{vdd}", ripple=RIPPLE_V)
    tstop = RIPPLE_SETTLE + RIPPLE_PERIODS / RIPPLE_HZ + 2 * period
    tmax = period / STEPS_PER_CYCLE / 1.03
    run_deck(rundir, "ripple", ripple_deck(base, band, code, tstop, tmax, vdd))
    wave = read_pairs(os.path.join(rundir, "ripple_wave.txt"))
    if not wave:
        return None
    times, values = zip(*wave)
    return ripple_deviation(rising_crossings(times, values), RIPPLE_HZ, RIPPLE_SETTLE)


def drift_frequency(rundir, base, band, code, temp, period, vdd, tag):
    tstop = DRIFT_SETTLE + (DRIFT_CYCLES + 2) * period * PRIOR_MARGIN
    # the second temperature may run a few % faster than the first
    tmax = period / STEPS_PER_CYCLE / 1.1
    output = run_deck(rundir, tag, drift_deck(base, band, code, temp, tstop, tmax, vdd))
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "drift":
            first, last = number(fields[1]), number(fields[2])
            if first is not None and last is not None and DRIFT_SETTLE < first < last:
                freq = DRIFT_CYCLES / (last - first)
                if 1.0 / freq / tmax >= STEPS_PER_CYCLE:
                    return freq
    return None


def drift_ppm(freq_first, temp_first, freq_second, temp_second):
    return (freq_second - freq_first) / freq_first / (temp_second - temp_first) * 1e6


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------

def quadratic(codes, freqs):
    (x0, x1, x2), (y0, y1, y2) = codes, freqs
    d0 = (y1 - y0) / (x1 - x0)
    d1 = (y2 - y1) / (x2 - x1)
    curve = (d1 - d0) / (x2 - x0)

    def value(x):
        return y0 + d0 * (x - x0) + curve * (x - x0) * (x - x1)

    def slope(x):
        return d0 + curve * (2 * x - x0 - x1)

    return value, slope


def code_for(freq, codes, freqs):
    value, slope = quadratic(codes, freqs)
    code = codes[1]
    for _ in range(40):
        step = (value(code) - freq) / slope(code)
        code -= step
        if abs(step) < 1e-6:
            break
    return code


def operating_point(freq, target):
    """Band, fine code and DCO gain (Hz per code) that hold target nearest mid code."""
    bands = sorted({b for b, _ in freq})
    best = None
    for b in bands:
        row = [freq[(b, c)] for c in CODES]
        if row[0] <= target <= row[-1]:
            code = code_for(target, list(CODES), row)
            distance = abs(code - 511.5)
            if best is None or distance < best[0]:
                _, slope = quadratic(list(CODES), row)
                best = (distance, b, code, slope(code))
    return None if best is None else best[1:]


def figures(freq):
    """freq maps (band, code) to Hz for every band and at least the codes 0, 512 and 1023."""
    freq = {k: v for k, v in freq.items() if k[1] in CODES}
    bands = sorted({b for b, _ in freq})
    low = {b: freq[(b, CODES[0])] for b in bands}
    mid = {b: freq[(b, CODES[1])] for b in bands}
    high = {b: freq[(b, CODES[-1])] for b in bands}
    span = {b: high[b] - low[b] for b in bands}
    out = {}
    out["f_low_ghz"] = min(freq.values()) / 1e9
    out["f_high_ghz"] = max(freq.values()) / 1e9
    out["tuning_ratio"] = max(freq.values()) / min(freq.values())

    overlap = []
    for a, b in zip(bands, bands[1:]):
        shared = min(high[a], high[b]) - max(low[a], low[b])
        overlap.append(100.0 * shared / min(span[a], span[b]))
    out["overlap_min_pct"] = min(overlap)

    ranked = sorted(bands, key=lambda b: mid[b], reverse=True)
    out["top_step_pct"] = 100.0 * (mid[ranked[0]] - mid[ranked[1]]) / mid[ranked[0]]
    out["fine_span_min_pct"] = min(100.0 * span[b] / mid[b] for b in bands)
    lsb = []
    for b in bands:
        row = [low[b], mid[b], high[b]]
        _, slope = quadratic(list(CODES), row)
        lsb += [slope(c) / f for c, f in zip((CODES[0], CODES[-1]), (row[0], row[-1]))]
    out["lsb_max_pct"] = 100.0 * max(lsb)

    best = operating_point(freq, TARGET_768)
    if best is None:
        out["kdco_khz_768"] = None
        out["band_768"] = None
    else:
        out["kdco_khz_768"] = best[2] / 1e3
        out["band_768"] = best[0]
    return out


def reach_figures(freq):
    return {name: freq[key] / 1e9 for name, key in REACH.items() if key in freq}


#-------------------------------------------------------------------------------
# Main
#-------------------------------------------------------------------------------

ORDER = ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "tuning_ratio", "top_step_pct",
         "fine_span_min_pct", "lsb_max_pct", "kdco_khz_768", "band_768", "top_band_f90_ghz",
         "low_band_f10_ghz", "cm_start_ns", "en_start_ns", "ripple_fm_pct", "power_mw_800",
         "drift_ppm_per_c", "cpu_s")
# figures that the sign-off rows read
ROWS = ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "top_band_f90_ghz", "low_band_f10_ghz",
        "cm_start_ns", "en_start_ns", "ripple_fm_pct", "drift_ppm_per_c")
RANGE = ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "tuning_ratio", "top_step_pct",
         "fine_span_min_pct", "lsb_max_pct", "kdco_khz_768", "band_768")


def report(values, problems, stopped=None):
    """Print the measured figures in ORDER, then a failed line for each row
    figure without a value, and return the exit status."""
    printed = {}
    for name in ORDER:
        value = values.get(name)
        if value is not None:
            printed[name] = value if isinstance(value, int) else f"{value:.4g}"
    return figure_lines.report("dco", ROWS, printed, problems, stopped)


def main(values, problems):
    """Fills values with every figure that could be measured, and problems
    with (names, reason) for those that could not."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set")
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    parent = os.path.abspath(os.path.join("cells", "dco.spice"))
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    base = fixture(header, netlist, parent)
    vdd = supply(header)
    temp = temperature(header)

    # Sweep
    results, detail, failed = sweep(rundir, base, vdd)
    with open(os.path.join(rundir, "sweep.csv"), "w") as handle:
        handle.write("band,code,freq_hz,vring_v,amplitude_v,current_a\n")
        for (band, code), v in sorted(detail.items()):
            handle.write(f"{band},{code},{v['freq']:.6e},{v['vring']:.4f},"
                         f"{v['amplitude']:.4f},{v['current']:.6e}\n")
    values.update(reach_figures(results))
    if failed:
        problems.append((RANGE, f"bands {', '.join(map(str, failed))} did not oscillate steadily"))
    else:
        values.update(figures(results))
        if values["band_768"] is None:
            del values["band_768"], values["kdco_khz_768"]
            problems.append((("kdco_khz_768", "band_768"), "no band holds 768.5 MHz"))

    # Starts in the end bands
    references = [detail.get((band, 512)) for band in (0, BANDS - 1)]
    if None in references:
        problems.append((("cm_start_ns", "en_start_ns"), f"band 0 or {BANDS - 1} has no steady run at code 512"))
    else:
        starts = []
        for band, reference in zip((0, BANDS - 1), references):
            start = cm_start(rundir, base, band, 512, reference, vdd)
            if start is None:
                problems.append((("cm_start_ns",), f"the ring stayed in the common-mode state for "
                                                   f"{CM_LIMIT * 1e9:.0f} ns in band {band}"))
                break
            starts.append(start)
        else:
            values["cm_start_ns"] = max(starts) * 1e9

        starts = []
        for band, reference in zip((0, BANDS - 1), references):
            start = enable_start(rundir, header, netlist, parent, band, 512, reference, vdd)
            if start is None:
                problems.append((("en_start_ns",), f"the ring did not start within "
                                                   f"{EN_RUN * 1e9:.0f} ns of en in band {band}"))
                break
            starts.append(start)
        else:
            values["en_start_ns"] = max(starts) * 1e9

    # Ripple, power and drift at 0.8 GHz
    point = operating_point({k: v for k, v in results.items() if k[1] in CODES}, TARGET_RIPPLE)
    if point is None:
        problems.append((("ripple_fm_pct", "power_mw_800", "drift_ppm_per_c"), "no band holds 0.8 GHz"))
    else:
        band, code = point[0], int(round(point[1]))
        near = min(detail.values(), key=lambda v: abs(v["freq"] - TARGET_RIPPLE))
        values["power_mw_800"] = near["current"] * vdd * 1e3

        deviation = ripple_case(rundir, header, netlist, parent, band, code,
                                1.0 / TARGET_RIPPLE, vdd)
        if deviation is None:
            problems.append((("ripple_fm_pct",), "the ripple run gave too few DCO periods"))
        else:
            values["ripple_fm_pct"] = deviation

        period = 1.0 / results[(band, DRIFT_CODE)]
        second = second_temperature(temp)
        found = [drift_frequency(rundir, base, band, DRIFT_CODE, t, period, vdd, tag)
                 for t, tag in ((temp, "drift_first"), (second, "drift_second"))]
        if None in found:
            problems.append((("drift_ppm_per_c",), "a drift run held too few cycles"))
        else:
            values["drift_ppm_per_c"] = drift_ppm(found[0], temp, found[1], second)
            log(f"drift: band {band} code {DRIFT_CODE}: {found[0] / 1e6:.3f} MHz at "
                f"{temp:g} C, {found[1] / 1e6:.3f} MHz at {second:g} C")

    for name, (band, code) in REACH.items():
        if name not in values:
            problems.append(((name,), f"band {band} has no steady run at code {code}"))


def bench():
    started = time.process_time()
    values, problems = {}, []
    stopped = figure_lines.guarded(main, BenchError, values, problems)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = time.process_time() - started + children.ru_utime + children.ru_stime
    return report(values, problems, stopped)


if __name__ == "__main__":
    sys.exit(bench())
