#-------------------------------------------------------------------------------
# measure.py  loop figures from model traces: transfer, jitter, spurs, settling
#-------------------------------------------------------------------------------
import math

import numpy as np

FREF_HZ = 50e6
TRACE_COLUMNS = ("cycle", "time_ps", "dco_phase", "ref_offset_ps", "tdc_tau", "fine", "band",
                 "m", "lock", "lol", "byp_sel", "clears")


class MeasureError(Exception):
    pass


#===============================================================================
# Trace
#===============================================================================
def read_trace(path):
    """The model's per-cycle trace as a dict of arrays, checked for gaps."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read trace {path}: {error}") from None
    if header[1:] != list(TRACE_COLUMNS):
        raise MeasureError(f"{path}: unexpected header {' '.join(header)}")
    if data.shape[0] < 2 or data.shape[1] != len(TRACE_COLUMNS):
        raise MeasureError(f"{path}: {data.shape} values, {len(TRACE_COLUMNS)} columns needed")
    trace = {name: data[:, k] for k, name in enumerate(TRACE_COLUMNS)}
    if np.any(np.diff(trace["cycle"]) != 1):
        raise MeasureError(f"{path}: cycles are not consecutive")
    return trace


def phase_error(phases, ratio):
    """DCO phase less its ideal advance of `ratio` periods a cycle, in periods, mean removed."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("phase samples must be a finite 1-D series")
    error = phases - ratio * np.arange(len(phases))
    return error - error.mean()


#===============================================================================
# Transfer by reference phase modulation
#===============================================================================
# Tones of the transfer run, Hz. They are dense where a 1 MHz loop peaks and
# falls through -3 dB, because both figures are read between tones.
TONES_HZ = (0.05e6, 0.15e6, 0.25e6, 0.32e6, 0.4e6, 0.48e6, 0.56e6, 0.65e6, 0.75e6, 0.86e6,
            1.0e6, 1.15e6, 1.35e6, 1.6e6, 2.0e6, 3.0e6)


def tone_bins(record, freqs=TONES_HZ, fref=FREF_HZ):
    """The nearest distinct DFT bins of a `record`-sample window to the given tones."""
    freqs = np.asarray(freqs, dtype=float)
    if record < 16 or np.any(freqs <= 0) or np.any(freqs >= fref / 2):
        raise MeasureError("bad tone plan")
    bins = sorted({max(1, int(round(f * record / fref))) for f in freqs})
    if len(bins) < len(freqs):
        raise MeasureError(f"only {len(bins)} distinct bins for {len(freqs)} tones")
    return bins


def transfer(output, reference, bins):
    """Output over reference at each DFT bin, as complex ratios.

    Both series hold exactly the window; every tone has a whole number of
    periods in it, so each bin holds its own tone alone.
    """
    output = np.asarray(output, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if output.shape != reference.shape or output.ndim != 1:
        raise MeasureError("output and reference must be equal 1-D series")
    n = np.arange(len(output))
    ratios = []
    for k in bins:
        basis = np.exp(-2j * np.pi * k * n / len(output))
        drive = np.sum(reference * basis)
        if abs(drive) < 1e-12 * len(output):
            raise MeasureError(f"no reference tone in bin {k}")
        ratios.append(np.sum(output * basis) / drive)
    return np.array(ratios)


def bandwidth_peaking(freqs, gains):
    """-3 dB frequency and peaking (dB) from |H| at rising tone frequencies.

    Levels are taken against unity, the DC gain of a type-2 loop, and the
    lowest tone must lie within 1 dB of it. The -3 dB point is interpolated
    in log frequency between the tones that bracket it, and the peak from a
    quartic in log frequency through the five tones around the largest.
    """
    freqs = np.asarray(freqs, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(gains)))
    if len(freqs) < 4 or freqs.shape != level.shape or np.any(np.diff(freqs) <= 0):
        raise MeasureError("need four or more tones in rising order")
    if not np.all(np.isfinite(level)):
        raise MeasureError("gains must be finite and non-zero")
    if abs(level[0]) > 1.0:
        raise MeasureError(f"the lowest tone reads {level[0]:.2f} dB, not unity gain")
    top = int(np.argmax(level))
    below = [k for k in range(top, len(freqs)) if level[k] < -3.0103]
    if not below:
        raise MeasureError("the response never falls 3 dB below unity")
    k = below[0]
    x0, x1 = np.log(freqs[k - 1]), np.log(freqs[k])
    share = (level[k - 1] + 3.0103) / (level[k - 1] - level[k])
    bandwidth = float(np.exp(x0 + share * (x1 - x0)))
    peak = level[top]
    if 0 < top < len(freqs) - 1:
        first = min(max(top - 2, 0), len(freqs) - 5)
        x = np.log(freqs[first:first + 5])
        curve = np.polyfit(x, level[first:first + 5], 4)
        grid = np.linspace(np.log(freqs[top - 1]), np.log(freqs[top + 1]), 401)
        peak = max(peak, float(np.max(np.polyval(curve, grid))))
    return bandwidth, float(max(peak, 0.0))


#===============================================================================
# Jitter
#===============================================================================
def spectrum(error_periods, fref=FREF_HZ, segment=16384):
    """One-sided PSD of a phase series (periods^2/Hz) by Welch with Hann segments."""
    x = np.asarray(error_periods, dtype=float)
    if x.ndim != 1 or len(x) < segment or not np.all(np.isfinite(x)):
        raise MeasureError(f"need a finite series of at least {segment} samples")
    window = np.hanning(segment)
    scale = 1.0 / (fref * np.sum(window ** 2))
    step = segment // 2
    total, count = np.zeros(segment // 2 + 1), 0
    for start in range(0, len(x) - segment + 1, step):
        piece = x[start:start + segment]
        piece = piece - np.polyval(np.polyfit(np.arange(segment), piece, 1), np.arange(segment))
        total += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    psd = total / count * scale
    psd[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1.0 / fref), psd


def integrate(freqs, psd, low, high):
    """Integral of a one-sided PSD from low to high, trapezoidal with cut ends."""
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freqs.shape != psd.shape or len(freqs) < 2 or np.any(np.diff(freqs) <= 0):
        raise MeasureError("frequencies must rise and match the PSD")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise MeasureError("PSD must be finite and not negative")
    if low < freqs[0] or high > freqs[-1] or not low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is outside the spectrum")
    grid = np.concatenate(([low], freqs[(freqs > low) & (freqs < high)], [high]))
    values = np.interp(grid, freqs, psd)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def rms_jitter(error_periods, f_dco, low=10e3, high=25e6, fref=FREF_HZ):
    """RMS jitter (s) of a REF-rate phase series between low and high."""
    if not f_dco > 0:
        raise MeasureError("the DCO frequency must be positive")
    freqs, psd = spectrum(error_periods, fref)
    return math.sqrt(integrate(freqs, psd, low, min(high, freqs[-1]))) / f_dco


#===============================================================================
# Spurs
#===============================================================================
def spur_dbc(error_periods, repeat):
    """Largest sideband (dBc) of a phase series that repeats every `repeat` samples.

    The window holds a whole number of repeats, so every spur sits on a bin.
    A phase tone of peak b radians puts each sideband at 20 log10(b / 2).
    """
    x = np.asarray(error_periods, dtype=float)
    if x.ndim != 1 or repeat < 2 or len(x) < 2 * repeat or len(x) % repeat:
        raise MeasureError("the series must hold two or more whole repeats")
    if not np.all(np.isfinite(x)):
        raise MeasureError("the series must be finite")
    radians = 2 * np.pi * (x - x.mean())
    spectrum_ = np.fft.rfft(radians) / len(x)
    step = len(x) // repeat
    bins = np.arange(step, len(spectrum_) - (1 if len(x) % 2 == 0 else 0), step)
    if not len(bins):
        raise MeasureError("no spur bin below Nyquist")
    peaks = 2 * np.abs(spectrum_[bins])
    best = int(np.argmax(peaks))
    if peaks[best] <= 0:
        return -math.inf, 0
    return float(20 * np.log10(peaks[best] / 2)), int(bins[best] // step)


#===============================================================================
# Settling after a word step
#===============================================================================
def settle_time(phases, target_hz, start, window=16, tolerance=200e-6, fref=FREF_HZ):
    """REF cycles from `start` until the windowed frequency stays within tolerance.

    The frequency over each window of `window` cycles comes from the DCO's
    phase at the REF edges. Returns None when the series ends unsettled.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or not 0 <= start < len(phases) - window or window < 1:
        raise MeasureError("the step lies outside the series")
    if not target_hz > 0 or not np.all(np.isfinite(phases)):
        raise MeasureError("bad target or phases")
    frequency = (phases[window:] - phases[:-window]) * fref / window
    ends = np.arange(window, len(phases))
    outside = np.abs(frequency / target_hz - 1.0) > tolerance
    late = ends[(ends > start) & outside]
    if not len(late):
        return 0
    if late[-1] >= ends[-1] - window:
        return None
    return int(late[-1] - start)
