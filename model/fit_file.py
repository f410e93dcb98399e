#-------------------------------------------------------------------------------
# fit_file.py  model fit file: band bank model, writer and reader
#-------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np

BANDS = 64
FINE_MAX = 1023
FORMAT = 1

SCALARS = ("fref_hz", "temp_c", "dco_temp_coeff", "dco_tau_ps", "dco_start_ps",
           "dco_start_drift", "dco_start_tau_ps", "bias_settle_ps", "tdc_out_ps",
           "mmd_delay_ps", "mmd_ckv_phase", "noise_white_hz2", "noise_flicker_hz2",
           "noise_placeholder", "tdc_counter_phase")


class FitError(Exception):
    pass


#===============================================================================
# Band bank
#===============================================================================
# Every ring node carries a fixed capacitance and, for each band bit, a MIM
# array behind its switch. An open switch still leaves the array in series
# with the switch junction, so bit k adds weight[k] (in fixed-node units) when
# set. The ring's current sets a drive G(fine), and f = G(fine) / C(band).
def node_capacitance(band, weights):
    weights = np.asarray(weights, dtype=float)
    bits = np.array([(int(band) >> k) & 1 for k in range(len(weights))], dtype=float)
    return 1.0 + float(bits @ weights)


def bank_design_matrix(bands, count=6):
    return np.array([[(int(b) >> k) & 1 for k in range(count)] for b in bands], dtype=float)


# Bits 0 and 1 have a switch of their own for each unit group, and bits 2 to
# 5 share one switch between four units, so those four bits carry one unit
# weight. Each column of GROUPS maps a unit weight to the six bits.
GROUPS = np.array([[1, 0, 0], [0, 2, 0], [0, 0, 4], [0, 0, 8], [0, 0, 16], [0, 0, 32]], dtype=float)


def fit_bank(points):
    """Band weights and drive coefficients from (band, fine, frequency_hz).

    1/f = C(band) / G(fine) with C = 1 + sum(bit_k w_k) and 1/G(fine) a
    quadratic in fine. The product is bilinear, so the fit alternates two
    linear least-squares steps until the weights settle. The worst relative
    error over the points is returned, because the bank is not exactly
    additive: an open bit's floating bottom plate moves with the swing.
    """
    rows = [(int(b), int(x), float(f)) for b, x, f in points]
    if len(rows) < 7:
        raise FitError(f"{len(rows)} points, the bank fit needs at least 7")
    for b, x, f in rows:
        if not (0 <= b < BANDS and 0 <= x <= FINE_MAX and math.isfinite(f) and f > 0):
            raise FitError(f"bad point band {b} fine {x} frequency {f}")
    bands = np.array([r[0] for r in rows])
    fines = np.array([r[1] for r in rows], dtype=float) / FINE_MAX
    period = 1.0 / np.array([r[2] for r in rows])
    groups = bank_design_matrix(bands) @ GROUPS
    used = groups.any(axis=0)
    if not used.all():
        missing = [k for k in range(3) if not used[k]]
        raise FitError(f"no measured band sets a bit of unit group(s) {missing}")
    if len(set(bands)) < 5:
        raise FitError("the bank fit needs five bands")
    if len(set(np.round(fines * FINE_MAX).astype(int))) < 3:
        raise FitError("the bank fit needs three fine codes")

    units = np.full(3, 0.05)
    drive = np.zeros(3)
    for _ in range(200):
        cap = 1.0 + groups @ units
        basis = np.stack([cap, cap * fines, cap * fines ** 2], axis=1)
        drive, *_ = np.linalg.lstsq(basis, period, rcond=None)
        inverse_g = drive[0] + drive[1] * fines + drive[2] * fines ** 2
        new, *_ = np.linalg.lstsq(groups * inverse_g[:, None], period - inverse_g, rcond=None)
        if np.max(np.abs(new - units)) < 1e-13:
            units = new
            break
        units = new
    weights = GROUPS @ units
    cap = 1.0 + groups @ units
    model = cap * (drive[0] + drive[1] * fines + drive[2] * fines ** 2)
    error = float(np.max(np.abs(model / period - 1.0)))
    return dict(weights=weights, units=units, drive=drive, error=error)


def bank_table(weights, drive):
    """Period T = a + b x + c x^2 (seconds, x the fine code) for every band.

    In the bank model the period is exactly quadratic in the fine code, so the
    table holds the model without approximation.
    """
    table = []
    for band in range(BANDS):
        cap = node_capacitance(band, weights)
        table.append((cap * drive[0], cap * drive[1] / FINE_MAX, cap * drive[2] / FINE_MAX ** 2))
    return table


def table_frequency(row, fine):
    a, b, c = row
    return 1.0 / (a + fine * (b + fine * c))


#===============================================================================
# Writer and reader
#===============================================================================
def write_fit(path, corner, values, table, thresholds, notes=()):
    missing = [key for key in SCALARS if key not in values]
    if missing:
        raise FitError(f"fit values missing: {missing}")
    if len(table) != BANDS or len(thresholds) != 8:
        raise FitError("a fit needs 64 bands and 8 thresholds")
    lines = [f"# {Path(path).name}  SEMRA model fit, corner {corner}"]
    lines += [f"# {note}" for note in notes]
    lines += [f"format {FORMAT}", f"corner {corner}"]
    width = max(len(key) for key in SCALARS)
    for key in SCALARS:
        value = values[key]
        text = f"{int(value)}" if key == "noise_placeholder" else f"{float(value):.9g}"
        lines.append(f"{key:<{width}} {text}")
    for index, value in enumerate(thresholds):
        lines.append(f"tdc_threshold {index} {float(value):.6f}")
    for band, (a, b, c) in enumerate(table):
        lines.append(f"dco_band {band:2d} {a:.9e} {b:.9e} {c:.9e}")
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def read_fit(path):
    """The fit as a dict, checked as the SystemVerilog model checks it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    values, table, thresholds = {}, {}, {}
    corner, ended, version = None, False, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] == "#":
            continue
        where = f"{path}:{number}"
        try:
            if words[0] == "end":
                ended = True
                break
            if words[0] == "format":
                version = int(words[1])
            elif words[0] == "corner":
                corner = words[1]
            elif words[0] == "dco_band":
                if len(words) != 5:
                    raise FitError(f"{where}: dco_band needs band and three coefficients")
                table[int(words[1])] = tuple(float(w) for w in words[2:])
            elif words[0] == "tdc_threshold":
                if len(words) != 3:
                    raise FitError(f"{where}: tdc_threshold needs an index and a value")
                thresholds[int(words[1])] = float(words[2])
            elif words[0] in SCALARS:
                if len(words) != 2:
                    raise FitError(f"{where}: {words[0]} needs one value")
                if words[0] in values:
                    raise FitError(f"{where}: {words[0]} is given twice")
                values[words[0]] = float(words[1])
            else:
                raise FitError(f"{where}: unknown key {words[0]}")
        except (ValueError, IndexError):
            raise FitError(f"{where}: cannot read '{line.strip()}'") from None
    if not ended:
        raise FitError(f"{path} has no end line")
    if version != FORMAT:
        raise FitError(f"{path} is format {version}, expected {FORMAT}")
    if corner is None:
        raise FitError(f"{path} names no corner")
    missing = [key for key in SCALARS if key not in values]
    if missing:
        raise FitError(f"{path} lacks {missing}")
    if sorted(table) != list(range(BANDS)) or sorted(thresholds) != list(range(8)):
        raise FitError(f"{path} needs dco_band 0 to 63 and tdc_threshold 0 to 7")
    # The sampler model needs the eight thresholds in order within one
    # period; a code may be wide or narrow, as a faulty TDC makes it.
    ordered = [thresholds[i] for i in range(8)]
    if np.any(np.diff(ordered) <= 0) or ordered[7] - ordered[0] >= 8:
        raise FitError(f"{path}: thresholds must rise within one period (8 steps)")
    return dict(corner=corner, values=values, table=[table[b] for b in range(BANDS)],
                thresholds=[thresholds[i] for i in range(8)])


#===============================================================================
# DCO noise by device group
#===============================================================================
# Each device group's share of the white and of the flicker FM term goes in a
# file beside the fit (semra_fit_tt.txt: semra_fit_tt_noise.json), because the
# model needs only the totals.
NOISE_GROUPS = ("ring", "main source", "DAC", "bias chain")


def noise_split_path(fit_path):
    fit_path = Path(fit_path)
    return fit_path.with_name(fit_path.stem + "_noise.json")


def write_noise_split(fit_path, split):
    check_noise_split(split, fit_path)
    noise_split_path(fit_path).write_text(json.dumps(split, indent=1, sort_keys=True) + "\n")


def read_noise_split(fit_path):
    path = noise_split_path(fit_path)
    try:
        split = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    check_noise_split(split, path)
    return split


def check_noise_split(split, where):
    if not isinstance(split, dict) or sorted(split) != sorted(NOISE_GROUPS):
        raise FitError(f"{where}: the noise split needs the groups {list(NOISE_GROUPS)}")
    for kind in ("white", "flicker"):
        shares = []
        for group in NOISE_GROUPS:
            value = split[group].get(kind) if isinstance(split[group], dict) else None
            if not isinstance(value, (int, float)) or not 0.0 <= value <= 1.0:
                raise FitError(f"{where}: {group} {kind} share {value!r} is not within 0 to 1")
            shares.append(value)
        if abs(sum(shares) - 1.0) > 1e-3:
            raise FitError(f"{where}: the {kind} shares add to {sum(shares):.4f}, not 1")


#===============================================================================
# Using the table
#===============================================================================
def frequency(fit, band, fine):
    return table_frequency(fit["table"][band], fine)


def band_for(fit, target_hz, low=0.2, high=0.8):
    """The band whose fine code for target_hz lies nearest the middle of [low, high] of its span."""
    best = None
    for band in range(BANDS):
        row = fit["table"][band]
        f0, f1 = table_frequency(row, 0), table_frequency(row, FINE_MAX)
        if not f0 <= target_hz <= f1:
            continue
        code = fine_for(row, target_hz)
        share = code / FINE_MAX
        score = abs(share - 0.5)
        if low <= share <= high and (best is None or score < best[0]):
            best = (score, band, code)
    if best is None:
        raise FitError(f"no band holds {target_hz / 1e6:.2f} MHz within {low:.0%} to {high:.0%} of its span")
    return best[1], best[2]


def fine_for(row, target_hz):
    a, b, c = row
    target = 1.0 / target_hz
    code = 512.0
    for _ in range(50):
        step = (a + code * (b + code * c) - target) / (b + 2 * c * code)
        code -= step
        if abs(step) < 1e-9:
            break
    return code


def kdco(fit, band, fine):
    """Frequency step of one fine code at `fine`, Hz."""
    a, b, c = fit["table"][band]
    period = a + fine * (b + fine * c)
    return -(b + 2 * c * fine) / period ** 2
