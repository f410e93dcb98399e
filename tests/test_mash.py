#-------------------------------------------------------------------------------
# test_mash.py  known answers for the MASH 1-1-1 model
#-------------------------------------------------------------------------------
from fractions import Fraction

import numpy as np
import pytest

from model.mash import MASK, MODULUS, WIDTH, Y_MAX, Y_MIN, Mash111, check_frac, run

# 1/64, 0.37, then codes near 0 and near 1
CODES = [1024, 24248, 1, 2, 3, 65533, 65534, 65535, 40503, 32768]


#-------------------------------------------------------------------------------
# Reference modulators
#-------------------------------------------------------------------------------
def first_order(codes):
    return np.diff(np.cumsum(codes) >> WIDTH, prepend=0)


def mash11(codes):
    total1 = np.cumsum(codes)
    total2 = np.cumsum(total1 & MASK)
    carry1 = np.diff(total1 >> WIDTH, prepend=0)
    carry2 = np.diff(total2 >> WIDTH, prepend=0)
    return carry1 + np.diff(carry2, prepend=0)


#-------------------------------------------------------------------------------
# Mean
#-------------------------------------------------------------------------------
LATENCY = 2


def test_first_outputs_are_the_pipeline_fill():
    for frac in CODES:
        assert list(run(frac, LATENCY)) == [0] * LATENCY, frac


@pytest.mark.parametrize("frac", CODES)
def test_mean_is_exact_over_2_16_cycles(frac):
    # every window of 2^16 outputs after the pipeline fill, odd and even codes
    y = run(frac, 3 * MODULUS)
    for start in (LATENCY, LATENCY + 1, LATENCY + 777, MODULUS, 2 * MODULUS - 5):
        window = y[start:start + MODULUS]
        assert Fraction(int(window.sum()), MODULUS) == Fraction(frac, MODULUS), start


@pytest.mark.parametrize("frac", CODES)
def test_state_returns_after_2_16_cycles(frac):
    model = Mash111()
    for _ in range(MODULUS):
        model.step(frac)
    assert (model.acc1, model.acc2, model.acc3) == (0, 0, 0)


def test_mean_after_a_code_change():
    codes = np.concatenate((np.full(2 * MODULUS, 40503), np.full(2 * MODULUS, 1024)))
    y = run(codes)
    assert int(y[LATENCY:LATENCY + MODULUS].sum()) == 40503
    assert int(y[3 * MODULUS:4 * MODULUS].sum()) == 1024


#-------------------------------------------------------------------------------
# Output range
#-------------------------------------------------------------------------------
def test_output_range_for_constant_codes():
    rng = np.random.default_rng(3)
    codes = CODES + [int(code) for code in rng.integers(0, MODULUS, 40)]
    for frac in codes:
        y = run(frac, 2 * MODULUS)
        assert Y_MIN <= y.min() and y.max() <= Y_MAX, frac


def test_output_range_for_random_codes():
    rng = np.random.default_rng(4)
    y = run(rng.integers(0, MODULUS, 1 << 18))
    assert y.min() == Y_MIN and y.max() == Y_MAX


#-------------------------------------------------------------------------------
# Cycle model
#-------------------------------------------------------------------------------
def test_cycle_model_matches_sequence_model():
    rng = np.random.default_rng(6)
    codes = np.concatenate((np.full(5000, 65535), rng.integers(0, MODULUS, 20000)))
    model = Mash111()
    stepped = [model.step(int(code)) for code in codes]
    assert np.array_equal(np.array(stepped), run(codes))


def test_clear_and_enable():
    model = Mash111()
    for _ in range(100):
        model.step(24248)
    held = model.y
    state = (model.acc1, model.acc2, model.acc3)
    assert model.edge(1, enable=False) == held
    assert (model.acc1, model.acc2, model.acc3) == state

    assert model.edge(24248, clear=True, enable=False) == 0
    assert (model.acc1, model.acc2, model.acc3) == (0, 0, 0)
    restarted = [model.edge(24248) for _ in range(300)]
    assert np.array_equal(restarted, run(24248, 300))


#-------------------------------------------------------------------------------
# Noise shaping
#-------------------------------------------------------------------------------
def envelope_ratio(y, frac):
    """Largest ratio of the error spectrum to the third-order envelope.

    Over one 2^16-edge period after the fill, y - F is (1 - z^-1)^3 of a
    residue within [0, 1), so no DFT bin can exceed 0.5 |2 sin(pi k / N)|^3.
    A ratio above 1 means the error is shaped less than 60 dB per decade.
    """
    error = y[LATENCY + MODULUS:LATENCY + 2 * MODULUS] - frac / MODULUS
    spectrum = np.abs(np.fft.fft(error))[1:] / MODULUS
    bins = np.arange(1, MODULUS)
    return float(np.max(spectrum / (0.5 * np.abs(2.0 * np.sin(np.pi * bins / MODULUS)) ** 3)))


def noise_slope(error, segment=1 << 14, low=1e-3, high=1e-2):
    """Slope in dB per decade of the averaged Hann periodogram over low..high fs."""
    count = len(error) // segment
    blocks = error[:count * segment].reshape(count, segment)
    blocks = blocks - blocks.mean(axis=1, keepdims=True)
    window = np.hanning(segment)
    power = (np.abs(np.fft.rfft(blocks * window, axis=1)) ** 2).mean(axis=0)
    freq = np.fft.rfftfreq(segment)
    band = (freq >= low) & (freq <= high)
    return np.polyfit(np.log10(freq[band]), 10 * np.log10(power[band]), 1)[0]


def dithered_codes(cycles=1 << 18, seed=7):
    # random LSB on top of 40503 (near the golden ratio) to break up the spurs
    rng = np.random.default_rng(seed)
    return 40503 + rng.integers(0, 2, cycles)


@pytest.mark.parametrize("frac", CODES)
def test_noise_under_third_order_envelope(frac):
    assert envelope_ratio(run(frac, 2 * MODULUS + LATENCY), frac) <= 1.0


# 1024 and 32768 repeat within 256 edges, so their error has no line in the
# fitted band and a slope is not defined there; the envelope test covers them.
@pytest.mark.parametrize("frac", [code for code in CODES if code not in (1024, 32768)])
def test_noise_rises_60_db_per_decade(frac):
    error = run(frac, 1 << 18)[LATENCY:] - frac / MODULUS
    assert 55.0 <= noise_slope(error) <= 65.0


def test_noise_rises_60_db_per_decade_dithered():
    codes = dithered_codes()
    error = run(codes)[LATENCY:] - codes[:-LATENCY] / MODULUS
    assert 55.0 <= noise_slope(error) <= 65.0


@pytest.mark.parametrize("frac", [1024, 24248, 1, 40503])
@pytest.mark.parametrize("modulator", [first_order, mash11])
def test_envelope_catches_lower_order(modulator, frac):
    y = np.concatenate((np.zeros(LATENCY, dtype=np.int64), modulator(np.full(2 * MODULUS, frac))))
    assert envelope_ratio(y, frac) > 1.0


@pytest.mark.parametrize("modulator, expected", [(first_order, 20.0), (mash11, 40.0)])
def test_slope_check_catches_lower_order(modulator, expected):
    codes = dithered_codes()
    slope = noise_slope(modulator(codes) - codes / MODULUS)
    assert abs(slope - expected) < 5.0
    assert not 55.0 <= slope <= 65.0


#-------------------------------------------------------------------------------
# Bad input
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("value", [-1, MODULUS, 1 << 20, -MODULUS])
def test_out_of_range_code_raises(value):
    with pytest.raises(ValueError):
        check_frac(value)
    with pytest.raises(ValueError):
        Mash111().step(value)
    with pytest.raises(ValueError):
        run(value, 10)
    with pytest.raises(ValueError):
        run([5, value, 7])


@pytest.mark.parametrize("value", [0.5, 1024.0, "1024", None, True])
def test_non_integer_code_raises(value):
    with pytest.raises(TypeError):
        Mash111().step(value)
    with pytest.raises(TypeError):
        run(value, 10)


def test_bad_sequence_raises():
    with pytest.raises(TypeError):
        run(np.array([0.25, 0.5]))
    with pytest.raises(ValueError):
        run(np.zeros((2, 2), dtype=int))
    with pytest.raises(ValueError):
        run(1024, -1)
