#-------------------------------------------------------------------------------
# test_fit_corner.py  known answers for the corner fit's measurements
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from model import fit_corner

TRUE_THRESHOLDS = np.array([-1.6, -0.55, 0.42, 1.5, 2.38, 3.47, 4.43, 5.52])


def phase_at(sub, thresholds):
    """Decoded phase of a sample at `sub` codes into the period."""
    shifted = (sub - thresholds[0]) % 8 + thresholds[0]
    return int(np.searchsorted(thresholds, shifted, side="right") - 1) % 8


def legal_bits(phase):
    return [1 if (i - phase - 1) % 8 >= 4 else 0 for i in range(8)]


def test_decode_every_legal_pattern_and_reject_others():
    assert [fit_corner.decode_phase(legal_bits(p)) for p in range(8)] == list(range(8))
    assert legal_bits(3) == [1, 1, 1, 1, 0, 0, 0, 0]
    assert fit_corner.decode_phase([1, 0, 1, 1, 0, 0, 0, 0]) is None
    assert fit_corner.decode_phase([0] * 8) is None


def test_thresholds_recovered_from_a_vernier():
    subs = (np.arange(64) * 0.125 + 0.03) % 8
    phases = [phase_at(s, TRUE_THRESHOLDS) for s in subs]
    found = fit_corner.thresholds_from(subs, phases)
    assert np.allclose(found, TRUE_THRESHOLDS, atol=0.0625)


def test_thresholds_reject_a_skipped_or_missing_phase():
    subs = np.arange(64) * 0.125
    phases = [phase_at(s, TRUE_THRESHOLDS) for s in subs]
    broken = [2 if p == 1 else p for p in phases]
    with pytest.raises(fit_corner.CornerError):
        fit_corner.thresholds_from(subs, broken)
    with pytest.raises(fit_corner.CornerError):
        fit_corner.thresholds_from(subs[:30], phases[:30])


def test_crossings_of_a_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    wave = np.sin(2 * np.pi * 0.8e9 * time + 0.3)
    rises = fit_corner.crossings(time, wave)
    expected = (np.arange(1, 9) - 0.3 / (2 * np.pi)) / 0.8e9
    assert np.allclose(rises, expected, atol=1e-14)
    falls = fit_corner.crossings(time, wave, rising=False)
    assert np.allclose(falls, (np.arange(len(falls)) + 0.5 - 0.3 / (2 * np.pi)) / 0.8e9, atol=1e-14)


def drifting_edges(period, share, tau, count, start=0.0):
    edges, t = [], start
    for _ in range(count):
        edges.append(t)
        t += period * (1 + share * np.exp(-t / tau))
    return np.array(edges)


@pytest.mark.parametrize("share", [0.007, -0.004])
def test_start_drift_recovers_the_exponential(share):
    edges = drifting_edges(1.3e-9, share, 37e-9, 60)
    drift = fit_corner.start_drift(edges, 0.0, edges[-1] + 1e-12)
    assert drift["share"] == pytest.approx(share, rel=0.05)
    assert drift["tau_s"] == pytest.approx(37e-9, rel=0.05)
    assert drift["final_s"] == pytest.approx(1.3e-9, rel=1e-4)


@pytest.mark.parametrize("before, after", [(1.23e-9, 1.32e-9), (1.32e-9, 1.23e-9)])
def test_dac_time_constant_of_a_step(before, after):
    step_at = 100e-9
    prior = step_at - before * np.arange(6)[::-1]
    edges, t = [], step_at
    for _ in range(20):
        edges.append(t)
        t += after + (before - after) * np.exp(-(t - step_at) / 0.9e-9)
    response = fit_corner.dac_response(prior, np.array(edges), step_at)
    assert response["tau_s"] == pytest.approx(0.9e-9, rel=0.1)
    assert response["after_hz"] == pytest.approx(1 / after, rel=1e-3)


def test_dac_response_needs_edges():
    with pytest.raises(fit_corner.CornerError):
        fit_corner.dac_response(np.array([0.0, 1e-9]), np.arange(30) * 1e-9, 0.0)


def test_reference_edges_follow_the_drift():
    period, spacing = 1.25e-9, 2 + 1 / 64
    flat = fit_corner.reference_edges(period, dict(share=0.0, tau_s=40e-9), 10, spacing)
    assert np.allclose(np.diff(flat), spacing * period, rtol=1e-6)
    drift = dict(share=0.01, tau_s=40e-9)
    edges = fit_corner.reference_edges(period, drift, 10, spacing)
    ring = drifting_edges(period, drift["share"], drift["tau_s"], 400)
    phase = np.interp(edges, ring, np.arange(len(ring)))
    assert np.allclose(np.diff(phase), spacing, atol=2e-3)


class FakeNoise:
    """Frequency noise of known groups: ring white 3, DAC white 1, main source flicker only."""
    offsets_hz = np.array([1e4, 3e5, 1e6, 1e7, 3e7])

    def frequency_noise(self, group=None, kind=None):
        levels = {("ring", "white"): 3.0, ("DAC", "white"): 1.0, ("main source", "flicker"): 2.0}
        total = np.zeros(self.offsets_hz.size)
        for (g, k), level in levels.items():
            if (group is None or g == group) and (kind is None or k == kind):
                total = total + level * (1e6 / self.offsets_hz if k == "flicker" else 1.0)
        # a point outside the fit's range that must not count
        total[0] *= 100.0
        return total


def test_group_split_of_known_noise():
    groups = ("ring", "main source", "DAC", "bias chain")
    split = fit_corner.group_split(FakeNoise(), groups, 3e5, 1e7)
    assert split["ring"]["white"] == pytest.approx(0.75)
    assert split["DAC"]["white"] == pytest.approx(0.25)
    assert split["main source"]["flicker"] == pytest.approx(1.0)
    assert split["bias chain"] == {"white": 0.0, "flicker": 0.0}


def test_group_split_needs_offsets_in_range():
    with pytest.raises(fit_corner.CornerError):
        fit_corner.group_split(FakeNoise(), ("ring",), 1e8, 1e9)


RUSAGE = """Total iterations = 53117
Transient iterations = 52998
Transient timepoints = 9211
Accepted timepoints = 9211
Rejected timepoints = 48
"""


def test_run_statistics_of_a_log():
    stats = fit_corner.run_statistics("Circuit: model fit\n" + RUSAGE + "Total analysis time = 301.2\n")
    assert stats == dict(points=9211, rejected=48, iterations=52998)


def test_run_statistics_missing_or_garbled():
    assert fit_corner.run_statistics(RUSAGE.replace("Rejected timepoints = 48\n", "")) is None
    assert fit_corner.run_statistics("") is None
    with pytest.raises(fit_corner.CornerError):
        fit_corner.run_statistics(RUSAGE.replace("= 9211", "= lots", 1))


def test_fine_targets_bracket_every_threshold():
    subs = (np.arange(32) * 0.25 + 0.06) % 8
    phases = [phase_at(s, TRUE_THRESHOLDS) for s in subs]
    targets = fit_corner.fine_targets(subs, phases)
    assert len(targets) == 8
    assert targets == sorted(targets)
    wrapped = TRUE_THRESHOLDS % 8
    for threshold in wrapped:
        assert min(abs((np.array(targets) - threshold + 4) % 8 - 4)) <= 0.125
    assert fit_corner.fine_targets(subs[::-1], phases[::-1]) == targets
    with pytest.raises(fit_corner.CornerError):
        fit_corner.fine_targets(subs[:1], phases[:1])


def test_coarse_and_fine_samples_give_the_thresholds():
    subs = list((np.arange(32) * 0.25 + 0.06) % 8)
    phases = [phase_at(s, TRUE_THRESHOLDS) for s in subs]
    fine = fit_corner.fine_targets(subs, phases)
    subs += fine
    phases += [phase_at(s, TRUE_THRESHOLDS) for s in fine]
    found = fit_corner.thresholds_from(subs, phases)
    assert np.allclose(found, TRUE_THRESHOLDS, atol=0.0625)


@pytest.mark.parametrize("delay", [0.0, 0.3e-9])
def test_restart_edges_land_on_their_targets(delay):
    period = 1.25e-9
    ring = 0.2e-9 + period * np.arange(40)
    stop = ring[-1] + 0.4e-9
    targets = [0.3, 1.1, 5.0, 7.9]
    rises = fit_corner.restart_edges(ring, stop, period, delay, targets)
    assert len(rises) == len(targets) + 1
    edges = ring[-1] - stop + period * np.arange(60)
    for rise, target in zip(rises, targets):
        seen = rise + delay
        before = edges[edges <= seen][-1]
        assert 8 * (seen - before) / period == pytest.approx(target, abs=1e-6)
    assert np.all(np.diff(rises) >= fit_corner.TDC_SPACING * period)
    assert rises[0] + delay > (fit_corner.FINE_LEAD - 1) * period


def write_raw(path, names, rows, cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    header.append("Binary:")
    blob = ("\n".join(header) + "\n").encode() + np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(blob[:len(blob) - cut])


def test_state_lines_from_the_last_point(tmp_path):
    names = ["time", "v(ph0)", "v(xdco.xdac.ramp)", "i(vdda)", "xdco.m1#body"]
    names += [f"v(n{k})" for k in range(120)]
    first = [0.0, 0.1, 1.8, -1e-3, 0.2] + [0.0] * 120
    last = [9e-8, 1.25, 1.71, -2e-3, 0.3] + [0.01 * k for k in range(120)]
    write_raw(tmp_path / "state.raw", names, [first, last])
    lines = fit_corner.state_lines(tmp_path / "state.raw")
    assert lines[:2] == [".ic v(ph0)=1.25", ".ic v(xdco.xdac.ramp)=1.71"]
    assert ".ic v(n19)=0.19" in lines and len(lines) == 122
    assert not any("vdda" in line or "#" in line or "time" in line for line in lines)


def test_saved_state_missing_short_or_cut_fails(tmp_path):
    names = ["time"] + [f"v(n{k})" for k in range(5)]
    write_raw(tmp_path / "short.raw", names, [[0.0] * 6, [1e-9] * 6])
    write_raw(tmp_path / "cut.raw", names + [f"v(m{k})" for k in range(120)], [[0.0] * 126] * 2, cut=9)
    for name in ("short.raw", "cut.raw", "none.raw"):
        with pytest.raises(fit_corner.CornerError):
            fit_corner.state_lines(tmp_path / name)
