#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# dco_noise.py  DCO phase noise from .noise and the ISF
#-------------------------------------------------------------------------------
import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PARENT = ROOT / "cells" / "dco.spice"

PHASES = 8
RING_KICKS = 24
SUPPLY_KICKS = 6
KICK_SPACING = 9                  # DCO periods from one kick to the next
KICK_SETTLE = 4                   # periods left out after a kick
# About 5% of a ring node's charge swing. At 1 fC the ISF was lost in the
# timing error of 50 steps a period.
KICK_CHARGE = 4e-15
KICK_WIDTH = 10e-12
WARM_UP = 60e-9
PROBE_CYCLES = 20
STEPS_PER_CYCLE = 50
BIAS_POINTS = 16
NOISE_POINTS_PER_DECADE = 5
NOISE_START = 1e3
OFFSETS = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7)
REPORT_OFFSET = 1e6
FM_FIT_LOW = 3e5
FM_FIT_HIGH = 1e7

GROUPS = ("ring", "main source", "DAC", "bias chain")
KINDS = ("white", "flicker")

# fine_dac devices outside the DAC proper; every other fine_dac device is DAC
MAIN_SOURCE = ("xmain", "xmdio", "xmsnk", "xfeed", "xcomp", "xtrip", "xtsnk", "xtinp", "xtinn",
               "xaswt", "xasnk", "xrmain", "xbmain", "xbyon", "xbyoff", "xbysnk", "xbycap", "xbyip",
               "xbyin", "xbybp", "xbybn")
BIAS_CHAIN = ("xrsrc", "xrdio")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NODESET = (".nodeset v(xbias.ncore)=0.65 v(xbias.pcore)=0.55 v(pbias)=0.32 v(nbias)=1.0"
           " v(xdac.pmain)=0.6 v(xdac.nref)=0.95 v(xdac.pfine)=0.6")


class NoiseError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def dco_bench():
    spec = importlib.util.spec_from_file_location("dco_bench", ROOT / "benches" / "dco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


#-------------------------------------------------------------------------------
# Phase-noise arithmetic
#-------------------------------------------------------------------------------

def isf_from_kicks(crossings, kicks, period, width=KICK_WIDTH):
    """Time shift per unit charge for each kick.

    crossings: rising zero crossings of the ph0 - ph4 difference, in s.
    kicks: (time, charge) pairs in time order. Returns (phase, h) arrays,
    phase in cycles after the crossing before the kick, h in s/C (positive:
    later edges). A slow drift of the period is fitted out with a quadratic.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 8 or np.any(np.diff(crossings) <= 0):
        raise NoiseError("too few or unordered crossings for the ISF")
    times = [k[0] for k in kicks]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise NoiseError("kicks are not in time order")
    phases, shifts = [], []
    for n, (when, charge) in enumerate(kicks):
        following = times[n + 1] - width if n + 1 < len(kicks) else np.inf
        before = np.nonzero(crossings < when - width)[0]
        pre = [i for i in before[-4:] if crossings[i] > when - 6 * period]
        post = [i for i in range(crossings.size)
                if when + KICK_SETTLE * period <= crossings[i] < following][:6]
        if len(pre) < 3 or len(post) < 3:
            raise NoiseError(f"kick {n} at {when:.4g} s has too few cycles around it")
        index = np.array(pre + post, dtype=float)
        centre = index.mean()
        step = np.array([0.0] * len(pre) + [1.0] * len(post))
        design = np.column_stack([np.ones_like(index), index - centre, (index - centre) ** 2, step])
        solution, *_ = np.linalg.lstsq(design, crossings[pre + post], rcond=None)
        last = np.nonzero(crossings <= when)[0][-1]
        phases.append(((when - crossings[last]) / period) % 1.0)
        shifts.append(solution[3] / charge)
    return np.array(phases), np.array(shifts)


def periodic_interpolate(phases, values, grid):
    order = np.argsort(phases)
    x = np.asarray(phases)[order]
    y = np.asarray(values)[order]
    x = np.concatenate([x[-1:] - 1.0, x, x[:1] + 1.0])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.asarray(grid) % 1.0, x, y)


def timing_psd(isf, psd_low, psd_high):
    """One-sided PSD of the timing drift rate (s^2/s^2/Hz) from one noise generator.

    isf: h at the bias points (s/C), evenly spread over a cycle.
    psd_low: one-sided current PSD at the bias points at the offset
    frequencies, shape (points, offsets). psd_high: the same near the
    carrier, shape (points,). The cycle average of h times the noise
    amplitude carries the noise at the offset, and the rest of h^2 S
    folds white noise down from the harmonics.
    """
    isf = np.asarray(isf, dtype=float)
    psd_low = np.asarray(psd_low, dtype=float)
    psd_high = np.asarray(psd_high, dtype=float)
    if np.any(psd_low < 0) or np.any(psd_high < 0):
        raise NoiseError("negative noise density")
    baseband = np.mean(isf[:, None] * np.sqrt(psd_low), axis=0) ** 2
    folded = np.mean(isf ** 2 * psd_high) - np.mean(isf * np.sqrt(psd_high)) ** 2
    return baseband + max(folded, 0.0)


def phase_noise(carrier, offsets, drift_psd):
    """L(f) in 1/Hz (single sideband) from the one-sided timing drift PSD."""
    offsets = np.asarray(offsets, dtype=float)
    return (carrier / offsets) ** 2 * np.asarray(drift_psd) / 2.0


def dbc(value):
    return 10.0 * math.log10(value) if value > 0 else float("-inf")


#-------------------------------------------------------------------------------
# ngspice raw files
#-------------------------------------------------------------------------------

def read_raw(path):
    """Names and data (points x variables) of a real binary or ASCII raw file."""
    try:
        blob = Path(path).read_bytes()
    except OSError:
        raise NoiseError(f"{path} is missing") from None
    names, count, points, binary, start = [], None, None, None, None
    offset = 0
    while offset < len(blob):
        end = blob.find(b"\n", offset)
        if end < 0:
            break
        line = blob[offset:end].decode("latin-1")
        offset = end + 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise NoiseError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            for _ in range(count or 0):
                end = blob.find(b"\n", offset)
                fields = blob[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 2:
                    raise NoiseError(f"{path}: garbled variable list")
                names.append(fields[1])
        elif line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            start = offset
            break
    if start is None or not names or count != len(names) or not points:
        raise NoiseError(f"{path} is not a complete raw file")
    if binary:
        need = points * count * 8
        if len(blob) - start < need:
            raise NoiseError(f"{path} is truncated")
        data = np.frombuffer(blob[start:start + need], dtype="<f8").reshape(points, count)
    else:
        words = blob[start:].decode("latin-1").split()
        values = [w for i, w in enumerate(words) if i % (count + 1) != 0]
        if len(values) < points * count:
            raise NoiseError(f"{path} is truncated")
        data = np.array(values[:points * count], dtype=float).reshape(points, count)
    return names, data


def split_generators(names):
    """Map each noise generator vector to (device path, generator name).

    ngspice lists a device's total (onoise.m.xdac.xmain.msky130...) beside its
    generators (the same name with .id, .1overf, _thermal, ...). A device
    without generator vectors stands for itself.
    """
    known = set(names)
    result, parents, totals = {}, set(), []
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        parent = None
        for position in range(len(name) - 1, 6, -1):
            if name[position] in "._" and name[:position] in known:
                parent = name[:position]
                break
        if parent is None:
            totals.append(name)
        else:
            parents.add(parent)
            result[name] = (device_path(parent), name[len(parent) + 1:])
    for name in totals:
        if name not in parents:
            result[name] = (device_path(name), "total")
    return result


def device_path(vector):
    # onoise.m.xcore.xinvp0.msky130_fd_pr__pfet_01v8 -> xcore.xinvp0
    body = vector[len("onoise") + 1:]
    parts = body.split(".")[1:]
    path = [p for p in parts if p.startswith("x")][:2]
    if not path:
        return None
    if len(path) < 2:
        raise NoiseError(f"cannot place noise vector {vector}")
    return ".".join(path)


def kind_of(generator):
    return "flicker" if "1overf" in generator or "flicker" in generator else "white"


def group_of(path):
    top, instance = path.split(".")
    if top == "xcore":
        return "ring"
    if top == "xbias":
        return "bias chain"
    if top == "xdac":
        if instance in MAIN_SOURCE:
            return "main source"
        if instance in BIAS_CHAIN:
            return "bias chain"
        return "DAC"
    raise NoiseError(f"device {path} belongs to no group")


#-------------------------------------------------------------------------------
# Decks
#-------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    """Ports and body lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = [w for w in words[2:] if "=" not in w]
            inside = True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    raise NoiseError(f"subcircuit {name} not found")


def flat_parent(text, nets):
    """The dco parent's body at the top level, its ports renamed by nets."""
    ports, body = subckt_body(text, "dco")
    rows = []
    for line in body:
        words = line.split()
        rows.append(" ".join(nets.get(w, w) if "=" not in w else w for w in words))
    return ports, rows


def ring_terminals(netlist_text):
    """Drain and source nets of each dco_core MOSFET, by instance name."""
    _, body = subckt_body(netlist_text, "dco_core")
    terminals = {}
    for line in body:
        words = line.split()
        if words[0][0].lower() == "x" and len(words) > 5 and "fet" in words[5]:
            terminals[words[0].lower()] = (words[1].lower(), words[3].lower())
    if not terminals:
        raise NoiseError("dco_core holds no MOSFETs")
    return terminals


@dataclass
class Setup:
    header: str
    netlist: str
    rundir: str
    band: int
    code: int
    vdd: float
    parent_text: str
    netlist_text: str
    bench: object


def fixture(setup, held=False):
    bench = setup.bench
    rows = [f".include {setup.header}", f".include {setup.netlist}", "",
            "vsup    vdda      0 {vdd}",
            "vdco    vdda_dco  0 {vdd}",
            "vss     vssa      0 0",
            "vbiasen bias_en_s 0 {vdd}",
            f"rbiasen bias_en_s bias_en {bench.SOURCE_OHMS}",
            "vdcoen  dco_en_s  0 {vdd}",
            f"rdcoen  dco_en_s  dco_en {bench.SOURCE_OHMS}",
            "xbias   vdda vssa bias_en pbias nbias bias", ""]
    if ".subckt sky130_fd_sc_hd__inv_2 " not in setup.netlist_text.lower():
        rows.insert(0, f".include {bench.KIT_CELLS}")
    ports, body = flat_parent(setup.parent_text, {"vdda": "vdda_dco", "en": "dco_en"})
    missing = {"vdda_dco", "vssa", "pbias", "dco_en", "vring", "ph0"} - set(
        w for line in body for w in line.split())
    if missing:
        raise NoiseError(f"the dco parent lacks {sorted(missing)}")
    rows += body + [""]
    rows += bench.bit_sources([(0.0, setup.band, setup.code)], setup.vdd)
    # The held .noise runs leave the next stages out, since only gates of
    # theirs touch the ring nodes that the sources hold.
    if not held:
        rows += [""] + bench.ring_loads(setup.netlist)
    return rows


def transient_deck(setup, period, kicks, tstop):
    rows = ["* dco noise: ring transient with charge kicks"] + fixture(setup) + [""]
    for node in ("ph0", "vring"):
        mine = [k for k in kicks if k[2] == node]
        if not mine:
            continue
        points = ["0 0"]
        for when, charge, _ in mine:
            peak = 2 * charge / KICK_WIDTH
            points += [f"{when - KICK_WIDTH / 2:.6e} 0", f"{when:.6e} {peak:.6e}",
                       f"{when + KICK_WIDTH / 2:.6e} 0"]
        rows.append(f"ikick_{node} vssa {node} pwl({' '.join(points)})")
    tmax = period / STEPS_PER_CYCLE
    signals = " ".join(f"v(ph{i})" for i in range(PHASES)) + " v(vring) i(vdco)"
    rows += ["", setup.bench.kick(), setup.bench.bypass_on(setup.vdd, prefix=""), NODESET,
             ".options method=trap klu", "", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
             f"wrdata wave.txt {signals}",
             ".endc", ".end"]
    return "\n".join(rows) + "\n"


def noise_deck(setup, points, stop):
    rows = ["* dco noise: .noise at the cycle's bias points"] + fixture(setup, held=True) + [""]
    nodes = [f"ph{i}" for i in range(PHASES)] + ["vring"]
    first = points[0]
    for node in nodes:
        rows.append(f"vhold_{node} {node} hold_{node} dc 0")
        rows.append(f"vset_{node} hold_{node} 0 dc {first[node]:.6f}")
    rows += ["hout_ph0   out_ph0   0 vhold_ph0 1",
             "hout_vring out_vring 0 vhold_vring 1",
             "vnoise in_noise 0 dc 0 ac 1",
             "rnoise in_noise 0 1e12", "", NODESET, "", ".control", "set filetype=binary"]
    for n, point in enumerate(points):
        for node in nodes:
            rows.append(f"alter vset_{node} dc = {point[node]:.6f}")
        for output in ("ph0", "vring"):
            rows.append(f"noise v(out_{output}) vnoise dec {NOISE_POINTS_PER_DECADE} "
                        f"{NOISE_START:.4g} {stop:.4g} 1")
            # destroy restarts the plot count, so the spectrum is always noise1
            rows += ["setplot noise1", f"write noise_{n}_{output}.raw", "destroy all"]
    rows += [".endc", ".end"]
    return "\n".join(rows) + "\n"


CHILD_CPU = threading.local()


def run_deck(rundir, name, text):
    path = os.path.join(rundir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(rundir, name + ".log")
    # other fits may run beside this one, so CPU time is taken from this
    # child's own resource usage
    with open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=rundir, stdout=handle,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
    CHILD_CPU.seconds = getattr(CHILD_CPU, "seconds", 0.0) + usage.ru_utime + usage.ru_stime
    with open(log_path) as handle:
        output = handle.read()
    returncode = os.waitstatus_to_exitcode(status)
    if returncode != 0:
        raise NoiseError(f"ngspice exited with {returncode} on {name}")
    # A failed dynamic gmin step is only a warning: ngspice goes on to true
    # gmin and source stepping, and says so when those fail too.
    if re.search(r"timestep too small|singular matrix|no such model|could not find|"
                 r"simulation\(s\) aborted|true gmin stepping failed|source stepping failed",
                 output, re.I):
        raise NoiseError(f"ngspice reported a failure in {name}.log")
    return output


def read_wave(path):
    try:
        with open(path) as handle:
            head = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError:
        raise NoiseError(f"{path} is missing") from None
    if not head or not rows:
        raise NoiseError(f"{path} is empty")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise NoiseError(f"{path} is garbled") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise NoiseError(f"{path} is garbled")
    return {name: data[:, i] for i, name in enumerate(head)}


#-------------------------------------------------------------------------------
# Measurement
#-------------------------------------------------------------------------------

@dataclass
class NoiseResult:
    band: int
    code: int
    carrier_hz: float
    power_mw: float
    offsets_hz: np.ndarray
    terms: dict = field(default_factory=dict)       # (group, kind) -> L(f), 1/Hz
    devices: dict = field(default_factory=dict)     # device path -> L(f), 1/Hz
    isf_ring: tuple = None
    isf_supply: tuple = None
    cpu_s: float = 0.0

    def total(self, group=None, kind=None):
        keys = [k for k in self.terms if (group is None or k[0] == group)
                and (kind is None or k[1] == kind)]
        return sum(self.terms[k] for k in keys)

    def at(self, offset, group=None, kind=None):
        """L at one offset in dBc/Hz, interpolated on log axes."""
        values = self.total(group, kind)
        logs = np.log10(self.offsets_hz)
        return float(np.interp(math.log10(offset), logs, 10 * np.log10(values)))

    def flicker_slope(self):
        """Power of f in the flicker term near 1 MHz (-3 for pure 1/f^3)."""
        values = self.total(kind="flicker")
        logs = np.log10(self.offsets_hz)
        near = np.abs(logs - math.log10(REPORT_OFFSET)) <= 0.6
        slope = np.polyfit(logs[near], np.log10(values[near]), 1)[0]
        return float(slope)

    def frequency_noise(self, group=None, kind=None):
        """One-sided frequency noise S_f(f) = 2 f^2 L(f), in Hz^2/Hz at offsets_hz."""
        return 2.0 * self.offsets_hz ** 2 * self.total(group, kind)

    def fm_terms(self, low=FM_FIT_LOW, high=FM_FIT_HIGH):
        """White and flicker FM, S_f = white + flicker / f, fitted from low to high.

        Returns (white in Hz^2/Hz, flicker in Hz^2). The filtered reference
        chain falls faster than 1/f, so the fit holds only over its range.
        """
        band = (self.offsets_hz >= low) & (self.offsets_hz <= high)
        if band.sum() < 2:
            raise NoiseError("too few offsets for the FM fit")
        offsets = self.offsets_hz[band]
        target = self.frequency_noise()[band]
        # relative error, so every offset counts alike
        design = np.column_stack([np.ones_like(offsets), 1.0 / offsets]) / target[:, None]
        solution, *_ = np.linalg.lstsq(design, np.ones_like(offsets), rcond=None)
        return float(max(solution[0], 0.0)), float(max(solution[1], 0.0))

    def figures(self):
        out = {"carrier_ghz": self.carrier_hz / 1e9,
               "l_1mhz_dbc": self.at(REPORT_OFFSET),
               "l_white_1mhz_dbc": self.at(REPORT_OFFSET, kind="white"),
               "l_flicker_1mhz_dbc": self.at(REPORT_OFFSET, kind="flicker"),
               "flicker_slope": self.flicker_slope()}
        for group in GROUPS:
            key = group.replace(" ", "_").lower()
            out[f"l_1mhz_{key}_dbc"] = self.at(REPORT_OFFSET, group)
            for kind in KINDS:
                out[f"l_1mhz_{key}_{kind}_dbc"] = self.at(REPORT_OFFSET, group, kind)
        out["fm_white_hz2"], out["fm_flicker_hz2"] = self.fm_terms()
        out["power_mw"] = self.power_mw
        return out


def probe_period(setup):
    tstop = WARM_UP + PROBE_CYCLES * 2.0e-9
    tmax = 1.0e-9 / 50
    rows = ["* dco noise: period probe"] + fixture(setup) + ["", setup.bench.kick(),
            setup.bench.bypass_on(setup.vdd, prefix=""), NODESET, ".options method=trap klu", "",
            ".control",
            f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
            "let dif = v(ph0) - v(ph4)",
            f"meas tran ta when dif=0 rise=1 td={WARM_UP:.6g}",
            f"meas tran tb when dif=0 rise={PROBE_CYCLES // 2 + 1} td={WARM_UP:.6g}",
            "echo probe $&ta $&tb", ".endc", ".end"]
    output = run_deck(setup.rundir, "probe", "\n".join(rows) + "\n")
    match = re.search(r"^probe\s+(\S+)\s+(\S+)", output, re.M)
    if not match:
        raise NoiseError("the period probe printed nothing (the ring may not run)")
    first, last = float(match.group(1)), float(match.group(2))
    period = (last - first) / (PROBE_CYCLES // 2)
    if not 0.2e-9 < period < 20e-9:
        raise NoiseError(f"the period probe gave {period:.4g} s")
    return period


def kick_plan(period, ring_kicks=RING_KICKS, supply_kicks=SUPPLY_KICKS):
    """Kicks on ph0 spread over one cycle, then kicks on vring, and the run's end."""
    if not 20 <= ring_kicks + supply_kicks <= 50 or min(ring_kicks, supply_kicks) < 4:
        raise NoiseError("use 20 to 50 kicks, at least 4 on each node")
    plan = []
    when = WARM_UP + 6 * period
    for count, node in ((ring_kicks, "ph0"), (supply_kicks, "vring")):
        for n in range(count):
            plan.append((when + (n + 0.5) / count * period, KICK_CHARGE, node))
            when += KICK_SPACING * period
    return plan, when + 2 * period


def bias_points(wave, crossing, period):
    nodes = [f"ph{i}" for i in range(PHASES)] + ["vring"]
    columns = {n: wave.get(f"v({n})") for n in nodes}
    if any(v is None for v in columns.values()):
        raise NoiseError("the transient lacks ring node voltages")
    points = []
    for j in range(BIAS_POINTS):
        at = crossing + j / BIAS_POINTS * period
        points.append({n: float(np.interp(at, wave["time"], columns[n])) for n in nodes})
    return points


def generator_psd(rundir, n, output):
    names, data = read_raw(os.path.join(rundir, f"noise_{n}_{output}.raw"))
    if names[0] != "frequency":
        raise NoiseError(f"noise_{n}_{output}.raw has no frequency axis")
    frequency = data[:, 0]
    table = {}
    generators = split_generators(names)
    if not generators:
        raise NoiseError(f"noise_{n}_{output}.raw lists no noise generators")
    total = np.zeros_like(frequency)
    for index, name in enumerate(names):
        if name not in generators:
            continue
        column = data[:, index]
        if not np.all(np.isfinite(column)) or np.any(column < 0):
            raise NoiseError(f"{name} has a negative or undefined noise density")
        density = column ** 2
        total += density
        # the testbench's own sources and resistors belong to no block
        if generators[name][0] is not None:
            table[generators[name]] = table.get(generators[name], 0) + density
    if "onoise_spectrum" in names:
        reported = data[:, names.index("onoise_spectrum")] ** 2
        if not np.allclose(total, reported, rtol=0.02, atol=1e-40):
            raise NoiseError(f"noise_{n}_{output}.raw: generators do not add up to the total")
    return frequency, table


def measure(header, netlist, band, code, rundir, vdd=None, ring_kicks=RING_KICKS,
            supply_kicks=SUPPLY_KICKS):
    """Measure the DCO's phase noise at one band and fine code; returns NoiseResult."""
    started = time.thread_time()
    CHILD_CPU.seconds = 0.0
    bench = dco_bench()
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    try:
        parent_text = PARENT.read_text()
        netlist_text = Path(netlist).read_text()
        header_text = Path(header).read_text()
    except OSError as error:
        raise NoiseError(str(error)) from None
    if vdd is None:
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header_text, re.M | re.I)
        if "SIGNOFF_VDD" in os.environ:
            vdd = float(os.environ["SIGNOFF_VDD"])
        elif match:
            vdd = float(match.group(1))
        else:
            raise NoiseError("the supply is neither in SIGNOFF_VDD nor in the header")
    setup = Setup(header, netlist, rundir, band, code, vdd, parent_text, netlist_text, bench)
    terminals = ring_terminals(netlist_text)

    # period, then the kicked transient
    period = probe_period(setup)
    kicks, tstop = kick_plan(period, ring_kicks, supply_kicks)
    run_deck(rundir, "kicks", transient_deck(setup, period, kicks, tstop))
    wave = read_wave(os.path.join(rundir, "wave.txt"))
    difference = wave["v(ph0)"] - wave["v(ph4)"]
    crossings = bench.rising_crossings(wave["time"], difference)
    settled = crossings[(crossings > WARM_UP) & (crossings < kicks[0][0])]
    if settled.size < 4:
        raise NoiseError("the ring did not settle before the first kick")
    carrier = (settled.size - 1) / (settled[-1] - settled[0])
    period = 1.0 / carrier
    window = (wave["time"] > WARM_UP) & (wave["time"] < kicks[0][0])
    power = -float(np.mean(wave["i(vdco)"][window])) * vdd * 1e3

    phase, shift = isf_from_kicks(crossings, [(t, q) for t, q, _ in kicks], period)
    ring = np.array([node == "ph0" for _, _, node in kicks])
    isf_ring = (phase[ring], shift[ring])
    isf_supply = (phase[~ring], shift[~ring])

    # device noise at the bias points
    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    points = bias_points(wave, settled[-2], period)
    stop = 10 ** (math.ceil(math.log10(carrier) * NOISE_POINTS_PER_DECADE) / NOISE_POINTS_PER_DECADE)
    run_deck(rundir, "noise", noise_deck(setup, points, stop))
    h_ring = periodic_interpolate(*isf_ring, grid)
    h_supply = periodic_interpolate(*isf_supply, grid)

    samples = {}
    frequency = None
    for n in range(BIAS_POINTS):
        for output in ("ph0", "vring"):
            frequency, table = generator_psd(rundir, n, output)
            # ring devices from the current into ph0, the rest from the current into vring
            for (path, generator), density in table.items():
                ring_device = path.startswith("xcore.")
                if ring_device != (output == "ph0"):
                    continue
                samples.setdefault((path, generator), [None] * BIAS_POINTS)[n] = density
    high = int(np.argmin(np.abs(np.log10(frequency) - math.log10(carrier))))
    offsets = np.array([f for f in OFFSETS if frequency[0] <= f <= frequency[-1]])

    terms = {(g, k): np.zeros(offsets.size) for g in GROUPS for k in KINDS}
    devices = {}
    found = set()
    for (path, generator), series in samples.items():
        if any(s is None for s in series):
            raise NoiseError(f"{path} {generator} is missing at some bias points")
        psd = np.array(series)
        low = np.array([np.interp(np.log10(offsets), np.log10(frequency), row) for row in psd])
        # The eight phases are alike, so the ring devices on ph0 stand for all
        # eight. A device between ph0 and vring moves charge out of vring too.
        if path.startswith("xcore."):
            drain, source = terminals.get(path.split(".")[1], ("ph0", "vssa"))
            isf = h_ring - (h_supply if "vring" in (drain, source) else 0.0)
            weight = PHASES
        else:
            isf = h_supply
            weight = 1
        drift = weight * timing_psd(isf, low, psd[:, high])
        group = group_of(path)
        found.add(group)
        share = phase_noise(carrier, offsets, drift)
        terms[(group, kind_of(generator))] += share
        devices[path] = devices.get(path, 0) + share
    if "ring" not in found or "main source" not in found:
        raise NoiseError("the noise runs lack the ring or the main source")

    cpu = time.thread_time() - started + CHILD_CPU.seconds
    return NoiseResult(band, code, carrier, power, offsets, terms, devices, isf_ring, isf_supply,
                       cpu)


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO phase noise from .noise and the ISF")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR", "build/dco_noise"))
    parser.add_argument("--json", help="write the L(f) table by group and kind here")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist, or run under signoff")
    if not (0 <= args.band < 64 and 0 <= args.code < 1024):
        parser.error("band 0 to 63, code 0 to 1023")
    try:
        result = measure(args.header, args.netlist, args.band, args.code, args.rundir)
    except NoiseError as error:
        say(f"dco_noise: {error}")
        return 1
    for name, value in result.figures().items():
        print(f"{name} = {value:.4g}")
    print(f"noise_cpu_s = {result.cpu_s:.4g}")
    if args.json:
        table = {"carrier_hz": result.carrier_hz, "offsets_hz": result.offsets_hz.tolist(),
                 "terms": {f"{g}/{k}": v.tolist() for (g, k), v in result.terms.items()}}
        with open(args.json, "w") as handle:
            json.dump(table, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
