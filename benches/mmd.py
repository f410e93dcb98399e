#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# mmd.py  divider bench at 1.1 times the corner's top DCO frequency
#-------------------------------------------------------------------------------
import os
import re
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

trapezoid = getattr(np, "trapezoid", None) or np.trapz

#===============================================================================
# Settings
#===============================================================================
TEST_RATIO     = 1.1        # divider clock over the corner's top DCO frequency
F_POWER_HZ     = 0.8e9
EDGE_S         = 60e-12     # edges of the m and rst sources ahead of their kit buffers
SOURCE_OHMS    = 100
RESET_EDGES    = 16         # ckv periods with rst high before release
RESET_PHASE    = 0.37       # rst falls this far into a ckv period
START_MODULUS  = 16
SEQUENCE       = [16, 15, 16, 8, 7, 8, 20, 5, 20]
LATENCY        = 1          # m stable after fdiv edge k sets interval k+1 to k+2
START_EXTRA    = 3          # first fdiv follows ckv edge M + 3 after rst falls
M_EARLY        = 1.65       # CKV periods from the launch edge to an m change: after fdiv,
M_LATE         = 3.63       # and late in the interval (1.5 and 3.3 ns at 1.1 GHz)
M_SETTLE       = 3.9        # CKV periods after fdiv at which the check reads m
TIME_STEP_S    = 40e-12     # 80 ps left the retiming margin 4 to 8 points off a 20 ps run
STEPS_PER_TEST = 22         # steps a test period where 40 ps would give fewer
F_NEEDED_HZ    = 0.8e9      # top of the output range, for the log
LAG_LIMIT      = 2          # test periods from a source edge to ckv; 0.55 to 0.8 seen

# Top frequency: band 0 at full fine code, the ring loaded by the four
# d2s_buffers and the TDC as at the top level, 50 steps a period.
TOP_BAND       = 0
TOP_FINE       = 1023
START_S        = 12e-9
SETTLE_S       = 12e-9
TOP_CYCLES     = 8
STEPS_PER_CYCLE = 50
F_FASTEST_HZ   = 1.8e9      # step of the plain start, which only gives vring and a first period

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# KLU, 1 Tohm from every node and hints for the bias and the DAC references
# let the ring's operating point converge at every corner.
OPTIONS = "method=trap klu rshunt=1e12"
NODESET = (".nodeset v(xbias.ncore)=0.65 v(xbias.pcore)=0.55 v(pbias)=0.32 v(nbias)=1.0"
           " v(xdco.xdac.pmain)=0.6 v(xdco.xdac.nref)=0.95 v(xdco.xdac.pfine)=0.6 v(xdco.vring)=1.3")


# figures that the sign-off rows read
ROWS = ("wrong_moduli", "wrong_periods_sequence")
ORDER = ("f_top_ghz", "f_test_ghz", "wrong_moduli", "wrong_periods_sequence", "retime_margin_pct",
         "start_edges", "power_uw", "cpu_s")
PERIODS = ("wrong_moduli", "wrong_periods_sequence", "start_edges")
DIVIDER = PERIODS + ("retime_margin_pct", "power_uw")


class BenchError(Exception):
    pass


class RunError(RuntimeError, figure_lines.RunFailure):
    pass


def log(*args):
    print(*args, file=sys.stderr)


#===============================================================================
# Period check
#===============================================================================
def check_periods(ckv_rises, fdiv_rises, m_at, latency=LATENCY, settle=3e-9):
    """Return (k, expected, measured) for every fdiv interval that the rule predicts.

    The interval from fdiv edge k + latency to k + latency + 1 must hold exactly the
    m found on the pins settle seconds after fdiv edge k, counted in ckv rising edges.
    """
    ckv = np.asarray(ckv_rises, dtype=float)
    fdiv = np.asarray(fdiv_rises, dtype=float)
    if ckv.ndim != 1 or fdiv.ndim != 1 or len(ckv) < 2 or len(fdiv) < latency + 2:
        raise ValueError("too few edges to check")
    if not (np.all(np.isfinite(ckv)) and np.all(np.isfinite(fdiv))):
        raise ValueError("edge times are not finite")
    if np.any(np.diff(ckv) <= 0) or np.any(np.diff(fdiv) <= 0):
        raise ValueError("edge times are not increasing")
    if fdiv[0] < ckv[0] or fdiv[-1] > ckv[-1]:
        raise ValueError("fdiv edges lie outside the ckv record")

    results = []
    for k in range(len(fdiv) - latency - 1):
        expected = m_at(fdiv[k] + settle)
        start, stop = fdiv[k + latency], fdiv[k + latency + 1]
        measured = int(np.count_nonzero((ckv > start) & (ckv <= stop)))
        results.append((k, int(expected), measured))
    return results


def rising_edges(time, value, threshold):
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, value, threshold):
    return rising_edges(time, -value, -threshold)


#===============================================================================
# Top DCO frequency
#===============================================================================
def run(work, title, text):
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / f"{title}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{title}.sp"], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"{title}.log").write_text(output)
    if result.returncode != 0:
        raise RunError(f"ngspice failed on {title}, see {work / (title + '.log')}")
    for line in output.splitlines():
        if "error" in line.lower() and "no error" not in line.lower():
            raise RunError(f"ngspice reported on {title}: {line.strip()}")
    try:
        data = np.loadtxt(work / f"{title}.txt", skiprows=1)
    except (OSError, ValueError) as error:
        raise RunError(f"ngspice wrote no readable {title}.txt: {error}")
    (work / f"{title}.txt").unlink()
    return data


def ring_deck(header, netlist, library, vdd, stop, step, vring=None):
    """The DCO at its top code with the loads it has in the IP, the TDC idle."""
    phases = " ".join(f"ph{i}" for i in range(8))
    bands = " ".join(f"band{k}" for k in range(6))
    fines = " ".join(f"fine{k}" for k in range(10))
    outputs = " ".join(f"tq{k}" for k in range(16))
    rows = ["* mmd bench, top DCO frequency", f".include {header}", f".include {library}",
            f".include {netlist}"]
    rows += [f".include {ROOT / 'cells/dco.spice'}", "", f"vsup vdda 0 {vdd}", "vss vssa 0 0"]
    levels = {f"band{k}": (TOP_BAND >> k) & 1 for k in range(6)}
    levels.update({f"fine{k}": (TOP_FINE >> k) & 1 for k in range(10)})
    levels.update({"bias_en": 1, "dco_en": 1, "ref": 0, "fdiv": 0})
    for name, level in levels.items():
        rows += [f"v{name} {name}_s 0 {vdd if level else 0}", f"r{name} {name}_s {name} {SOURCE_OHMS}"]
    rows += [
        "xbias vdda vssa bias_en pbias nbias bias",
        f"xdco vdda vssa pbias dco_en {bands} {fines} {phases} dco",
        "xd2s_out vdda vssa ph0 ph4 clk_v d2s_buffer",
        "xd2s_ckv vdda vssa ph2 ph6 ckv d2s_buffer",
        "xd2s_dum1 vdda vssa ph1 ph5 dummy1 d2s_buffer",
        "xd2s_dum3 vdda vssa ph3 ph7 dummy3 d2s_buffer",
        "xload_v clk_v vssa vssa vdda vdda clk_v_x sky130_fd_sc_hd__inv_2",
        "xload_c ckv vssa vssa vdda vdda ckv_x sky130_fd_sc_hd__inv_2",
        "xload_1 dummy1 vssa vssa vdda vdda dummy1_x sky130_fd_sc_hd__inv_2",
        "xload_3 dummy3 vssa vssa vdda vdda dummy3_x sky130_fd_sc_hd__inv_2",
        f"xtdc vdda vssa {phases} ref fdiv {outputs} tdc",
    ]
    # ramp at vdda keeps the DAC's gate filters bypassed, as after en in the IP
    ic = ".ic " + " ".join(f"v(ph{i})={1.2 if i < 4 else 0}" for i in range(8)) + f" v(xdco.xdac.ramp)={vdd:.4g}"
    rows += [ic + ("" if vring is None else f" v(xdco.vring)={vring:.4f}"), NODESET, f".options {OPTIONS}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.4g} {stop:.5g} 0 {step:.4g}", "rusage all",
             f"wrdata ring.txt v(ph2) v(ph6) v(xdco.vring)", ".endc", ".end"]
    return "\n".join(rows) + "\n"


def ring_figures(data, start, cycles=3):
    """Period, and the level and edge time of ph2 and ph6, after start."""
    time = data[:, 0]
    keep = time >= start
    time, ph2, ph6 = time[keep], data[keep, 1], data[keep, 2]
    edges = rising_edges(time, ph2 - ph6, 0.0)
    if len(edges) < cycles + 1:
        raise RuntimeError("the ring did not run at its top code")
    period = float(np.mean(np.diff(edges)))
    low, high = float(np.min(ph2)), float(np.max(ph2))
    up = rising_edges(time, ph2, low + 0.2 * (high - low))
    top = rising_edges(time, ph2, low + 0.8 * (high - low))
    if len(up) < 2 or len(top) < 2:
        raise RuntimeError("ring edges not found")
    top = np.array([top[top > t][0] for t in up if np.any(top > t)])
    edge = float(np.median(top - up[: len(top)])) / 0.6
    return period, low, high, edge


def top_frequency(work, header, netlist, library, vdd):
    """The corner's top DCO frequency, and the ring's swing and edge time there.

    A plain start gives vring, and a second run preset to it settles for
    SETTLE_S and measures TOP_CYCLES periods.
    """
    first_step = 1 / (STEPS_PER_CYCLE * F_FASTEST_HZ)
    data = run(work, "ring", ring_deck(header, netlist, library, vdd, START_S, first_step))
    period, *_ = ring_figures(data, START_S - 6e-9, cycles=2)
    vring = float(np.mean(data[data[:, 0] > START_S - 3e-9, 3]))
    stop = SETTLE_S + TOP_CYCLES * period
    data = run(work, "ring", ring_deck(header, netlist, library, vdd, stop, period / STEPS_PER_CYCLE, vring))
    return ring_figures(data, SETTLE_S, cycles=TOP_CYCLES - 1)


#===============================================================================
# Stimulus
#===============================================================================
class Schedule:
    """Clock edges, rst release and m changes, planned from the two timing rules."""

    def __init__(self):
        self.ckv = []
        self.half = []
        self.m_changes = [(0.0, START_MODULUS)]
        self.phases = []

    def clock(self, start, count, frequency):
        period = 1.0 / frequency
        self.ckv += [start + i * period for i in range(count)]
        self.half += [period / 2] * count
        return start + count * period

    def m_at(self, time):
        value = self.m_changes[0][1]
        for when, m in self.m_changes:
            if when <= time:
                value = m
        return value


def plan(vdd, f_test, lag=0.0, extra=START_EXTRA):
    """Stimulus at f_test. lag is the time from a ckv edge at the sources to ckv
    at the divider, and extra the edges after M that the divider takes to its
    first fdiv; the m changes and phases follow the edges at the divider."""
    s = Schedule()
    t_test = 1.0 / f_test
    t0 = 0.5e-9

    # reset, start and the test sequence at f_test
    moduli = list(range(5, 21))
    sequence = moduli + SEQUENCE + [START_MODULUS]
    launch = RESET_EDGES + START_MODULUS + extra
    launches = [launch, launch + START_MODULUS]
    for m in sequence[:-1]:
        launches.append(launches[-1] + m)
    s.clock(t0, launches[-1] + 1, f_test)
    s.rst_fall = t0 + (RESET_EDGES + RESET_PHASE) * t_test
    launch_times = [s.ckv[i] + lag for i in launches]

    # m set after fdiv k shapes the interval from fdiv k + 1
    for k, m in enumerate(sequence):
        delay = (M_EARLY if k % 2 == 0 else M_LATE) * t_test
        s.m_changes.append((launch_times[k] + delay, m))
    split = 1 + len(moduli)
    s.phases.append(("moduli", launch_times[1], launch_times[split]))
    s.phases.append(("sequence", launch_times[split], launch_times[split + len(SEQUENCE)]))
    s.test_end = launch_times[-1]
    s.launches = launches
    s.launch_times = launch_times
    s.lag = lag
    s.f_test = f_test
    s.settle = M_SETTLE * t_test
    s.step = min(TIME_STEP_S, t_test / STEPS_PER_TEST)

    # power over one whole interval of START_MODULUS at F_POWER_HZ
    t_power = 1.0 / F_POWER_HZ
    power_start = s.ckv[-1] + t_power
    s.power_window = (power_start, power_start + START_MODULUS * t_power)
    s.stop = s.clock(power_start, START_MODULUS + 2, F_POWER_HZ)
    s.vdd = vdd
    return s


def ring_drive(s, low, high, edge):
    """ph2 and ph6 as the ring drives them, with its swing and edge time, in antiphase.

    The waveforms come from B sources, because a pwl voltage source puts a
    breakpoint on each of the four corners a period, after which ngspice
    cuts the step to a tenth.
    """
    rows = []
    for name, first, second in (("ph2", low, high), ("ph6", high, low)):
        points = [(0.0, first)]
        for t, half in zip(s.ckv, s.half):
            points += [(t, first), (t + edge, second), (t + half, second), (t + half + edge, first)]
        # a B source's pwl runs on along its last segment, so it ends on a flat one
        points.append((points[-1][0] + 1.0, first))
        text = "\n+ , ".join(", ".join("%.5e, %.4g" % pt for pt in points[i:i + 4]) for i in range(0, len(points), 4))
        rows += ["b%s %s_s 0 v=pwl(time, %s\n+ )" % (name, name, text), "r%s %s_s %s %d" % (name, name, name, SOURCE_OHMS)]
    return rows


def pwl_bit(s, bit):
    points = ["0 %.4g" % (s.vdd * ((s.m_changes[0][1] >> bit) & 1))]
    level = (s.m_changes[0][1] >> bit) & 1
    for when, m in s.m_changes[1:]:
        new = (m >> bit) & 1
        if new != level:
            points.append("%.5e %.4g %.5e %.4g" % (when, s.vdd * level, when + EDGE_S, s.vdd * new))
            level = new
    return " ".join(points)


#===============================================================================
# Deck
#===============================================================================
def kit_cells(texts, netlist, target):
    """Copy the kit cells that the decks use and the leaf netlist lacks."""
    used = set()
    for text in texts:
        used |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    wanted = used - defined
    blocks = re.findall(r"(^\.subckt\s+(\S+).*?^\.ends.*?$)", KIT.read_text(), re.M | re.S)
    found = {name: block for block, name in blocks if name in wanted}
    missing = wanted - set(found)
    if missing:
        raise RuntimeError("kit cells not found: " + ", ".join(sorted(missing)))
    target.write_text("* kit cells for the mmd bench\n" + "\n".join(found[name] for name in sorted(found)) + "\n")


def deck(s, header, netlist, library, drive, stop=None, title="mmd"):
    rst = "0 {v} {a:.5e} {v} {b:.5e} 0".format(v=s.vdd, a=s.rst_fall, b=s.rst_fall + EDGE_S)
    lines = [
        "* mmd bench",
        ".include %s" % header,
        ".include %s" % library,
        ".include %s" % netlist,
        ".include %s" % (ROOT / "cells/mmd.spice"),
        "",
        "* supplies, the divider alone on vdda, the buffers on their own rails",
        "vdd  vdda 0 %.4g" % s.vdd,
        "vdb  vddb 0 %.4g" % s.vdd,
        "vdl  vddl 0 %.4g" % s.vdd,
        "",
        "* ckv from ring-like phases through the IP's d2s_buffer",
    ] + ring_drive(s, *drive) + [
        "xck  vddb 0 ph2 ph6 ckv d2s_buffer",
        "",
        "* rst and m from kit buffers",
        "vrs  rsts 0 pwl(%s)" % rst,
        "xbr  rsts 0 0 vddl vddl rst sky130_fd_sc_hd__buf_2",
    ]
    for bit in range(5):
        lines.append("vm%d  ms%d 0 pwl(%s)" % (bit, bit, pwl_bit(s, bit)))
        lines.append("xbm%d ms%d 0 0 vddl vddl m%d sky130_fd_sc_hd__buf_2" % (bit, bit, bit))
    lines += [
        "",
        "* divider and the logic's input buffer on fdiv",
        "xdut vdda 0 ckv m0 m1 m2 m3 m4 rst fdiv mmd",
        "xld  fdiv 0 0 vddl vddl fdivl sky130_fd_sc_hd__buf_2",
        "",
        ".options %s" % OPTIONS,
        ".tran %.3g %.5e" % (s.step, s.stop if stop is None else stop),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage all",
        "wrdata %s.txt v(ckv) v(fdiv) v(rst) v(xdut.xctrl.mo0) v(xdut.xctrl.ckr) v(xdut.xctrl.moving) i(vdd)" % title,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


#===============================================================================
# Figures
#===============================================================================
def source_lag(s, ckv, whole=True):
    """Median time from the planned ckv edges at the sources to ckv after the d2s_buffer.

    The ring's edge and the buffer put ckv 0.4 to 0.8 ns behind its sources,
    more than half a test period, so the stimulus is planned on the edges at
    the divider. A probe run ends early and compares its edges alone.
    """
    planned = np.asarray(s.ckv)
    if len(ckv) < 2:
        raise RuntimeError("ckv did not toggle at the divider")
    if len(ckv) > len(planned) or whole and len(ckv) != len(planned):
        raise RuntimeError("%d ckv edges seen, %d planned" % (len(ckv), len(planned)))
    lag = ckv - planned[:len(ckv)]
    if np.ptp(lag) > 0.25 / s.f_test:
        raise RuntimeError("ckv does not follow its sources evenly (lag %.3f to %.3f ns)"
                           % (1e9 * np.min(lag), 1e9 * np.max(lag)))
    # a lag of whole periods more is a ckv that lost its first edges
    if not 0 < np.median(lag) < LAG_LIMIT / s.f_test:
        raise RuntimeError("ckv follows its sources by %.2f test periods, so edges were lost"
                           % (np.median(lag) * s.f_test))
    return float(np.median(lag))


def first_launch(ckv, fdiv):
    """Index of the ckv edge that launched the first fdiv."""
    before = np.count_nonzero(ckv < fdiv[0])
    if before < 1:
        raise RuntimeError("fdiv rose before any ckv edge")
    return int(before - 1)


def probe(s, data):
    """The lag of ckv behind its sources and the first launch edge, from a probe run."""
    time = data[:, 0]
    ckv = rising_edges(time, data[:, 1], s.vdd / 2)
    fdiv = rising_edges(time, data[:, 2], s.vdd / 2)
    lag = source_lag(s, ckv, whole=False)
    if len(fdiv) < 1:
        raise RuntimeError("fdiv did not start in the probe run")
    return lag, first_launch(ckv, fdiv)


def period_figures(s, ckv, fdiv, rst_fall):
    """Wrong moduli, wrong periods of the sequence and edges to the first fdiv."""
    period = 1.0 / s.f_test
    test = fdiv[fdiv < s.test_end + 4 * period]
    if len(test) < 3:
        raise RuntimeError("fdiv did not start")
    start_edges = int(np.count_nonzero((ckv > rst_fall) & (ckv < test[0])))
    if first_launch(ckv, test) != s.launches[0]:
        raise RuntimeError("the first fdiv followed ckv edge %d, the plan's was %d"
                           % (first_launch(ckv, test), s.launches[0]))
    launch = np.array([ckv[ckv < t][-1] for t in test])
    log("fdiv after its launch edge: %.3f to %.3f ns" % (1e9 * np.min(test - launch), 1e9 * np.max(test - launch)))

    # periods against the latency rule, the phases placed on the measured ckv
    results = check_periods(ckv[ckv < test[-1] + 2 * period], test, s.m_at, settle=s.settle)
    wrong = {}
    sequence_wrong = 0
    for k, expected, measured in results:
        t = test[k + LATENCY]
        for name, begin, end in s.phases:
            if begin - 1e-12 <= t < end - 1e-12:
                if name == "moduli":
                    wrong[expected] = wrong.get(expected, False) or expected != measured
                else:
                    sequence_wrong += expected != measured
        if expected != measured:
            log("period after fdiv %d: expected %d, measured %d" % (k + LATENCY, expected, measured))
    if sorted(wrong) != list(range(5, 21)):
        raise RuntimeError("moduli 5 to 20 were not all checked")
    return {"wrong_moduli": sum(wrong.values()), "wrong_periods_sequence": sequence_wrong,
            "start_edges": start_edges}


def retime_margin(s, time, data, rst_fall):
    """Least distance from a retiming data edge to a retiming clock edge, in test periods."""
    half = s.vdd / 2
    clock = rising_edges(time, data[:, 5], half)
    clock = clock[(clock > rst_fall) & (clock < s.test_end)]
    mo = np.concatenate([rising_edges(time, data[:, 4], half), falling_edges(time, data[:, 4], half)])
    if len(clock) < 2:
        raise RuntimeError("too few retiming clock edges")
    mo = mo[(mo > clock[0]) & (mo < clock[-1])]
    if len(mo) < 10:
        raise RuntimeError("too few retiming data edges")
    return float(min(np.min(np.abs(clock - t)) for t in mo) * s.f_test)


def power(s, time, data):
    """Mean power over one whole interval of START_MODULUS at F_POWER_HZ."""
    a, b = s.power_window
    window = (time >= a) & (time <= b)
    if np.count_nonzero(window) < 10:
        raise RuntimeError("too few points in the power window")
    fdiv = rising_edges(time, data[:, 2], s.vdd / 2)
    if not np.any(fdiv > s.power_window[0] - START_MODULUS / F_POWER_HZ):
        raise RuntimeError("the divider gave no edge around the power window")
    return float(-trapezoid(data[window, 7], time[window]) / (b - a) * s.vdd)


def figures(s, data):
    """Figures of the divider run, and why any of them could not be measured."""
    time = data[:, 0]
    half = s.vdd / 2
    values, problems = {}, []

    try:
        values["power_uw"] = 1e6 * power(s, time, data)
    except RuntimeError as error:
        problems.append((("power_uw",), "power: %s" % error))

    try:
        ckv = rising_edges(time, data[:, 1], half)
        fdiv = rising_edges(time, data[:, 2], half)
        rst_fall = falling_edges(time, data[:, 3], half)
        if len(rst_fall) != 1:
            raise RuntimeError("rst did not fall exactly once")
        rst_fall = rst_fall[0]
        before = (time > rst_fall - 2 / s.f_test) & (time < rst_fall)
        if np.any(data[before, 6] > half):
            raise RuntimeError("divider was not parked when rst fell")
        lag = source_lag(s, ckv)
        if abs(lag - s.lag) * s.f_test > 0.05:
            raise RuntimeError("ckv follows its sources by %.3f ns, the plan's %.3f" % (1e9 * lag, 1e9 * s.lag))
    except RuntimeError as error:
        problems.append((PERIODS + ("retime_margin_pct",), "periods and retiming: %s" % error))
        return values, problems

    try:
        values.update(period_figures(s, ckv, fdiv, rst_fall))
    except (RuntimeError, ValueError) as error:
        problems.append((PERIODS, "periods: %s" % error))
    try:
        values["retime_margin_pct"] = 100 * retime_margin(s, time, data, rst_fall)
    except RuntimeError as error:
        problems.append((("retime_margin_pct",), "retiming margin: %s" % error))
    return values, problems


#===============================================================================
# Main
#===============================================================================
def report(values, problems, stopped=None):
    """Print the measured figures in ORDER, then a failed line for each row
    figure without a value, and return the exit status."""
    printed = {}
    for name in ORDER:
        if name in values:
            value = values[name]
            printed[name] = value if isinstance(value, int) else "%.4g" % value
    return figure_lines.report("mmd", ROWS, printed, problems, stopped)


def main(values, problems):
    """Fills values with every figure that could be measured, and problems
    with (names, reason) for those that could not."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError("sign-off environment incomplete: %s" % error)
    work.mkdir(parents=True, exist_ok=True)
    library = work / "kit.spice"
    try:
        kit_cells([ring_deck(header, netlist, library, vdd, 1e-9, 1e-12), "sky130_fd_sc_hd__buf_2"], netlist,
                  library)
    except (OSError, RuntimeError) as error:
        raise BenchError("kit cells: %s" % error)

    # the top frequency sets the test clock, so nothing runs without it
    try:
        period, low, high, edge = top_frequency(work, header, netlist, library, vdd)
    except (RuntimeError, ValueError) as error:
        problems.append((("f_top_ghz", "f_test_ghz") + DIVIDER, figure_lines.because("top frequency", error)))
        return
    log("top DCO period %.4f ns, ph2 from %.3f to %.3f V, edge %.1f ps" % (period * 1e9, low, high, edge * 1e12))
    s = plan(vdd, TEST_RATIO / period)
    values.update({"f_top_ghz": 1e-9 / period, "f_test_ghz": s.f_test * 1e-9})
    if 1 / period < F_NEEDED_HZ:
        log("the ring tops out at %.3f GHz, below %.1f GHz, so the divider runs at %.3f GHz"
            % (1e-9 / period, F_NEEDED_HZ * 1e-9, s.f_test * 1e-9))
    log("divider run at %.4f GHz, time step %.1f ps" % (s.f_test * 1e-9, s.step * 1e12))

    # a probe run to the second fdiv places the stimulus on ckv at the divider
    try:
        stop = s.launch_times[1] + 4 / s.f_test
        text = deck(s, header, netlist, library, (low, high, edge), stop, "probe")
        lag, launch = probe(s, run(work, "probe", text))
        extra = START_EXTRA + launch - s.launches[0]
        log("ckv follows its sources by %.3f ns, %.2f test periods, and fdiv starts %d edges after M"
            % (1e9 * lag, lag * s.f_test, extra))
        s = plan(vdd, s.f_test, lag, extra)
        data = run(work, "mmd", deck(s, header, netlist, library, (low, high, edge)))
        found, more = figures(s, data)
        values.update(found)
        problems += more
    except (RuntimeError, ValueError) as error:
        problems.append((DIVIDER, figure_lines.because("divider run", error)))


def bench():
    values, problems = {}, []
    stopped = figure_lines.guarded(main, BenchError, values, problems)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = cpu.ru_utime + cpu.ru_stime
    return report(values, problems, stopped)


if __name__ == "__main__":
    sys.exit(bench())
