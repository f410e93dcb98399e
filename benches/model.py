#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# model.py  corner fit, then the real-number model around the logic
#-------------------------------------------------------------------------------
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "model"))
import fit_corner  # noqa: E402
import fit_file  # noqa: E402
import measure  # noqa: E402
import noise_budget  # noqa: E402

BINARY = ROOT / "build/model/Vsemra_model_top"
FREF = 50e6
T_REF = 1 / FREF

# Operating points. Each integer word is N x 50 MHz; the step runs between
# two fractional words 5% apart within one band, and the spur run sits at
# F = 1/64 with N = 15.
TARGETS_N = (8, 12, 16)
KDCO_SCALES = (0.9, 1.0, 1.1)
STEP_LOW = (15, 13107)              # 15.2 x REF, 760 MHz
STEP_HIGH = (15, 62915)             # 15.96 x REF, 798 MHz
SPUR_WORD = (15, 1024)
FRACTIONAL_WORD = (15, 58982)       # 15.9 x REF, 795 MHz

# Cold start
COLD_CYCLES = 2500                  # 50 us

# Transfer: sixteen tones from 0.05 to 3 MHz, each a whole number of periods
# in the 4096-cycle window, at 0.8 TDC steps each (about 2.3 steps rms in all).
TONE_RECORD = 4096
TONE_STEPS = 0.8
TONE_START = 1500                   # a cold start locks within 25 us (1250 cycles)
TONE_LEAD = 512                     # cycles of modulation before the window

# Word steps
STEP_SETTLE = 1500
STEP_HOLD = 500                     # 10 us after each step, twice the limit

# Jitter and spur runs
NOISE_SETTLE = 1500
JITTER_CYCLES = 50000
SPUR_REPEAT = 64
SPUR_CYCLES = 64 * 256


class BenchError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}",
          flush=True)


#===============================================================================
# Model runs
#===============================================================================
def run_model(env, tag, args):
    """One run of the model binary; returns its summary values and trace path."""
    trace = env["dir"] / f"{tag}.trace"
    command = [str(BINARY), f"+semra_fit={env['fit']}", f"+trace={trace}"] + list(args)
    (env["dir"] / f"{tag}.cmd").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, cwd=env["dir"], capture_output=True, text=True, timeout=1800)
    (env["dir"] / f"{tag}.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            values[words[0].strip()] = words[1].strip()
    if result.returncode != 0 or "assertion_failures" not in values:
        raise BenchError(f"model run {tag} failed (see {env['dir'] / (tag + '.log')})")
    if "%Error" in result.stdout or "%Fatal" in result.stdout:
        raise BenchError(f"model run {tag} reported an error")
    return values, trace


def check_window(data, window, need_lock):
    """A measurement window in which the loop ran on: one divider edge a sample, and lock held."""
    clears = data["clears"][window]
    if np.any(clears != 1):
        raise measure.MeasureError(f"{int(np.sum(clears != 1))} samples with an early or late divider "
                                   "edge in the window (the loop closed again)")
    if need_lock and np.any(data["lock"][window] != 1):
        raise measure.MeasureError("the lock flag dropped in the window")


def word_hz(word):
    n, f = word
    return (n + f / 65536) * FREF


def in_range(fit, target_hz):
    """Fails the figure early when no band of the fit holds the target."""
    fit_file.band_for(fit, target_hz, low=0.0, high=1.0)
    return []


#===============================================================================
# Cold start
#===============================================================================
def cold_start(env, n):
    values, _ = run_model(env, f"cold_{n}", [f"+freq_n={n}", "+mode=0", f"+cycles={COLD_CYCLES}",
                                             "+stop_at_lock=1", "+clk_out_on=0", "+noise_on=0"])
    cycle = int(values["lock_cycle"])
    if cycle < 0:
        say(f"cold start at {n} x REF: no lock flag within {COLD_CYCLES * T_REF * 1e6:.0f} us, "
            "printed as the run's length")
        return COLD_CYCLES * T_REF * 1e6, values
    # reset is released half a cycle before the first counted REF edge
    return (cycle + 0.5) * T_REF * 1e6, values


#===============================================================================
# Transfer
#===============================================================================
def transfer_run(env, fit, n, scale):
    f_dco = n * FREF
    bins = measure.tone_bins(TONE_RECORD)
    step_ps = 1e12 / f_dco / 8
    tones = env["dir"] / f"tones_{n}.txt"
    tones.write_text("".join(f"{k * FREF / TONE_RECORD:.9e} {TONE_STEPS * step_ps:.6f}\n" for k in bins))
    cycles = TONE_START + TONE_LEAD + TONE_RECORD
    tag = f"transfer_{n}_{scale}"
    values, trace = run_model(env, tag, [f"+freq_n={n}", "+mode=0", f"+cycles={cycles}",
                                         "+clk_out_on=0", "+noise_on=0", f"+kdco_scale={scale}",
                                         f"+tones={tones}", f"+tone_at_ps={(TONE_START + 4.5) * T_REF * 1e12:.1f}"]
                             + in_range(fit, f_dco))
    data = measure.read_trace(trace)
    window = slice(len(data["cycle"]) - TONE_RECORD, len(data["cycle"]))
    check_window(data, window, need_lock=False)
    output = measure.phase_error(data["dco_phase"][window], n)
    reference = -data["ref_offset_ps"][window] * 1e-12 * f_dco
    gains = measure.transfer(output, reference, bins)
    freqs = np.array(bins) * FREF / TONE_RECORD
    bandwidth, peaking = measure.bandwidth_peaking(freqs, gains)
    say(f"transfer at {n} x REF, KDCO x{scale}: |H| " + " ".join(f"{abs(g):.3f}" for g in gains)
        + f"; lol {values['lol_events']}")
    return bandwidth, peaking, values


#===============================================================================
# Word steps
#===============================================================================
def step_run(env, fit):
    low, high = word_hz(STEP_LOW), word_hz(STEP_HIGH)
    in_range(fit, low)
    in_range(fit, high)
    results = []
    for name, first, second in (("up", STEP_LOW, STEP_HIGH), ("down", STEP_HIGH, STEP_LOW)):
        at = STEP_SETTLE
        cycles = at + STEP_HOLD
        values, trace = run_model(env, f"step_{name}", [
            f"+freq_n={first[0]}", f"+freq_f={first[1]}", "+mode=1", f"+cycles={cycles}",
            f"+word_at={at}", f"+word_n={second[0]}", f"+word_f={second[1]}", "+noise_on=0",
            f"+window_from={at}", f"+window_to={cycles}"])
        data = measure.read_trace(trace)
        target = word_hz(second)
        # the word reaches the logic on the write after word_at
        start = at + 2
        settled = measure.settle_time(data["dco_phase"], target, start)
        if settled is None:
            say(f"step {name}: not settled within {STEP_HOLD * T_REF * 1e6:.0f} us, printed as that")
            settled = STEP_HOLD
        ratio = float(values["min_period_ps"]) * 1e-12 * target
        results.append((settled * T_REF * 1e6, ratio, values))
        say(f"step {name}: settled {settled * T_REF * 1e6:.2f} us, shortest period "
            f"{ratio:.4f} of the new one, lol {values['lol_events']}")
    return results


#===============================================================================
# Jitter and spur
#===============================================================================
def jitter_run(env, fit, word, mode, tag, extra=()):
    f_dco = word_hz(word)
    cycles = NOISE_SETTLE + JITTER_CYCLES
    values, trace = run_model(env, tag, [f"+freq_n={word[0]}", f"+freq_f={word[1]}", f"+mode={mode}",
                                         f"+cycles={cycles}", "+clk_out_on=0"]
                              + in_range(fit, f_dco) + list(extra))
    data = measure.read_trace(trace)
    check_window(data, slice(NOISE_SETTLE, None), need_lock=True)
    error = measure.phase_error(data["dco_phase"][NOISE_SETTLE:], f_dco / FREF)
    return measure.rms_jitter(error, f_dco), values


def spur_run(env, fit):
    f_dco = word_hz(SPUR_WORD)
    cycles = NOISE_SETTLE + SPUR_CYCLES
    values, trace = run_model(env, "spur", [f"+freq_n={SPUR_WORD[0]}", f"+freq_f={SPUR_WORD[1]}",
                                            "+mode=1", f"+cycles={cycles}", "+clk_out_on=0",
                                            "+noise_on=0"] + in_range(fit, f_dco))
    data = measure.read_trace(trace)
    check_window(data, slice(-SPUR_CYCLES, None), need_lock=True)
    error = measure.phase_error(data["dco_phase"][-SPUR_CYCLES:], f_dco / FREF)
    level, harmonic = measure.spur_dbc(error, SPUR_REPEAT)
    say(f"spur: largest at {harmonic} x {FREF / SPUR_REPEAT / 1e3:.2f} kHz, {level:.1f} dBc")
    return level, values


#===============================================================================
# Main
#===============================================================================
def main():
    started = time.time()
    if not BINARY.exists():
        raise BenchError(f"{BINARY} is missing; run make model first")
    env = fit_corner.environment()
    env["fit"] = env["dir"] / "semra_fit.txt"
    result = fit_corner.fit_corner(env, env["fit"])
    fit = result["fit"]
    figure("fit_cpu_min", result["cpu_s"] / 60, 3)
    figure("dco_fit_error_pct", result["dco"]["bank"]["error"] * 100, 3)
    try:
        figure("kdco_khz_800", fit_file.kdco(fit, *fit_file.band_for(fit, 0.8e9)) / 1e3, 4)
    except fit_file.FitError as error:
        print(f"kdco_khz_800 = failed: {error}", flush=True)
    offsets = np.asarray(fit["thresholds"]) - np.arange(8)
    figure("tdc_inl_lsb", float(np.max(np.abs(offsets - offsets.mean()))), 3)
    figure("noise_placeholder", result["noise"]["placeholder"])

    failures = 0
    model_started = resource.getrusage(resource.RUSAGE_CHILDREN)

    def failed(name, error):
        say(f"{name}: {error}")
        print(f"{name} = failed: {error}", flush=True)

    for n in TARGETS_N:
        lock_time, values = cold_start(env, n)
        failures += int(values["assertion_failures"])
        figure("lock_time_us", lock_time, 4)

    for n in TARGETS_N:
        for scale in KDCO_SCALES:
            try:
                bandwidth, peaking, values = transfer_run(env, fit, n, scale)
            except (measure.MeasureError, fit_file.FitError) as error:
                failed("bw_mhz", f"{n} x REF, KDCO x{scale}: {error}")
                failed("peaking_db", f"{n} x REF, KDCO x{scale}: {error}")
                continue
            figure("bw_mhz", bandwidth / 1e6, 4)
            figure("peaking_db", peaking, 3)

    try:
        steps = step_run(env, fit)
    except (measure.MeasureError, fit_file.FitError, BenchError) as error:
        steps = []
        for name in ("step_settle_us", "step_min_period_ratio"):
            failed(name, error)
    for settled, ratio, values in steps:
        failures += int(values["assertion_failures"])
        figure("step_settle_us", settled, 4)
        figure("step_min_period_ratio", ratio, 4)

    try:
        level, values = spur_run(env, fit)
        failures += int(values["assertion_failures"])
        figure("spur_dbc", level, 4)
    except (measure.MeasureError, fit_file.FitError) as error:
        failed("spur_dbc", error)

    # Jitter is an estimate from the DCO noise of the fit (.noise at the
    # cycle's bias points and the ISF) and the TDC's quantiser, never from a
    # noiseless run. A placeholder DCO noise gives no figure that a row judges.
    placeholder = result["noise"]["placeholder"]
    jitters = {}
    for word, mode, name in (((16, 0), 0, "jitter_int_ps"), (FRACTIONAL_WORD, 1, "jitter_frac_ps")):
        shown = name.replace("_ps", "_placeholder_ps") if placeholder else name
        try:
            jitter, values = jitter_run(env, fit, word, mode, name)
        except (measure.MeasureError, fit_file.FitError) as error:
            failed(shown, error)
            continue
        failures += int(values["assertion_failures"])
        jitters[name] = jitter
        figure(shown, jitter * 1e12, 4)

    try:
        budget = noise_budget.budget(fit, 16, NOISE_SETTLE + JITTER_CYCLES)
    except (fit_file.FitError, noise_budget.BudgetError) as error:
        failed("budget_rss_ps", error)
        budget = None
    if budget:
        say(noise_budget.report(budget, jitters.get("jitter_int_ps")))
        for row in budget["rows"]:
            figure(f"budget_{row['key']}_ps", row["share"] * 1e12, 3)
        figure("budget_rss_ps", budget["rss"] * 1e12, 3)
        if "jitter_int_ps" in jitters:
            figure("budget_agreement_pct", noise_budget.agreement_pct(budget, jitters["jitter_int_ps"]), 3)
        else:
            failed("budget_agreement_pct", "no time-domain jitter to compare with")

    figure("assertion_failures", failures)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("model_cpu_s", used.ru_utime + used.ru_stime - model_started.ru_utime
           - model_started.ru_stime, 3)
    figure("cpu_min", (used.ru_utime + used.ru_stime) / 60, 3)
    say(f"model bench took {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit_corner.CornerError, fit_file.FitError, measure.MeasureError) as error:
        say(f"model bench failed: {error}")
        sys.exit(1)
