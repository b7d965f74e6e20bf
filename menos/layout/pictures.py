"""PNG pictures of built layouts, drawn by KLayout with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SCALE = 10               # pixels per um


def picture(gds, png, scale=SCALE):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise FileNotFoundError(f"layout {gds} is missing")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    colours = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not colours.is_file():
        raise FileNotFoundError(f"kit layer properties {colours} are missing")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), round(box.width() * scale), round(box.height() * scale))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m menos.layout.pictures")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--scale", type=float, default=SCALE, help="pixels per um")
    args = parser.parse_args(argv)
    try:
        picture(args.gds, args.png, args.scale)
    except FileNotFoundError as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
