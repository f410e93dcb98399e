#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# mmd.py  divider bench, periods, retiming margin and power
#-------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

#===============================================================================
# Settings
#===============================================================================
F_TEST_HZ      = 1.1e9      # later 1.1 times the DCO's highest frequency at the corner
F_POWER_HZ     = 0.8e9
EDGE_S         = 60e-12     # source edges ahead of the kit clock buffer
RESET_EDGES    = 48         # ckv periods with rst high before release
RESET_PHASE    = 0.37       # rst falls this far into a ckv period
START_MODULUS  = 16
SEQUENCE       = [16, 15, 16, 8, 7, 8, 20, 5, 20]
LATENCY        = 1          # m stable after fdiv edge k sets interval k+1 to k+2
START_EXTRA    = 3          # first fdiv follows ckv edge M + 3 after rst falls
M_EARLY_S      = 1.5e-9     # m changes after the launch edge, after fdiv at every corner
M_LATE_S       = 3.3e-9     # and within 3 ns of fdiv at every corner
M_SETTLE_S     = 3e-9
TIME_STEP_S    = 80e-12

ROOT = Path.cwd()


def log(*args):
    print(*args, file=sys.stderr)


#===============================================================================
# Period check
#===============================================================================
def check_periods(ckv_rises, fdiv_rises, m_at, latency=LATENCY, settle=M_SETTLE_S):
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


def plan(vdd):
    s = Schedule()
    t_test = 1.0 / F_TEST_HZ
    t0 = 0.5e-9

    # reset, start and the test sequence at F_TEST_HZ
    moduli = list(range(5, 21))
    sequence = moduli + SEQUENCE + [START_MODULUS]
    launch = RESET_EDGES + START_MODULUS + START_EXTRA
    launches = [launch, launch + START_MODULUS]
    for m in sequence[:-1]:
        launches.append(launches[-1] + m)
    s.clock(t0, launches[-1] + 1, F_TEST_HZ)
    s.rst_fall = t0 + (RESET_EDGES + RESET_PHASE) * t_test
    launch_times = [s.ckv[i] for i in launches]

    # m set after fdiv k shapes the interval from fdiv k + 1
    for k, m in enumerate(sequence):
        delay = M_EARLY_S if k % 2 == 0 else M_LATE_S
        s.m_changes.append((launch_times[k] + delay, m))
    split = 1 + len(moduli)
    s.phases.append(("moduli", launch_times[1], launch_times[split]))
    s.phases.append(("sequence", launch_times[split], launch_times[split + len(SEQUENCE)]))
    s.test_end = s.ckv[launches[-1]]

    # power over one whole interval of START_MODULUS at F_POWER_HZ
    t_power = 1.0 / F_POWER_HZ
    power_start = s.ckv[-1] + t_power
    s.power_window = (power_start, power_start + START_MODULUS * t_power)
    s.stop = s.clock(power_start, START_MODULUS + 2, F_POWER_HZ)
    s.vdd = vdd
    return s


def pwl_clock(s):
    points = ["0 0"]
    for t, half in zip(s.ckv, s.half):
        points.append("%.5e 0 %.5e %.4g" % (t, t + EDGE_S, s.vdd))
        points.append("%.5e %.4g %.5e 0" % (t + half, s.vdd, t + half + EDGE_S))
    return "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))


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
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    used = set()
    for text in texts:
        used |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    wanted = used - defined
    blocks = re.findall(r"(^\.subckt\s+(\S+).*?^\.ends.*?$)", library.read_text(), re.M | re.S)
    found = {name: block for block, name in blocks if name in wanted}
    missing = wanted - set(found)
    if missing:
        raise RuntimeError("kit cells not found: " + ", ".join(sorted(missing)))
    target.write_text("* kit cells for the mmd bench\n" + "\n".join(found[name] for name in sorted(found)) + "\n")


def deck(s, header, netlist, library):
    rst = "0 {v} {a:.5e} {v} {b:.5e} 0".format(v=s.vdd, a=s.rst_fall, b=s.rst_fall + EDGE_S)
    lines = [
        "* mmd bench",
        ".include %s" % header,
        ".include %s" % library,
        ".include %s" % netlist,
        ".include %s" % (ROOT / "cells/mmd.spice"),
        "",
        "* supplies, the buffers sit on their own digital rail",
        "vdd  vdda 0 %.4g" % s.vdd,
        "vdl  vddl 0 %.4g" % s.vdd,
        "",
        "* ckv through a kit clock buffer",
        "vck  cks 0 pwl(%s)" % pwl_clock(s),
        "xbc  cks 0 0 vddl vddl ckv sky130_fd_sc_hd__clkbuf_4",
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
        ".option method=trap reltol=1e-2",
        ".tran %.3g %.5e" % (TIME_STEP_S, s.stop),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage all",
        "wrdata mmd.txt v(ckv) v(fdiv) v(rst) v(xdut.xctrl.mo0) v(xdut.xctrl.ckr) v(xdut.xctrl.moving) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


#===============================================================================
# Figures
#===============================================================================
def figures(s, data):
    time = data[:, 0]
    vdd = s.vdd
    half = vdd / 2
    ckv = rising_edges(time, data[:, 1], half)
    fdiv = rising_edges(time, data[:, 2], half)
    rst_fall = falling_edges(time, data[:, 3], half)
    if len(rst_fall) != 1:
        raise RuntimeError("rst did not fall exactly once")
    rst_fall = rst_fall[0]

    # parked state before release
    moving = data[:, 6]
    before = (time > rst_fall - 2 / F_TEST_HZ) & (time < rst_fall)
    if np.any(moving[before] > half):
        raise RuntimeError("divider was not parked when rst fell")

    # start edges
    test = fdiv[fdiv < s.test_end + 0.5 / F_TEST_HZ + 1e-9]
    if len(test) < 3:
        raise RuntimeError("fdiv did not start")
    start_edges = int(np.count_nonzero((ckv > rst_fall) & (ckv < test[0])))
    launch = np.array([ckv[ckv < t][-1] for t in test])
    log("fdiv after its launch edge: %.3f to %.3f ns" % (1e9 * np.min(test - launch), 1e9 * np.max(test - launch)))

    # periods against the latency rule
    results = check_periods(ckv[ckv < s.test_end + 3e-9], test, s.m_at)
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

    # retiming margin at the flip-flop pins
    period = 1.0 / F_TEST_HZ
    clock = rising_edges(time, data[:, 5], half)
    clock = clock[(clock > rst_fall) & (clock < s.test_end)]
    mo = np.concatenate([rising_edges(time, data[:, 4], half), falling_edges(time, data[:, 4], half)])
    mo = mo[(mo > clock[0]) & (mo < clock[-1])]
    if len(mo) < 10:
        raise RuntimeError("too few retiming data edges")
    margin = min(np.min(np.abs(clock - t)) for t in mo) / period

    # power over one whole interval
    a, b = s.power_window
    window = (time >= a) & (time <= b)
    power = -trapezoid(data[window, 7], time[window]) / (b - a) * vdd

    return {
        "wrong_moduli": sum(wrong.values()),
        "wrong_periods_sequence": sequence_wrong,
        "retime_margin_pct": 100 * margin,
        "start_edges": start_edges,
        "power_uw": power * 1e6,
    }


#===============================================================================
# Main
#===============================================================================
def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    work.mkdir(parents=True, exist_ok=True)

    s = plan(vdd)
    text = deck(s, header, netlist, work / "kit.spice")
    try:
        kit_cells([text, (ROOT / "cells/mmd.spice").read_text()], netlist, work / "kit.spice")
    except (OSError, RuntimeError) as error:
        log("kit cells:", error)
        return 1
    (work / "mmd.sp").write_text(text)
    if not (work / ".spiceinit").exists():
        (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    result = subprocess.run(["ngspice", "-b", "mmd.sp"], cwd=work,
                            stdout=open(work / "mmd.log", "w"), stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime
    if result.returncode != 0 or not (work / "mmd.txt").exists():
        log("ngspice failed, see", work / "mmd.log")
        return 1
    if "error" in (work / "mmd.log").read_text().lower():
        log("ngspice reported an error, see", work / "mmd.log")
        return 1

    # waveforms stay out of the project tree
    data = np.loadtxt(work / "mmd.txt", skiprows=1)
    (work / "mmd.txt").unlink()
    try:
        values = figures(s, data)
    except (RuntimeError, ValueError) as error:
        log("measurement failed:", error)
        return 1

    values["cpu_s"] = cpu_s
    for name in ["wrong_moduli", "wrong_periods_sequence", "retime_margin_pct", "start_edges",
                 "power_uw", "cpu_s"]:
        value = values[name]
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4g" % value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
