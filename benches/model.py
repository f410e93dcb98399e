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

# Temperature ramps: one calibration at 0.8 GHz, then 200 us to each end of
# the range and 30 us held there, long enough for a band search to lock again.
RAMP_N = 16
RAMP_AT = 1500
RAMP_CYCLES = 10000
RAMP_HOLD = 1500
RAMP_ENDS_C = (125.0, -40.0)

# Figures of the model runs, printed as failed when no fit file was written
MODEL_FIGURES = ("lock_time_us", "bw_mhz", "peaking_db", "step_settle_us", "step_min_period_ratio",
                 "spur_dbc", "jitter_int_ps", "jitter_frac_ps", "budget_rss_ps",
                 "budget_agreement_pct", "temp_ramp_lock_losses", "temp_ramp_band_searches")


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
    """Lock time in us from reset release, with the run's values."""
    values, _ = run_model(env, f"cold_{n}", [f"+freq_n={n}", "+mode=0", f"+cycles={COLD_CYCLES}",
                                             "+stop_at_lock=1", "+clk_out_on=0", "+noise_on=0"])
    cycle = int(values["lock_cycle"])
    if cycle < 0:
        raise measure.MeasureError(f"{n} x REF: no lock flag within {COLD_CYCLES * T_REF * 1e6:.0f} us "
                                   f"(cal_fail {values['cal_fail']})")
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
        ratio = float(values["min_period_ps"]) * 1e-12 * target
        # a band search in the step puts CLK_OUT on REF, whose periods are far longer
        searched = int(values["band_searches"]) > 1
        say(f"step {name}: " + (f"settled {settled * T_REF * 1e6:.2f} us" if settled is not None
                                else f"not settled within {STEP_HOLD * T_REF * 1e6:.0f} us")
            + f", shortest period {ratio:.4f} of the new one, lol {values['lol_events']}, "
            f"band {values['final_band']} fine {values['final_fine']} at the end"
            + (", after a band search in the step" if searched else ""))
        results.append((None if settled is None else settled * T_REF * 1e6, ratio, values))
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
# Temperature ramps
#===============================================================================
def ramp_run(env, fit, end_c):
    """Losses of lock and band searches while the temperature runs to end_c and holds."""
    in_range(fit, RAMP_N * FREF)
    tag = f"ramp_{end_c:+.0f}c"
    cycles = RAMP_AT + RAMP_CYCLES + RAMP_HOLD
    values, trace = run_model(env, tag, [f"+freq_n={RAMP_N}", "+mode=0", f"+cycles={cycles}",
                                         "+clk_out_on=0", "+noise_on=0", f"+ramp_at={RAMP_AT}",
                                         f"+ramp_cycles={RAMP_CYCLES}", f"+ramp_to_c={end_c:g}"])
    lock_cycle = int(values["lock_cycle"])
    if not 0 <= lock_cycle < RAMP_AT:
        raise measure.MeasureError(f"ramp to {end_c:g} C: no lock before the ramp (lock cycle {lock_cycle})")
    data = measure.read_trace(trace)
    losses, searches = int(values["ramp_lock_losses"]), int(values["ramp_band_searches"])
    if trace_ramp_counts(data, RAMP_AT) != (losses, searches):
        raise measure.MeasureError(f"ramp to {end_c:g} C: the model counted {losses} losses and "
                                   f"{searches} searches, its trace {trace_ramp_counts(data, RAMP_AT)}")
    say(f"ramp {values['ramp_from_c']} to {values['ramp_end_c']} C over {RAMP_CYCLES * T_REF * 1e6:.0f} us "
        f"at {RAMP_N} x REF: {losses} losses of lock, {searches} band searches, "
        f"{values['ramp_lol_events']} lol events, locked at the end {int(data['lock'][-1])}, "
        f"band {values['final_band']} fine {values['final_fine']}")
    return losses, searches, values


def trace_ramp_counts(data, start):
    """Falls of the lock flag and switches of CLK_OUT to REF (one a band search) from cycle start."""
    after = data["cycle"] >= start
    lock, bypass = data["lock"][after], data["byp_sel"][after]
    if not len(lock):
        raise measure.MeasureError(f"the trace ends before cycle {start}")
    falls = int(np.sum((lock[:-1] == 1) & (lock[1:] == 0)))
    switches = int(np.sum((bypass[:-1] == 0) & (bypass[1:] == 1)))
    return falls, switches


def ramp_counts(runs):
    """Sums of the ramps' losses of lock and band searches."""
    if not runs:
        raise measure.MeasureError("no ramp ran")
    return sum(r[0] for r in runs), sum(r[1] for r in runs)


#===============================================================================
# Main
#===============================================================================
def main():
    started = time.time()
    if not BINARY.exists():
        raise BenchError(f"{BINARY} is missing; run make model first")
    env = fit_corner.environment()
    env["fit"] = env["dir"] / "semra_fit.txt"
    missing, run_failures = [], []

    def failed(name, error):
        say(f"{name}: {error}")
        print(f"{name} = failed: {error}", flush=True)
        missing.append(name)
        if isinstance(error, (BenchError, fit_corner.SimulationError)):
            run_failures.append(name)

    result = fit_corner.fit_corner(env, env["fit"])
    fit, errors = result["fit"], result["errors"]
    run_failures += [f"the {name} fit" for name in result.get("run_failures", [])]
    figure("fit_cpu_min", result["cpu_s"] / 60, 3)
    figure("dco_fit_error_pct", result["dco"]["bank"]["error"] * 100, 3)
    table = dict(table=result["table"])
    try:
        figure("kdco_khz_800", fit_file.kdco(table, *fit_file.band_for(table, 0.8e9)) / 1e3, 4)
    except fit_file.FitError as error:
        failed("kdco_khz_800", error)
    if result["drift"]:
        figure("dco_drift_ppm_per_c", result["drift"]["coefficient"] * 1e6, 4)
    else:
        failed("dco_drift_ppm_per_c", errors.get("drift_t0") or errors.get("drift_t1") or errors["drift"])
    if result["tdc"]:
        offsets = np.asarray(result["tdc"]["thresholds"]) - np.arange(8)
        figure("tdc_inl_lsb", float(np.max(np.abs(offsets - offsets.mean()))), 3)
    else:
        failed("tdc_inl_lsb", errors["tdc"])
    noise = result["noise"]
    if noise:
        figure("dco_l_1mhz_dbc", noise["l_1mhz_dbc"], 4)
        figure("dco_white_fm_hz2", noise["white_hz2"], 4)
        figure("dco_flicker_fm_hz2", noise["flicker_hz2"], 4)
        figure("noise_cpu_min", noise["cpu_s"] / 60, 3)
    else:
        for name in ("dco_l_1mhz_dbc", "dco_white_fm_hz2", "dco_flicker_fm_hz2"):
            failed(name, errors["noise"])

    if fit is None:
        for name in MODEL_FIGURES:
            failed(name, "no fit file, a block fit failed")
    else:
        model_runs(env, fit, result, failed)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_min", (used.ru_utime + used.ru_stime) / 60, 3)
    say(f"model bench took {time.time() - started:.0f} s")
    # A figure that could not be measured leaves its row without a value and
    # the exit at 0, so signoff judges the others; a failed run voids them all.
    if missing:
        names = sorted(set(missing))
        say(f"model bench: {len(names)} figures failed in part or whole: {', '.join(names)}")
    if run_failures:
        raise BenchError(f"a simulation failed: {', '.join(sorted(set(run_failures)))}")


def model_runs(env, fit, result, failed):
    failures = 0
    model_started = resource.getrusage(resource.RUSAGE_CHILDREN)

    for n in TARGETS_N:
        try:
            lock_time, values = cold_start(env, n)
        except measure.MeasureError as error:
            failed("lock_time_us", error)
            continue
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
    for (settled, ratio, values), name in zip(steps, ("up", "down")):
        failures += int(values["assertion_failures"])
        if settled is None:
            failed("step_settle_us", f"step {name} not settled within {STEP_HOLD * T_REF * 1e6:.0f} us")
        else:
            figure("step_settle_us", settled, 4)
        figure("step_min_period_ratio", ratio, 4)

    try:
        level, values = spur_run(env, fit)
        failures += int(values["assertion_failures"])
        figure("spur_dbc", level, 4)
    except (measure.MeasureError, fit_file.FitError) as error:
        failed("spur_dbc", error)

    # Jitter is an estimate from simulated sensitivities and device noise:
    # the DCO noise of the fit (.noise at the cycle's bias points and the ISF)
    # and the TDC's quantiser, never a noiseless run.
    jitters = {}
    for word, mode, name in (((16, 0), 0, "jitter_int_ps"), (FRACTIONAL_WORD, 1, "jitter_frac_ps")):
        try:
            jitter, values = jitter_run(env, fit, word, mode, name)
        except (measure.MeasureError, fit_file.FitError) as error:
            failed(name, error)
            continue
        failures += int(values["assertion_failures"])
        jitters[name] = jitter
        figure(name, jitter * 1e12, 4)

    try:
        budget = noise_budget.budget(fit, 16, NOISE_SETTLE + JITTER_CYCLES, split=result["noise"]["split"])
    except (fit_file.FitError, noise_budget.BudgetError) as error:
        failed("budget_rss_ps", error)
        failed("budget_agreement_pct", error)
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

    # The ramps gate nothing: their counts are listed until they read 0.
    ramps = []
    if result["drift"] is None:
        error = "no fitted temperature drift"
    else:
        error = None
        for end_c in RAMP_ENDS_C:
            try:
                losses, searches, values = ramp_run(env, fit, end_c)
            except (measure.MeasureError, fit_file.FitError) as ramp_error:
                error = ramp_error
                break
            failures += int(values["assertion_failures"])
            ramps.append((losses, searches))
    if error is None:
        losses, searches = ramp_counts(ramps)
        figure("temp_ramp_lock_losses", losses)
        figure("temp_ramp_band_searches", searches)
    else:
        failed("temp_ramp_lock_losses", error)
        failed("temp_ramp_band_searches", error)

    figure("assertion_failures", failures)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("model_cpu_s", used.ru_utime + used.ru_stime - model_started.ru_utime
           - model_started.ru_stime, 3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit_corner.CornerError, fit_file.FitError, measure.MeasureError) as error:
        say(f"model bench failed: {error}")
        sys.exit(1)
