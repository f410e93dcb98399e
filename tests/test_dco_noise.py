#-------------------------------------------------------------------------------
# test_dco_noise.py  ISF and phase-noise arithmetic of the DCO noise tool
#-------------------------------------------------------------------------------
import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from model import dco_noise as dn

# a netlist that holds the TDC, whose input stage the ring loads take
TDC_NETLIST = str(Path(__file__).resolve().parents[1] / "cells" / "tdc.spice")

PERIOD = 1.25e-9
CARRIER = 1 / PERIOD
CHARGE = 1e-15


def sine_isf(phase):
    return 1500.0 * np.sin(2 * math.pi * phase) - 400.0


def kicked_edges(isf, kicks, cycles=420, drift=2e-17):
    """Rising edges of a ring whose edges move by isf(phase) * charge after each kick."""
    edges = []
    shift = 0.0
    pending = list(kicks)
    for n in range(cycles):
        when = n * PERIOD + drift * n * n + shift
        while pending and pending[0][0] < when:
            kick_time, charge = pending.pop(0)
            phase = ((kick_time - edges[-1]) / PERIOD) % 1.0
            shift += isf(phase) * charge
            when = n * PERIOD + drift * n * n + shift
        edges.append(when)
    return np.array(edges)


def spread_kicks(count, first=8, spacing=10):
    return [((first + spacing * k + (k + 0.5) / count) * PERIOD, CHARGE) for k in range(count)]


# ---- ISF from charge kicks

def test_isf_recovers_sine_and_sign():
    kicks = spread_kicks(32)
    edges = kicked_edges(sine_isf, kicks)
    phase, isf = dn.isf_from_kicks(edges, kicks, PERIOD)
    assert isf == pytest.approx(sine_isf(phase), abs=5.0)
    # positive h means later edges
    late = dn.isf_from_kicks(kicked_edges(lambda p: 1000.0, kicks), kicks, PERIOD)[1]
    assert np.all(late > 0)


def test_isf_scales_with_charge():
    kicks = [(t, 2 * CHARGE) for t, _ in spread_kicks(20)]
    edges = kicked_edges(sine_isf, kicks)
    phase, isf = dn.isf_from_kicks(edges, kicks, PERIOD)
    assert isf == pytest.approx(sine_isf(phase), abs=5.0)


def test_isf_fails_without_room_between_kicks():
    kicks = spread_kicks(20, spacing=3)
    with pytest.raises(dn.NoiseError):
        dn.isf_from_kicks(kicked_edges(sine_isf, kicks), kicks, PERIOD)


def test_isf_fails_on_too_few_edges():
    with pytest.raises(dn.NoiseError):
        dn.isf_from_kicks([0.0, PERIOD, 2 * PERIOD], spread_kicks(2), PERIOD)


# ---- phase noise from an ISF and a current noise

def test_white_supply_noise_gives_fm_formula():
    # A white current S into a node with a constant h is frequency noise
    # S_f = (f0 h)^2 S, and L(f) = S_f / (2 f^2).
    h0, density = -1000.0, 1e-22
    offsets = np.array([1e5, 1e6])
    isf = np.full(16, h0)
    psd = np.full((16, 2), density)
    drift = dn.timing_psd(isf, psd, np.full(16, density))
    expected = (CARRIER * h0) ** 2 * density / (2 * offsets ** 2)
    assert dn.phase_noise(CARRIER, offsets, drift) == pytest.approx(expected, rel=1e-9)


def test_sine_isf_white_noise_uses_rms():
    # <h^2> of a sine is half its peak squared
    grid = np.arange(64) / 64
    isf = 2000.0 * np.sin(2 * math.pi * grid)
    density = 4e-23
    drift = dn.timing_psd(isf, np.full((64, 1), density), np.full(64, density))
    assert drift[0] == pytest.approx(2000.0 ** 2 / 2 * density, rel=1e-9)
    level = dn.phase_noise(CARRIER, [1e6], drift)[0]
    assert level == pytest.approx((CARRIER / 1e6) ** 2 * 2000.0 ** 2 * density / 4, rel=1e-9)


def test_low_frequency_noise_sees_the_isf_mean():
    # Noise only in the first half cycle: the slow part meets the mean of h
    # over that half, which for a sine is 1/pi of its peak.
    grid = np.arange(256) / 256
    isf = 1000.0 * np.sin(2 * math.pi * grid)
    gate = (grid < 0.5).astype(float)
    low = 1e-20 * gate[:, None] * np.ones((1, 3))
    drift = dn.timing_psd(isf, low, np.zeros(256))
    assert drift == pytest.approx((1000.0 / math.pi) ** 2 * 1e-20 * np.ones(3), rel=1e-3)


def test_negative_density_fails():
    with pytest.raises(dn.NoiseError):
        dn.timing_psd(np.ones(4), -np.ones((4, 1)), np.ones(4))


def test_periodic_interpolation_wraps():
    values = dn.periodic_interpolate([0.1, 0.9], [1.0, 3.0], [0.0, 0.5, 0.95])
    assert values == pytest.approx([2.0, 2.0, 2.5])


# ---- ngspice output

NAMES = ["frequency", "inoise_spectrum",
         "onoise.m.xcore.xinvn0.msky130_fd_pr__nfet_01v8_lvt",
         "onoise.m.xcore.xinvn0.msky130_fd_pr__nfet_01v8_lvt.id",
         "onoise.m.xcore.xinvn0.msky130_fd_pr__nfet_01v8_lvt.1overf",
         "onoise_r.xdac.xrmain.x0.x0.rbody",
         "onoise_r.xdac.xrmain.x0.x0.rbody_thermal",
         "onoise_rfine0", "onoise_spectrum"]


def test_generators_are_placed_once():
    table = dn.split_generators(NAMES)
    assert table[NAMES[3]] == ("xcore.xinvn0", "id")
    assert table[NAMES[4]] == ("xcore.xinvn0", "1overf")
    assert table[NAMES[6]] == ("xdac.xrmain", "thermal")
    assert table["onoise_rfine0"] == (None, "total")
    assert NAMES[2] not in table and NAMES[5] not in table
    assert dn.kind_of("1overf") == "flicker" and dn.kind_of("id") == "white"


def test_groups():
    assert dn.group_of("xcore.xlatp3") == "ring"
    assert dn.group_of("xdac.xmain") == "main source"
    assert dn.group_of("xdac.xu2") == "DAC"
    assert dn.group_of("xdac.xrsrc") == "bias chain"
    assert dn.group_of("xbias.xn1") == "bias chain"
    with pytest.raises(dn.NoiseError):
        dn.group_of("xtdc.xs0")


def write_raw(path, names, rows, cut=0):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    header.append("Binary:")
    blob = ("\n".join(header) + "\n").encode() + np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(blob[:len(blob) - cut])


def noise_rows(density=(3e-12, 4e-12, 1e-13, 2e-12)):
    id_, flicker, resistor, fixture = density
    total = math.sqrt(id_ ** 2 + flicker ** 2 + resistor ** 2 + fixture ** 2)
    return [[f, 0.0, math.hypot(id_, flicker), id_, flicker, resistor, resistor, fixture, total]
            for f in (1e3, 1e6)]


def test_generator_table_from_raw(tmp_path):
    write_raw(tmp_path / "noise_0_ph0.raw", NAMES, noise_rows())
    frequency, table = dn.generator_psd(str(tmp_path), 0, "ph0")
    assert list(frequency) == [1e3, 1e6]
    assert table[("xcore.xinvn0", "id")] == pytest.approx([9e-24, 9e-24])
    assert table[("xcore.xinvn0", "1overf")] == pytest.approx([1.6e-23, 1.6e-23])
    assert (None, "total") not in table


def test_raw_missing_truncated_or_inconsistent_fails(tmp_path):
    with pytest.raises(dn.NoiseError):
        dn.generator_psd(str(tmp_path), 0, "ph0")
    write_raw(tmp_path / "noise_0_ph0.raw", NAMES, noise_rows(), cut=9)
    with pytest.raises(dn.NoiseError):
        dn.generator_psd(str(tmp_path), 0, "ph0")
    rows = noise_rows()
    rows[1][-1] *= 2
    write_raw(tmp_path / "noise_0_ph0.raw", NAMES, rows)
    with pytest.raises(dn.NoiseError):
        dn.generator_psd(str(tmp_path), 0, "ph0")


def test_negative_noise_from_the_kit_fails(tmp_path):
    # a fully-on nfet_g5v0d10v5 gives negative thermal noise
    rows = noise_rows()
    rows[0][3] = -3e-12
    write_raw(tmp_path / "noise_0_ph0.raw", NAMES, rows)
    with pytest.raises(dn.NoiseError):
        dn.generator_psd(str(tmp_path), 0, "ph0")


def test_wave_missing_or_garbled_fails(tmp_path):
    with pytest.raises(dn.NoiseError):
        dn.read_wave(str(tmp_path / "wave.txt"))
    (tmp_path / "wave.txt").write_text(" time v(ph0)\n 0 1.2\n 1e-12 oops\n")
    with pytest.raises(dn.NoiseError):
        dn.read_wave(str(tmp_path / "wave.txt"))


def fake_ngspice(tmp_path, monkeypatch, text, code=0):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def test_ngspice_failure_is_caught(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small")
    with pytest.raises(dn.NoiseError):
        dn.run_deck(str(tmp_path), "deck", "* deck\n.end\n")


def test_recovered_gmin_step_is_no_failure(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Warning: Dynamic gmin stepping failed\n"
                 "Note: True gmin stepping completed")
    assert "completed" in dn.run_deck(str(tmp_path), "deck", "* deck\n.end\n")


def test_failed_operating_point_is_caught(tmp_path, monkeypatch):
    for index, text in enumerate(("Warning: True gmin stepping failed",
                                  "Warning: source stepping failed",
                                  "Error: simulation(s) aborted")):
        folder = tmp_path / str(index)
        folder.mkdir()
        fake_ngspice(folder, monkeypatch, "Warning: Dynamic gmin stepping failed\n" + text)
        with pytest.raises(dn.NoiseError):
            dn.run_deck(str(tmp_path), "deck", "* deck\n.end\n")


def test_ngspice_exit_code_is_caught(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "", code=1)
    with pytest.raises(dn.NoiseError):
        dn.run_deck(str(tmp_path), "deck", "* deck\n.end\n")


def test_kick_plan_limits():
    with pytest.raises(dn.NoiseError):
        dn.kick_plan(PERIOD, 10, 5)
    with pytest.raises(dn.NoiseError):
        dn.kick_plan(PERIOD, 48, 3)
    plan, stop = dn.kick_plan(PERIOD, 24, 6)
    assert [node for _, _, node in plan] == ["ph0"] * 24 + ["vring"] * 6
    times = [t for t, _, _ in plan]
    assert times == sorted(times) and stop > times[-1]
    phases = sorted(((t - dn.WARM_UP) / PERIOD) % 1 for t in times[:24])
    assert phases[0] < 0.05 and phases[-1] > 0.95


def test_missing_header_or_netlist_fails(tmp_path):
    with pytest.raises(dn.NoiseError):
        dn.measure(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), 5, 512,
                   str(tmp_path / "run"))


def test_fm_terms_recover_white_and_flicker():
    offsets = np.array(dn.OFFSETS)
    white, flicker = 300.0, 4e7
    level = (white + flicker / offsets) / (2 * offsets ** 2)
    result = dn.NoiseResult(5, 512, 0.8e9, 1.0, offsets,
                            {("ring", "white"): level * 0.25, ("main source", "flicker"): level * 0.75})
    assert result.frequency_noise() == pytest.approx(white + flicker / offsets)
    fitted = result.fm_terms()
    assert fitted[0] == pytest.approx(white, rel=1e-6)
    assert fitted[1] == pytest.approx(flicker, rel=1e-6)
    assert result.at(1e6) == pytest.approx(10 * math.log10(level[4]))
    with pytest.raises(dn.NoiseError):
        result.fm_terms(low=2e6, high=2.5e6)


# ---- ring loads

def noise_setup(netlist_text="* cells\n"):
    return dn.Setup("h.spice", TDC_NETLIST, "run", 3, 512, 1.8, dn.PARENT.read_text(), netlist_text,
                    dn.dco_bench())


def test_transient_decks_carry_the_bench_loads():
    setup = noise_setup()
    rows = dn.fixture(setup)
    for row in setup.bench.ring_loads(TDC_NETLIST):
        assert row in rows
    assert not any(row.startswith("cload") for row in rows)
    assert rows[0] == f".include {setup.bench.KIT_CELLS}"


def test_held_noise_deck_leaves_the_loads_out():
    setup = noise_setup()
    text = "\n".join(dn.fixture(setup, held=True))
    assert "d2s_buffer" not in text and " tdc" not in text
    # a netlist that already holds the kit cells is not given them twice
    kit = noise_setup(".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    assert not any(row.startswith(".include") and "sky130_fd_sc_hd.spice" in row
                   for row in dn.fixture(kit))
