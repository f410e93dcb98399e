#-------------------------------------------------------------------------------
# test_tdc_bench.py  decode and transfer faults of the TDC bench
#-------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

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
