#-------------------------------------------------------------------------------
# test_logic_summary.py  logic bench figures from simulator logs
#-------------------------------------------------------------------------------
import subprocess
import sys

from tb import summary

RESET_LOG = "PASS outputs_in_reset: ok\nunknown outputs: 0\n1 passed, 0 failed\n"


def log(passes, fails, extra=""):
    lines = [f"PASS case_{index}: ok" for index in range(passes)]
    lines += [f"FAIL miss_{index}: bad" for index in range(fails)]
    return "\n".join(lines) + f"\n{extra}{passes} passed, {fails} failed\n"


def test_counts_failed_cases_over_runs():
    lines, failures, unknown, broken = summary.summarise(
        [("reset", "0", RESET_LOG), ("a", "0", log(3, 2)), ("b", "0", log(5, 1))])
    assert (failures, unknown, broken) == (3, 0, False)
    assert sum(line.startswith("FAIL ") for line in lines) == 3


def test_listed_misses_are_printed_and_not_failures():
    text = "PASS case_0: ok\nMISS listed_0: 0.03\nMISS listed_1: 0.05\n1 passed, 0 failed\n"
    lines, failures, _, broken = summary.summarise([("reset", "0", RESET_LOG), ("a", "0", text)])
    assert (failures, broken) == (0, False)
    assert [line for line in lines if line.startswith("MISS ")] == ["MISS listed_0: 0.03", "MISS listed_1: 0.05"]


def test_reads_unknown_outputs_from_reset():
    reset = "FAIL warm_after_release: x\nunknown outputs: 2\n0 passed, 1 failed\n"
    _, failures, unknown, broken = summary.summarise([("reset", "0", reset), ("a", "0", log(4, 0))])
    assert (failures, unknown, broken) == (1, 2, False)


def test_sums_unknown_outputs_over_reset_runs():
    warm = "FAIL warm_power_up_delay_6: x\nunknown outputs: 3\n0 passed, 1 failed\n"
    other = "PASS case_0: ok\nunknown outputs: 5\n1 passed, 0 failed\n"
    _, failures, unknown, broken = summary.summarise(
        [("reset", "0", RESET_LOG), ("reset_warm", "0", warm), ("a", "0", other)])
    assert (failures, unknown, broken) == (1, 3, False)


def test_reset_run_without_its_count_is_broken():
    warm = "PASS warm_power_up_delay_0: ok\n1 passed, 0 failed\n"
    lines, failures, unknown, broken = summary.summarise(
        [("reset", "0", RESET_LOG), ("reset_warm", "0", warm)])
    assert broken and unknown is None and failures == 1
    assert lines[-1] == "FAIL reset_warm: no unknown-output count"


def test_missing_reset_run_is_broken():
    _, failures, unknown, broken = summary.summarise([("reset_warm", "0", RESET_LOG)])
    assert broken and unknown is None and failures == 1


def test_missing_summary_is_broken():
    text = "PASS case_0: ok\n"
    _, failures, _, broken = summary.summarise([("reset", "0", RESET_LOG), ("a", "0", text)])
    assert broken and failures == 1


def test_crash_is_broken_even_with_a_summary():
    _, failures, _, broken = summary.summarise([("reset", "0", RESET_LOG), ("a", "139", log(2, 0))])
    assert broken and failures == 1


def test_build_failure_is_broken():
    lines, failures, _, broken = summary.summarise([("reset", "0", RESET_LOG), ("a", "build", "")])
    assert broken and failures == 1 and lines[-1] == "FAIL a: build failed"


def test_summary_that_contradicts_the_cases_is_broken():
    text = "PASS case_0: ok\nFAIL miss_0: bad\n2 passed, 0 failed\n"
    _, _, _, broken = summary.summarise([("reset", "0", RESET_LOG), ("a", "0", text)])
    assert broken


def test_missing_unknown_count_is_broken():
    reset = "PASS outputs_in_reset: ok\n1 passed, 0 failed\n"
    _, failures, unknown, broken = summary.summarise([("reset", "0", reset)])
    assert broken and unknown is None and failures == 1


def test_command_prints_figures_and_fails_when_broken(repo, tmp_path):
    good, bad = tmp_path / "good.log", tmp_path / "bad.log"
    reset = tmp_path / "reset.log"
    reset.write_text(RESET_LOG)
    good.write_text(log(2, 1))
    bad.write_text("PASS case_0: ok\n")
    runs = tmp_path / "runs.txt"
    runs.write_text(f"reset 0 {reset}\na 0 {good}\n")
    command = [sys.executable, str(repo / "tb/summary.py"), str(runs)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0
    assert "failures = 1" in result.stdout and "unknown_outputs = 0" in result.stdout
    runs.write_text(f"reset 0 {reset}\na 0 {good}\nb 0 {bad}\n")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1 and "failures = 2" in result.stdout
