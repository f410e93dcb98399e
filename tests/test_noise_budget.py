#-------------------------------------------------------------------------------
# test_noise_budget.py  known answers for the jitter budget
#-------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import fit_file, measure, noise_budget

FIT = "tests/cases/semra_fit_tt.txt"
SEED_WALK = 27182818


@pytest.fixture
def fit():
    return fit_file.read_fit(FIT)


def test_quantiser_with_ideal_and_shifted_thresholds():
    ideal = noise_budget.quantiser(range(8))
    assert [ideal(t) for t in (31.99, 32.0, 32.01, 0.5, -0.5, 63.9)] == [31, 32, 32, 0, -1, 63]
    shifted = noise_budget.quantiser([-0.2, 1, 2, 3, 4.3, 5, 6, 7])
    assert [shifted(t) for t in (31.85, 31.75, 36.2, 36.35)] == [32, 31, 35, 36]


def test_open_loop_white_fm_gives_the_random_walk_integral(fit):
    white = 5000.0
    fit["values"]["noise_white_hz2"] = white
    series = noise_budget.loop_run(fit, 16, 40000, (0.0, 0.0), flicker=False, seed=SEED_WALK)
    # from 200 kHz up, so enough segments average the random walk's steep low end
    jitter = measure.rms_jitter(measure.phase_error(series + 16 * np.arange(len(series)), 16), 800e6,
                                low=200e3)
    interval = 1 / 50e6
    freqs = np.geomspace(200e3, 25e6, 100001)
    psd = white * interval ** 2 / (4 * np.sin(np.pi * freqs * interval) ** 2)
    expected = math.sqrt(np.trapezoid(psd, freqs)) / 800e6
    assert jitter == pytest.approx(expected, rel=0.06)


def test_budget_adds_up_to_the_loop_run(fit):
    result = noise_budget.budget(fit, 16, 30000)
    names = [row["name"] for row in result["rows"]]
    assert names == ["TDC quantisation", "fine-DAC steps", "DCO thermal noise", "DCO flicker noise"]
    assert all(row["share"] > 0 for row in result["rows"])
    assert result["rss"] == pytest.approx(result["full"], rel=0.15)
    assert result["gain"] > 1


def test_agreement_and_its_bad_input(fit):
    result = dict(rss=10e-12)
    assert noise_budget.agreement_pct(result, 8e-12) == pytest.approx(25.0)
    assert noise_budget.agreement_pct(result, 12.5e-12) == pytest.approx(20.0)
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.agreement_pct(result, 0.0)


def test_too_short_a_run_fails(fit):
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.budget(fit, 16, 5000)


def test_missing_and_garbled_fit_fail(tmp_path, capsys):
    assert noise_budget.main(["--fit", str(tmp_path / "none.txt")]) == 1
    garbled = tmp_path / "fit.txt"
    garbled.write_text(open(FIT).read().replace("noise_white_hz2", "noise_white"))
    assert noise_budget.main(["--fit", str(garbled)]) == 1
    assert "noise_budget.py" in capsys.readouterr().err
