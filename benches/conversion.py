#!/usr/bin/env python3
"""Figures of benches/conversion.sp from the data file it leaves in its run folder."""

import os
import sys
from pathlib import Path

# a fault copy of the project must read its own package, not the installed one
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from menos import ROOT, calibration, conversion, corners, netlist  # noqa: E402
from menos.spec import Spec  # noqa: E402


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    folder = Path(args[0] if args else os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = conversion.read(folder / "conversion.dat", pixels=len(conversion.PIXELS),
                               search=len(conversion.SEARCH))
        faults = [fault for pixel in data.pixels for fault in conversion.check_counts(pixel)]
        if faults:
            raise conversion.ConversionError("the logic's counts disagree with its codes: "
                                             + "; ".join(faults))
        nominal = conversion.Nominal.from_spec(Spec.read(ROOT / "specs" / "channel.toml"),
                                               corners.row_limit("reconstruction_error"))
        trim = calibration.Trim.from_table(netlist.trim_table(ROOT / "cells" / "channel_sizes.toml"))
        ramp = data.pixels[len(conversion.CALIBRATION):]
        nominal_error, _, _ = conversion.error_pct_fs(ramp, nominal)
    except (conversion.ConversionError, calibration.CalibrationError, ValueError, KeyError,
            FileNotFoundError) as err:
        print(f"conversion: {err}", file=sys.stderr)
        return 1
    print(f"idd_ua = {conversion.supply_current_ua(data):.3f}")
    print(f"error_nominal_pct_fs = {nominal_error:.4f}")

    print(f"trim_code = {data.trim_code}")

    # A calibration that fails leaves the row failing with its reason, never without a figure.
    try:
        trimmed = conversion.trim_and_calibrate(data, nominal, trim)
        error, worst, kept_lg = conversion.error_pct_fs(ramp, nominal, trimmed.fit)
    except calibration.CalibrationError as err:
        print(f"calibration failed: {err}")
        print("error_pct_fs = 100")
        print("cal_ok = 0")
        return 0
    steps = [step / trim.lsb for step in trimmed.search.steps()]
    print(f"gain_ratio_code0 = {trimmed.search.gain_zero:.5f}")
    print(f"trim_step_min_lsb = {min(steps):.3f}")
    print(f"trim_step_max_lsb = {max(steps):.3f}")
    print(f"gain_ratio_search = {trimmed.search.gain_ratio(data.trim_code):.5f}")
    print(f"gain_ratio = {trimmed.fit.gain_ratio:.5f}")
    print(f"gain_error_pct = {trimmed.error_pct:.4f}")
    print(f"worst_pixel = {worst}")
    print(f"lg_pixels = {kept_lg}")
    print(f"error_pct_fs = {error:.4f}")
    print("cal_ok = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
