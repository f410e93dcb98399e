#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# logic_fits.py  stand-in model fits for the logic bench's outer corners
#-------------------------------------------------------------------------------
"""Writes tests/cases/logic_fit_CORNER.txt for the logic bench.

The logic bench has no transistor corner, so it takes the band bank of the
nominal fit and moves its ends to the dco bench's schematic ranges at ss_hot
(0.17 to 0.97 GHz) and ff_cold (0.28 to 1.18 GHz), with the fine span of
those corners. Two more, slow and fast, are DCOs that cannot reach 0.8 GHz
and 0.4 GHz, for the cases where calibration must fail. No simulation stands
behind these files.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit_corner  # noqa: E402
import fit_file  # noqa: E402

# top and lowest frequency, drive at fine 0 as a share of full scale, temperature;
# the shares put the least band overlap near the dco bench's 54% and 74%
CORNERS = {
    "ss_hot":  (0.97e9, 0.17e9, 0.885, 125.0),
    "ff_cold": (1.18e9, 0.28e9, 0.86, -40.0),
    "slow":    (0.48e9, 0.095e9, 0.87, 25.0),
    "fast":    (3.2e9, 0.63e9, 0.87, 25.0),
}


def corner_table(top_hz, low_hz, share_at_zero):
    # 1/G(x) = d0 + d1 x + d2 x^2 with x the fine code over 1023, and the same
    # curvature as the nominal drive
    curvature = fit_corner.NOMINAL_DRIVE[2]
    shape = (1.0, share_at_zero - 1.0 - curvature, curvature)
    ratio = (top_hz / low_hz) * (shape[0] + shape[1] + shape[2]) / shape[0]
    unit = (ratio - 1.0) / 63.0
    weights = [unit * 2 ** k for k in range(6)]
    scale = 1.0 / top_hz / (shape[0] + shape[1] + shape[2])
    return fit_file.bank_table(weights, [scale * d for d in shape])


def main():
    for corner, (top, low, share, temperature) in CORNERS.items():
        values = dict(fit_corner.NOMINAL, temp_c=temperature)
        path = ROOT / "tests/cases" / f"logic_fit_{corner}.txt"
        fit_file.write_fit(path, corner, values, corner_table(top, low, share),
                           [float(i) for i in range(8)],
                           notes=["Written by tb/logic_fits.py for the logic bench: the nominal fit",
                                  f"with its band ends moved to {low / 1e9:.3f} and {top / 1e9:.3f} GHz.",
                                  "Not from a simulation."])
        fit = fit_file.read_fit(path)
        print(f"{path.name}: {fit_file.frequency(fit, 63, 0) / 1e9:.3f} to "
              f"{fit_file.frequency(fit, 0, 1023) / 1e9:.3f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
