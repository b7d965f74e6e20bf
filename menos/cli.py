"""Command line: menos sizes | netlist | dcpath."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import KIT, ROOT
from .netlist import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="menos")
    commands = parser.add_subparsers(dest="command", required=True)
    sizes = commands.add_parser("sizes", help="OTA, comparator and trim bank sizes from the channel "
                                              "specification, the gm/ID tables and the kit")
    sizes.add_argument("--spec", default=str(ROOT / "specs" / "channel.toml"))
    sizes.add_argument("--out", default=str(ROOT / "cells"),
                       help="folder for the sizes files; the sizers' reports go to its reports folder, "
                            "or to build/sizing for cells/")
    netlist = commands.add_parser("netlist", help="render cells/CELL.spice from cells/CELL_sizes.toml")
    netlist.add_argument("--cell", choices=CELLS, action="append",
                         help="one cell (repeatable); every cell when left out")
    netlist.add_argument("--sizes", help="sizes file, with a single --cell")
    netlist.add_argument("--out", help="netlist to write, with a single --cell")
    dcpath = commands.add_parser("dcpath", help="list the nodes without a DC path at t = 0, for every "
                                                "bench or for the decks given")
    dcpath.add_argument("decks", nargs="*", help="bench decks; every state of every bench when left out")
    dcpath.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a .param override, as alterparam sets it (repeatable)")
    dcpath.add_argument("--cells", nargs="*", help="cell netlists placed before the deck; "
                                                   "the cell netlists of menos.netlist when left out")
    dcpath.add_argument("--corner", default="tt", help="corner whose vdd the deck runs at")
    args = parser.parse_args(argv)

    if args.command == "sizes":
        size_all(args.spec, args.out)
    elif args.command == "netlist":
        from . import netlist as render

        cells = args.cell or list(CELLS)
        if (args.sizes or args.out) and len(cells) != 1:
            parser.error("--sizes and --out need exactly one --cell")
        for cell in cells:
            array = cell.startswith("cap_array_")
            modulator = cell.startswith("modulator_")
            sizes_path = args.sizes or ROOT / "cells" / f"{'channel' if array or modulator else cell}_sizes.toml"
            out = args.out or ROOT / "cells" / f"{cell}.spice"
            if array:
                render.render_cap_array(cell.removeprefix("cap_array_"), sizes_path,
                                        ROOT / "specs" / "channel.toml", out)
            elif modulator:
                render.render_modulator(cell.removeprefix("modulator_"), sizes_path,
                                        ROOT / "specs" / "channel.toml", out)
            elif cell == "channel":
                render.render_channel(sizes_path, ROOT / "specs" / "channel.toml", out)
            elif cell == "ota_lg":
                render.render_ota(sizes_path, out, name="ota_lg")
            else:
                getattr(render, f"render_{cell}")(sizes_path, out)
            print(f"wrote {out}")
    elif args.command == "dcpath":
        from . import dcpath as paths

        overrides = {}
        for item in args.param:
            name, equals, value = item.partition("=")
            if not equals or not name or not value:
                parser.error(f"--param takes NAME=VALUE, got {item!r}")
            overrides[name] = value
        return paths.main(args.decks, overrides, args.cells, args.corner)
    return 0


def reports_folder(folder):
    """Where the sizers' reports of a sizes folder go: build/sizing for cells/, which holds only
    committed files, and the folder's own reports folder for any other."""
    folder = Path(folder)
    if folder.resolve() == (ROOT / "cells").resolve():
        return ROOT / "build" / "sizing"
    return folder / "reports"


def size_all(spec_path, folder):
    """Every sizes file into folder and every report into its reports folder, or none of them when
    an input is missing or a sizer fails."""
    from .sizing import comparator, ota, switches, trim
    from .spec import Spec, SpecError
    from .spice import SpiceError, kit_dir

    folder = Path(folder)
    reports = reports_folder(folder)
    channel = folder / "channel_sizes.toml"
    try:
        for place in (folder, reports):
            if place.exists() and not place.is_dir():
                raise FileExistsError(f"{place} is not a folder")
        bank = trim.size(Spec.read(spec_path), trim.Kit.read(kit_dir(KIT)))
        channel_text = trim.edited(channel, bank, template=ROOT / "cells" / "channel_sizes.toml")
    except (OSError, SpecError, SpiceError, trim.TrimError) as err:
        raise SystemExit(f"menos sizes: {err}; no sizes file was written") from err

    # The sizers write into a staging folder, so that one which fails leaves folder and reports as they were
    created = not folder.exists()
    folder.mkdir(parents=True, exist_ok=True)
    unmet = []
    try:
        with tempfile.TemporaryDirectory(dir=folder, prefix=".sizes-") as staging:
            staging = Path(staging)
            staged_reports = staging / "reports"
            designs = {}
            for run in (lambda: ota.main(spec_path, staging, reports=staged_reports, designs=designs),
                        lambda: comparator.main(spec_path, staging / "comparator_sizes.toml",
                                                reports=staged_reports)):
                try:
                    run()
                except SystemExit as err:
                    unmet.append(str(err))
            # The switches are sized for the OTAs just sized, against their share of each one's tau
            if set(designs) == set(switches.MODULATORS):
                try:
                    channel_text = switches.main(spec_path, designs, vars(bank), channel_text,
                                                 reports=staged_reports)
                except switches.SwitchError as err:
                    unmet.append(f"switches: {err}")
            (staging / channel.name).write_text(channel_text)
            moves = [(path, folder) for path in sorted(staging.iterdir()) if path != staged_reports]
            if staged_reports.is_dir():
                reports.mkdir(parents=True, exist_ok=True)
                moves += [(path, reports) for path in sorted(staged_reports.iterdir())]
            for path, place in moves:
                os.replace(path, place / path.name)
                print(f"wrote {place / path.name}")
    except BaseException:
        if created and not any(folder.iterdir()):
            folder.rmdir()
        raise

    # Unmet goals fail the command once every sizes file is written
    if unmet:
        raise SystemExit("\n".join(unmet))


if __name__ == "__main__":
    sys.exit(main())
