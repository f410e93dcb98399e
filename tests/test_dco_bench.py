#-------------------------------------------------------------------------------
# test_dco_bench.py  figures of the DCO sweep bench
#-------------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "dco.py"
spec = importlib.util.spec_from_file_location("dco_bench", BENCH)
dco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco)

# a netlist that holds the TDC, whose input stage the ring loads take
TDC_NETLIST = str(Path(__file__).resolve().parents[1] / "cells" / "tdc.spice")

TOP = 1.0e9
BAND_STEP = 0.05
SPAN = 0.15


def linear_dco(bands=64):
    """Frequency falls as 1 / (1 + 0.05 band) and rises linearly by 15% over the code."""
    return {(b, c): TOP / (1 + BAND_STEP * b) * (1 + SPAN * c / 1023)
            for b in range(bands) for c in dco.CODES}


# ---- range and ratio

def test_range_and_ratio():
    freq = linear_dco()
    out = dco.figures(freq)
    low = TOP / (1 + BAND_STEP * 63)
    high = TOP * (1 + SPAN)
    assert out["f_low_ghz"] == pytest.approx(low / 1e9)
    assert out["f_high_ghz"] == pytest.approx(high / 1e9)
    assert out["tuning_ratio"] == pytest.approx(high / low)


# ---- band step and fine span

def test_top_step_and_span():
    out = dco.figures(linear_dco())
    assert out["top_step_pct"] == pytest.approx(100 * (1 - 1 / (1 + BAND_STEP)))
    mid = 1 + SPAN * 512 / 1023
    assert out["fine_span_min_pct"] == pytest.approx(100 * SPAN / mid)


def test_overlap_uses_smaller_span():
    out = dco.figures(linear_dco())
    # the worst pair is the top one, where the band step is largest
    upper_low, upper_high = TOP, TOP * (1 + SPAN)
    lower_low, lower_high = upper_low / (1 + BAND_STEP), upper_high / (1 + BAND_STEP)
    shared = lower_high - upper_low
    assert out["overlap_min_pct"] == pytest.approx(100 * shared / (lower_high - lower_low))


def test_gap_gives_negative_overlap():
    freq = linear_dco(bands=4)
    for c in dco.CODES:
        freq[(1, c)] *= 0.8
        freq[(2, c)] *= 0.8
        freq[(3, c)] *= 0.8
    assert dco.figures(freq)["overlap_min_pct"] < 0


# ---- KDCO at 768.5 MHz

def test_kdco_band_nearest_mid_code():
    freq = linear_dco()
    out = dco.figures(freq)
    best, distance = None, None
    for b in range(64):
        base = TOP / (1 + BAND_STEP * b)
        code = (dco.TARGET_768 / base - 1) * 1023 / SPAN
        if 0 <= code <= 1023 and (distance is None or abs(code - 511.5) < distance):
            best, distance = b, abs(code - 511.5)
    assert out["band_768"] == best
    slope = TOP / (1 + BAND_STEP * best) * SPAN / 1023
    assert out["kdco_khz_768"] == pytest.approx(slope / 1e3)


def test_no_band_at_768():
    freq = {(b, c): 2e9 + b + c for b in range(3) for c in dco.CODES}
    out = dco.figures(freq)
    assert out["band_768"] is None and out["kdco_khz_768"] is None


def curve(x):
    return 1e9 + 2e5 * x - 30 * x * x


def test_quadratic_through_three_codes():
    codes = [0, 512, 1023]
    value, slope = dco.quadratic(codes, [curve(x) for x in codes])
    assert value(300) == pytest.approx(curve(300))
    assert slope(700) == pytest.approx(2e5 - 60 * 700)
    target = curve(417.25)
    assert dco.code_for(target, codes, [curve(x) for x in codes]) == pytest.approx(417.25)


# ---- stimulus

def test_bit_sources_follow_codes():
    rows = dco.bit_sources([(0.0, 0, 0), (1e-8, 1, 512), (2e-8, 1, 1023)], 1.8)
    text = "\n".join(rows)
    assert "vband0 band0_s 0 pwl(0 0 1e-08 0 1.007e-08 1.8)" in text
    assert "vfine9 fine9_s 0 pwl(0 0 1e-08 0 1.007e-08 1.8)" in text
    assert "vfine0 fine0_s 0 pwl(0 0 2e-08 0 2.007e-08 1.8)" in text
    assert "vband5 band5_s 0 pwl(0 0 1 0)" in text


# ---- common-mode start

def test_swing_start_needs_both_sides():
    ring = [(n * 1e-10, 0.001 * 2 ** n * (-1) ** n) for n in range(12)]
    stuck = [(n * 1e-10, min(0.001 * 2 ** n, 1.2)) for n in range(20)]
    assert dco.swing_start(ring, 0.9) == pytest.approx(10e-10)
    assert dco.swing_start(stuck, 0.9) is None
    assert dco.swing_start([(0.0, 0.001), (1e-9, -0.002)], 0.9) is None


def fake_ring(monkeypatch, tmp_path, start_s, wave_name):
    """run_deck stand-in whose ring swings fully from start_s, within each run's stop."""
    stops = []

    def run(rundir, name, text):
        stop = float(text.split("\ntran ")[1].split()[1])
        stops.append(stop)
        rows = [f"{n * 1e-10:.4e} {(1.0 if n % 2 else -1.0) * (1.0 if n * 1e-10 >= start_s else 0.01)}"
                for n in range(int(stop / 1e-10) + 1)]
        (tmp_path / wave_name).write_text("\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(dco, "run_deck", run)
    return stops


def test_common_mode_start_runs_longer_only_when_needed(monkeypatch, tmp_path):
    reference = dict(vring=1.3, amplitude=1.0, freq=1e9)
    stops = fake_ring(monkeypatch, tmp_path, 5e-9, "cm_wave.txt")
    assert dco.cm_start(str(tmp_path), [], 0, 512, reference, 1.8) == pytest.approx(5e-9)
    assert stops == pytest.approx([20e-9])
    stops = fake_ring(monkeypatch, tmp_path, 30e-9, "cm_wave.txt")
    assert dco.cm_start(str(tmp_path), [], 0, 512, reference, 1.8) == pytest.approx(30e-9)
    assert stops == pytest.approx([20e-9, 40e-9])
    stops = fake_ring(monkeypatch, tmp_path, 150e-9, "cm_wave.txt")
    assert dco.cm_start(str(tmp_path), [], 0, 512, reference, 1.8) is None
    assert stops == pytest.approx([20e-9, 40e-9, 100e-9])


def test_enable_start_runs_longer_only_when_needed(monkeypatch, tmp_path):
    reference = dict(vring=1.3, amplitude=1.0, freq=1e9)
    stops = fake_ring(monkeypatch, tmp_path, 25e-9, "en_wave.txt")
    found = dco.enable_start(str(tmp_path), "h", TDC_NETLIST, "p", 0, 512, reference, 1.8)
    assert found == pytest.approx(25e-9 - dco.EN_EDGE)
    assert stops == pytest.approx([22e-9, 42e-9])


def test_a_start_run_without_its_wave_fails(monkeypatch, tmp_path):
    (tmp_path / "cm_wave.txt").write_text("0 1\n1e-9 -1\n")
    monkeypatch.setattr(dco, "run_deck", lambda rundir, name, text: "")
    with pytest.raises(dco.RunError):
        dco.cm_start(str(tmp_path), [], 0, 512, dict(vring=1.3, amplitude=1.0, freq=1e9), 1.8)


# ---- logic-supply ripple

def fm_edges(deviation, ripple_hz=6.25e6, carrier=0.8e9, cycles=300, drift=0.0, phase=0.3):
    """Rising edges of a carrier whose frequency swings by deviation (a fraction)."""
    edges, now = [], 0.0
    for _ in range(cycles):
        freq = carrier * (1 + deviation * math.sin(2 * math.pi * ripple_hz * now + phase)
                          + drift * now)
        now += 1 / freq
        edges.append(now)
    return edges


def test_ripple_deviation_reads_the_swing():
    for deviation in (1e-4, 2e-4):
        edges = fm_edges(deviation, drift=2e4)
        assert dco.ripple_deviation(edges, 6.25e6, 0.0) == pytest.approx(100 * deviation, rel=0.02)


def test_ripple_deviation_ignores_other_tones():
    edges = fm_edges(0.0)
    assert dco.ripple_deviation(edges, 6.25e6, 0.0) < 1e-4
    # a tone at another frequency is not the ripple
    assert dco.ripple_deviation(fm_edges(2e-4, ripple_hz=20e6), 6.25e6, 0.0) < 0.002


def test_ripple_deviation_needs_a_whole_ripple_period():
    edges = fm_edges(2e-4, cycles=60)
    assert dco.ripple_deviation(edges, 6.25e6, 0.0) is None
    assert dco.ripple_deviation(edges[:10], 6.25e6, 0.0) is None
    assert dco.ripple_deviation(list(reversed(edges)), 6.25e6, 0.0) is None


def test_rising_crossings_of_a_sine():
    times = [n * 1e-11 for n in range(500)]
    values = [math.sin(2 * math.pi * 1e9 * t - 0.5) for t in times]
    found = dco.rising_crossings(times, values)
    expected = [(0.5 / (2 * math.pi) + k) / 1e9 for k in range(5)]
    assert list(found) == pytest.approx(expected, abs=2e-14)


def test_operating_point_and_lsb():
    freq = linear_dco()
    band, code, slope = dco.operating_point(freq, 0.8e9)
    base = TOP / (1 + BAND_STEP * band)
    assert base * (1 + SPAN * code / 1023) == pytest.approx(0.8e9)
    assert slope == pytest.approx(base * SPAN / 1023)
    assert dco.operating_point(freq, 5e9) is None
    # the LSB is largest at code 0 of a linear band, relative to f
    assert dco.figures(freq)["lsb_max_pct"] == pytest.approx(100 * SPAN / 1023)


def test_fixture_enable_through_kit_buffer():
    direct = "\n".join(dco.fixture("h.spice", TDC_NETLIST, "p.spice"))
    assert "rdcoen  dco_en_s dco_en 100" in direct and "vddd" not in direct
    rows = "\n".join(dco.fixture("h.spice", TDC_NETLIST, "p.spice", enable="{vdd}",
                                 ripple=dco.RIPPLE_V))
    assert "xenbuf  dco_en_in vssa vssa vddd vddd dco_en sky130_fd_sc_hd__buf_2" in rows
    assert "vddd    vddd     0 sin({vdd} 0.02 6.25e+06)" in rows
    assert rows.startswith(f".include {dco.KIT_CELLS}")


# ---- ring loads

def instance_cells(text):
    """Cell or device model, with its width for a device, of each load instance."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "x" or words[0] in ("xbias", "xdco", "xenbuf"):
            continue
        model = [w for w in words if "=" not in w][-1]
        width = next((float(w[2:]) for w in words if w.startswith("w=")), None)
        found.append((model, width))
    return sorted(found, key=str)


def test_fixture_loads_the_ring_with_its_next_stages():
    rows = "\n".join(dco.fixture("h.spice", TDC_NETLIST, "p.spice"))
    assert "cload" not in rows and "PHASE_LOAD" not in dir(dco)
    cells = instance_cells(rows)
    assert [c for c, _ in cells].count("d2s_buffer") == 4
    for cell in ("tdc_front", "clk_switch"):
        assert [c for c, _ in cells].count(cell) == 1
    assert [c for c, _ in cells].count("sky130_fd_sc_hd__inv_2") == 2
    assert "rref    ref_s    ref 100" in rows and "rfdiv   fdiv_s   fdiv 100" in rows
    assert rows.startswith(f".include {dco.KIT_CELLS}")


def test_model_fit_runs_carry_the_bench_loads(monkeypatch, tmp_path):
    from model import fit_corner

    captured = {}

    class Stop(Exception):
        pass

    def run(folder, name, text):
        captured["text"] = text
        raise Stop

    netlist = tmp_path / "cells.spice"
    netlist.write_text(Path(TDC_NETLIST).read_text())
    monkeypatch.setattr(fit_corner, "run_deck", run)
    env = dict(header="h.spice", netlist=str(netlist), dir=tmp_path, vdd=1.8)
    plan = [dict(start=0.0, measure=1e-9, end=2e-9, band=0, fine=512, cycles=4, kind="point")]
    with pytest.raises(Stop):
        fit_corner.dco_deck(env, plan, "dco_fit")
    bench = instance_cells("\n".join(dco.ring_loads(TDC_NETLIST)))
    assert instance_cells(captured["text"]) == bench


def test_tdc_front_keeps_the_devices_that_the_ring_and_shifted_nodes_see():
    rows = dco.tdc_front.front_rows(TDC_NETLIST)
    assert rows[0].startswith(".subckt tdc_front vdda vssa ph0 ")
    assert rows[-1] == ".ends tdc_front"
    ports, devices = dco.tdc_front.subckt(Path(TDC_NETLIST).read_text(), "tdc")
    assert rows[0].split()[2:] == ports
    kept = {row.split()[0] for row in rows[1:-1]}
    ring = [d for d in devices if d[2] in dco.tdc_front.RING]
    assert len(ring) == 8 and {d[0] for d in ring} <= kept
    shifted = {d[1] for d in ring}
    assert shifted == {f"ls{i}" for i in range(8)}
    # every gate on a shifted node is kept, and nothing clocked by REF
    assert kept == {d[0] for d in devices if d[2] in shifted or d[0] in {r[0] for r in ring}}
    gates = {d[2] for d in devices if d[0] in kept}
    assert not gates & {"ref", "ref_n", "ref_d7", "clr", "pz_n"}
    assert len(kept) < len(devices) / 4


def test_tdc_front_refuses_a_netlist_without_the_tdc(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dco_core a b\n.ends\n")
    with pytest.raises(dco.tdc_front.FrontError):
        dco.tdc_front.front_rows(netlist)
    netlist.write_text(".subckt tdc vdda vssa ref\nxa q ref vssa vssa nfet w=1 l=0.15\n.ends\n")
    with pytest.raises(dco.tdc_front.FrontError):
        dco.tdc_front.front_rows(netlist)


# ---- band reach (review D18)

def test_reach_points_are_swept_in_the_end_bands():
    assert dco.band_codes(0) == [0, 512, 921, 1023]
    assert dco.band_codes(63) == [0, 102, 512, 1023]
    assert dco.band_codes(30) == list(dco.CODES)
    # a reach code takes the period of the slower swept code
    assert dco.estimate_period(0, 921, {}) == dco.estimate_period(0, 512, {})
    assert dco.estimate_period(63, 102, {}) == dco.estimate_period(63, 0, {})


def test_reach_figures_read_their_points():
    freq = linear_dco()
    freq[(0, 921)] = 0.81e9
    freq[(63, 102)] = 0.39e9
    out = dco.reach_figures(freq)
    assert out == {"top_band_f90_ghz": pytest.approx(0.81), "low_band_f10_ghz": pytest.approx(0.39)}
    # the extra points do not enter the range figures
    assert dco.figures(freq) == dco.figures(linear_dco())
    del freq[(63, 102)]
    assert "low_band_f10_ghz" not in dco.reach_figures(freq)


# ---- temperature drift

def test_drift_formula_in_both_temperature_orders():
    # a ring that slows by 300 ppm/C from the first temperature
    slope = -300e-6
    assert dco.drift_ppm(1e9, 27.0, 1e9 * (1 + 20 * slope), 47.0) == pytest.approx(-300)
    assert dco.drift_ppm(1e9, 125.0, 1e9 * (1 - 20 * slope), 105.0) == pytest.approx(-300)
    assert dco.drift_ppm(1e9, -40.0, 1e9 * (1 + 20 * slope), -20.0) == pytest.approx(-300)


def test_second_temperature_stays_in_range():
    assert dco.second_temperature(27.0) == 47.0
    assert dco.second_temperature(-40.0) == -20.0
    assert dco.second_temperature(125.0) == 105.0


def test_drift_deck_sets_its_temperature():
    text = dco.drift_deck(["* base"], 5, 512, -20.0, 150e-9, 2.4e-11, 1.8)
    assert "\n.temp -20\n" in text
    assert f"rise={dco.DRIFT_CYCLES + 1}" in text


# ---- sweep windows and step

def tran_steps(monkeypatch, output=""):
    steps = []

    def run(rundir, name, text):
        steps.append(float(text.split("\ntran ")[1].split()[0]))
        return output

    monkeypatch.setattr(dco, "run_deck", run)
    return steps


def test_first_group_step_follows_the_probe(monkeypatch, tmp_path):
    steps = tran_steps(monkeypatch)
    points, complete = dco.sweep_group(str(tmp_path), [], [0, 1, 2, 3], {}, dco.PRIOR_MARGIN,
                                       0.6, "sweep_band0", 1.8)
    assert not points and not complete
    fastest = 0.6 * dco.estimate_period(0, 1023, {})
    assert steps[0] == pytest.approx(fastest / dco.PRIOR_SLACK / dco.STEPS_PER_CYCLE)


def test_probe_scales_the_prior(monkeypatch, tmp_path):
    steps = tran_steps(monkeypatch, "probe 1e-09 3.4e-09\n")
    scale = dco.probe_scale(str(tmp_path), [], 1.8)
    assert scale == pytest.approx(0.8e-9 / dco.estimate_period(0, 512, {}))
    # its step serves the fastest ring
    assert steps[0] <= 1 / dco.FASTEST_HZ / dco.STEPS_PER_CYCLE * 1.001
    tran_steps(monkeypatch, "probe failed\n")
    assert dco.probe_scale(str(tmp_path), [], 1.8) == 1.0


def test_retry_takes_its_periods_from_the_measured_windows():
    points = {(0, 0): dict(freq=1.5e9, estimate=1e-9), (0, 512): dict(freq=1.25e9, estimate=1e-9)}
    assert dco.rescale(points, 1.0) == pytest.approx(1 / 1.5)
    assert dco.rescale({}, 0.8) == 0.8


# ---- figures at a corner where a search fails

def run_main(monkeypatch, tmp_path, results, failed=()):
    """The bench around a stand-in sweep."""
    detail = {k: dict(freq=f, vring=1.3, amplitude=1.0, current=1e-3) for k, f in results.items()}
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", TDC_NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setattr(dco, "sweep", lambda rundir, base, vdd: (results, detail, list(failed)))
    monkeypatch.setattr(dco, "cm_start", lambda *args: 5e-9)
    monkeypatch.setattr(dco, "enable_start", lambda *args: 6e-9)
    monkeypatch.setattr(dco, "ripple_case", lambda *args: 0.01)
    monkeypatch.setattr(dco, "drift_frequency",
                        lambda rundir, base, band, code, temp, period, vdd, tag: 0.8e9 * (1 - 1e-4 * temp))
    return monkeypatch


def printed(capsys):
    return dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())


def slow_ring():
    freq = {(b, c): 0.6e9 / (1 + BAND_STEP * b) * (1 + SPAN * c / 1023)
            for b in range(64) for c in dco.CODES}
    freq[(0, 921)] = 0.78e9
    freq[(63, 102)] = 0.2e9
    return freq


def test_rows_match_the_sign_off_rows(row_figures):
    assert set(dco.ROWS) == row_figures["dco"]
    assert set(dco.ROWS) <= set(dco.ORDER)


def test_report_prints_failed_rows_and_exits_cleanly(capsys):
    values = {"f_low_ghz": 0.31234567, "band_768": 12, "cm_start_ns": 6.5, "kdco_khz_768": None}
    problems = [(("en_start_ns",), "the ring did not start within 40 ns of en in band 63"),
                (dco.RANGE[1:], "bands 4, 5, 6, 7 did not oscillate steadily"),
                (("ripple_fm_pct", "power_mw_800", "drift_ppm_per_c"), "no band holds\n0.8 GHz"),
                (("top_band_f90_ghz",), "band 0 has no steady run at code 921"),
                (("low_band_f10_ghz",), "band 63 has no steady run at code 102")]
    assert dco.report(values, problems) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert lines[:3] == ["f_low_ghz = 0.3123", "band_768 = 12", "cm_start_ns = 6.5"]
    failed = dict(line.split(" = ", 1) for line in lines[3:])
    assert set(failed) == set(dco.ROWS) - {"f_low_ghz", "cm_start_ns"}
    assert failed["en_start_ns"] == "failed: the ring did not start within 40 ns of en in band 63"
    assert failed["drift_ppm_per_c"] == "failed: no band holds 0.8 GHz"
    assert failed["f_high_ghz"] == "failed: bands 4, 5, 6, 7 did not oscillate steadily"
    assert "kdco_khz_768" not in captured.out and "power_mw_800" not in captured.out
    assert "could not measure ripple_fm_pct, power_mw_800, drift_ppm_per_c" in captured.err


def test_report_of_a_stopped_bench_exits_non_zero(capsys):
    values = {"f_low_ghz": 0.31, "cpu_s": 12.0}
    stop = dco.RunError("ngspice exited with 1 on drift_first")
    assert dco.report(values, [], str(stop)) == 1
    out = printed(capsys)
    assert out["f_low_ghz"] == "0.31" and out["cpu_s"] == "12"
    assert out["drift_ppm_per_c"] == "failed: ngspice exited with 1 on drift_first"
    assert len(out) == 2 + len(dco.ROWS) - 1


def test_report_of_a_row_without_a_reason_exits_non_zero(capsys):
    values = {name: 1.0 for name in dco.ROWS if name != "en_start_ns"}
    assert dco.report(values, []) == 1
    assert printed(capsys)["en_start_ns"] == "failed: the bench gave no reason"


def test_slow_corner_prints_what_it_measured(monkeypatch, tmp_path, capsys):
    run_main(monkeypatch, tmp_path, slow_ring())
    assert dco.bench() == 0
    out = printed(capsys)
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "top_band_f90_ghz",
                 "low_band_f10_ghz", "cm_start_ns", "en_start_ns", "cpu_s"):
        assert not out[name].startswith("failed")
    for name in ("kdco_khz_768", "band_768", "power_mw_800"):
        assert name not in out
    for name in ("ripple_fm_pct", "drift_ppm_per_c"):
        assert out[name] == "failed: no band holds 0.8 GHz"
    assert float(out["f_high_ghz"]) == pytest.approx(0.6 * (1 + SPAN))


def test_failed_bands_leave_the_range_figures_out(monkeypatch, tmp_path, capsys):
    freq = {k: v for k, v in linear_dco().items() if k[0] >= 4}
    freq[(63, 102)] = 0.3e9
    run_main(monkeypatch, tmp_path, freq, failed=[0, 1, 2, 3])
    assert dco.bench() == 0
    out = printed(capsys)
    assert out["f_high_ghz"] == "failed: bands 0, 1, 2, 3 did not oscillate steadily"
    assert out["top_band_f90_ghz"] == "failed: band 0 has no steady run at code 921"
    assert out["cm_start_ns"] == "failed: band 0 or 63 has no steady run at code 512"
    assert float(out["low_band_f10_ghz"]) == pytest.approx(0.3)
    assert "tuning_ratio" not in out


def test_a_failed_simulation_stops_the_bench_non_zero(monkeypatch, tmp_path, capsys):
    run_main(monkeypatch, tmp_path, slow_ring())

    def broken(*args):
        raise dco.RunError("ngspice exited with 1 on cm_band0")
    monkeypatch.setattr(dco, "cm_start", broken)
    assert dco.bench() == 1
    out = printed(capsys)
    assert float(out["f_high_ghz"]) == pytest.approx(0.6 * (1 + SPAN))
    assert out["cm_start_ns"] == "failed: ngspice exited with 1 on cm_band0"
    assert out["ripple_fm_pct"] == "failed: ngspice exited with 1 on cm_band0"


def test_a_bench_without_its_environment_exits_non_zero(monkeypatch, tmp_path, capsys):
    run_main(monkeypatch, tmp_path, slow_ring())
    monkeypatch.delenv("SIGNOFF_DIR")
    assert dco.bench() == 1
    out = printed(capsys)
    assert {name for name, value in out.items() if value.startswith("failed")} == set(dco.ROWS)
    assert out["f_low_ghz"] == "failed: SIGNOFF_DIR is not set"


def test_full_corner_prints_drift_and_exits_cleanly(monkeypatch, tmp_path, capsys):
    freq = linear_dco()
    freq[(0, 921)] = 1.1e9
    freq[(63, 102)] = 0.25e9
    run_main(monkeypatch, tmp_path, freq)
    assert dco.bench() == 0
    out = printed(capsys)
    # f = 0.8 GHz (1 - 1e-4 T): from -40 to -20 C
    assert float(out["drift_ppm_per_c"]) == pytest.approx(-1e6 * 1e-4 / (1 + 40e-4), rel=1e-3)
    assert out["band_768"].isdigit()
    assert not any(value.startswith("failed") for value in out.values())
