"""Command line: menos sizes | netlist."""

import argparse
import sys

from . import ROOT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="menos")
    commands = parser.add_subparsers(dest="command", required=True)
    sizes = commands.add_parser("sizes", help="OTA sizes from the channel specification and the gm/ID tables")
    sizes.add_argument("--spec", default=str(ROOT / "specs" / "channel.toml"))
    sizes.add_argument("--out", default=str(ROOT / "cells" / "ota_sizes.toml"))
    netlist = commands.add_parser("netlist", help="render cells/ota.spice from the sizes file")
    netlist.add_argument("--sizes", default=str(ROOT / "cells" / "ota_sizes.toml"))
    netlist.add_argument("--out", default=str(ROOT / "cells" / "ota.spice"))
    args = parser.parse_args(argv)

    if args.command == "sizes":
        from .sizing import ota

        ota.main(args.spec, args.out)
    elif args.command == "netlist":
        from . import netlist as render

        render.render_ota(args.sizes, args.out)
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
