"""Own test of the G trim bank: the search of the conversion bench on the schematic channel at tt."""

import argparse
import sys
from pathlib import Path

from . import ROOT, calibration, conversion, corners, netlist, opcheck, spice
from .spec import Spec

DECK = ROOT / "benches" / "conversion.sp"
CELLS = netlist.cell_netlists()
SIZES = ROOT / "cells" / "channel_sizes.toml"

# the conversion deck up to this line is the search
CONVERSION = "* conversion at the chosen code"


def deck(text=None):
    """The conversion deck without its conversion."""
    text = DECK.read_text() if text is None else text
    head, marker, _ = text.partition("\n" + CONVERSION + "\n")
    if not marker:
        raise ValueError(f"the conversion deck has no line {CONVERSION!r}")
    return head + "\n.endc\n.end\n"


def run(workdir, corner_name="tt", spec_path=ROOT / "specs" / "channel.toml", sizes_path=SIZES):
    spec = Spec.read(spec_path)
    trim = calibration.Trim.from_table(netlist.trim_table(sizes_path))
    text = deck().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    spice.ngspice(title + "\n" + opcheck.header(corners.get(corner_name), CELLS) + body, workdir,
                  name="trim", timeout=3600)
    data = conversion.read(Path(workdir) / "conversion.dat", search=len(trim.search_codes()),
                           converted=False)
    nominal = conversion.Nominal.from_spec(spec, corners.row_limit("reconstruction_error"))
    return conversion.trim_search(data, nominal, trim), trim


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menos.trim_check")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "trim_check"))
    args = parser.parse_args(argv)
    try:
        (found, code), trim = run(args.workdir)
    except calibration.CalibrationError as err:
        print(f"trim check: {err}")
        print("trim check: the G trim bank fails calibration")
        return 1
    except (spice.SpiceError, conversion.ConversionError, ValueError, KeyError) as err:
        print(f"trim check: could not run: {err}")
        return 1
    steps = [step / trim.lsb for step in found.steps()]
    print(f"trim check: G {found.gain_zero:.5f} at code 0, bit weights "
          + ", ".join(f"{weight / trim.lsb:.3f}" for weight in found.weights)
          + f" LSB, steps {min(steps):.3f} to {max(steps):.3f} LSB, code {code} chosen")
    return 0


if __name__ == "__main__":
    sys.exit(main())
