#-------------------------------------------------------------------------------
# test_model_drift.py  temperature drift fit, drift law and ramp counts
#-------------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import corners_wide, fit_corner, fit_file

REPO = Path(__file__).resolve().parents[1]
FIT = REPO / "tests/cases/semra_fit_tt.txt"
BINARY = REPO / "build/model/Vsemra_model_top"

sys.path.insert(0, str(REPO / "model"))
spec = importlib.util.spec_from_file_location("model_bench", REPO / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def fit_with(tmp_path, coefficient):
    text = FIT.read_text()
    old = next(line for line in text.splitlines() if line.startswith("dco_temp_coeff"))
    path = tmp_path / f"fit_{coefficient}.txt"
    path.write_text(text.replace(old, f"dco_temp_coeff {coefficient!r}"))
    return path


#===============================================================================
# Drift fit
#===============================================================================
@pytest.mark.parametrize("corner, other", [(25, 45), (-40, -20), (125, 105), (110, 90), (105, 125)])
def test_second_temperature_lies_in_the_range(corner, other):
    assert fit_corner.second_temperature(corner) == other


@pytest.mark.parametrize("drift", [+546e-6, -300e-6])
@pytest.mark.parametrize("corner, other", [(125.0, 105.0), (-40.0, -20.0)])
def test_drift_coefficient_known_answer_and_sign(drift, corner, other):
    f0 = 0.8e9
    f1 = f0 * (1 + drift * (other - corner))
    found = fit_corner.drift_coefficient(corner, 1 / f0, other, 1 / f1)
    assert found == pytest.approx(drift, rel=1e-9)


@pytest.mark.parametrize("period, other_period, other", [(0.0, 1.25e-9, 105.0), (1.25e-9, float("nan"), 105.0),
                                                        (1.25e-9, 1.24e-9, 125.0)])
def test_drift_coefficient_refuses_missing_input(period, other_period, other):
    with pytest.raises(fit_corner.CornerError):
        fit_corner.drift_coefficient(125.0, period, other, other_period)


def test_drift_plan_holds_the_fitted_band_and_code():
    table = fit_file.read_fit(FIT)["table"]
    (segment,) = fit_corner.drift_plan(table, 3, 466)
    assert (segment["band"], segment["fine"], segment["start"]) == (3, 466, 0.0)
    period = 1 / fit_file.frequency(dict(table=table), 3, 466)
    assert segment["end"] - segment["measure"] == pytest.approx((fit_corner.MEASURE_CYCLES + 1) * period
                                                                * fit_corner.SLOW_MARGIN)


def test_late_bands_have_the_wider_margin():
    plan = fit_corner.dco_plan()
    for p in plan:
        margin = fit_corner.LATE_MARGIN if p["band"] in fit_corner.LATE_BANDS else fit_corner.SLOW_MARGIN
        if p["kind"] == "point" and p["start"] > 0:
            period = fit_corner.nominal_period(p["band"], p["fine"])
            assert p["end"] - p["measure"] == pytest.approx((p["cycles"] + 1) * period * margin)


#===============================================================================
# Drift law in the model
#===============================================================================
@pytest.fixture(scope="module")
def drift_bench(repo, tmp_path_factory):
    out = tmp_path_factory.mktemp("drift") / "drift.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(repo / "model/semra_analog_model.sv"),
                             str(repo / "tests/cases/drift_tb.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def drift_frequencies(repo, bench, fit_path):
    result = subprocess.run(["vvp", "-n", str(bench), f"+semra_fit={fit_path}"], cwd=repo,
                            capture_output=True, text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("frequency "):
            name, value = line[len("frequency "):].split(" = ")
            values[float(name)] = float(value)
    return result, values


@pytest.mark.parametrize("drift", [1.5e-3, -2.5e-4])
def test_model_follows_the_linear_drift_law(repo, drift_bench, tmp_path, drift):
    result, f = drift_frequencies(repo, drift_bench, fit_with(tmp_path, drift))
    assert sorted(f) == [-10.0, 0.0, 10.0], result.stdout[-2000:]
    assert f[10.0] / f[0.0] - 1 == pytest.approx(10 * drift, rel=1e-6)
    assert f[-10.0] / f[0.0] - 1 == pytest.approx(-10 * drift, rel=1e-6)
    assert (f[10.0] > f[0.0]) == (drift > 0)


def test_model_refuses_a_fit_without_the_drift(repo, drift_bench, tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("".join(line for line in FIT.read_text().splitlines(True)
                            if not line.startswith("dco_temp_coeff")))
    result, values = drift_frequencies(repo, drift_bench, path)
    assert "key number 3 of the format is missing" in result.stdout + result.stderr
    assert not values
    with pytest.raises(fit_file.FitError, match="dco_temp_coeff"):
        fit_file.read_fit(path)


#===============================================================================
# Ramp counts
#===============================================================================
def synthetic_trace(lock, bypass, first=0):
    cycles = np.arange(first, first + len(lock), dtype=float)
    return dict(cycle=cycles, lock=np.array(lock, dtype=float), byp_sel=np.array(bypass, dtype=float))


def test_ramp_counts_of_a_synthetic_trace():
    lock = [0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 0, 1, 1]
    bypass = [1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0]
    # the fall at cycle 4 comes before the ramp and is not counted
    assert bench.trace_ramp_counts(synthetic_trace(lock, bypass), 5) == (1, 1)
    assert bench.trace_ramp_counts(synthetic_trace(lock, bypass), 0) == (2, 1)
    assert bench.trace_ramp_counts(synthetic_trace([1] * 6, [0] * 6), 0) == (0, 0)


def test_ramp_counts_refuse_missing_input():
    with pytest.raises(bench.measure.MeasureError):
        bench.trace_ramp_counts(synthetic_trace([1, 1], [0, 0]), 10)
    with pytest.raises(bench.measure.MeasureError):
        bench.ramp_counts([])
    assert bench.ramp_counts([(1, 1), (0, 2)]) == (1, 3)


def run_ramp(repo, fit_path, end_c, trace):
    assert BINARY.exists(), "build/model/Vsemra_model_top is missing: run make model first"
    cycles = bench.RAMP_AT + bench.RAMP_CYCLES + bench.RAMP_HOLD
    result = subprocess.run([str(BINARY), f"+semra_fit={fit_path}", f"+trace={trace}", "+freq_n=16",
                             "+mode=0", f"+cycles={cycles}", "+clk_out_on=0", "+noise_on=0",
                             f"+ramp_at={bench.RAMP_AT}", f"+ramp_cycles={bench.RAMP_CYCLES}",
                             f"+ramp_to_c={end_c}"], cwd=repo, capture_output=True, text=True, timeout=300)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, values


def test_ramp_without_drift_keeps_lock(repo, tmp_path):
    result, values = run_ramp(repo, fit_with(tmp_path, 0.0), 125, tmp_path / "flat.trace")
    assert result.returncode == 0, result.stdout[-2000:]
    assert (values["ramp_from_c"], values["ramp_end_c"]) == ("25.00", "125.00")
    assert (values["ramp_lock_losses"], values["ramp_band_searches"]) == ("0", "0")
    assert values["assertion_failures"] == "0"


def test_ramp_with_the_typical_drift_searches_again(repo, tmp_path):
    trace = tmp_path / "hot.trace"
    result, values = run_ramp(repo, FIT, 125, trace)
    assert result.returncode == 0, result.stdout[-2000:]
    losses, searches = int(values["ramp_lock_losses"]), int(values["ramp_band_searches"])
    # +1569 ppm/C over 100 C is about 1.0 fine span, more than one band holds
    assert losses >= 1 and searches >= 1
    assert bench.trace_ramp_counts(bench.measure.read_trace(trace), bench.RAMP_AT) == (losses, searches)


#===============================================================================
# Crossing-corner header
#===============================================================================
def test_crossing_headers_follow_the_locked_corners():
    corners = corners_wide.locked_corners()
    assert corners["ff_hot"] == dict(process="ff", vdd=1.89, temp=125, res="low", cap="low")
    assert corners["ss_cold"] == dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high")
    text = corners_wide.header_text("ff_hot", corners["ff_hot"])
    assert ".temp 125\n" in text and ".param vdd=1.89\n" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "res_low__cap_low.spice" in text and "corners/ff.spice" in text


def test_crossing_corners_need_the_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(SystemExit):
        corners_wide.locked_corners(path)


#===============================================================================
# Fit with a failing run
#===============================================================================
def synthetic_dco():
    weights = [0.03 * 2 ** k for k in range(6)]
    drive = [1 / 1.07e9, -0.15 / 1.07e9, 0.02 / 1.07e9]
    table = fit_file.bank_table(weights, drive)
    points = [(b, 512, fit_file.table_frequency(table[b], 512)) for b in (0, 1, 3, 7, 31, 63)]
    return dict(points=points, bank=dict(weights=weights, drive=drive, error=0.001),
                dac=dict(tau_s=1e-9), start=dict(share=0.003, tau_s=30e-9, final_s=1e-9), cpu_s=0.0)


def synthetic_noise(env, band, fine):
    split = {group: dict(white=0.25, flicker=0.25) for group in fit_file.NOISE_GROUPS}
    return dict(white_hz2=60.0, flicker_hz2=2e8, placeholder=0, split=split, band=band, fine=fine,
                carrier_hz=0.8e9, l_1mhz_dbc=-98.0, cpu_s=0.0)


def synthetic_tdc(env, band, frequency, drift):
    return dict(thresholds=np.arange(8) - 0.5, out_s=0.8e-9, mmd_delay_s=0.6e-9, counter_phase=0.9,
                cpu_s=0.0)


def synthetic_drift(env, table, band, fine, temp):
    # +500 ppm/C about the corner's 125 C
    period = 1.25e-9 if temp is None else 1.25e-9 / (1 + 500e-6 * (temp - 125.0))
    return dict(final_s=period), 0.0


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setattr(fit_corner, "fit_dco", lambda env: synthetic_dco())
    monkeypatch.setattr(fit_corner, "dco_noise", synthetic_noise)
    monkeypatch.setattr(fit_corner, "fit_tdc", synthetic_tdc)
    monkeypatch.setattr(fit_corner, "drift_run", synthetic_drift)
    return dict(corner="ff_hot", temp=125.0, dir=tmp_path), tmp_path / "fit.txt"


def test_fit_writes_the_drift_at_the_fitted_band(corner):
    env, out = corner
    result = fit_corner.fit_corner(env, out)
    assert result["errors"] == {}
    assert result["drift"]["coefficient"] == pytest.approx(500e-6, rel=1e-9)
    assert result["drift"]["temp_c"] == 105.0
    assert (result["drift"]["band"], result["drift"]["fine"]) == (result["noise"]["band"],
                                                                  result["noise"]["fine"])
    assert result["fit"]["values"]["dco_temp_coeff"] == pytest.approx(500e-6, rel=1e-6)


def test_fit_keeps_the_other_figures_when_the_tdc_run_fails(corner, monkeypatch):
    env, out = corner

    def broken(*args):
        raise fit_corner.CornerError("the divider did not start")

    monkeypatch.setattr(fit_corner, "fit_tdc", broken)
    result = fit_corner.fit_corner(env, out)
    assert result["fit"] is None and not out.exists()
    assert result["errors"] == {"tdc": "the divider did not start"}
    assert result["drift"]["coefficient"] == pytest.approx(500e-6, rel=1e-9)
    assert result["noise"]["white_hz2"] == 60.0


def test_fit_without_a_drift_says_so(corner, monkeypatch):
    env, out = corner

    def broken(env, table, band, fine, temp):
        if temp is not None:
            raise fit_corner.CornerError("too few periods")
        return synthetic_drift(env, table, band, fine, temp)

    monkeypatch.setattr(fit_corner, "drift_run", broken)
    result = fit_corner.fit_corner(env, out)
    assert result["drift"] is None and "drift_t1" in result["errors"]
    assert result["fit"]["values"]["dco_temp_coeff"] == 0.0
    assert "Temperature drift not measured" in out.read_text()


def test_fit_names_a_failed_simulation_apart_from_a_failed_reading(corner, monkeypatch):
    env, out = corner

    def crashed(*args):
        raise fit_corner.SimulationError("ngspice failed on tdc_fit")

    monkeypatch.setattr(fit_corner, "fit_tdc", crashed)
    result = fit_corner.fit_corner(env, out)
    assert result["run_failures"] == ["tdc"]

    def unread(*args):
        raise fit_corner.CornerError("the divider did not start")

    monkeypatch.setattr(fit_corner, "fit_tdc", unread)
    assert fit_corner.fit_corner(env, out)["run_failures"] == []


def bench_with_fit(monkeypatch, tmp_path, run_failures):
    """The model bench's main with a stand-in fit that failed its TDC part."""
    monkeypatch.setattr(bench, "BINARY", FIT)
    monkeypatch.setattr(bench.fit_corner, "environment",
                        lambda: dict(dir=tmp_path, corner="tt", temp=25.0, vdd=1.8))
    monkeypatch.setattr(bench.fit_corner, "fit_corner", lambda env, out: dict(
        fit=None, errors={"tdc": "the divider did not start", "noise": "no noise run"}, dco=dict(bank=dict(error=0.001)),
        table=fit_file.read_fit(FIT)["table"], tdc=None, noise=None,
        drift=dict(coefficient=1e-4), run_failures=run_failures, cpu_s=60.0))


def test_model_bench_prints_unmeasured_figures_as_failed_and_returns(monkeypatch, tmp_path, capsys):
    bench_with_fit(monkeypatch, tmp_path, [])
    bench.main()
    out = capsys.readouterr().out
    assert "tdc_inl_lsb = failed: the divider did not start" in out
    assert "spur_dbc = failed: no fit file, a block fit failed" in out
    assert "dco_drift_ppm_per_c = 100" in out


def test_model_bench_stops_non_zero_after_a_failed_simulation(monkeypatch, tmp_path, capsys):
    bench_with_fit(monkeypatch, tmp_path, ["tdc"])
    with pytest.raises(bench.BenchError, match="a simulation failed"):
        bench.main()
    assert "tdc_inl_lsb = failed" in capsys.readouterr().out
