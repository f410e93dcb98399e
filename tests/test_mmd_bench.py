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
