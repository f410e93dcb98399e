#!/usr/bin/env python3
#------------------------------------------------------------------------------
# fit_dco.py  DCO frequency table for the behavioural model
#------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
from fractions import Fraction
from pathlib import Path

BANDS = 64
FINE_MAX = 1023
COLUMNS = ("band", "fine", "frequency_hz")
CHECK_CODES = (0, 512, FINE_MAX)


class FitError(Exception):
    pass


#------------------------------------------------------------------------------
# Measured points
#------------------------------------------------------------------------------
def parse_code(text, name, limit, where):
    try:
        value = int(text.strip())
    except ValueError:
        raise FitError(f"{where}: {name} {text!r} is not an integer") from None
    if not 0 <= value <= limit:
        raise FitError(f"{where}: {name} {value} is outside 0..{limit}")
    return value


def parse_frequency(text, where):
    try:
        value = float(text.strip())
    except ValueError:
        raise FitError(f"{where}: frequency {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{where}: frequency {text!r} must be finite and positive")
    return value


def read_points(path):
    """Return {band: {fine: frequency_hz}} from a band,fine,frequency_hz CSV."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise FitError(f"cannot read {path}: {error}") from None

    rows = [(number, row) for number, row in enumerate(rows, 1) if any(cell.strip() for cell in row)]
    if not rows:
        raise FitError(f"{path} is empty")
    number, header = rows[0]
    if tuple(cell.strip() for cell in header) != COLUMNS:
        raise FitError(f"{path}:{number}: header must be {','.join(COLUMNS)}")
    if len(rows) == 1:
        raise FitError(f"{path} holds no points")

    points = {}
    for number, row in rows[1:]:
        where = f"{path}:{number}"
        if len(row) != len(COLUMNS):
            raise FitError(f"{where}: expected {len(COLUMNS)} fields, found {len(row)}")
        band = parse_code(row[0], "band", BANDS - 1, where)
        fine = parse_code(row[1], "fine", FINE_MAX, where)
        frequency = parse_frequency(row[2], where)
        if fine in points.setdefault(band, {}):
            raise FitError(f"{where}: band {band} fine {fine} is given twice")
        points[band][fine] = frequency
    return points


#------------------------------------------------------------------------------
# Quadratic per band
#------------------------------------------------------------------------------
def fit_band(band, samples):
    """Exact quadratic a + b*x + c*x^2 through three (fine, frequency) points."""
    if len(samples) != 3:
        raise FitError(f"band {band} has {len(samples)} points, needs exactly three fine codes")
    codes = sorted(samples)
    values = [samples[code] for code in codes]
    if not values[0] < values[1] < values[2]:
        raise FitError(f"band {band}: frequency does not rise with the fine code at codes {codes}")

    # Fractions keep the Lagrange sums exact, so a table made from a quadratic
    # with representable coefficients comes back bit for bit.
    a = b = c = Fraction(0)
    for i, (code, value) in enumerate(zip(codes, values)):
        others = [Fraction(codes[j]) for j in range(3) if j != i]
        weight = Fraction(value) / ((code - others[0]) * (code - others[1]))
        c += weight
        b -= weight * (others[0] + others[1])
        a += weight * others[0] * others[1]
    return float(a), float(b), float(c)


def frequency(coefficients, fine):
    a, b, c = coefficients
    return a + fine * (b + fine * c)


def fit_table(points):
    """Return [(a, b, c)] for bands 0..63 after checking the whole table."""
    missing = [band for band in range(BANDS) if band not in points]
    if missing:
        listed = ", ".join(str(band) for band in missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise FitError(f"{len(missing)} bands have no points: {listed}")
    table = [fit_band(band, points[band]) for band in range(BANDS)]

    # the slope is linear in fine, so positive ends mean positive everywhere
    for band, (a, b, c) in enumerate(table):
        if b <= 0 or b + 2 * c * FINE_MAX <= 0:
            raise FitError(f"band {band}: the fitted frequency is not monotonic over fine 0..{FINE_MAX}")

    for band in range(BANDS - 1):
        for code in CHECK_CODES:
            if frequency(table[band + 1], code) >= frequency(table[band], code):
                raise FitError(f"frequency does not fall from band {band} to {band + 1} at fine {code}")
    return table


#------------------------------------------------------------------------------
# Include file
#------------------------------------------------------------------------------
def fit_single_band(points, band):
    """Coefficients of one band, for a run that never leaves it."""
    if set(points) != {band}:
        raise FitError(f"points must hold band {band} alone, not bands {sorted(points)}")
    coefficients = fit_band(band, points[band])
    a, b, c = coefficients
    if b <= 0 or b + 2 * c * FINE_MAX <= 0:
        raise FitError(f"band {band}: the fitted frequency is not monotonic over fine 0..{FINE_MAX}")
    return coefficients


def pwl_function(name, values, bands=None):
    bands = list(range(len(values))) if bands is None else bands
    lines = [f".func {name}(band) {{pwl(band,"]
    for index, (band, value) in enumerate(zip(bands, values)):
        tail = ")}" if index == len(values) - 1 else ","
        lines.append(f"+ {band:4g}, {value!r}{tail}")
    return lines


def include_text(table, out_name, points_name):
    rule = "*" + "-" * 78
    lines = [rule,
             f"* {out_name}  fitted DCO frequency table",
             rule,
             f"* Fitted from {points_name} as f = a + b*fine + c*fine^2 (Hz) per band.",
             ""]
    for column, name in enumerate(("dco_table_a", "dco_table_b", "dco_table_c")):
        lines += pwl_function(name, [row[column] for row in table]) + [""]
    return "\n".join(lines)


def single_band_text(band, coefficients, out_name, points_name):
    # Flat over one band either side of it, so the model holds the fitted band
    # only; a run that leaves it is outside the fit.
    rule = "*" + "-" * 78
    lines = [rule,
             f"* {out_name}  fitted DCO frequency, band {band} alone",
             rule,
             f"* Fitted from {points_name} as f = a + b*fine + c*fine^2 (Hz) for band {band}.",
             ""]
    bands = [band - 0.5, band + 0.5]
    for column, name in enumerate(("dco_table_a", "dco_table_b", "dco_table_c")):
        lines += pwl_function(name, [coefficients[column]] * 2, bands) + [""]
    return "\n".join(lines)


def write_include(path, table, points_name):
    path = Path(path)
    path.write_text(include_text(table, path.name, points_name))


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the behavioural DCO table to measured points.")
    parser.add_argument("--points", required=True, help="CSV with columns band,fine,frequency_hz")
    parser.add_argument("--out", required=True, help="SPICE include file to write")
    parser.add_argument("--band", type=int, help="fit this band alone (a run that never changes band)")
    args = parser.parse_args(argv)
    try:
        points = read_points(args.points)
        if args.band is None:
            write_include(args.out, fit_table(points), Path(args.points).name)
        else:
            coefficients = fit_single_band(points, args.band)
            Path(args.out).write_text(single_band_text(args.band, coefficients, Path(args.out).name,
                                                       Path(args.points).name))
    except (FitError, OSError) as error:
        print(f"fit_dco.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
