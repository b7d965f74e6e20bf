#!/usr/bin/env python3
"""Figures of benches/conversion.sp from the data file it leaves in its run folder."""

import os
import sys
from pathlib import Path

# a fault copy of the project must read its own package, not the installed one
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from menos import ROOT, conversion, corners  # noqa: E402
from menos.spec import Spec  # noqa: E402

PIXELS = 16


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    folder = Path(args[0] if args else os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = conversion.read(folder / "conversion.dat", pixels=PIXELS)
        faults = [fault for pixel in data.pixels for fault in conversion.check_counts(pixel)]
        if faults:
            raise conversion.ConversionError("the logic's counts disagree with its codes: "
                                             + "; ".join(faults))
        nominal = conversion.Nominal.from_spec(Spec.read(ROOT / "specs" / "channel.toml"),
                                               corners.row_limit("reconstruction_error"))
        error, worst = conversion.error_pct_fs(data, nominal)
    except (conversion.ConversionError, ValueError, KeyError, FileNotFoundError) as err:
        print(f"conversion: {err}", file=sys.stderr)
        return 1
    kept_lg = sum(conversion.reconstruct(pixel, nominal)[1] == "lg" for pixel in data.pixels)
    print(f"idd_ua = {conversion.supply_current_ua(data):.3f}")
    print(f"error_nominal_pct_fs = {error:.4f}")
    print(f"worst_pixel = {worst}")
    print(f"lg_pixels = {kept_lg}")
    print("calibration: not built yet, so the error after calibration is reported as 100% of full scale")
    print("error_pct_fs = 100")
    print("cal_ok = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
