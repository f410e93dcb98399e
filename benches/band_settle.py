#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# band_settle.py  DCO frequency settling after a band change
#-------------------------------------------------------------------------------
import importlib.util
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# The ring's next stages and its crossing finder are the dco bench's own
_SPEC = importlib.util.spec_from_file_location("dco_bench", ROOT / "benches" / "dco.py")
DCO = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(DCO)
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

TARGET = 0.8e9
CODE = 512
FROM_BAND = 63
# 0.8 GHz lay in bands 2 to 19 at code 512 over the five corners (tdc bench, note 4.21)
SEARCH_BANDS = tuple(range(0, 29, 4))
# Generous prior periods for the search windows, above the slowest corner's
SEARCH_PERIOD = 1.8e-9
SEARCH_SLOPE = 0.1e-9
SEARCH_CYCLES = 4
# The first band's slot is longer, because vring must settle to the mean
# that the settling run starts from
FIRST_SETTLE = 12
FIRST_CYCLES = 8
STEPS_PER_CYCLE = 50
EDGE = 70e-12
SOURCE_OHMS = 100

# The run starts with ramp discharged, so the DAC's gate filters are engaged
# throughout as they are when the loop changes band, and with vring at its
# mean in the first band. A ring that starts away from that mean pulls the
# gates through the main source, and a ramp that is still falling pulls nref.
# Either moves the frequency by tens to hundreds of ppm over the span with no
# band change at all.
CHANGE = 0.3e-6
PRERUN = 0.15e-6
SETTLE_FROM = 200e-9
SETTLE_TO = 2.0e-6
WINDOW = 50e-9


def log(text):
    print(text, file=sys.stderr, flush=True)


class BenchError(Exception):
    pass


class RunError(BenchError, DCO.figure_lines.RunFailure):
    pass


#-------------------------------------------------------------------------------
# Measurement
#-------------------------------------------------------------------------------

def read_wave(path):
    """Time and ph0 - ph4 from a wrdata file with two columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"{path} is missing or garbled ({error})")
    if data.shape[0] < 100 or data.shape[1] < 2:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    times, values = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or np.any(np.diff(times) <= 0):
        raise BenchError(f"{path} has times out of order or values that are not numbers")
    return times, values


def window_frequencies(crossings, start, stop, width=WINDOW):
    """Mean frequency in each whole window from start to stop, and the window centres."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2 or np.any(np.diff(crossings) <= 0):
        raise BenchError("the edge times are missing or out of order")
    count = int(round((stop - start) / width))
    if count < 2:
        raise BenchError("the settling span holds fewer than two windows")
    centres, freqs = [], []
    for n in range(count):
        left = start + n * width
        inside = crossings[(crossings >= left) & (crossings < left + width)]
        if inside.size < 3:
            raise BenchError(f"the window at {left * 1e9:.0f} ns holds {inside.size} edges")
        freqs.append((inside.size - 1) / (inside[-1] - inside[0]))
        centres.append(0.5 * (inside[0] + inside[-1]))
    return np.array(centres), np.array(freqs)


def settle_figures(crossings, change):
    """Largest change of the window frequency (ppm of its mean) and the drift
    of a straight-line fit (ppm/us), over SETTLE_FROM to SETTLE_TO after change."""
    if crossings.size and crossings[-1] < change + SETTLE_TO - WINDOW:
        raise BenchError("the run ended before the settling span")
    centres, freqs = window_frequencies(crossings, change + SETTLE_FROM, change + SETTLE_TO)
    mean = freqs.mean()
    spread = (freqs.max() - freqs.min()) / mean * 1e6
    slope = np.polyfit((centres - centres.mean()) * 1e6, freqs / mean * 1e6, 1)[0]
    return dict(band_settle_ppm=spread, band_settle_drift_ppm_per_us=slope,
                band_settle_ghz=mean / 1e9)


#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------

def supply(header):
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise RunError("the supply is neither in SIGNOFF_VDD nor in the header")
    return float(match.group(1))


def fixture(header, netlist):
    """Bias and DCO with the next stages they drive in the IP."""
    phases = " ".join(f"ph{i}" for i in range(8))
    bands = " ".join(f"band{k}" for k in range(6))
    fines = " ".join(f"fine{k}" for k in range(10))
    rows = [f".include {header}", f".include {KIT_CELLS}", f".include {netlist}",
            f".include {ROOT / 'cells/dco.spice'}", "",
            "vsup    vdda  0 {vdd}", "vss     vssa  0 0"]
    for name, level in (("bias_en", "{vdd}"), ("dco_en", "{vdd}")):
        rows += [f"v{name} {name}_s 0 {level}", f"r{name} {name}_s {name} {SOURCE_OHMS}"]
    rows += [
        "xbias   vdda vssa bias_en pbias nbias bias",
        f"xdco    vdda vssa pbias dco_en {bands} {fines} {phases} dco",
    ]
    return rows + DCO.ring_loads(netlist)


def bit_sources(segments, vdd):
    """Band and fine bits, each a pwl through 100 ohm; segments are (start, band, code)."""
    rows = []
    for prefix, width, field in (("band", 6, 1), ("fine", 10, 2)):
        for k in range(width):
            levels = [(seg[0], (seg[field] >> k & 1) * vdd) for seg in segments]
            points = [(0.0, levels[0][1])]
            for (_, before), (start, after) in zip(levels, levels[1:]):
                if before != after:
                    points += [(start, before), (start + EDGE, after)]
            points.append((1.0, points[-1][1]))
            text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
            rows += [f"v{prefix}{k} {prefix}{k}_s 0 pwl({text})",
                     f"r{prefix}{k} {prefix}{k}_s {prefix}{k} {SOURCE_OHMS}"]
    return rows


def kick(ramp, vring=None):
    levels = " ".join(f"v(ph{i})={1.2 if i < 4 else 0}" for i in range(8))
    preset = "" if vring is None else f" v(xdco.vring)={vring:.5g}"
    return f".ic {levels} v(xdco.xdac.ramp)={ramp:.4g}{preset}"


def search_slots():
    """Start, window start and end of each search band's slot, the first band of
    the settling run last."""
    slots, start = [], 0.0
    for band in SEARCH_BANDS + (FROM_BAND,):
        period = SEARCH_PERIOD + SEARCH_SLOPE * band
        settle, cycles = (FIRST_SETTLE, FIRST_CYCLES) if band == FROM_BAND else (2, SEARCH_CYCLES)
        slots.append((start, start + settle * period, start + (settle + cycles + 1) * period))
        start = slots[-1][2]
    return slots


def search_deck(base, vdd):
    rows = ["* band search at code 512"] + base + [""]
    slots = search_slots()
    rows += bit_sources([(s[0], band, CODE) for s, band in zip(slots, SEARCH_BANDS + (FROM_BAND,))],
                        vdd)
    step = 1 / 1.6e9 / STEPS_PER_CYCLE
    rows += ["", kick(vdd), ".options method=trap klu", "", ".control",
             f"tran {step:.4g} {slots[-1][2]:.5g} 0 {step:.4g}",
             "let dif = v(ph0) - v(ph4)"]
    for n, (_, measure, _) in enumerate(slots):
        rows += [f"meas tran ta{n} when dif=0 rise=1 td={measure:.5g}",
                 f"meas tran tb{n} when dif=0 rise={SEARCH_CYCLES + 1} td={measure:.5g}",
                 f"echo point {n} $&ta{n} $&tb{n}"]
    _, measure, end = slots[-1]
    rows += [f"meas tran vring_first avg v(xdco.vring) from={measure:.5g} to={end:.5g}",
             "echo vring $&vring_first", ".endc", ".end"]
    return "\n".join(rows) + "\n", slots


def settle_deck(base, band, vring, vdd, stop=None):
    """The band change from FROM_BAND, or with stop, a first run that stays in
    FROM_BAND and reports the mean vring over its second half."""
    rows = [f"* band {FROM_BAND} to band {band} at code {CODE}"] + base + [""]
    if stop is None:
        rows += bit_sources([(0.0, FROM_BAND, CODE), (CHANGE, band, CODE)], vdd)
        stop = CHANGE + SETTLE_TO + 5e-9
    else:
        rows += bit_sources([(0.0, FROM_BAND, CODE)], vdd)
    step = 1 / TARGET / STEPS_PER_CYCLE
    rows += ["", kick(0.0, vring), ".options method=trap klu", "", ".control",
             f"tran {step:.4g} {stop:.5g} 0 {step:.4g}", "rusage all",
             "let dif = v(ph0) - v(ph4)",
             f"meas tran bypass_max max v(xdco.xdac.bypass) from=1e-9 to={stop:.5g}",
             "echo bypass $&bypass_max",
             f"meas tran vring_mean avg v(xdco.vring) from={min(stop / 2, CHANGE / 3):.5g} "
             f"to={min(stop, CHANGE):.5g}",
             "echo vring $&vring_mean"]
    if stop > CHANGE:
        rows += ["wrdata settle_wave.txt dif"]
    rows += [".endc", ".end"]
    return "\n".join(rows) + "\n"


def run_deck(rundir, name, text):
    (rundir / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=rundir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (rundir / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} on {name}")
    if re.search(r"timestep too small|singular matrix|no such model|could not find",
                 output, re.I):
        raise RunError(f"ngspice reported a simulation failure in {name}.log")
    return output


#-------------------------------------------------------------------------------
# Band search
#-------------------------------------------------------------------------------

def search_vring(output):
    match = re.search(r"^vring\s+(\S+)", output, re.M)
    try:
        vring = float(match.group(1))
    except (AttributeError, ValueError):
        raise BenchError(f"a run gave no mean vring in band {FROM_BAND}")
    if not 0.5 < vring < 2.0:
        raise BenchError(f"a run gave vring = {vring} V in band {FROM_BAND}")
    return vring


def search_frequencies(output, slots):
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "point":
            try:
                found[int(fields[1])] = (float(fields[2]), float(fields[3]))
            except ValueError:
                continue
    freqs = {}
    for n, band in enumerate(SEARCH_BANDS):
        if n not in found:
            raise BenchError(f"the search gave no period in band {band}")
        first, last = found[n]
        if not slots[n][1] < first < last < slots[n][2]:
            raise BenchError(f"the search window of band {band} held under {SEARCH_CYCLES} cycles")
        freqs[band] = SEARCH_CYCLES / (last - first)
    return freqs


def target_band(freqs):
    """The band whose code-512 frequency lies nearest TARGET, from the period's
    straight line between the searched bands that bracket it."""
    bands = sorted(freqs)
    for low, high in zip(bands, bands[1:]):
        if freqs[low] >= TARGET >= freqs[high]:
            period_low, period_high = 1 / freqs[low], 1 / freqs[high]
            share = (1 / TARGET - period_low) / (period_high - period_low)
            return int(round(low + share * (high - low)))
    raise BenchError("0.8 GHz lies outside the searched bands at code 512: "
                     + ", ".join(f"{b}: {freqs[b] / 1e9:.3f} GHz" for b in bands))


#-------------------------------------------------------------------------------
# Main
#-------------------------------------------------------------------------------

def main():
    started = time.process_time()
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        rundir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set")
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    vdd = supply(header)
    base = fixture(header, netlist)

    text, slots = search_deck(base, vdd)
    output = run_deck(rundir, "search", text)
    freqs = search_frequencies(output, slots)
    vring = search_vring(output)
    band = target_band(freqs)
    log("band search at code 512: " + ", ".join(f"{b}: {f / 1e9:.4f}" for b, f in freqs.items())
        + f" GHz; band {band} holds 0.8 GHz")

    # The search's vring comes from a run with the filters bypassed, and a
    # short first run with them engaged corrects it by about 1 mV.
    output = run_deck(rundir, "prerun", settle_deck(base, band, vring, vdd, PRERUN))
    vring = search_vring(output)
    log(f"mean vring in band {FROM_BAND}: {vring:.5f} V")

    wave = rundir / "settle_wave.txt"
    if wave.exists():
        wave.unlink()
    output = run_deck(rundir, "settle", settle_deck(base, band, vring, vdd))
    bypass = re.search(r"^bypass\s+(\S+)", output, re.M)
    try:
        bypassed = float(bypass.group(1)) >= 0.2
    except (AttributeError, ValueError):
        raise RunError("the run gave no level of the DAC filter bypass")
    if bypassed:
        raise BenchError("the DAC gate filters were bypassed during the run")
    times, values = read_wave(wave)
    figures = settle_figures(DCO.rising_crossings(times, values), CHANGE)
    wave.unlink()

    own = time.process_time() - started
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["band_settle_band"] = band
    figures["cpu_s"] = own + children.ru_utime + children.ru_stime
    return figures


def printed(figures):
    return {name: (str(value) if isinstance(value, int) else f"{value:.4g}")
            for name, value in figures.items()}


def bench():
    """Run main and print its figures; the exit status.

    A search or a window that fails leaves the row without a value and the
    exit at 0, and a failed simulation exits 1, so signoff voids the run.
    """
    try:
        found, problems = main(), []
    except BenchError as error:
        found, problems = {}, [(["band_settle_ppm"], error)]
    names = ("band_settle_ppm", "band_settle_drift_ppm_per_us", "band_settle_ghz",
             "band_settle_band", "cpu_s")
    values = printed({name: found[name] for name in names if name in found})
    return DCO.figure_lines.report("band_settle", ["band_settle_ppm"], values, problems)


if __name__ == "__main__":
    sys.exit(bench())
