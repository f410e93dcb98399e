#-------------------------------------------------------------------------------
# test_tdc_bench.py  decode and transfer faults of the TDC bench
#-------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "tdc.py"
spec = importlib.util.spec_from_file_location("tdc_bench", BENCH)
tdc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc)


def clean():
    """Ideal transfer: low saturation, codes 0 to 63 in quarter-code steps, high saturation."""
    points = [(-3.0, -1), (-0.5, -1)]
    points += [(code + 0.25 * k, code) for code in range(64) for k in range(4)]
    points += [(64.5, 64), (70.0, 64), (120.0, 64)]
    return points


def phase_bits(phase):
    return [1 if (phase - i) % 8 < 4 else 0 for i in range(8)]


def bits(value):
    return [(value >> k) & 1 for k in range(3)]


# ---- decode

def test_decode_every_code():
    for count in range(8):
        for phase in range(8):
            cnta = bits(count) if phase >= 4 else bits(7 - count)
            cntb = bits(count) if phase < 4 else bits(7 - count)
            assert tdc.decode(phase_bits(phase), cnta, cntb) == (phase, count, 8 * count + phase)


def test_decode_rejects_bubbles_and_bad_bits():
    with pytest.raises(ValueError):
        tdc.decode([1, 0, 1, 0, 1, 0, 1, 0], bits(0), bits(0))
    with pytest.raises(ValueError):
        tdc.decode([0] * 8, bits(0), bits(0))
    with pytest.raises(ValueError):
        tdc.decode(phase_bits(2)[:7], bits(0), bits(0))
    with pytest.raises(ValueError):
        tdc.decode(phase_bits(2), [0, None, 1], bits(0))


# ---- transfer faults

def test_clean_transfer_has_no_faults():
    assert tdc.transfer_errors(clean())["total"] == 0


def test_missing_code_counts():
    points = [(x, code) for x, code in clean() if code != 37]
    result = tdc.transfer_errors(points)
    assert result["missing"] == 1
    assert result["total"] >= 1


def test_jump_counts():
    points = [(x, code + 4 if 20 <= code < 60 else code) for x, code in clean() if code != 19]
    points += [(19.2, 19)]
    result = tdc.transfer_errors(points)
    assert result["jumps"] == 1
    assert result["total"] >= 1


def test_swapped_pair_counts():
    points = clean()
    swapped = [(x, 41 if code == 42 else 42 if code == 41 else code) for x, code in points]
    result = tdc.transfer_errors(swapped)
    assert result["steps_down"] >= 1
    assert result["total"] >= 1


def test_wrong_sign_saturation_counts():
    points = clean() + [(90.0, -1)]
    assert tdc.transfer_errors(points)["wrong_sign"] == 1


@pytest.mark.parametrize("points", [
    None,
    [],
    [(1.0, 1)],
    [(1.0, 1), (2.0,)],
    [(1.0, 1), (2.0, 2.5)],
    [(1.0, 1), (2.0, 65)],
    [(1.0, 1), (float("nan"), 2)],
    [(1.0, 1), ("x", 2)],
])
def test_garbled_or_missing_transfer_fails(points):
    with pytest.raises(ValueError):
        tdc.transfer_errors(points)


# ---- flags

def test_flag_errors():
    assert tdc.flag_errors([(1, 0, 1, 0), (0, 1, 0, 1), (0, 0, 0, 0)]) == 0
    assert tdc.flag_errors([(1, 0, 0, 0), (0, 1, 0, 1)]) == 1
    with pytest.raises(ValueError):
        tdc.flag_errors([(1, 0, 1)])
    with pytest.raises(ValueError):
        tdc.flag_errors(None)


# ---- divider edge association

def test_locate_takes_the_edge_whose_clear_came_first():
    edges = [0.0, 10.0, 20.0]
    assert tdc.locate(12.5, edges, 1.0) == pytest.approx(19.0)
    assert tdc.locate(20.1, edges, 1.0) == pytest.approx(79.8)
    assert tdc.locate(20.2, edges, 1.0) == pytest.approx(0.6)
    assert tdc.locate(0.05, edges, 1.0) is None


def test_locate_rejects_garbled_times():
    with pytest.raises(ValueError):
        tdc.locate(5.0, [0.0, float("nan")], 1.0)
    with pytest.raises(ValueError):
        tdc.locate(float("inf"), [0.0], 1.0)


def test_ring_cycles_follow_a_drifting_period():
    ring = np.cumsum([1.0] + [1.003] * 5 + [1.0] * 40)
    assert tdc.ring_cycles(ring[4] + 0.5 * 1.003, ring, 1.0) == pytest.approx(4.5)
    assert tdc.ring_cycles(ring[40] + 0.25, ring, 1.0) == pytest.approx(40.25)
    assert tdc.ring_cycles(ring[0] - 2.0, ring, 1.0) == pytest.approx(-2.0)
    assert tdc.ring_cycles(ring[-1] + 1.5, ring, 1.0) == pytest.approx(len(ring) + 0.5)


def test_ring_cycles_need_ordered_edges():
    with pytest.raises(tdc.BenchError):
        tdc.ring_cycles(1.0, [0.0], 1.0)
    with pytest.raises(tdc.BenchError):
        tdc.ring_cycles(1.0, [0.0, 2.0, 1.0], 1.0)


# ---- phase thresholds

LADDER = [0.32, 1.27, 2.41, 3.33, 4.37, 5.22, 6.31, 7.38]


def bits_at(sub, thresholds):
    """Sampler outputs at a sub-position: bit p is set from threshold p to p + 4."""
    sub %= 8
    bits = []
    for p in range(8):
        start, stop = thresholds[p] % 8, thresholds[(p + 4) % 8] % 8
        inside = start <= sub < stop if start < stop else (sub >= start or sub < stop)
        bits.append(int(inside))
    return bits


def sweep(thresholds, step=0.1, first=0.05):
    return [(first + step * k, bits_at(first + step * k, thresholds)) for k in range(int(8 / step))]


def test_brackets_hold_each_threshold():
    brackets = tdc.threshold_brackets(sweep(LADDER))
    for (low, high), true in zip(brackets, LADDER):
        assert low < true < high or low < true + 8 < high
        assert high - low == pytest.approx(0.1)


def test_brackets_ignore_sample_order():
    samples = sweep(LADDER)
    assert tdc.threshold_brackets(samples[::-1]) == tdc.threshold_brackets(samples)


def test_thresholds_wrap_below_the_ph0_edge():
    ladder = [7.9, 0.95, 1.9, 2.95, 3.9, 4.85, 5.9, 6.95]
    thresholds, resolution = tdc.estimate_thresholds(sweep(ladder, step=0.05, first=0.025))
    assert thresholds[0] == pytest.approx(-0.1, abs=0.026)
    assert np.all(np.diff(thresholds) > 0.8)
    assert resolution == pytest.approx(0.025)


def test_estimates_match_the_ladder():
    thresholds, resolution = tdc.estimate_thresholds(sweep(LADDER, step=0.02, first=0.01))
    assert np.max(np.abs(thresholds - np.array(LADDER))) <= resolution + 1e-9
    assert resolution == pytest.approx(0.01)


def test_fine_targets_split_each_bracket():
    assert tdc.fine_targets([(1.0, 1.5)], count=4) == pytest.approx([1.1, 1.2, 1.3, 1.4])
    wrapped = tdc.fine_targets([(7.8, 8.3)], count=4)
    assert wrapped == pytest.approx([0.0, 0.1, 0.2, 7.9])
    with pytest.raises(ValueError):
        tdc.fine_targets([(2.0, 2.0)])


def test_nonlinearity_of_known_ladders():
    assert np.allclose(tdc.nonlinearity(np.arange(8) + 0.7), 0)
    error = tdc.nonlinearity(np.arange(8) + np.array([0, 0, 0, 0.2, 0, -0.2, 0, 0]))
    assert error == pytest.approx([0, 0, 0, 0.2, 0, -0.2, 0, 0])
    wrapped = tdc.nonlinearity(np.array(LADDER) - np.array([8, 0, 0, 0, 0, 0, 0, 0]))
    assert wrapped == pytest.approx(tdc.nonlinearity(LADDER))
    swapped = list(LADDER)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    assert np.max(np.abs(tdc.nonlinearity(swapped))) > 0.8


def test_phase_steps_pick_the_worst_code_in_either_order():
    wide_first = [0.0, 1.3, 2.3, 3.3, 4.3, 5.15, 6.0, 7.0]
    narrow_first = [0.0, 0.85, 1.85, 2.85, 3.85, 5.15, 6.0, 7.0]
    dnl, inl = tdc.phase_steps(sweep(wide_first, step=0.01, first=0.005))
    assert dnl == pytest.approx(0.3, abs=0.011)
    assert inl == pytest.approx(0.169, abs=0.011)
    dnl, _ = tdc.phase_steps(sweep(narrow_first, step=0.01, first=0.005))
    assert dnl == pytest.approx(0.3, abs=0.011)


@pytest.mark.parametrize("samples", [
    None,
    [],
    [(0.5, [1, 0, 0, 0, 1, 1, 1, 1])] * 3,
    [(k * 0.5, [0] * 8) for k in range(16)],
    [(k * 0.5, [1, 1, 1, 1, 0, 0, 0]) for k in range(16)],
    [(k * 0.5, [1, 1, 1, 1, 0, 0, 0, 2]) for k in range(16)],
    [(float("nan"), [1, 1, 1, 1, 0, 0, 0, 0])] * 16,
])
def test_garbled_threshold_samples_fail(samples):
    with pytest.raises(ValueError):
        tdc.threshold_brackets(samples)


def test_a_bit_that_rises_twice_fails():
    samples = sweep(LADDER)
    sub, bits = samples[5]
    samples[5] = (sub, [1 - bits[0]] + bits[1:])
    with pytest.raises(ValueError):
        tdc.threshold_brackets(samples)


# ---- divider and plan checks

def test_divider_intervals_must_match_the_modulus():
    period = 1.25e-9
    tdc.check_divider(20e-9 + 10 * period * np.arange(6), period)
    with pytest.raises(tdc.BenchError):
        tdc.check_divider(20e-9 + 9 * period * np.arange(6), period)
    with pytest.raises(tdc.BenchError):
        tdc.check_divider([20e-9, 20e-9 + 10 * period, 20e-9 + 21 * period], period)
    with pytest.raises(tdc.BenchError):
        tdc.check_divider([20e-9], period)


def test_plan_rejects_a_spacing_off_the_lines(monkeypatch):
    cal = dict(period=1.25e-9, delay=0.1e-9, edge=-0.3e-9)
    refs, stop = tdc.plan(cal)
    assert len(refs) == 2 * (tdc.VERNIER_POINTS + 1 + tdc.LOCKED_POINTS)
    assert stop > refs[-1]
    # the closing references lie one divider edge apart, as in lock
    closing = refs[-2 * tdc.LOCKED_POINTS::2]
    assert all(b - a == pytest.approx(tdc.LOCKED_SPACING * 1.25e-9) for a, b in zip(closing, closing[1:]))
    assert tdc.MODULUS < tdc.LOCKED_SPACING < 2 * tdc.MODULUS
    # first ring edge 3.5 periods into the run is at 4.7 ns, then 0.3 code and less the buffer
    assert refs[0] == pytest.approx(4.7e-9 + 0.3 / 8 * 1.25e-9 - 0.1e-9)
    assert refs[2] - refs[0] == pytest.approx((2.5 + 0.22 / 8) * 1.25e-9)
    monkeypatch.setattr(tdc, "SPACING", 2.25)
    with pytest.raises(tdc.BenchError):
        tdc.plan(cal)


# ---- thresholds that read either way over a few hundredths of a code

def test_a_mixed_threshold_is_one_wide_bracket():
    samples = sweep(LADDER, step=0.02, first=0.01)
    index = next(k for k, (sub, _) in enumerate(samples) if sub > LADDER[2] + 0.05)
    sub, bits = samples[index]
    samples[index] = (sub, bits[:2] + [0] + bits[3:6] + [1] + bits[7:])
    brackets = tdc.threshold_brackets(samples)
    low, high = brackets[2]
    assert low < LADDER[2] < high
    assert high - low == pytest.approx(0.08, abs=0.005)
    clean = tdc.threshold_brackets(sweep(LADDER, step=0.02, first=0.01))
    assert clean[2][1] - clean[2][0] == pytest.approx(0.02)
    assert brackets[3] == clean[3]


def test_a_mixed_threshold_across_the_ph0_edge():
    ladder = [7.95, 0.95, 1.9, 2.95, 3.9, 4.85, 5.9, 6.95]
    samples = sweep(ladder, step=0.02, first=0.01)
    index = next(k for k, (sub, _) in enumerate(samples) if sub > 0.01)
    sub, bits = samples[index]
    samples[index] = (sub, [0] + bits[1:4] + [1] + bits[5:])
    low, high = tdc.threshold_brackets(samples)[0]
    assert low < 7.95 < high
    assert high - low == pytest.approx(0.12, abs=0.005)
    thresholds, resolution = tdc.estimate_thresholds(samples)
    assert thresholds[0] == pytest.approx(-0.01, abs=0.005)
    assert resolution == pytest.approx(0.06, abs=0.005)


# ---- reference source and saved state

def source_points(rows):
    body = "\n".join(rows).split("v=pwl(time,", 1)[1].split("\n+ )", 1)[0]
    numbers = [float(x) for x in body.replace("\n+", " ").replace(",", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_reference_from_a_b_source_matches_the_pwl_source():
    edges = [2e-9, 3e-9, 5e-9, 6.5e-9, 8e-9]
    plain = tdc.pwl("ref", "ref_s", edges, 1.8)[0]
    numbers = [float(x) for x in plain.split("pwl(")[1].rstrip(")").split()]
    times, values = source_points(tdc.pwl("ref", "ref_s", edges, 1.8, breakpoints=False))
    assert times[:-1] == pytest.approx(numbers[0::2])
    assert values[:-1] == pytest.approx(numbers[1::2])
    assert np.interp(2.03e-9, times, values) == pytest.approx(0.9)
    assert np.interp(4e-9, times, values) == pytest.approx(0.0)
    # the B source runs on along its last segment, so it must end level, high after an odd count
    assert values[-1] == values[-2] == 1.8 and times[-1] >= 1.0
    times, values = source_points(tdc.pwl("ref", "ref_s", [], 1.8, breakpoints=False))
    assert list(values) == [0.0, 0.0]


def write_raw(path, names, rows):
    header = ["Title: test", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.asarray(rows, dtype=np.float64).tobytes()
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_state_rows_take_the_last_point_of_every_node(tmp_path):
    names = ["time", "v(xdco.vring)", "vsup#branch", "xdco.x1.msky130#dbody"]
    names += [f"v(n{k})" for k in range(300)]
    rows = [[0.0, 1.0, 0.0, 0.0] + [0.0] * 300, [1e-9, 1.344, 0.01, 0.2] + [k * 0.001 for k in range(300)]]
    write_raw(tmp_path / "state.raw", names, rows)
    state = tdc.state_rows(tmp_path / "state.raw")
    assert ".ic v(xdco.vring)=1.344" in state
    assert ".ic v(n7)=0.007" in state
    assert len(state) == 301
    assert not any("#" in row or "time" in row for row in state)


def test_a_short_or_missing_state_fails(tmp_path):
    write_raw(tmp_path / "short.raw", ["time", "v(xdco.vring)", "v(a)"], [[0.0, 1.3, 0.0], [1e-9, 1.3, 1.0]])
    with pytest.raises(tdc.BenchError):
        tdc.state_rows(tmp_path / "short.raw")
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Points: 2\n")
    with pytest.raises(tdc.BenchError):
        tdc.state_rows(tmp_path / "garbled.raw")
    with pytest.raises(tdc.BenchError):
        tdc.state_rows(tmp_path / "none.raw")


#===============================================================================
# Band search
#===============================================================================
def counting(limit):
    """reaches() of a ring whose bands up to limit reach the target, and the bands it tried."""
    tried = []

    def reaches(band):
        tried.append(band)
        return band <= limit
    return reaches, tried


@pytest.mark.parametrize("guess", [0, 5, 11, 12, 13, 30, 63])
def test_band_search_finds_the_slowest_band_that_reaches(guess):
    reaches, tried = counting(12)
    assert tdc.search_band(reaches, guess) == 12
    assert 13 in tried or guess < 12 and 12 in tried


def test_band_search_ends_at_the_band_limits():
    reaches, _ = counting(63)
    assert tdc.search_band(reaches, 60) == 63
    reaches, tried = counting(-1)
    assert tdc.search_band(reaches, 4) is None
    assert tried == [4, 3, 2, 1, 0]


#===============================================================================
# Figures of a sweep below the target
#===============================================================================
def fake_sweep(monkeypatch, tmp_path, reached):
    monkeypatch.setattr(tdc, "environment", lambda: dict(header="", netlist="", dir=tmp_path, vdd=1.71))
    monkeypatch.setattr(tdc, "choose_band", lambda env: (0, 1.56e-9, 1.34, reached))
    monkeypatch.setattr(tdc, "calibrate", lambda env, band, period, vring: dict(
        period=period, step=period / 36, delay=150e-12, edge=-0.5e-9, state=[], fdiv=[], band=band))
    monkeypatch.setattr(tdc, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(tdc, "run_deck", lambda env, title, text: {})
    row = dict(moves={group: [0.3e-9, 1.2e-9] for group in tdc.GROUPS})
    sweep = dict(points=clean(), cases=[(0, 0, 0, 0)] * 5 + [(1, 0, 0, 0)], invalid=0, zero=0.0, subs=[],
                 rows=[row], fdiv=np.array([0.0]), period=1.56e-9)
    monkeypatch.setattr(tdc, "evaluate", lambda env, wave, earlier: dict(sweep))
    monkeypatch.setattr(tdc, "phase_steps", lambda subs: (0.08, 0.05))


def printed(capsys):
    return dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())


def test_a_sweep_below_the_target_prints_under_its_own_name(tmp_path, monkeypatch, capsys):
    fake_sweep(monkeypatch, tmp_path, reached=False)
    assert tdc.bench() == 0
    out = printed(capsys)
    assert out["transfer_errors"] == ("failed: the ring does not reach 0.80 GHz "
                                      "(count under transfer_errors_below_target)")
    assert out["transfer_errors_below_target"] == "1"
    assert out["codes_seen"] == "64" and out["f_ghz"] == "0.6410"


def test_a_sweep_at_the_target_prints_the_row_figure(tmp_path, monkeypatch, capsys):
    fake_sweep(monkeypatch, tmp_path, reached=True)
    assert tdc.bench() == 0
    out = printed(capsys)
    assert out["transfer_errors"] == "1"
    assert "transfer_errors_below_target" not in out
    assert out["t_out_late_ns"] == "1.200"
    assert not any(value.startswith("failed") for value in out.values())


def test_a_failed_sweep_still_prints_the_calibrated_frequency(tmp_path, monkeypatch, capsys):
    fake_sweep(monkeypatch, tmp_path, reached=True)

    def broken(env, wave, earlier):
        raise tdc.BenchError("the divider did not run")
    monkeypatch.setattr(tdc, "evaluate", broken)
    assert tdc.bench() == 0
    out = printed(capsys)
    assert out.pop("cpu_s").isdigit()
    assert out == {"f_ghz": "0.6410", "band": "0", "fine": "512",
                   "transfer_errors": "failed: the sweep: the divider did not run"}


def test_a_failed_sweep_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    fake_sweep(monkeypatch, tmp_path, reached=True)

    def broken(env, title, text):
        raise tdc.RunError("ngspice failed on sweep")
    monkeypatch.setattr(tdc, "run_deck", broken)
    assert tdc.bench() == 1
    out = printed(capsys)
    assert out["f_ghz"] == "0.6410"
    assert out["transfer_errors"] == "failed: the sweep: ngspice failed on sweep"


def test_a_band_search_without_a_running_ring_fails_the_row(tmp_path, monkeypatch, capsys):
    fake_sweep(monkeypatch, tmp_path, reached=True)

    def still(env):
        raise tdc.BenchError("the ring did not run in band 3")
    monkeypatch.setattr(tdc, "choose_band", still)
    assert tdc.bench() == 0
    assert printed(capsys)["transfer_errors"] == "failed: band and calibration: the ring did not run in band 3"


def test_a_bench_without_its_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tdc.bench() == 1
    assert printed(capsys)["transfer_errors"].startswith("failed: sign-off environment incomplete")


def test_rows_match_the_sign_off_rows(row_figures):
    assert set(tdc.ROWS) == row_figures["tdc"]


def test_report_prints_a_partial_result(capsys):
    values = {"f_ghz": "0.7912", "band": 4, "transfer_errors_below_target": 0, "dnl_max_lsb": "0.081"}
    problems = [(("transfer_errors",), "the ring does not reach 0.80 GHz"),
                (("t_out_late_ns", "t_out_early_ns"), "an output group never changed after a reference")]
    assert tdc.report(values, problems) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["f_ghz = 0.7912", "band = 4", "transfer_errors_below_target = 0",
                                         "dnl_max_lsb = 0.081",
                                         "transfer_errors = failed: the ring does not reach 0.80 GHz"]
    assert "could not measure t_out_late_ns, t_out_early_ns" in captured.err
    assert tdc.report({}, [(tdc.SWEEP, tdc.RunError("ngspice failed on calibrate"))]) == 1
