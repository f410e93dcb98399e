#-------------------------------------------------------------------------------
# loop_gain.py  PI loop closed-loop transfer and figures
#-------------------------------------------------------------------------------
import re

import numpy as np

TDC_STEPS_PER_PERIOD = 8
KP_SCALE = 1024
KI_SCALE = 4096
GRID_POINTS = 20000
NOISE_POINTS = 1 << 16


#-------------------------------------------------------------------------------
# Gains
#-------------------------------------------------------------------------------
def code_gain(kdco_hz, fref_hz):
    """TDC steps of DCO phase moved by one fine-code LSB held for one REF period."""
    return TDC_STEPS_PER_PERIOD * kdco_hz / fref_hz


def loop_fractions(kp_code, ki_code, kdco_hz, fref_hz, kp_shift=0, ki_shift=0):
    """Shares of the phase error that the two paths remove each cycle.

    kp_shift and ki_shift raise the gains by powers of two, as the
    acquisition gear does.
    """
    gain = code_gain(kdco_hz, fref_hz)
    alpha = kp_code / KP_SCALE * gain * (1 << kp_shift)
    beta = ki_code / KI_SCALE * gain * (1 << ki_shift)
    return alpha, beta


#-------------------------------------------------------------------------------
# Transfers
#-------------------------------------------------------------------------------
def closed_loop(alpha, beta, latency=1, integrator_lag=0):
    """Reference phase to DCO phase, as (num, den) in ascending powers of 1/z.

    latency is the number of REF cycles between sampling e[n] and the first
    REF period run at the new code. integrator_lag is 0 when the fine code is
    formed from the integrator after it has taken e[n], and 1 when it is
    formed from the value before.
    """
    if latency < 0 or integrator_lag not in (0, 1):
        raise ValueError("latency must be >= 0 and integrator_lag 0 or 1")

    control = np.zeros(2)
    control[0] += alpha
    control[1] -= alpha
    control[integrator_lag] += beta
    num = np.concatenate((np.zeros(1 + latency), control))

    den = np.zeros(len(num))
    den[:3] = (1.0, -2.0, 1.0)
    den += num
    return np.trim_zeros(num, "b"), np.trim_zeros(den, "b")


def phase_step(alphas, betas, latency=1):
    """Phase error after a unit phase step, one value a REF cycle.

    alphas and betas hold the gains of each cycle, so a gear that ends after
    some cycles is a change of value along them. The error of cycle n sets
    the code that runs latency cycles later, and the integral is updated
    before the code is formed, as in loop_filter.sv.
    """
    alphas = np.asarray(alphas, dtype=float)
    betas = np.asarray(betas, dtype=float)
    if alphas.shape != betas.shape or alphas.ndim != 1 or alphas.size == 0:
        raise ValueError("alphas and betas must be equal, non-empty sequences")
    if latency < 0:
        raise ValueError("latency must be >= 0")

    error = np.zeros(alphas.size)
    codes = np.zeros(alphas.size)
    phase, integral = 1.0, 0.0
    for n in range(alphas.size):
        error[n] = phase
        integral -= betas[n] * error[n]
        codes[n] = integral - alphas[n] * error[n]
        if n >= latency:
            phase += codes[n - latency]
    return error


def settle_cycles(error, window):
    """Cycles until |error| stays within window to the end of the sequence."""
    error = np.abs(np.asarray(error, dtype=float))
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise ValueError("error must be a finite, non-empty sequence")
    outside = np.nonzero(error > window)[0]
    if outside.size and outside[-1] == error.size - 1:
        raise ValueError("error is still outside the window at the end")
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def first_order(pole):
    """Unity-DC one-pole lowpass, used to check the figure functions."""
    return np.array([1.0 - pole]), np.array([1.0, -pole])


def response(transfer, freq_hz, fref_hz):
    num, den = transfer
    q = np.exp(-2j * np.pi * np.asarray(freq_hz, dtype=float) / fref_hz)
    return (np.polynomial.polynomial.polyval(q, num)
            / np.polynomial.polynomial.polyval(q, den))


def _dc_gain(transfer):
    num, den = transfer
    if abs(np.sum(den)) < 1e-15:
        raise ValueError("transfer has a pole at DC")
    gain = abs(np.sum(num) / np.sum(den))
    if gain < 1e-12:
        raise ValueError("transfer has no DC gain")
    return gain


def _grid(fref_hz):
    return np.geomspace(fref_hz * 1e-7, fref_hz / 2, GRID_POINTS)


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------
def bandwidth(transfer, fref_hz):
    """First frequency at which |H| falls 3.01 dB below its DC value."""
    limit = _dc_gain(transfer) / np.sqrt(2.0)
    freq = _grid(fref_hz)
    below = np.nonzero(np.abs(response(transfer, freq, fref_hz)) < limit)[0]
    if below.size == 0:
        raise ValueError("transfer never falls 3 dB below its DC gain")
    if below[0] == 0:
        raise ValueError("transfer is already 3 dB down at the bottom of the grid")

    low, high = freq[below[0] - 1], freq[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(response(transfer, middle, fref_hz)) < limit:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def peaking(transfer, fref_hz):
    """Largest |H| over DC to fref/2 relative to its DC value, in dB."""
    dc = _dc_gain(transfer)
    freq = np.concatenate(([0.0], _grid(fref_hz)))
    magnitude = np.abs(response(transfer, freq, fref_hz))
    top = int(np.argmax(magnitude))
    if top in (0, len(freq) - 1):
        return 20.0 * np.log10(magnitude[top] / dc)

    # golden-section refine between the neighbours of the grid maximum
    low, high = freq[top - 1], freq[top + 1]
    ratio = (np.sqrt(5.0) - 1.0) / 2.0
    for _ in range(80):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if (abs(response(transfer, left, fref_hz))
                > abs(response(transfer, right, fref_hz))):
            high = right
        else:
            low = left
    best = max(magnitude[top], abs(response(transfer, 0.5 * (low + high), fref_hz)))
    return 20.0 * np.log10(best / dc)


def noise_bandwidth(transfer, fref_hz):
    """One-sided noise bandwidth from DC to fref/2, normalised to the DC gain."""
    dc = _dc_gain(transfer)
    freq = np.linspace(0.0, fref_hz / 2, NOISE_POINTS + 1)
    power = np.abs(response(transfer, freq, fref_hz)) ** 2 / dc ** 2
    return float(np.trapezoid(power, freq))


#-------------------------------------------------------------------------------
# Package parameters
#-------------------------------------------------------------------------------
_NUMBER = r"[-+]?(?:\d[\d_]*\.?[\d_]*|\.\d[\d_]*)(?:[eE][-+]?\d+)?"
_TYPE = r"(?:int\s+unsigned|int|integer|real|longint\s+unsigned|longint)"


def read_localparams(text, names):
    """Values of the named localparam lines, as floats.

    A name that is missing, defined twice or not written as a plain number
    raises ValueError.
    """
    values = {}
    for name in names:
        mentions = [line for line in text.splitlines()
                    if re.search(rf"\blocalparam\b[^=;]*\b{name}\b", line)]
        if not mentions:
            raise ValueError(f"no localparam line for {name}")
        if len(mentions) > 1:
            raise ValueError(f"{name} is defined {len(mentions)} times")

        pattern = rf"^\s*localparam\s+{_TYPE}\s+{name}\s*=\s*({_NUMBER})\s*;(\s*//.*)?\s*$"
        match = re.match(pattern, mentions[0])
        if not match:
            raise ValueError(f"cannot read {name} from: {mentions[0].strip()}")
        values[name] = float(match.group(1).replace("_", ""))
    return values
