"""Command line: menos sizes | netlist."""

import argparse
import sys

from . import ROOT

CELLS = ("ota", "comparator", "channel")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="menos")
    commands = parser.add_subparsers(dest="command", required=True)
    sizes = commands.add_parser("sizes", help="OTA, comparator and trim bank sizes from the channel "
                                              "specification, the gm/ID tables and the kit")
    sizes.add_argument("--spec", default=str(ROOT / "specs" / "channel.toml"))
    sizes.add_argument("--out", default=str(ROOT / "cells"), help="folder for the sizes files")
    netlist = commands.add_parser("netlist", help="render cells/CELL.spice from cells/CELL_sizes.toml")
    netlist.add_argument("--cell", choices=CELLS, action="append",
                         help="one cell (repeatable); every cell when left out")
    netlist.add_argument("--sizes", help="sizes file, with a single --cell")
    netlist.add_argument("--out", help="netlist to write, with a single --cell")
    args = parser.parse_args(argv)

    if args.command == "sizes":
        from pathlib import Path

        from .sizing import comparator, ota, trim

        ota.main(args.spec, Path(args.out))
        comparator.main(args.spec, Path(args.out) / "comparator_sizes.toml")
        trim.main(["--spec", args.spec, "--sizes", str(Path(args.out) / "channel_sizes.toml")])
    elif args.command == "netlist":
        from . import netlist as render

        cells = args.cell or list(CELLS)
        if (args.sizes or args.out) and len(cells) != 1:
            parser.error("--sizes and --out need exactly one --cell")
        for cell in cells:
            sizes_path = args.sizes or ROOT / "cells" / f"{cell}_sizes.toml"
            out = args.out or ROOT / "cells" / f"{cell}.spice"
            if cell == "channel":
                render.render_channel(sizes_path, ROOT / "cells" / "ota_lg_sizes.toml",
                                      ROOT / "specs" / "channel.toml", out)
            else:
                getattr(render, f"render_{cell}")(sizes_path, out)
            print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
