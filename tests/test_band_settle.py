#-------------------------------------------------------------------------------
# test_band_settle.py  measurement of the band settling bench
#-------------------------------------------------------------------------------
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "band_settle.py"
spec = importlib.util.spec_from_file_location("band_settle", BENCH)
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

FREQ = 0.8e9
CHANGE = settle.CHANGE
STOP = CHANGE + settle.SETTLE_TO + 5e-9


def edges(drift_ppm_per_us=0.0, freq=FREQ, stop=STOP):
    """Rising edge times of a tone whose frequency moves linearly in time."""
    rate = drift_ppm_per_us * 1e-6 * 1e6
    times, t = [], 1e-9
    while t < stop:
        times.append(t)
        t += 1 / (freq * (1 + rate * t))
    return np.array(times)


def wave(times, freq=FREQ, step=None):
    """Sampled sine through the given rising edges, 50 samples a period."""
    step = step or 1 / freq / 50
    grid = np.arange(0.0, times[-1], step)
    phase = np.interp(grid, times, np.arange(times.size))
    return grid, np.sin(2 * math.pi * phase)


# ---- window frequencies

def test_steady_tone_reads_zero():
    out = settle.settle_figures(edges(), CHANGE)
    assert out["band_settle_ppm"] < 0.01
    assert abs(out["band_settle_drift_ppm_per_us"]) < 0.01
    assert out["band_settle_ghz"] == pytest.approx(FREQ / 1e9)


def test_ramp_reads_its_rate():
    out = settle.settle_figures(edges(drift_ppm_per_us=100.0), CHANGE)
    span = settle.SETTLE_TO - settle.SETTLE_FROM - settle.WINDOW
    assert out["band_settle_drift_ppm_per_us"] == pytest.approx(100.0, rel=0.01)
    assert out["band_settle_ppm"] == pytest.approx(100.0 * span * 1e6, rel=0.02)


def test_step_reads_its_size():
    times = edges()
    late = times > CHANGE + 1.0e-6
    shifted = times.copy()
    shifted[late] = times[late][0] + (times[late] - times[late][0]) / (1 + 300e-6)
    out = settle.settle_figures(shifted, CHANGE)
    assert out["band_settle_ppm"] == pytest.approx(300.0, rel=0.01)


# ---- crossings from a sampled wave

def test_crossings_from_sampled_wave():
    times = edges(drift_ppm_per_us=50.0)
    grid, values = wave(times)
    found = settle.DCO.rising_crossings(grid, values)
    out = settle.settle_figures(found, CHANGE)
    assert out["band_settle_drift_ppm_per_us"] == pytest.approx(50.0, rel=0.02)


# ---- inputs that must fail

def test_short_run_fails():
    with pytest.raises(settle.BenchError):
        settle.settle_figures(edges(stop=CHANGE + 1.0e-6), CHANGE)


def test_missing_edges_fail():
    times = edges()
    gap = (times > CHANGE + 0.7e-6) & (times < CHANGE + 0.8e-6)
    with pytest.raises(settle.BenchError):
        settle.settle_figures(times[~gap], CHANGE)


def test_unordered_edges_fail():
    times = edges()
    times[100], times[101] = times[101], times[100]
    with pytest.raises(settle.BenchError):
        settle.settle_figures(times, CHANGE)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(settle.BenchError):
        settle.read_wave(tmp_path / "settle_wave.txt")


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "settle_wave.txt"
    path.write_text("0 0.1\n1e-12 nan\n" + "garbage here\n" * 200)
    with pytest.raises(settle.BenchError):
        settle.read_wave(path)


def test_search_without_points_fails():
    with pytest.raises(settle.BenchError):
        settle.search_frequencies("no measures here\n", settle.search_slots())


def test_target_band_between_searched_bands():
    freqs = {b: 1.2e9 / (1 + 0.05 * b) for b in settle.SEARCH_BANDS}
    band = settle.target_band(freqs)
    assert 1.2e9 / (1 + 0.05 * band) == pytest.approx(0.8e9, rel=0.03)


def test_target_band_out_of_reach_fails():
    with pytest.raises(settle.BenchError):
        settle.target_band({b: 0.5e9 for b in settle.SEARCH_BANDS})


def test_bench_without_environment_fails(tmp_path):
    result = subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "band_settle_ppm = failed" in result.stdout


def test_search_without_vring_fails():
    with pytest.raises(settle.BenchError):
        settle.search_vring("point 0 1e-9 5e-9\n")
    assert settle.search_vring("vring 1.3052\n") == pytest.approx(1.3052)


def test_a_failed_search_prints_the_row_as_failed_and_exits_zero(monkeypatch, capsys):
    def search_fails():
        raise settle.BenchError("0.8 GHz lies outside the searched bands at code 512")
    monkeypatch.setattr(settle, "main", search_fails)
    assert settle.bench() == 0
    out = capsys.readouterr().out
    assert out.strip() == "band_settle_ppm = failed: 0.8 GHz lies outside the searched bands at code 512"


def test_a_failed_simulation_exits_non_zero(monkeypatch, capsys):
    def run_fails():
        raise settle.RunError("ngspice exited with 1 on settle")
    monkeypatch.setattr(settle, "main", run_fails)
    assert settle.bench() == 1
    assert "band_settle_ppm = failed: ngspice exited with 1 on settle" in capsys.readouterr().out


def test_a_whole_run_prints_every_figure(monkeypatch, capsys):
    monkeypatch.setattr(settle, "main", lambda: dict(
        band_settle_ppm=12.345, band_settle_drift_ppm_per_us=-1.5, band_settle_ghz=0.79876,
        band_settle_band=9, cpu_s=301.2))
    assert settle.bench() == 0
    assert capsys.readouterr().out.splitlines() == [
        "band_settle_ppm = 12.35", "band_settle_drift_ppm_per_us = -1.5", "band_settle_ghz = 0.7988",
        "band_settle_band = 9", "cpu_s = 301.2"]
