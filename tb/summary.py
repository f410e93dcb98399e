#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# summary.py  logic bench figures from the simulators' logs
#-------------------------------------------------------------------------------
"""Reads the run list that tb/run.sh writes, one run a line:

    NAME STATUS LOG

STATUS is the simulator's exit status, or `build` when the build failed.
Prints every PASS, FAIL and MISS line (a listed miss, which is no failure),
then `failures = N`, `listed_misses = N` and `unknown_outputs = N` (the sum
over the reset runs, `reset` and those named `reset_*`), and exits 1 when a
run is broken: a failed build, a non-zero exit, a missing or contradicting
summary line, no run named `reset`, or a reset run without its unknown-output
count. A broken run counts as one failure more.
"""
import re
import sys
from pathlib import Path

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"^unknown outputs: (\d+)$")


def read_run(name, status, text):
    """One run: (report lines, failures, unknown outputs or None, broken)."""
    if status == "build":
        return [f"FAIL {name}: build failed"], 1, None, True
    lines = text.splitlines()
    cases = [line for line in lines if line.startswith(("PASS ", "FAIL "))]
    failures = sum(line.startswith("FAIL ") for line in cases)
    passes = len(cases) - failures
    misses = [line for line in lines if line.startswith("MISS ")]
    summaries = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    unknown = [int(UNKNOWN.match(line).group(1)) for line in lines if UNKNOWN.match(line)]
    problem = None
    if status != "0":
        problem = f"exit status {status}"
    elif len(summaries) != 1:
        problem = "no summary line" if not summaries else "more than one summary line"
    elif (int(summaries[0].group(1)), int(summaries[0].group(2))) != (passes, failures):
        problem = (f"summary says {summaries[0].group(0)} but the log holds "
                   f"{passes} PASS and {failures} FAIL lines")
    if problem:
        cases.append(f"FAIL {name}: {problem}")
        return cases + misses, failures + 1, None, True
    return cases + misses, failures, (unknown[0] if len(unknown) == 1 else None), False


def summarise(runs):
    """runs: [(name, status, log text)]. Returns (lines, failures, unknown, broken)."""
    lines, failures, broken = [], 0, False
    reset_counts, reset_seen = [], False
    for name, status, text in runs:
        cases, failed, count, bad = read_run(name, status, text)
        lines += cases
        failures += failed
        broken = broken or bad
        if name == "reset" or name.startswith("reset_"):
            reset_seen = reset_seen or name == "reset"
            reset_counts.append(count)
            if count is None and not bad:
                lines.append(f"FAIL {name}: no unknown-output count")
                failures += 1
                broken = True
    if not reset_seen:
        lines.append("FAIL reset: no reset run")
        failures += 1
        broken = True
    complete = reset_seen and None not in reset_counts
    unknown = sum(reset_counts) if complete else None
    return lines, failures, unknown, broken


def main(argv):
    if len(argv) != 2:
        print("usage: summary.py RUN_LIST", file=sys.stderr)
        return 2
    runs = []
    for row in Path(argv[1]).read_text().splitlines():
        fields = row.split(maxsplit=2)
        if len(fields) != 3:
            print(f"unreadable run line: {row!r}", file=sys.stderr)
            return 1
        name, status, log = fields
        text = Path(log).read_text(errors="replace") if status != "build" else ""
        runs.append((name, status, text))
    lines, failures, unknown, broken = summarise(runs)
    print("\n".join(lines))
    print(f"failures = {failures}")
    print(f"listed_misses = {sum(line.startswith('MISS ') for line in lines)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
