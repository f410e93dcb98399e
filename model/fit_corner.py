#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# fit_corner.py  block fits at a corner for the real-number model
#-------------------------------------------------------------------------------
import argparse
import importlib.util
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_file  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# The benches' stand-in for the TDC as a ring load, loaded by path because
# benches/model.py would shadow this package
_SPEC = importlib.util.spec_from_file_location("tdc_front", ROOT / "benches" / "tdc_front.py")
tdc_front = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(tdc_front)
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SOURCE_OHMS = 100
EDGE_S = 70e-12

# Operating-point hints, as the loop bench gives its fit decks: without them
# the operating point at ff_cold does not converge.
NODESET = (".nodeset v(xbias.ncore)=0.65 v(xbias.pcore)=0.55 v(pbias)=0.32 v(nbias)=1.0"
           " v(xdco.xdac.pmain)=0.6 v(xdco.xdac.nref)=0.95 v(xdco.xdac.pfine)=0.6 v(xdco.vring)=1.3")

#===============================================================================
# DCO plan
#===============================================================================
# vring follows the ring current and hardly the band (within 6 mV over the
# bank at tt), so one run serves the whole fit: a settle in the empty bank,
# then bands that only ever add bits, because a bit that opens leaves a
# floating bottom plate that takes many cycles to pump up. The three fine
# codes are taken in band 7, and the step from fine 1023 back to 512 gives
# the DAC's time constant. Bands 0, 1, 3 and 7 to 63 fix the three unit
# weights of the bank.
#
# Every segment up to the end of the fine step keeps its length, because
# the start drift is fitted over the first, and the DAC's time constant
# follows the ring's phase at the step and the length of its window (5% and
# 2.5% apart when they were cut). The two slowest bands
# come after the step, and their frequency moves by at most 0.001% between
# windows of four and six periods, so they take four. Their windows are
# planned with a wider margin, because at ss_cold band 63 ran at 0.55 of the
# nominal frequency and 1.3 left two periods in its window; being last, they
# move no other segment.
FIT_BAND = 7
BANK_BANDS = (0, 1, 3, 7, 31, 63)
LATE_BANDS = (31, 63)
VRING_SETTLE_S = 50e-9        # the rest of the start drift is fitted and removed
CODE_SETTLE_S = 8e-9
SETTLE_CYCLES = 3
MEASURE_CYCLES = 6
LATE_CYCLES = 4
MIN_CYCLES = 3
STEP_CYCLES = 16
TIME_STEP_S = 20e-12          # 50 steps a period at 1 GHz
SLOW_MARGIN = 1.3             # windows are planned this much longer than nominal
LATE_MARGIN = 2.5             # the same for the two slowest bands, which come last
DRIFT_DEGREES = 20.0          # second temperature for the drift term
TEMP_HIGH = 125.0             # top of the operating range


class CornerError(Exception):
    pass


class SimulationError(CornerError):
    """An ngspice run that failed, as against a figure that could not be read."""


def log(text):
    print(text, file=sys.stderr, flush=True)


#===============================================================================
# ngspice
#===============================================================================
def run_deck(folder, name, text):
    folder = Path(folder)
    # runs share the folder side by side, so the file is replaced whole and
    # a starting ngspice never reads it half written
    init = folder / f".spiceinit.{name}"
    init.write_text(SPICEINIT)
    os.replace(init, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / f"{name}.log").read_text()
    lower = text.lower()
    failed = ("timestep too small", "singular matrix", "no such model", "could not find",
              "unable to open", "source stepping failed", "error:")
    if os.waitstatus_to_exitcode(status) != 0 or any(word in lower for word in failed):
        raise SimulationError(f"ngspice failed on {name} (see {folder / (name + '.log')})")
    cpu = usage.ru_utime + usage.ru_stime
    stats = run_statistics(text)
    if stats:
        log(f"  {name}: {stats['points']} time points, {stats['rejected']} rejected, "
            f"{stats['iterations'] / max(stats['points'], 1):.2f} iterations a point, "
            f"{cpu / 60:.2f} CPU minutes")
    return cpu


def run_statistics(text):
    """Accepted and rejected time points and Newton iterations from rusage all."""
    keys = dict(points="Transient timepoints", rejected="Rejected timepoints",
                iterations="Transient iterations")
    found = {}
    for key, label in keys.items():
        for line in text.splitlines():
            words = line.split("=")
            if len(words) == 2 and words[0].strip() == label:
                try:
                    found[key] = int(words[1])
                except ValueError:
                    raise CornerError(f"unparsed run statistics line: {line}") from None
    return found if len(found) == len(keys) else None


def read_columns(path, count):
    """wrdata output: time and value pairs for `count` vectors, as arrays."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise CornerError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * count or len(data) < 10:
        raise CornerError(f"{path} has {data.shape} values, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def crossings(time, value, level=0.0, rising=True):
    sign = 1.0 if rising else -1.0
    above = sign * (value - level) > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def levels(prefix, width, code, vdd):
    return [f"v{prefix}{k} {prefix}{k}_s 0 {vdd if (code >> k) & 1 else 0}\n"
            f"r{prefix}{k} {prefix}{k}_s {prefix}{k} {SOURCE_OHMS}" for k in range(width)]


def pwl_bits(prefix, width, segments, vdd):
    """Bits that take the code of each (start_s, code) segment, with real edges."""
    rows = []
    for k in range(width):
        level = lambda code: vdd if (code >> k) & 1 else 0.0
        points = [(0.0, level(segments[0][1]))]
        for (_, before), (start, code) in zip(segments, segments[1:]):
            if level(before) != level(code):
                points += [(start, level(before)), (start + EDGE_S, level(code))]
        if len(points) == 1:
            points.append((1.0, points[0][1]))
        text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        rows += [f"v{prefix}{k} {prefix}{k}_s 0 pwl({text})",
                 f"r{prefix}{k} {prefix}{k}_s {prefix}{k} {SOURCE_OHMS}"]
    return rows


def ring_kick():
    return ".ic " + " ".join(f"v(ph{i})={1.2 if i < 4 else 0}" for i in range(8))


def dco_fixture(env, extra=()):
    """Bias, DCO and the ring's real next stages: four d2s_buffer inputs, the
    clock switch and the dummies' inverters. The decks add the TDC and the
    divider or its stand-in."""
    phases = " ".join(f"ph{i}" for i in range(8))
    bands = " ".join(f"band{k}" for k in range(6))
    fines = " ".join(f"fine{k}" for k in range(10))
    rows = [f".include {env['header']}", f".include {env['netlist']}"]
    rows += list(extra)
    rows += [f".include {ROOT / 'cells/dco.spice'}",
             "vdda vdda 0 {vdd}",
             "xbias vdda 0 vdda pbias nbias bias",
             f"xdco vdda 0 pbias vdda {bands}",
             f"+ {fines}",
             f"+ {phases} dco",
             "xd2s_out vdda 0 ph0 ph4 clk_v d2s_buffer",
             "xd2s_ckv vdda 0 ph2 ph6 ckv d2s_buffer",
             "xd2s_dum1 vdda 0 ph1 ph5 dummy1 d2s_buffer",
             "xd2s_dum3 vdda 0 ph3 ph7 dummy3 d2s_buffer",
             "xswitch vdda 0 clk_v ref 0 clk_out clk_switch",
             "cclk_out clk_out 0 100f",
             "xload_1 dummy1 0 0 vdda vdda dummy1_x sky130_fd_sc_hd__inv_2",
             "xload_3 dummy3 0 0 vdda vdda dummy3_x sky130_fd_sc_hd__inv_2"]
    return rows


def kit_include(env):
    text = Path(env["netlist"]).read_text().lower()
    return [] if ".subckt sky130_fd_sc_hd__inv_2 " in text else [f".include {KIT_CELLS}"]


#===============================================================================
# DCO runs
#===============================================================================
def nominal_period(band, fine):
    return 1.0 / fit_file.table_frequency(nominal_fit()[band], fine)


def dco_plan():
    """Segments of the main run: band, fine, start, measure, end, cycles and
    kind (a bank point or the fine step)."""
    rows = [(BANK_BANDS[0], 512, VRING_SETTLE_S, MEASURE_CYCLES, "point")]
    for band in BANK_BANDS[1:]:
        rows.append((band, 512, None, LATE_CYCLES if band in LATE_BANDS else MEASURE_CYCLES, "point"))
        if band == FIT_BAND:
            rows += [(FIT_BAND, 0, CODE_SETTLE_S, MEASURE_CYCLES, "point"),
                     (FIT_BAND, 1023, CODE_SETTLE_S, MEASURE_CYCLES, "point"),
                     (FIT_BAND, 512, 0.0, STEP_CYCLES, "step")]
    plan, start = [], 0.0
    for band, fine, settle, cycles, kind in rows:
        period = nominal_period(band, fine) * (LATE_MARGIN if band in LATE_BANDS else SLOW_MARGIN)
        lead = SETTLE_CYCLES * period if settle is None else settle
        end = start + lead + (cycles + 1) * period
        plan.append(dict(band=band, fine=fine, start=start, measure=start + lead, end=end,
                         cycles=cycles, kind=kind))
        start = end
    return plan


def dco_deck(env, plan, tag, temp=None):
    vdd = env["vdd"]
    rows = [f"* model fit, {tag}"] + dco_fixture(env, kit_include(env))
    # .option temp leaves the header's .temp card in force, so a second card,
    # which wins, sets the warm run's temperature.
    if temp is not None:
        rows.append(f".temp {temp:.3f}")
    # REF and the divider held low, the TDC's input stage, and the bench's
    # inverter for the mmd's ckv input
    rows += tdc_front.front_rows(env["netlist"])
    rows += ["vref ref 0 0",
             "xtdc vdda 0 " + " ".join(f"ph{i}" for i in range(8)) + " ref 0 "
             + " ".join(f"q{i}" for i in range(8)) + f" a0 a1 a2 b0 b1 b2 early late {tdc_front.NAME}",
             "xmmd_p ckv_x ckv vdda vdda sky130_fd_pr__pfet_01v8 w=8.78 l=0.15"
             " ad=2.546 as=2.546 pd=18.14 ps=18.14",
             "xmmd_n ckv_x ckv 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15"
             " ad=1.74 as=1.74 pd=12.58 ps=12.58"]
    rows += pwl_bits("band", 6, [(p["start"], p["band"]) for p in plan], vdd)
    rows += pwl_bits("fine", 10, [(p["start"], p["fine"]) for p in plan], vdd)
    stop = plan[-1]["end"]
    rows += [ring_kick(), NODESET, ".options method=trap klu",
             ".control", f"tran {TIME_STEP_S:.4g} {stop:.6g} 0 {TIME_STEP_S:.4g}",
             "let dif = v(ph0) - v(ph4)",
             f"wrdata {tag}.txt dif v(xdco.vring)", "rusage all", ".endc", ".end"]
    cpu = run_deck(env["dir"], tag, "\n".join(rows) + "\n")
    time, (dif, vring_wave) = read_columns(env["dir"] / f"{tag}.txt", 2)
    edges = crossings(time, dif)
    # A corner slower than the plan's margin leaves fewer periods in a
    # window, and three still give the frequency to a few ppm.
    for p in plan:
        inside = edges[(edges > p["measure"]) & (edges < p["end"])]
        if len(inside) < MIN_CYCLES + 1:
            raise CornerError(f"{tag}: band {p['band']} fine {p['fine']}: "
                              f"{len(inside) - 1} periods seen, {MIN_CYCLES} needed")
        p["edges"] = inside
        inside = inside[:p["cycles"] + 1]
        p["hz"] = (len(inside) - 1) / (inside[-1] - inside[0])
        window = (time > p["measure"]) & (time < p["end"])
        p["vring"] = float(np.mean(vring_wave[window]))
        log(f"  {tag}: band {p['band']:2d} fine {p['fine']:4d}: {p['hz'] / 1e6:8.2f} MHz, "
            f"vring {p['vring']:.3f} V")
    return edges, cpu


def dac_response(before, after, step_at):
    """Time constant of the period after a fine step, from the ring's edge times.

    Each period after the step is fitted by p(t) = p1 + A exp(-t / tau) over
    a grid of tau, with p1 and A free, so the decay alone sets tau.
    """
    if len(before) < 3 or len(after) < 12:
        raise CornerError("too few edges around the fine step")
    mids = (after[1:] + after[:-1]) / 2 - step_at
    periods = np.diff(after)
    best = None
    for tau in np.geomspace(2e-12, 50e-9, 400):
        shape = np.exp(-mids / tau)
        basis = np.stack([np.ones_like(shape), shape], axis=1)
        (final, amplitude), *_ = np.linalg.lstsq(basis, periods, rcond=None)
        error = float(np.sum((final + amplitude * shape - periods) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, final)
    _, tau, final = best
    return dict(tau_s=tau, before_hz=1 / float(np.mean(np.diff(before))), after_hz=1 / final)


def start_drift(edges, start, stop):
    """Relative period drift p(t) / p_final - 1 = A exp(-t / tau) after the start.

    Fitted to the periods from 10 ns to the end of the first segment, so
    later segments can be corrected for what remains of it. The fitted final
    period comes back too.
    """
    inside = edges[(edges > 10e-9) & (edges < stop)]
    mids, periods = (inside[1:] + inside[:-1]) / 2 - start, np.diff(inside)
    best = None
    for tau in np.geomspace(5e-9, 200e-9, 200):
        shape = np.exp(-mids / tau)
        basis = np.stack([np.ones_like(shape), shape], axis=1)
        (final, amplitude), *_ = np.linalg.lstsq(basis, periods, rcond=None)
        error = float(np.sum((final + amplitude * shape - periods) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, amplitude / final, final)
    return dict(tau_s=best[1], share=best[2], final_s=best[3])


def remove_drift(plan, drift):
    for p in plan:
        p["raw_hz"] = p["hz"]
        used = p["edges"][:p["cycles"] + 1]
        middle = (used[0] + used[-1]) / 2
        p["hz"] *= 1.0 + drift["share"] * np.exp(-middle / drift["tau_s"])


def fit_dco(env):
    """Bank fit and DAC time constant at the corner."""
    plan = dco_plan()
    edges, cpu = dco_deck(env, plan, "dco_fit")
    drift = start_drift(edges, 0.0, plan[0]["end"])
    remove_drift(plan, drift)
    log(f"start drift: {drift['share'] * 100:.3f}% of the period, time constant "
        f"{drift['tau_s'] * 1e9:.0f} ns")
    points = [(p["band"], p["fine"], p["hz"]) for p in plan if p["kind"] == "point"]
    bank = fit_file.fit_bank(points)
    log(f"bank fit: weights {np.round(bank['weights'], 4)}, largest misfit {bank['error'] * 100:.3f}%")

    index = next(k for k, p in enumerate(plan) if p["kind"] == "step")
    high, step = plan[index - 1], plan[index]
    before = high["edges"][high["edges"] < step["start"]]
    after = edges[(edges > step["start"]) & (edges < step["end"])]
    dac = dac_response(before[-4:], after, step["start"])
    log(f"DCO run {cpu / 60:.2f} CPU minutes, DAC time constant {dac['tau_s'] * 1e12:.0f} ps")
    return dict(points=points, bank=bank, dac=dac, cpu_s=cpu, vring=step["vring"],
                band_hz=step["hz"], start=drift)


#===============================================================================
# Temperature drift
#===============================================================================
# Two short runs hold the fitted band and code from the start, one at the
# corner's temperature and one DRIFT_DEGREES into the range from it, and
# each run's final period comes from its own fitted start drift. The model
# then follows f(T) = f(T0) (1 + drift (T - T0)), a linear law as a first cut.
def second_temperature(temp):
    """DRIFT_DEGREES from the corner's temperature, towards the middle of the range."""
    return temp + DRIFT_DEGREES if temp + DRIFT_DEGREES <= TEMP_HIGH else temp - DRIFT_DEGREES


def drift_coefficient(temp, final_s, other_temp, other_final_s):
    """Relative frequency change a degree between two temperatures, from their periods."""
    if not (final_s > 0 and other_final_s > 0) or other_temp == temp:
        raise CornerError(f"drift from periods {final_s} and {other_final_s} s at {temp} and "
                          f"{other_temp} C")
    return (final_s / other_final_s - 1.0) / (other_temp - temp)


def drift_plan(table, band, fine):
    period = 1.0 / fit_file.table_frequency(table[band], fine) * SLOW_MARGIN
    end = VRING_SETTLE_S + (MEASURE_CYCLES + 1) * period
    return [dict(band=band, fine=fine, start=0.0, measure=VRING_SETTLE_S, end=end,
                 cycles=MEASURE_CYCLES, kind="point")]


def drift_run(env, table, band, fine, temp):
    plan = drift_plan(table, band, fine)
    tag = "dco_drift_t0" if temp is None else "dco_drift_t1"
    edges, cpu = dco_deck(env, plan, tag, temp)
    return start_drift(edges, 0.0, plan[0]["end"]), cpu


#===============================================================================
# TDC and divider run
#===============================================================================
# One run with the IP's blocks around the TDC: the ring near 0.8 GHz, the
# divider clocked from its d2s_buffer at a fixed modulus, and REF through the
# kit clock buffer. REF edges two ring periods apart move against the ring
# by 1/64 of a period, so one period of sampler transitions is laid out in
# steps of 0.125 code, each edge next to the last as in the tdc bench's
# vernier. Every output drives a kit buffer, as in the IP. Two periods
# between edges make the vernier 16 times as sensitive to the ring's period
# as its step, so the run starts as the DCO run does, in a band that run
# measured, and the edges follow that band's measured period and the start
# drift fitted there.
TDC_POINTS = 64
TDC_START_S = 12e-9
TDC_MODULUS = 16
RESET_RELEASE_S = 4.3e-9
READOUT_S = 0.5e-9
TDC_OUTPUTS = ([f"phq{i}" for i in range(8)] + [f"cnta{i}" for i in range(3)]
               + [f"cntb{i}" for i in range(3)] + ["early", "late"])


def reference_edges(period, drift, count, spacing):
    """Times at which the ring, started at 0 with the fitted drift, has moved
    on by `spacing` periods from the first edge at TDC_START_S."""
    grid = np.linspace(0.0, TDC_START_S + (count + 2) * spacing * period * 1.05, 200001)
    phase = (grid - drift["share"] * drift["tau_s"] * (1 - np.exp(-grid / drift["tau_s"]))) / period
    first = np.interp(TDC_START_S, grid, phase)
    return np.interp(first + spacing * np.arange(count), phase, grid)


def tdc_deck(env, band, period, drift):
    vdd = env["vdd"]
    phases = " ".join(f"ph{i}" for i in range(8))
    rows = ["* model fit, TDC and divider"] + dco_fixture(env, kit_include(env))
    rows += [f".include {ROOT / 'cells/mmd.spice'}"]
    rows += levels("band", 6, band, vdd) + levels("fine", 10, 512, vdd)
    rows += levels("m", 5, TDC_MODULUS, vdd)
    rows += [f"vrst rst_s 0 pwl(0 {vdd} {RESET_RELEASE_S:.4e} {vdd} {RESET_RELEASE_S + EDGE_S:.4e} 0)",
             f"rrst rst_s rst {SOURCE_OHMS}",
             "xmmd vdda 0 ckv m0 m1 m2 m3 m4 rst fdiv mmd",
             "xq_fdiv fdiv 0 0 vdda vdda fdiv_q sky130_fd_sc_hd__buf_2"]
    edges = []
    for rise in reference_edges(period, drift, TDC_POINTS + 1, 2 + 1 / TDC_POINTS):
        edges += [(rise, 0.0), (rise + EDGE_S, vdd), (rise + period, vdd), (rise + period + EDGE_S, 0.0)]
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in [(0.0, 0.0)] + edges)
    rows += [f"vref ref_s 0 pwl({text})", f"rref ref_s ref_in {SOURCE_OHMS}",
             "xrefbuf ref_in 0 0 vdda vdda ref sky130_fd_sc_hd__clkbuf_4",
             "xrefq ref 0 0 vdda vdda ref_q sky130_fd_sc_hd__buf_2",
             f"xtdc vdda 0 {phases} ref fdiv " + " ".join(TDC_OUTPUTS) + " tdc"]
    rows += [f"xq_{name} {name} 0 0 vdda vdda {name}_q sky130_fd_sc_hd__buf_2" for name in TDC_OUTPUTS]
    # The last REF edge only reads out the sample before it, so the run ends
    # once it has passed the clock buffer.
    stop = edges[-4][0] + READOUT_S
    # The DCO run's 20 ps step stays, although the ring's own period would
    # allow 25 ps: at 25 ps the phase-0 threshold moved by 0.21 step at tt.
    rows += [ring_kick(), NODESET, ".options method=trap klu",
             ".control", f"tran {TIME_STEP_S:.4g} {stop:.6g} 0 {TIME_STEP_S:.4g}",
             "let dif = v(ph0) - v(ph4)", "let dif26 = v(ph2) - v(ph6)",
             "wrdata tdc_fit.txt dif dif26 v(ref) v(fdiv) v(rst) "
             + " ".join(f"v({name})" for name in TDC_OUTPUTS), "rusage all", ".endc", ".end"]
    cpu = run_deck(env["dir"], "tdc_fit", "\n".join(rows) + "\n")
    return cpu


def decode_phase(bits):
    """Phase 0 to 7 from the eight sampler bits, or None for an illegal pattern."""
    for phase in range(8):
        pattern = [1 if (i - phase - 1) % 8 >= 4 else 0 for i in range(8)]
        if list(bits) == pattern:
            return phase
    return None


def thresholds_from(subs, phases):
    """Sub-period position (codes) at which the decoded phase becomes each of 0 to 7.

    subs are sample positions in codes within one period (0 to 8), phases the
    decoded phase at each. The threshold lies midway between the last sample
    of phase p - 1 and the first of phase p, in sorted order. A phase that
    no sample hits, as a faulty sampler can make it, is a code narrower than
    the sample spacing, so the gap is shared evenly among the skipped phases.
    """
    order = np.argsort(subs)
    subs, phases = np.asarray(subs)[order], np.asarray(phases)[order]
    subs = np.append(subs, subs[0] + 8.0)
    phases = np.append(phases, phases[0])
    found = {}
    for k in range(len(subs) - 1):
        if phases[k + 1] != phases[k]:
            step = int(phases[k + 1] - phases[k]) % 8
            entered = [int(phases[k] + q) % 8 for q in range(1, step + 1)]
            if step > 3 or any(phase in found for phase in entered):
                raise CornerError(f"phase goes from {phases[k]} to {phases[k + 1]} near "
                                  f"{subs[k]:.2f} codes")
            for q, phase in enumerate(entered, start=1):
                found[phase] = (subs[k] + q * (subs[k + 1] - subs[k]) / (step + 1)) % 8.0
    if sorted(found) != list(range(8)):
        raise CornerError(f"transitions found into phases {sorted(found)} only")
    raw = np.array([found[p] for p in range(8)])
    raw = np.where(raw - np.arange(8) > 4, raw - 8, raw)
    return np.where(raw - np.arange(8) < -4, raw + 8, raw)


def fit_tdc(env, band, frequency, drift):
    period = 1.0 / frequency
    cpu = tdc_deck(env, band, period, drift)
    vdd = env["vdd"]
    count = 5 + len(TDC_OUTPUTS)
    time, columns = read_columns(env["dir"] / "tdc_fit.txt", count)
    dif, dif26, ref, fdiv, rst = columns[:5]
    outputs = dict(zip(TDC_OUTPUTS, columns[5:]))
    ring = crossings(time, dif)
    ckv = crossings(time, dif26)
    ref_up = crossings(time, ref, vdd / 2)
    launches = crossings(time, fdiv, vdd / 2)
    release = crossings(time, rst, vdd / 2, rising=False)
    if len(ref_up) != TDC_POINTS + 1:
        raise CornerError(f"{len(ref_up)} reference edges seen, {TDC_POINTS + 1} planned")
    if len(launches) < 4 or len(release) != 1:
        raise CornerError("the divider did not start")

    subs, phases, offsets, latest = [], [], [], 0.0
    for k, rise in enumerate(ref_up[:-1]):
        before = ring[ring <= rise]
        after = ring[ring > rise]
        if not len(before) or not len(after):
            continue
        subs.append(8.0 * (rise - before[-1]) / (after[0] - before[-1]))
        read_at = ref_up[k + 1] - 50e-12
        bits = [int(np.interp(read_at, time, outputs[f"phq{i}"]) > vdd / 2) for i in range(8)]
        phase = decode_phase(bits)
        if phase is None:
            raise CornerError(f"illegal sampler pattern {bits} at {rise * 1e9:.2f} ns")
        phases.append(phase)
        capture = "cntb" if phase < 4 else "cnta"
        count = sum(int(np.interp(read_at, time, outputs[f"{capture}{i}"]) > vdd / 2) << i
                    for i in range(3))
        launched = launches[launches < rise]
        code = 8 * count + phase
        if len(launched) and 8 <= code <= 48:
            offsets.append(8.0 * (rise - launched[-1]) / (after[0] - before[-1]) - code - 0.5)
        for name in TDC_OUTPUTS:
            moves = np.concatenate([crossings(time, outputs[name], vdd / 2, True),
                                    crossings(time, outputs[name], vdd / 2, False)])
            moves = moves[(moves > rise) & (moves < ref_up[k + 1])]
            if len(moves):
                latest = max(latest, float(moves.max() - rise))
    thresholds = thresholds_from(subs, phases)

    # divider: fdiv after its launching CKV edge, and the first edge after reset
    delays = []
    for launch in launches:
        earlier = ckv[ckv < launch]
        delays.append(launch - earlier[-1])
    first_count = int(np.count_nonzero((ckv > release[0]) & (ckv <= launches[0] - min(delays) / 2)))
    intervals = [int(np.count_nonzero((ckv > a) & (ckv <= b))) for a, b in zip(launches, launches[1:])]
    if any(i != TDC_MODULUS for i in intervals):
        raise CornerError(f"divider intervals {intervals}, modulus {TDC_MODULUS}")

    # The code's zero lies `zero` steps after fdiv, on an edge of the
    # counter's clock, so that clock's phase in the ring period follows.
    if len(offsets) < 10:
        raise CornerError(f"only {len(offsets)} samples place the code against fdiv")
    zero = float(np.median(offsets))
    measured = 1.0 / float(np.median(np.diff(ring)))
    counter_phase = (0.25 + float(np.mean(delays)) * measured + zero / 8.0) % 1.0
    log(f"TDC and divider run {cpu / 60:.2f} CPU minutes")
    log(f"TDC thresholds {np.round(thresholds, 3)}, latest output {latest * 1e9:.2f} ns; "
        f"fdiv {np.mean(delays) * 1e12:.0f} ps after CKV, first edge on CKV edge {first_count}; "
        f"code zero {zero:.2f} steps after fdiv, counter clock at {counter_phase:.3f} of a period")
    return dict(thresholds=thresholds, out_s=latest, mmd_delay_s=float(np.mean(delays)),
                first_edge=first_count, counter_phase=counter_phase, zero=zero, cpu_s=cpu)


#===============================================================================
# The fit
#===============================================================================
def dco_noise(env, band, fine):
    """DCO frequency noise at one band and fine code, from model/dco_noise.py.

    Returns the white and flicker FM terms of the fit and each device
    group's share of each term.
    """
    import dco_noise as noise_tool
    try:
        result = noise_tool.measure(env["header"], env["netlist"], band, fine,
                                    str(env["dir"] / "dco_noise"), vdd=env["vdd"])
        white, flicker = result.fm_terms()
    except noise_tool.NoiseError as error:
        raise CornerError(f"DCO noise at band {band}, fine {fine}: {error}") from None
    if not (white > 0 and flicker >= 0):
        raise CornerError(f"DCO noise at band {band}, fine {fine}: white FM {white}, flicker FM {flicker}")
    split = group_split(result, noise_tool.GROUPS, noise_tool.FM_FIT_LOW, noise_tool.FM_FIT_HIGH)
    figures = result.figures()
    log(f"DCO noise at band {band}, fine {fine}, {result.carrier_hz / 1e9:.4f} GHz: "
        f"L(1 MHz) {figures['l_1mhz_dbc']:.1f} dBc/Hz, white FM {white:.4g} Hz^2/Hz, "
        f"flicker FM {flicker:.4g} Hz^2, {result.cpu_s / 60:.2f} CPU minutes")
    for group, shares in split.items():
        log(f"  {group:<12} white {shares['white'] * 100:5.1f}%  flicker {shares['flicker'] * 100:5.1f}%")
    return dict(white_hz2=white, flicker_hz2=flicker, placeholder=0, split=split, band=band,
                fine=fine, carrier_hz=result.carrier_hz, l_1mhz_dbc=figures["l_1mhz_dbc"],
                cpu_s=result.cpu_s)


def group_split(result, groups, low, high):
    """Each group's share of the white and of the flicker frequency noise over
    the FM fit's offsets; each kind's shares add to 1."""
    inside = (result.offsets_hz >= low) & (result.offsets_hz <= high)
    if not inside.any():
        raise CornerError("no offsets inside the FM fit's range")
    split = {group: {} for group in groups}
    for kind in ("white", "flicker"):
        total = float(np.sum(result.frequency_noise(kind=kind)[inside]))
        if not total > 0:
            raise CornerError(f"no {kind} frequency noise")
        for group in groups:
            part = float(np.sum(result.frequency_noise(group=group, kind=kind)[inside]))
            split[group][kind] = part / total
    return split


def fit_corner(env, out):
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    dco = fit_dco(env)
    table = fit_file.bank_table(dco["bank"]["weights"], dco["bank"]["drive"])
    measured = {b: hz for b, x, hz in dco["points"] if x == 512}
    band = min(measured, key=lambda b: abs(measured[b] - 0.8e9))
    try:
        fitted_band, code = fit_file.band_for(dict(table=table), 0.8e9)
    except fit_file.FitError:
        fitted_band, code = band, 1023
        log(f"no band reaches 0.8 GHz within its fine span; the DCO noise and drift are taken at "
            f"band {band}, fine 1023")
    code = round(code)
    other_temp = second_temperature(env["temp"])

    # The TDC, noise and drift runs all start from the DCO fit alone. A run
    # that fails leaves its error, so the figures of the others still print.
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = dict(tdc=pool.submit(fit_tdc, env, band, measured[band], dco["start"]),
                    noise=pool.submit(dco_noise, env, fitted_band, code),
                    drift_t0=pool.submit(drift_run, env, table, fitted_band, code, None),
                    drift_t1=pool.submit(drift_run, env, table, fitted_band, code, other_temp))
        parts, errors, run_failures = {}, {}, []
        for name, job in jobs.items():
            try:
                parts[name] = job.result()
            except (CornerError, fit_file.FitError) as error:
                errors[name] = str(error)
                if isinstance(error, SimulationError):
                    run_failures.append(name)
                log(f"{name} failed: {error}")

    drift = None
    if "drift_t0" in parts and "drift_t1" in parts:
        (cold, _), (warm, _) = parts["drift_t0"], parts["drift_t1"]
        try:
            coefficient = drift_coefficient(env["temp"], cold["final_s"], other_temp, warm["final_s"])
            drift = dict(coefficient=coefficient, band=fitted_band, fine=code, temp_c=other_temp)
            log(f"drift {coefficient * 1e6:+.0f} ppm/C at band {fitted_band}, fine {code}, "
                f"{env['temp']:g} and {other_temp:g} C")
        except CornerError as error:
            errors["drift"] = str(error)
    else:
        errors.setdefault("drift", "a drift run failed")

    tdc, noise = parts.get("tdc"), parts.get("noise")
    fit = None
    if tdc and noise:
        values = dict(fref_hz=50e6, temp_c=env["temp"],
                      dco_temp_coeff=drift["coefficient"] if drift else 0.0,
                      dco_tau_ps=dco["dac"]["tau_s"] * 1e12, dco_start_ps=NOMINAL["dco_start_ps"],
                      dco_start_drift=-dco["start"]["share"],
                      dco_start_tau_ps=dco["start"]["tau_s"] * 1e12,
                      bias_settle_ps=NOMINAL["bias_settle_ps"], tdc_out_ps=tdc["out_s"] * 1e12,
                      mmd_delay_ps=tdc["mmd_delay_s"] * 1e12, mmd_ckv_phase=0.25,
                      noise_white_hz2=noise["white_hz2"], noise_flicker_hz2=noise["flicker_hz2"],
                      noise_placeholder=noise["placeholder"], tdc_counter_phase=tdc["counter_phase"])
        notes = [f"Written by model/fit_corner.py from schematic block runs at corner {env['corner']}.",
                 f"Bank fit worst error {dco['bank']['error'] * 100:.3f}% over {len(dco['points'])} points.",
                 "The ring start delay and the bias settling time are the block benches' figures.",
                 f"DCO noise from model/dco_noise.py at band {noise['band']}, fine {noise['fine']} "
                 f"({noise['carrier_hz'] / 1e9:.4f} GHz), L(1 MHz) {noise['l_1mhz_dbc']:.1f} dBc/Hz.",
                 (f"Temperature drift at band {fitted_band}, fine {code}, between {env['temp']:g} and "
                  f"{other_temp:g} C." if drift else
                  "Temperature drift not measured: dco_temp_coeff is 0 and no run may change the temperature.")]
        fit_file.write_fit(out, env["corner"], values, table, tdc["thresholds"], notes)
        fit_file.write_noise_split(out, noise["split"])
        fit = fit_file.read_fit(out)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    return dict(dco=dco, table=table, tdc=tdc, noise=noise, drift=drift, errors=errors, fit=fit,
                run_failures=run_failures, cpu_s=cpu)


#===============================================================================
# Nominal fit
#===============================================================================
# Stand-in values from the block benches' typical results, used before a
# corner has been simulated: the top band reaches 1.07 GHz and the lowest
# 0.21 GHz, fine 0 gives about 87% of the full-scale frequency, and the DCO
# noise is the plan's -92 dBc/Hz at 1 MHz with a 200 kHz flicker corner.
NOMINAL = dict(fref_hz=50e6, temp_c=25.0, dco_temp_coeff=-3e-4, dco_tau_ps=0.0,
               dco_start_ps=5000.0, dco_start_drift=-0.007, dco_start_tau_ps=40000.0,
               bias_settle_ps=550000.0, tdc_out_ps=2000.0, mmd_delay_ps=400.0,
               mmd_ckv_phase=0.25, noise_white_hz2=1262.0, noise_flicker_hz2=2.52e8,
               noise_placeholder=1, tdc_counter_phase=0.0)
NOMINAL_TOP_HZ = 1.07e9
NOMINAL_LOW_HZ = 0.21e9
NOMINAL_DRIVE = (1.0, -0.15, 0.02)


def nominal_fit():
    drive_shape = NOMINAL_DRIVE
    top_low = NOMINAL_TOP_HZ / (1.0 / (sum(drive_shape)) / (1.0 / drive_shape[0]))
    ratio = top_low / NOMINAL_LOW_HZ
    unit = (ratio - 1.0) / 63.0
    weights = [unit * 2 ** k for k in range(6)]
    scale = 1.0 / NOMINAL_TOP_HZ / sum(drive_shape)
    drive = [scale * d for d in drive_shape]
    return fit_file.bank_table(weights, drive)


#===============================================================================
# Main
#===============================================================================
def environment():
    try:
        env = dict(corner=os.environ["SIGNOFF_CORNER"], header=os.environ["SIGNOFF_HEADER"],
                   netlist=os.environ["SIGNOFF_NETLIST"], dir=Path(os.environ["SIGNOFF_DIR"]),
                   vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise CornerError(f"sign-off environment incomplete: {error}") from None
    # the model runs in this folder, so its paths must not be relative
    env["dir"] = env["dir"].resolve()
    env["dir"].mkdir(parents=True, exist_ok=True)
    env["header"] = os.path.abspath(env["header"])
    env["netlist"] = os.path.abspath(env["netlist"])
    return env


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the real-number model at a corner.")
    parser.add_argument("--nominal", metavar="OUT", help="write the nominal typical fit and stop")
    parser.add_argument("--out", metavar="OUT", help="fit file to write from the corner's simulations")
    args = parser.parse_args(argv)
    if args.nominal:
        fit_file.write_fit(args.nominal, "tt", NOMINAL, nominal_fit(), [float(i) for i in range(8)],
                           notes=["Written by model/fit_corner.py --nominal from nominal block values,",
                                  "not from a simulation. The DCO noise is a placeholder."])
        return 0
    if not args.out:
        parser.error("give --nominal or --out")
    try:
        env = environment()
        result = fit_corner(env, Path(args.out))
        if result["fit"] is None:
            raise CornerError(f"no fit written: {result['errors']}")
        log(f"fit written to {args.out} in {result['cpu_s'] / 60:.1f} CPU minutes")
    except (CornerError, fit_file.FitError) as error:
        log(f"fit_corner.py: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
