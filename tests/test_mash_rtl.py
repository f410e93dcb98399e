#-------------------------------------------------------------------------------
# test_mash_rtl.py  mash111 RTL against the Python model
#-------------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from model.mash import MASK, Mash111

CYCLES = 6000


#-------------------------------------------------------------------------------
# Build
#-------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def simulator(repo, tmp_path_factory):
    sources = [repo / "rtl" / "semra_pkg.sv", repo / "rtl" / "mash111.sv",
               repo / "tests" / "cases" / "mash111_tb.sv"]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        pytest.fail(f"missing sources: {', '.join(missing)}")

    folder = tmp_path_factory.mktemp("mash111")
    sources = [str(path) for path in sources]

    if shutil.which("iverilog") and shutil.which("vvp"):
        image = folder / "mash111_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                               capture_output=True, text=True)
        command = ["vvp", "-n", str(image)]
    elif shutil.which("verilator"):
        build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal",
                                "-j", "1", "--top-module", "mash111_tb",
                                "-Mdir", str(folder / "obj")] + sources,
                               capture_output=True, text=True)
        command = [str(folder / "obj" / "Vmash111_tb")]
    else:
        pytest.fail("neither iverilog nor verilator is on PATH")

    if build.returncode != 0:
        pytest.fail(f"RTL build failed:\n{build.stdout}\n{build.stderr}")
    return folder, command


def simulate(simulator, name, stimulus):
    folder, command = simulator
    stim_path = folder / f"{name}.txt"
    with open(stim_path, "w") as handle:
        for reset, clear, enable, frac in stimulus:
            handle.write(f"{reset} {clear} {enable} {frac}\n")

    result = subprocess.run(command + [f"+stim={stim_path}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "done" in lines, f"testbench did not finish:\n{result.stdout[-2000:]}"
    return [int(line.split()[1]) for line in lines if line.startswith("y ")]


def expected(stimulus):
    model = Mash111()
    values = [model.y]
    for reset, clear, enable, frac in stimulus:
        values.append(model.edge(frac, clear=bool(reset or clear), enable=bool(enable)))
    return values


#-------------------------------------------------------------------------------
# Stimulus
#-------------------------------------------------------------------------------
def constant(frac):
    return [(0, 0, 1, frac)] * CYCLES


def step_change():
    return [(0, 0, 1, 40503)] * (CYCLES // 2) + [(0, 0, 1, 12345)] * (CYCLES // 2)


def controls():
    # enable gaps, clear pulses (some while disabled), one reset and random codes
    rng = np.random.default_rng(11)
    stimulus = []
    frac = 24248
    for cycle in range(CYCLES):
        if cycle % 700 == 350:
            frac = int(rng.integers(0, MASK + 1))
        enable = int(rng.random() < 0.8 and cycle % 3000 != 2999)
        clear = int(cycle % 1500 == 1499)
        reset = int(cycle == 4321)
        stimulus.append((reset, clear, enable, frac))
    return stimulus


def random_codes():
    rng = np.random.default_rng(5)
    return [(0, 0, 1, int(code)) for code in rng.integers(0, MASK + 1, CYCLES)]


CASES = {
    "frac_1024":   constant(1024),
    "frac_24248":  constant(24248),
    "frac_1":      constant(1),
    "frac_65535":  constant(65535),
    "frac_40503":  constant(40503),
    "step_change": step_change(),
    "controls":    controls(),
    "random":      random_codes(),
}


#-------------------------------------------------------------------------------
# Comparison
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(CASES))
def test_rtl_matches_model(simulator, name):
    stimulus = CASES[name]
    rtl = simulate(simulator, name, stimulus)
    model = expected(stimulus)

    assert len(rtl) == len(model) == CYCLES + 1
    mismatches = [cycle for cycle, (a, b) in enumerate(zip(rtl, model)) if a != b]
    assert not mismatches, (
        f"{len(mismatches)} mismatches, first at cycle {mismatches[0]}: "
        f"rtl {rtl[mismatches[0]]}, model {model[mismatches[0]]}")
