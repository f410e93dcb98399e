#-------------------------------------------------------------------------------
# figure_lines.py  figure lines and exit status of a command bench
#-------------------------------------------------------------------------------
import re
import sys
import traceback

REASON_LENGTH = 160


class RunFailure(Exception):
    """A simulation, tool or build that failed, as against a figure that
    could not be measured. signoff must take nothing from a run that met
    one, so the bench exits non-zero."""


def log(text):
    print(text, file=sys.stderr, flush=True)


def one_line(reason):
    text = re.sub(r"\s+", " ", str(reason)).strip() or "no reason given"
    if len(text) > REASON_LENGTH:
        text = text[:REASON_LENGTH - 3].rstrip() + "..."
    return text


def because(part, error):
    """The reason "part: error", still a RunFailure where error is one."""
    text = f"{part}: {error}"
    return RunFailure(text) if isinstance(error, RunFailure) else text


def guarded(main, expected, *args):
    """Run main(*args) and return why it stopped early, or None."""
    try:
        main(*args)
    except expected as error:
        return str(error) or type(error).__name__
    except Exception as error:
        traceback.print_exc()
        return f"{type(error).__name__} in the bench: {error}"
    return None


def report(bench, rows, values, problems, stopped=None):
    """Print every measured figure, then NAME = failed: REASON for each row
    figure without a value, and return the exit status.

    values maps each measured figure to its printed value, in order.
    problems holds (names, reason) pairs for figures that could not be
    measured, where a RunFailure as the reason makes the exit non-zero.
    stopped is why the bench ended early. A row figure with neither a value
    nor a reason is a fault of the bench and also makes the exit non-zero.
    """
    reasons = {}
    for names, reason in problems:
        for name in names:
            reasons.setdefault(name, reason)
    faults = [f"stopped: {stopped}"] if stopped else []
    faults += [f"a run failed: {reason}" for _, reason in problems if isinstance(reason, RunFailure)]

    for name, value in values.items():
        print(f"{name} = {value}", flush=True)
    for name in rows:
        if name in values:
            continue
        reason = reasons.get(name, stopped)
        if reason is None:
            reason = "the bench gave no reason"
            faults.append(f"{name} was neither measured nor given a reason")
        print(f"{name} = failed: {one_line(reason)}", flush=True)

    for names, reason in problems:
        log(f"{bench} bench could not measure {', '.join(names)}: {reason}")
    for text in faults:
        log(f"{bench} bench exits non-zero, {text}")
    return 1 if faults else 0
