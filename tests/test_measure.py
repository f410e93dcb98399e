#-------------------------------------------------------------------------------
# test_measure.py  known answers for the model bench's measurements
#-------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import measure

FREF = 50e6
SEED_WHITE = 20260101
SEED_TONES = 20260102


#===============================================================================
# Jitter integrator
#===============================================================================
def test_integrator_known_power_law():
    freqs = np.geomspace(1e3, 25e6, 4001)
    psd = 3e-6 / freqs ** 2
    expected = 3e-6 * (1 / 10e3 - 1 / 25e6)
    assert measure.integrate(freqs, psd, 10e3, 25e6) == pytest.approx(expected, rel=2e-3)


def test_integrator_cuts_the_band_inside_a_step():
    freqs = np.array([0.0, 1e6, 2e6, 3e6])
    psd = np.ones(4) * 2.0
    assert measure.integrate(freqs, psd, 0.5e6, 2.25e6) == pytest.approx(3.5e6)


@pytest.mark.parametrize("freqs, psd, low, high", [
    ([0, 1, 2], [1, np.nan, 1], 0, 2),
    ([0, 1, 2], [1, -1, 1], 0, 2),
    ([0, 2, 1], [1, 1, 1], 0, 2),
    ([0, 1, 2], [1, 1], 0, 2),
    ([0, 1, 2], [1, 1, 1], 0, 3),
    ([0, 1, 2], [1, 1, 1], 2, 1),
])
def test_integrator_rejects_garbled_input(freqs, psd, low, high):
    with pytest.raises(measure.MeasureError):
        measure.integrate(freqs, psd, low, high)


def test_white_phase_noise_gives_its_variance():
    sigma = 0.01
    x = np.random.default_rng(SEED_WHITE).normal(0, sigma, 1 << 17)
    jitter = measure.rms_jitter(x, 800e6)
    # white phase noise is flat to fref/2, so 10 kHz to 25 MHz holds all but 0.04% of it
    assert jitter == pytest.approx(sigma / 800e6, rel=0.03)


def test_in_band_tone_gives_its_rms_and_out_of_band_is_dropped():
    n = np.arange(1 << 16)
    inside = 0.02 * np.sin(2 * np.pi * 1e6 / FREF * n)
    outside = 0.05 * np.sin(2 * np.pi * 1.5e3 / FREF * n)
    jitter = measure.rms_jitter(inside + outside, 1e9)
    assert jitter == pytest.approx(0.02 / math.sqrt(2) / 1e9, rel=0.02)


def test_jitter_rejects_short_or_garbled_series():
    with pytest.raises(measure.MeasureError):
        measure.rms_jitter(np.zeros(100), 1e9)
    x = np.zeros(1 << 15)
    x[5] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.rms_jitter(x, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.rms_jitter(np.zeros(1 << 15), 0.0)


#===============================================================================
# Spur reader
#===============================================================================
def test_spur_reader_known_tone():
    n = np.arange(64 * 64)
    amplitude = 0.004                              # periods
    x = amplitude * np.sin(2 * np.pi * 3 * n / 64 + 0.4)
    level, harmonic = measure.spur_dbc(x, 64)
    assert harmonic == 3
    assert level == pytest.approx(20 * math.log10(2 * math.pi * amplitude / 2), abs=0.01)


@pytest.mark.parametrize("first, second, expected", [(0.004, 0.001, 2), (0.001, 0.004, 8)])
def test_spur_reader_takes_the_larger_in_both_orders(first, second, expected):
    n = np.arange(64 * 32)
    x = first * np.cos(2 * np.pi * 2 * n / 64) + second * np.cos(2 * np.pi * 8 * n / 64)
    level, harmonic = measure.spur_dbc(x, 64)
    assert harmonic == expected
    assert level == pytest.approx(20 * math.log10(math.pi * 0.004), abs=0.01)


@pytest.mark.parametrize("x, repeat", [(np.zeros(100), 64), (np.zeros(64), 64), (np.zeros(10), 1)])
def test_spur_reader_rejects_bad_windows(x, repeat):
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(x, repeat)


def test_spur_reader_rejects_missing_values():
    x = np.zeros(128)
    x[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(x, 64)


#===============================================================================
# Transfer, bandwidth and peaking
#===============================================================================
def second_order(freqs, natural, damping):
    s = 2j * np.pi * np.asarray(freqs)
    w = 2 * np.pi * natural
    return (2 * damping * w * s + w * w) / (s * s + 2 * damping * w * s + w * w)


def test_transfer_recovers_known_gains():
    record = 4096
    bins = measure.tone_bins(record)
    n = np.arange(record)
    rng = np.random.default_rng(SEED_TONES)
    gains = rng.uniform(0.2, 1.5, len(bins)) * np.exp(1j * rng.uniform(-3, 3, len(bins)))
    reference = sum(np.sin(2 * np.pi * k * n / record) for k in bins)
    output = sum(abs(g) * np.sin(2 * np.pi * k * n / record + np.angle(g)) for g, k in zip(gains, bins))
    assert np.allclose(measure.transfer(output, reference, bins), gains, rtol=1e-9)


def test_bandwidth_of_a_first_order_lowpass():
    freqs = np.geomspace(0.1e6, 3e6, 13)
    gains = 1 / (1 + 1j * freqs / 1e6)
    bandwidth, peaking = measure.bandwidth_peaking(freqs, gains)
    assert bandwidth == pytest.approx(1e6, rel=0.02)
    assert peaking == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("natural, damping", [(0.55e6, 0.6), (0.4e6, 0.8), (0.8e6, 0.7)])
def test_bandwidth_and_peaking_of_a_second_order_loop(natural, damping):
    dense = np.geomspace(1e3, 30e6, 200001)
    exact = second_order(dense, natural, damping)
    level = 20 * np.log10(np.abs(exact))
    true_peak = level.max()
    true_bandwidth = dense[np.nonzero(level < -3.0103)[0][0]]
    freqs = np.array(measure.tone_bins(4096)) * FREF / 4096
    bandwidth, peaking = measure.bandwidth_peaking(freqs, second_order(freqs, natural, damping))
    assert bandwidth == pytest.approx(true_bandwidth, rel=0.03)
    assert peaking == pytest.approx(true_peak, abs=0.1)
    assert true_peak > 1.0


def test_bandwidth_rejects_a_flat_or_garbled_response():
    freqs = np.geomspace(0.1e6, 3e6, 8)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_peaking(freqs, np.ones(8))
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_peaking(freqs, 2 / (1 + 1j * freqs / 1e6))
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_peaking(freqs[::-1], 1 / (1 + 1j * freqs / 1e6))
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_peaking(freqs, np.zeros(8))


def test_transfer_rejects_missing_reference():
    with pytest.raises(measure.MeasureError):
        measure.transfer(np.ones(64), np.zeros(64), [3])


#===============================================================================
# Settling
#===============================================================================
def stepped_phases(f_before, f_after, step, tau_cycles, count):
    n = np.arange(count)
    frequency = np.where(n < step, f_before,
                         f_after + (f_before - f_after) * np.exp(-(n - step) / tau_cycles))
    return np.concatenate(([0.0], np.cumsum(frequency[:-1] / FREF)))


@pytest.mark.parametrize("f_before, f_after", [(760e6, 798e6), (798e6, 760e6)])
def test_settle_time_of_an_exponential(f_before, f_after):
    tau = 20.0
    phases = stepped_phases(f_before, f_after, 300, tau, 1200)
    settled = measure.settle_time(phases, f_after, 300)
    expected = tau * math.log(abs(f_before - f_after) / f_after / 200e-6)
    # a 16-cycle window that ends inside the tolerance holds the last cycles of the tail
    assert expected <= settled <= expected + 16


def test_settle_time_none_when_it_never_settles():
    phases = stepped_phases(760e6, 798e6, 300, 400.0, 900)
    assert measure.settle_time(phases, 798e6, 300) is None


def test_settle_time_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.settle_time(np.zeros(20), 800e6, 30)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(np.full(100, np.nan), 800e6, 10)
