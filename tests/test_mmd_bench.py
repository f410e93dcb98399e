#-------------------------------------------------------------------------------
# test_mmd_bench.py  period check of the divider bench
#-------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "mmd.py"
spec = importlib.util.spec_from_file_location("mmd_bench", BENCH)
mmd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mmd)

PERIOD = 1e-9
DELAY = 0.4e-9


def build(moduli, first=20):
    """Edges of an ideal divider: m set after fdiv k gives interval k+1 to k+2."""
    ckv = np.arange(400) * PERIOD
    launches = [first, first + moduli[0]]
    for m in moduli[1:]:
        launches.append(launches[-1] + m)
    fdiv = ckv[launches] + DELAY
    changes = [(0.0, moduli[0])] + [(fdiv[k] + 1e-9, m) for k, m in enumerate(moduli[1:])]

    def m_at(time):
        value = changes[0][1]
        for when, m in changes:
            if when <= time:
                value = m
        return value

    return ckv, fdiv, m_at


def wrong(results):
    return [k for k, expected, measured in results if expected != measured]


def test_clean_edges_pass():
    ckv, fdiv, m_at = build([16, 16, 15, 16, 7, 8, 5, 20, 9])
    results = mmd.check_periods(ckv, fdiv, m_at)
    assert len(results) == len(fdiv) - 2
    assert wrong(results) == []


def test_one_wrong_period_is_found():
    ckv, fdiv, m_at = build([16, 16, 15, 16, 7, 8, 5, 20, 9])
    fdiv = fdiv.copy()
    fdiv[5:] += PERIOD
    assert wrong(mmd.check_periods(ckv, fdiv, m_at)) == [3]


@pytest.mark.parametrize("garble", ["missing", "empty_ckv", "nan", "reversed", "outside"])
def test_garbled_input_fails(garble):
    ckv, fdiv, m_at = build([16, 16, 15, 16, 7])
    if garble == "missing":
        fdiv = fdiv[:2]
    elif garble == "empty_ckv":
        ckv = ckv[:0]
    elif garble == "nan":
        fdiv = fdiv.copy()
        fdiv[2] = np.nan
    elif garble == "reversed":
        fdiv = fdiv[::-1]
    else:
        fdiv = fdiv + 1e-6
    with pytest.raises(ValueError):
        mmd.check_periods(ckv, fdiv, m_at)


# ---- ring figures at the top code

def ring_wave(period, low, high, edge, cycles=12, step=2e-12):
    """ph2 and ph6 as trapezoids in antiphase, with linear edges of the given length."""
    time = np.arange(0, cycles * period, step)
    phase = (time % period) / period
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    ph2 = low + (high - low) * np.where(phase < 0.5, rise, 1 - fall)
    ph6 = low + high - ph2
    return np.column_stack([time, ph2, ph6, np.full_like(time, 1.3)])


def test_ring_figures_read_period_swing_and_edge():
    period, low, high, edge = mmd.ring_figures(ring_wave(0.8e-9, 0.05, 1.35, 100e-12), 1e-9)
    assert period == pytest.approx(0.8e-9, rel=1e-3)
    assert (low, high) == pytest.approx((0.05, 1.35), abs=1e-3)
    assert edge == pytest.approx(100e-12, rel=0.03)


def test_ring_figures_follow_a_slower_ring():
    period, *_, edge = mmd.ring_figures(ring_wave(1.6e-9, 0.0, 1.2, 200e-12), 1e-9)
    assert period == pytest.approx(1.6e-9, rel=1e-3)
    assert edge == pytest.approx(200e-12, rel=0.03)


def test_ring_figures_fail_without_a_running_ring():
    still = ring_wave(0.8e-9, 0.05, 1.35, 100e-12)
    still[:, 1] = 0.7
    still[:, 2] = 0.6
    with pytest.raises(RuntimeError):
        mmd.ring_figures(still, 1e-9)
    with pytest.raises(RuntimeError):
        mmd.ring_figures(ring_wave(0.8e-9, 0.05, 1.35, 100e-12)[:100], 0.0)


def test_plan_scales_the_modulus_changes_with_the_clock():
    launch = mmd.RESET_EDGES + mmd.START_MODULUS + mmd.START_EXTRA
    for frequency in (1.0e9, 1.4e9):
        s = mmd.plan(1.8, frequency)
        assert s.m_changes[1][0] - s.ckv[launch] == pytest.approx(mmd.M_EARLY / frequency)
        assert s.m_changes[2][0] - s.ckv[launch + mmd.START_MODULUS] == pytest.approx(mmd.M_LATE / frequency)
        assert s.settle == pytest.approx(mmd.M_SETTLE / frequency)
        assert s.ckv[1] - s.ckv[0] == pytest.approx(1 / frequency)


# ---- ring drive from B sources

def b_source_points(rows, name):
    """(time, value) pairs of the B source that drives name_s."""
    text = "\n".join(rows)
    start = text.index(f"b{name} {name}_s 0 v=pwl(time,")
    body = text[start:].split("v=pwl(time,", 1)[1].split("\n+ )", 1)[0]
    numbers = [float(x) for x in body.replace("\n+", " ").replace(",", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_ring_drive_copies_the_ring_and_ends_flat():
    s = mmd.Schedule()
    s.clock(1e-9, 3, 1e9)
    rows = mmd.ring_drive(s, 0.05, 1.35, 100e-12)
    times, ph2 = b_source_points(rows, "ph2")
    _, ph6 = b_source_points(rows, "ph6")
    assert np.all(np.diff(times) >= 0)
    at = lambda values, t: float(np.interp(t, times, values))
    assert at(ph2, 0.9e-9) == pytest.approx(0.05) and at(ph6, 0.9e-9) == pytest.approx(1.35)
    assert at(ph2, 1.05e-9) == pytest.approx(0.7)
    assert at(ph2, 1.3e-9) == pytest.approx(1.35) and at(ph6, 1.3e-9) == pytest.approx(0.05)
    assert at(ph2, 1.8e-9) == pytest.approx(0.05)
    # a B source runs on along its last segment, so the last two points must be level
    assert times[-1] >= 1.0
    assert list(ph2[-2:]) == pytest.approx([0.05, 0.05])
    assert list(ph6[-2:]) == pytest.approx([1.35, 1.35])


# ---- stimulus on ckv at the divider

def test_plan_places_the_stimulus_on_the_lagging_clock():
    lag, f = 0.6e-9, 1.0e9
    s = mmd.plan(1.8, f, lag=lag, extra=2)
    launch = mmd.RESET_EDGES + mmd.START_MODULUS + 2
    assert s.launches[0] == launch
    assert s.m_changes[1][0] - s.ckv[launch] == pytest.approx(lag + mmd.M_EARLY / f)
    assert s.phases[0][1] == pytest.approx(s.ckv[launch + mmd.START_MODULUS] + lag)
    assert s.test_end == pytest.approx(s.ckv[s.launches[-1]] + lag)
    assert s.rst_fall == pytest.approx(mmd.plan(1.8, f).rst_fall)


def test_lag_and_first_launch_known_answer():
    s = mmd.plan(1.8, 1.0e9)
    ckv = np.asarray(s.ckv) + 0.61e-9
    launch = s.launches[0] - 1
    fdiv = np.array([ckv[launch] + 0.44e-9, ckv[launch + 16] + 0.44e-9])
    assert mmd.source_lag(s, ckv) == pytest.approx(0.61e-9)
    assert mmd.first_launch(ckv, fdiv) == launch
    assert mmd.source_lag(s, ckv[:50], whole=False) == pytest.approx(0.61e-9)


def test_lag_fails_on_missing_or_uneven_edges():
    s = mmd.plan(1.8, 1.0e9)
    ckv = np.asarray(s.ckv) + 0.61e-9
    with pytest.raises(RuntimeError):
        mmd.source_lag(s, ckv[:-1])
    with pytest.raises(RuntimeError, match="toggle"):
        mmd.source_lag(s, ckv[:0], whole=False)
    with pytest.raises(RuntimeError, match="lost"):
        mmd.source_lag(s, ckv[3:100] - 0.2e-9, whole=False)
    uneven = ckv.copy()
    uneven[40:] += 0.3e-9
    with pytest.raises(RuntimeError):
        mmd.source_lag(s, uneven)
    with pytest.raises(RuntimeError):
        mmd.first_launch(ckv, np.array([ckv[0] - 1e-9]))


def test_figures_keep_power_when_the_periods_cannot_be_read():
    s = mmd.plan(1.8, 1.0e9)
    time = np.arange(0, s.stop, 10e-12)
    data = np.zeros((len(time), 8))
    data[:, 0] = time
    data[:, 7] = -50e-6
    # fdiv pulses through the power window, rst never released
    data[:, 3] = 1.8
    start = s.power_window[0]
    data[:, 2] = np.where(((time - start) % 20e-9 > 1e-9) & ((time - start) % 20e-9 < 5e-9) & (time > start), 1.8, 0)
    values, problems = mmd.figures(s, data)
    assert values == {"power_uw": pytest.approx(90.0)}
    assert len(problems) == 1
    names, reason = problems[0]
    assert set(mmd.ROWS) <= set(names) and "rst" in reason


# ---- figure lines and exit status

def printed(capsys):
    return dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())


def test_rows_match_the_sign_off_rows(row_figures):
    assert set(mmd.ROWS) == row_figures["mmd"]
    assert set(mmd.ROWS) <= set(mmd.ORDER)


def test_report_prints_what_was_measured_and_exits_cleanly(capsys):
    values = {"cpu_s": 14.2, "f_top_ghz": 1.2345678, "wrong_moduli": 0, "power_uw": 90.0}
    problems = [(mmd.PERIODS[1:], "periods: the first fdiv followed ckv edge 36, the plan's was 35")]
    assert mmd.report(values, problems) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["f_top_ghz = 1.235", "wrong_moduli = 0", "power_uw = 90", "cpu_s = 14.2",
                     "wrong_periods_sequence = failed: periods: the first fdiv followed ckv edge 36, "
                     "the plan's was 35"]


def test_report_exits_non_zero_after_a_failed_run(capsys):
    problems = [(mmd.DIVIDER, mmd.figure_lines.because("divider run", mmd.RunError("ngspice failed on mmd")))]
    assert mmd.report({"f_top_ghz": 1.2, "cpu_s": 3.0}, problems) == 1
    out = printed(capsys)
    assert out["wrong_moduli"] == out["wrong_periods_sequence"] == "failed: divider run: ngspice failed on mmd"


def stand_in(monkeypatch, tmp_path, top, divider):
    """The bench with its top frequency and divider run replaced."""
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(mmd, "kit_cells", lambda texts, netlist, target: None)
    monkeypatch.setattr(mmd, "top_frequency", top)
    monkeypatch.setattr(mmd, "run", divider)


def test_a_ring_that_does_not_run_fails_the_rows_and_exits_cleanly(monkeypatch, tmp_path, capsys):
    def still(*args):
        raise RuntimeError("the ring did not run at its top code")
    stand_in(monkeypatch, tmp_path, still, None)
    assert mmd.bench() == 0
    out = printed(capsys)
    assert out["wrong_moduli"] == "failed: top frequency: the ring did not run at its top code"
    assert "f_top_ghz" not in out and "cpu_s" in out


def test_a_failed_divider_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    def broken(work, title, text):
        raise mmd.RunError("ngspice failed on probe")
    stand_in(monkeypatch, tmp_path, lambda *args: (0.8e-9, 0.05, 1.35, 100e-12), broken)
    assert mmd.bench() == 1
    out = printed(capsys)
    assert out["f_top_ghz"] == "1.25"
    assert out["wrong_periods_sequence"] == "failed: divider run: ngspice failed on probe"


def test_a_bench_without_its_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert mmd.bench() == 1
    out = printed(capsys)
    assert set(out) == set(mmd.ROWS) | {"cpu_s"}
    assert out["wrong_moduli"].startswith("failed: sign-off environment incomplete")
