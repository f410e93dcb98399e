#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# noise_budget.py  integer-mode jitter by source, REF-rate loop model
#-------------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_file  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 50e6
SET_POINT = 31.5
FLICKER_POLES = 10
SETTLE = 2000
AGREEMENT_PCT = 15.0
SEED_BUDGET = 31415926

# The gains are those that the logic's DCO gain normalisation sets.
# The loop is far from linear: for small errors the quantiser acts as a
# bang-bang detector. The budget linearises it the usual way: the run with
# every source gives the detector's effective gain (its output's regression
# on its input) and the quantisation error left over, and each source's
# recorded sequence then passes through the linear loop with that gain.
SOURCES = (
    ("tdc", "TDC quantisation", "the eight sampler thresholds of the corner fit"),
    ("dac", "fine-DAC steps", "the 10-bit fine code, at the fitted DCO gain"),
    ("white", "DCO thermal noise", "white FM of the DCO fit"),
    ("flicker", "DCO flicker noise", "flicker FM of the DCO fit"),
)


class BudgetError(Exception):
    pass


#===============================================================================
# Gains
#===============================================================================
PROPORTIONAL = 0.080           # share of the phase error removed a cycle
INTEGRAL_RATIO = 32            # kp over ki, as the logic's normalisation sets them


def normalised_gains(fit, ratio):
    """Gains after the logic's DCO gain normalisation, in fine codes per TDC step.

    The logic measures KDCO between fine codes 256 and 768 of the band it
    chose and sets kp to 0.080 of the error a cycle, ki to kp / 32.
    """
    band, _ = fit_file.band_for(fit, ratio * FREF)
    row = fit["table"][band]
    kdco = (fit_file.table_frequency(row, 768) - fit_file.table_frequency(row, 256)) / 512
    kp = PROPORTIONAL * FREF / (8 * kdco)
    return kp, kp / INTEGRAL_RATIO


def default_gains():
    """KP_DEFAULT and KI_DEFAULT of the logic, in fine codes per TDC step."""
    text = (ROOT / "rtl/semra_pkg.sv").read_text()
    values = loop_gain.read_localparams(text, ["KP_DEFAULT", "KI_DEFAULT"])
    return values["KP_DEFAULT"] / loop_gain.KP_SCALE, values["KI_DEFAULT"] / loop_gain.KI_SCALE


#===============================================================================
# Loop
#===============================================================================
def quantiser(thresholds):
    """TDC code of a time in steps, with the fitted sampler thresholds."""
    edges = np.asarray(thresholds, dtype=float)

    def code(tau):
        period = math.floor((tau - edges[0]) / 8.0)
        sub = tau - 8.0 * period
        phase = int(np.searchsorted(edges, sub, side="right")) - 1
        return 8 * period + phase

    return code


def flicker_sections(h_flicker, interval):
    poles = np.exp(-2 * np.pi * 1e3 * 10 ** (0.5 * np.arange(FLICKER_POLES)) * interval)
    sigma = math.sqrt(h_flicker * math.log(10) / 2)
    return poles, sigma * np.sqrt(1 - poles ** 2)


def loop_run(fit, ratio, cycles, gains, tdc=True, dac=True, white=True, flicker=True,
             seed=SEED_BUDGET, record=False):
    """DCO phase error (periods) at each REF edge, integer mode, from lock.

    The proportional and integral paths act on the error of the sample one
    REF cycle before the code that they set, as in the logic. With record,
    the detector error, the DAC's rounding and the two noise terms of every
    cycle come back too.
    """
    kp, ki = gains
    target = ratio * FREF
    band, code = fit_file.band_for(fit, target)
    row = fit["table"][band]
    values = fit["values"]
    interval = 1 / FREF
    rng = np.random.default_rng(seed)
    white_sigma = math.sqrt(values["noise_white_hz2"] / (2 * interval)) if white else 0.0
    poles, drive = flicker_sections(values["noise_flicker_hz2"], interval)
    state = np.zeros(FLICKER_POLES)
    measure_code = quantiser(fit["thresholds"])

    integral = code
    fine = code
    theta = 0.0
    tau_lock = SET_POINT + 0.5
    history = np.empty(cycles)
    trace = np.zeros((cycles, 5))
    for n in range(cycles):
        history[n] = theta
        if tdc:
            error = measure_code(tau_lock + 8 * theta) - SET_POINT
        else:
            error = 8 * theta
        deviation = fit_file.table_frequency(row, fine) - target
        noise_white = white_sigma * rng.standard_normal() if white else 0.0
        if flicker:
            state = poles * state + drive * rng.standard_normal(FLICKER_POLES)
        noise_flicker = state.sum() if flicker else 0.0
        theta += (deviation + noise_white + noise_flicker) * interval
        integral = min(max(integral - ki * error, 0.0), 1023.0)
        wanted = min(max(integral - kp * error, 0.0), 1023.0)
        fine = round(wanted) if dac else wanted
        trace[n] = (8 * history[n], error, fine - wanted, noise_white, noise_flicker)
    if record:
        return history[SETTLE:], trace[SETTLE:], fit_file.kdco(fit, band, code)
    return history[SETTLE:]


#===============================================================================
# Budget
#===============================================================================
def loop_transfers(freqs, gain, kp, ki, kdco, fref=FREF):
    """Phase (periods) from quantisation error (steps), DAC error (codes) and DCO
    frequency noise (Hz), for the loop linearised with detector gain `gain`."""
    z = np.exp(2j * np.pi * np.asarray(freqs) / fref)
    c = kdco / fref
    control = -(kp + ki / (1 - 1 / z))
    denominator = (z - 1) - 8 * gain * c * control / z
    return dict(tdc=c * control / z / denominator, dac=c / z / denominator,
                noise=(1 / fref) / denominator)


def budget(fit, ratio=16, cycles=50000, gains=None, seed=SEED_BUDGET):
    """Jitter of the full REF-rate run, and each source's share in the linearised loop (s)."""
    if cycles < SETTLE + 16384:
        raise BudgetError(f"{cycles} cycles leave too little after the {SETTLE}-cycle settle")
    kp, ki = normalised_gains(fit, ratio) if gains is None else gains
    f_dco = ratio * FREF
    series, trace, kdco = loop_run(fit, ratio, cycles, (kp, ki), seed=seed, record=True)
    full = measure.rms_jitter(measure.phase_error(series + ratio * np.arange(len(series)), ratio), f_dco)

    detector_in, detector_out = trace[:, 0] - trace[:, 0].mean(), trace[:, 1] - trace[:, 1].mean()
    gain = float(np.dot(detector_in, detector_out) / np.dot(detector_in, detector_in))
    quantisation = detector_out - gain * detector_in
    sequences = dict(tdc=quantisation, dac=trace[:, 2], white=trace[:, 3], flicker=trace[:, 4])
    rows = []
    for key, name, origin in SOURCES:
        freqs, psd = measure.spectrum(sequences[key])
        response = loop_transfers(freqs[1:], gain, kp, ki, kdco)["noise" if key in ("white", "flicker")
                                                                   else key]
        phase_psd = np.concatenate(([0.0], psd[1:] * np.abs(response) ** 2))
        power = measure.integrate(freqs, phase_psd, 10e3, 25e6)
        rows.append(dict(key=key, name=name, origin=origin, share=math.sqrt(power) / f_dco,
                         freqs=freqs, psd=phase_psd))
    rss = math.sqrt(sum(row["share"] ** 2 for row in rows))
    return dict(rows=rows, full=full, rss=rss, gain=gain, series=series)


def report(result, time_domain=None):
    lines = [f"{'source':<20} {'share ps':>9}  origin"]
    for row in result["rows"]:
        lines.append(f"{row['name']:<20} {row['share'] * 1e12:9.2f}  {row['origin']}")
    lines.append(f"{'rss of the shares':<20} {result['rss'] * 1e12:9.2f}  detector gain "
                 f"{result['gain']:.2f} of the linear one")
    lines.append(f"{'REF-rate loop model':<20} {result['full'] * 1e12:9.2f}  every source at once")
    if time_domain is not None:
        lines.append(f"{'time-domain model':<20} {time_domain * 1e12:9.2f}  "
                     "semra_model_top around the logic")
    return "\n".join(lines)


def agreement_pct(result, time_domain):
    if not time_domain > 0:
        raise BudgetError("the time-domain jitter must be positive")
    return abs(result["rss"] / time_domain - 1.0) * 100


#===============================================================================
# Plot
#===============================================================================
def smoothed(freqs, psd, edges):
    """Mean of a PSD in each band between `edges`, at the bands' centres."""
    centres, values = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (freqs >= low) & (freqs < high)
        if inside.any():
            centres.append(math.sqrt(low * high))
            values.append(psd[inside].mean())
    return np.array(centres), np.array(values)


def plot(result, fit, ratio, path):
    """Phase noise of the locked loop by source, and of the full run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f_dco = ratio * FREF
    edges = np.geomspace(10e3, 25e6, 61)
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)

    def level(psd):
        return 10 * np.log10(np.maximum(psd, 1e-30) * (2 * np.pi) ** 2 / 2)

    for row in result["rows"]:
        x, y = smoothed(row["freqs"], row["psd"], edges)
        axes.semilogx(x, level(y), label=f"{row['name']} ({row['share'] * 1e12:.1f} ps)")
    series = result["series"]
    freqs, psd = measure.spectrum(measure.phase_error(series + ratio * np.arange(len(series)), ratio))
    x, y = smoothed(freqs, psd, edges)
    axes.semilogx(x, level(y), "k", linewidth=1.5,
                  label=f"loop, every source ({result['full'] * 1e12:.1f} ps)")
    offset = np.geomspace(10e3, 25e6, 200)
    values = fit["values"]
    free = (values["noise_white_hz2"] + values["noise_flicker_hz2"] / offset) / (2 * offset ** 2)
    axes.semilogx(offset, 10 * np.log10(free), "k--", linewidth=0.8, label="free-running DCO")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    note = ", DCO noise a placeholder" if values["noise_placeholder"] else ""
    axes.set_title(f"{f_dco / 1e9:.2f} GHz integer mode, REF-rate model, fit {fit['corner']}{note}",
                   fontsize=8)
    axes.set_ylim(-170, -50)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


#===============================================================================
# Command line
#===============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Integer-mode jitter budget by source.")
    parser.add_argument("--fit", required=True, help="model fit file of the corner")
    parser.add_argument("--ratio", type=int, default=16, help="integer divide ratio (16: 0.8 GHz)")
    parser.add_argument("--cycles", type=int, default=50000)
    parser.add_argument("--time-domain-ps", type=float, help="the model bench's jitter, to compare")
    parser.add_argument("--png", help="draw the phase noise by source here")
    args = parser.parse_args(argv)
    try:
        fit = fit_file.read_fit(args.fit)
        result = budget(fit, args.ratio, args.cycles)
    except (fit_file.FitError, BudgetError, measure.MeasureError, ValueError, OSError) as error:
        print(f"noise_budget.py: {error}", file=sys.stderr)
        return 1
    time_domain = args.time_domain_ps * 1e-12 if args.time_domain_ps else None
    print(report(result, time_domain))
    if fit["values"]["noise_placeholder"]:
        print("note: the DCO noise of this fit is a placeholder, not a measurement")
    if time_domain:
        print(f"agreement: {agreement_pct(result, time_domain):.1f}% (limit {AGREEMENT_PCT:.0f}%)")
    if args.png:
        plot(result, fit, args.ratio, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
