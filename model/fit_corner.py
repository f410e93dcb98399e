#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# fit_corner.py  block fits at a corner for the real-number model
#-------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_file  # noqa: E402

#===============================================================================
# Nominal fit
#===============================================================================
# Stand-in values from the block benches' typical results, used before a
# corner has been simulated: the top band reaches 1.07 GHz and the lowest
# 0.21 GHz, fine 0 gives about 87% of the full-scale frequency, and the DCO
# noise is the plan's -92 dBc/Hz at 1 MHz with a 200 kHz flicker corner.
NOMINAL = dict(fref_hz=50e6, temp_c=25.0, dco_temp_coeff=-3e-4, dco_tau_ps=0.0,
               dco_start_ps=5000.0, dco_start_drift=-0.007, dco_start_tau_ps=40000.0,
               bias_settle_ps=550000.0, tdc_out_ps=2000.0, mmd_delay_ps=400.0,
               mmd_ckv_phase=0.25, noise_white_hz2=1262.0, noise_flicker_hz2=2.52e8,
               noise_placeholder=1)
NOMINAL_TOP_HZ = 1.07e9
NOMINAL_LOW_HZ = 0.21e9
NOMINAL_DRIVE = (1.0, -0.15, 0.02)


def nominal_fit():
    drive_shape = NOMINAL_DRIVE
    top_low = NOMINAL_TOP_HZ / (1.0 / (sum(drive_shape)) / (1.0 / drive_shape[0]))
    ratio = top_low / NOMINAL_LOW_HZ
    unit = (ratio - 1.0) / 63.0
    weights = [unit * 2 ** k for k in range(6)]
    scale = 1.0 / NOMINAL_TOP_HZ / sum(drive_shape)
    drive = [scale * d for d in drive_shape]
    return fit_file.bank_table(weights, drive)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the real-number model at a corner.")
    parser.add_argument("--nominal", metavar="OUT", help="write the nominal typical fit and stop")
    args = parser.parse_args(argv)
    if args.nominal:
        fit_file.write_fit(args.nominal, "tt", NOMINAL, nominal_fit(), [float(i) for i in range(8)],
                           notes=["Written by model/fit_corner.py --nominal from nominal block values,",
                                  "not from a simulation. The DCO noise is a placeholder."])
        return 0
    parser.error("nothing to do")


if __name__ == "__main__":
    sys.exit(main())
