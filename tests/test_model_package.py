#-------------------------------------------------------------------------------
# test_model_package.py  real-number model: fit file, Icarus and Verilator runs
#-------------------------------------------------------------------------------
import re
import subprocess

import numpy as np
import pytest

from model import fit_file

FIT = "tests/cases/semra_fit_tt.txt"
SOURCES = ["model/semra_analog_model.sv", "model/semra_model_top.sv"]


def rtl_files(repo):
    files = sorted(p for p in (repo / "rtl").glob("*.sv")
                   if p.name not in ("semra_pkg.sv", "semra_cosim.sv"))
    return [str(repo / "rtl/semra_pkg.sv")] + [str(p) for p in files]


@pytest.fixture(scope="module")
def icarus(repo, tmp_path_factory):
    out = tmp_path_factory.mktemp("icarus") / "top.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + rtl_files(repo)
                            + [str(repo / s) for s in SOURCES], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def run_model(command, repo, *args):
    result = subprocess.run(command + list(args), cwd=repo, capture_output=True, text=True,
                            timeout=300)
    values = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            values[words[0].strip()] = words[1].strip()
    return result, values


def lock_args(repo, tmp, name):
    fit = fit_file.read_fit(repo / FIT)
    band, code = fit_file.band_for(fit, 0.8e9)
    return [f"+semra_fit={FIT}", "+cycles=400", f"+preset_band={band}",
            f"+preset_fine={round(code)}", "+preset_offset=-2", "+clk_out_on=0", f"+trace={tmp / name}"]


#===============================================================================
# Fit file
#===============================================================================
def test_committed_fit_reads():
    fit = fit_file.read_fit(FIT)
    assert fit["corner"] == "tt"
    assert len(fit["table"]) == 64
    assert fit_file.frequency(fit, 0, 1023) > fit_file.frequency(fit, 63, 1023)


def test_bank_fit_recovers_a_known_bank():
    weights = fit_file.GROUPS @ np.array([0.05, 0.055, 0.049])
    drive = np.array([1.0e-9, -0.16e-9, 0.03e-9])
    points = []
    for band in (0, 1, 2, 4, 16, 63):
        for fine in (0, 512, 1023):
            x = fine / 1023
            cap = fit_file.node_capacitance(band, weights)
            points.append((band, fine, 1.0 / (cap * (drive @ [1, x, x * x]))))
    fitted = fit_file.fit_bank(points)
    assert np.allclose(fitted["weights"], weights, rtol=1e-6)
    assert fitted["error"] < 1e-9
    table = fit_file.bank_table(fitted["weights"], fitted["drive"])
    expected = 1.0 / (fit_file.node_capacitance(37, weights) * drive.sum())
    assert fit_file.table_frequency(table[37], 1023) == pytest.approx(expected, rel=1e-12)


def test_bank_fit_needs_every_bit():
    points = [(band, fine, 1e9 / (1 + band * 0.05)) for band in (2, 4, 6, 8, 16)
              for fine in (0, 512, 1023)]
    with pytest.raises(fit_file.FitError, match="group"):
        fit_file.fit_bank(points)


@pytest.mark.parametrize("pattern, new, message", [
    (r"end\n", "", "no end"),
    (r"tdc_threshold 7 .*\n", "", "tdc_threshold"),
    (r"dco_band 63", "dco_band 64", "dco_band"),
    (r"mmd_delay_ps", "mmd_dleay_ps", "unknown key"),
    (r"tdc_threshold 3 .*", "tdc_threshold 3 -5.0", "rise"),
    (r"tdc_threshold 7 .*", "tdc_threshold 7 9.0", "one period"),
    (r"format 1", "format 2", "format"),
])
def test_garbled_fit_fails(tmp_path, pattern, new, message):
    text = open(FIT).read()
    garbled, count = re.subn(pattern, new, text, count=1)
    assert count == 1
    path = tmp_path / "fit.txt"
    path.write_text(garbled)
    with pytest.raises(fit_file.FitError, match=message):
        fit_file.read_fit(path)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(fit_file.FitError):
        fit_file.read_fit(tmp_path / "none.txt")


#===============================================================================
# Simulators
#===============================================================================
def test_icarus_locks_at_800_mhz(repo, icarus, tmp_path):
    result, values = run_model(["vvp", "-n", str(icarus)], repo, *lock_args(repo, tmp_path, "i.txt"))
    assert result.returncode == 0, result.stdout[-2000:]
    assert values["assertion_failures"] == "0"
    assert 0 < int(values["lock_cycle"]) < 300
    assert values["lol_events"] == "0"
    rows = np.loadtxt(tmp_path / "i.txt")
    locked = rows[rows[:, 8] == 1]
    tau = locked[:, 4]
    assert len(locked) > 50
    # the loop dithers across one threshold
    assert np.std(tau) < 0.5
    phase = locked[:, 2]
    assert np.allclose(np.diff(phase), 16.0, atol=0.05)


@pytest.mark.parametrize("old, new", [("end\n", ""), ("dco_band 12 ", "dco_band 12 x")])
def test_icarus_rejects_garbled_fit(repo, icarus, tmp_path, old, new):
    path = tmp_path / "fit.txt"
    path.write_text(open(repo / FIT).read().replace(old, new, 1))
    result, _ = run_model(["vvp", "-n", str(icarus)], repo, f"+semra_fit={path}", "+cycles=10")
    assert "FATAL" in result.stdout + result.stderr
    assert "assertion_failures" not in result.stdout


def test_icarus_rejects_missing_fit(repo, icarus, tmp_path):
    result, _ = run_model(["vvp", "-n", str(icarus)], repo, f"+semra_fit={tmp_path / 'none.txt'}",
                          "+cycles=10")
    assert "cannot open fit file" in result.stdout + result.stderr


def test_verilator_matches_icarus(repo, icarus, tmp_path):
    binary = repo / "build/model/Vsemra_model_top"
    assert binary.exists(), "build/model/Vsemra_model_top is missing: run make model first"
    first, _ = run_model(["vvp", "-n", str(icarus)], repo, *lock_args(repo, tmp_path, "i.txt"))
    second, _ = run_model([str(binary)], repo, *lock_args(repo, tmp_path, "v.txt"))
    assert first.returncode == 0 and second.returncode == 0
    assert (tmp_path / "i.txt").read_text() == (tmp_path / "v.txt").read_text()


#===============================================================================
# Code zero against fdiv
#===============================================================================
@pytest.fixture(scope="module")
def zero_bench(repo, tmp_path_factory):
    out = tmp_path_factory.mktemp("zero") / "zero.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(repo / SOURCES[0]),
                             str(repo / "tests/cases/tdc_zero_tb.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def zero_steps(repo, bench, fit_path):
    result = subprocess.run(["vvp", "-n", str(bench), f"+semra_fit={fit_path}", "+band=3", "+fine=512"],
                            cwd=repo, capture_output=True, text=True, timeout=120)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.startswith("zero =")]
    assert len(values) == 8, result.stdout[-2000:]
    return values


def arrival_fraction(fit):
    frequency = fit_file.frequency(fit, 3, 512)
    return (fit["values"]["mmd_ckv_phase"] + fit["values"]["mmd_delay_ps"] * 1e-12 * frequency) % 1.0


def test_code_zero_of_the_committed_fit(repo, zero_bench):
    # The tt TDC run of the revised cell puts the code's zero 0.21 step after
    # the fdiv crossing (1.04 step ahead of it with the earlier cell).
    fit = fit_file.read_fit(repo / FIT)
    expected = 8.0 * (fit["values"]["tdc_counter_phase"] - arrival_fraction(fit))
    values = zero_steps(repo, zero_bench, repo / FIT)
    assert 0.0 < expected < 0.4
    assert np.allclose(values, expected, atol=0.05)


@pytest.mark.parametrize("shift", [-0.4, 0.4])
def test_code_zero_on_the_nearest_counter_edge(repo, zero_bench, tmp_path, shift):
    fit = fit_file.read_fit(repo / FIT)
    phase = (arrival_fraction(fit) + shift) % 1.0
    path = tmp_path / "fit.txt"
    text = re.sub(r"tdc_counter_phase\s+\S+", f"tdc_counter_phase {phase:.9f}", (repo / FIT).read_text())
    path.write_text(text)
    values = zero_steps(repo, zero_bench, path)
    assert np.allclose(values, 8.0 * shift, atol=0.05)


def test_code_zero_bench_needs_a_fit(repo, zero_bench, tmp_path):
    result = subprocess.run(["vvp", "-n", str(zero_bench), f"+semra_fit={tmp_path / 'none.txt'}"],
                            cwd=repo, capture_output=True, text=True, timeout=60)
    assert "cannot open fit file" in result.stdout + result.stderr
    assert "zero =" not in result.stdout


def test_wide_code_is_read(tmp_path):
    # a sampler fault widened one code to 2.0 steps at ff_cold in CI
    text = open(FIT).read()
    widened = re.sub(r"tdc_threshold 0 .*", "tdc_threshold 0 -1.2", text, count=1)
    widened = re.sub(r"tdc_threshold 1 .*", "tdc_threshold 1 0.9", widened, count=1)
    path = tmp_path / "fit.txt"
    path.write_text(widened)
    fit = fit_file.read_fit(path)
    assert fit["thresholds"][1] - fit["thresholds"][0] == pytest.approx(2.1)
