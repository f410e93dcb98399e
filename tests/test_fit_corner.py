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


def test_thresholds_of_a_code_no_sample_hits():
    subs = np.arange(64) * 0.125
    phases = [phase_at(s, TRUE_THRESHOLDS) for s in subs]
    narrow = [2 if p == 1 else p for p in phases]
    found = fit_corner.thresholds_from(subs, narrow)
    # phase 0 ends at 7.375, and the samples of phase 1 now read 2 from 7.5
    last_zero, first_two = 7.375, 7.5
    expected = (last_zero + np.array([1, 2]) * (first_two - last_zero) / 3) % 8
    assert np.allclose(np.array([found[1], found[2]]) % 8, expected)
    assert np.isclose(found[2] - found[1], (first_two - last_zero) / 3)
    assert np.all(np.diff(found) > 0)


def test_thresholds_reject_a_backward_or_missing_phase():
    subs = np.arange(64) * 0.125
    phases = [phase_at(s, TRUE_THRESHOLDS) for s in subs]
    backward = [5 if p == 1 else p for p in phases]
    with pytest.raises(fit_corner.CornerError):
        fit_corner.thresholds_from(subs, backward)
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



def test_dco_plan_shortens_only_the_late_bands():
    plan = fit_corner.dco_plan()
    step = next(k for k, p in enumerate(plan) if p["kind"] == "step")
    assert [p["cycles"] for p in plan[:step]] == [fit_corner.MEASURE_CYCLES] * step
    assert [(p["band"], p["cycles"]) for p in plan[step + 1:]] == [(31, 4), (63, 4)]
    assert all(a["end"] == b["start"] for a, b in zip(plan, plan[1:]))
    assert plan[step]["measure"] == plan[step]["start"]
