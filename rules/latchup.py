"""Latch-up rules LU.a and LU.b of the kit's table, judged for each part of a diffusion."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
}
TECH = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
RULES = {
    "LU.a": ("LU_a", "P+Activ inside NWell", "an NWell tie"),
    "LU.b": ("LU_b", "N+Activ outside NWell", "a substrate tie"),
}

# The reach is the taps grown by a polygon inside the circle of the rule's distance, so a part
# off the axes and diagonals may be flagged up to 24 nm early, never late.
SIDES = 64


class RuleError(Exception):
    pass


def distances(pdk_root):
    """The rules' distances in um, from the kit's DRC values."""
    path = Path(pdk_root) / TECH
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except OSError as error:
        raise RuleError(f"kit DRC values {path}: {error.strerror}") from error
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"kit DRC values {path}: no drc_rules table") from error
    found = {}
    for rule, (key, _, _) in RULES.items():
        value = values.get(key) if isinstance(values, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise RuleError(f"kit DRC values {path}: {key} is {value!r}, not a distance")
        found[rule] = float(value)
    return found


def read_cell(path, name):
    if not Path(path).is_file():
        raise RuleError(f"{name}: layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{name}: layout {path} cannot be read: {str(error).splitlines()[0]}") from error
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise RuleError(f"{name}: layout {path} has the top cells {', '.join(tops) or 'none'}, not {name}")
    if layout.find_layer(*LAYERS["Activ"]) is None:
        raise RuleError(f"{name}: layout {path} has no Activ")
    return layout, layout.top_cell()


def diffusions(layout, cell):
    """Diffusion and taps of each rule, as the kit's deck derives them."""
    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    pwell = db.Region(cell.bbox()) - region("PWell.block") - nwell
    n_activ = activ - (psd + region("nSD.block"))
    p_activ = activ & psd
    return {"LU.a": (p_activ & nwell, n_activ & nwell), "LU.b": (n_activ & pwell, p_activ & pwell)}


def reach(taps, distance, dbu):
    radius = distance / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    return (taps.minkowski_sum(circle) + taps).merged()


def judge(path, name, limits):
    """Lines of the cell's report and whether every rule passes."""
    layout, cell = read_cell(path, name)
    lines, passed = [], True
    for rule, (diffusion, taps) in diffusions(layout, cell).items():
        _, kind, tie = RULES[rule]
        if diffusion.is_empty():
            lines.append(f"  {rule}: no {kind}")
            continue
        far = (diffusion - reach(taps, limits[rule], layout.dbu)).merged()
        if far.is_empty():
            lines.append(f"  {rule}: pass, every part of {kind} within {limits[rule]:g} um of {tie}")
            continue
        passed = False
        places = ", ".join(f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f})"
                           for box in sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in far.each()),
                                             key=lambda box: (box.bottom, box.left)))
        lines.append(f"  {rule}: fail: {far.count()} parts of {kind} farther than {limits[rule]:g} um "
                     f"from {tie}, at {places}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="latchup.py", description=__doc__)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("cells", nargs="+", metavar="CELL=GDS")
    args = parser.parse_args(argv)

    failed = 0
    try:
        if not args.pdk_root:
            raise RuleError("PDK_ROOT is not set and no --pdk-root is given")
        limits = distances(args.pdk_root)
    except RuleError as error:
        print(f"latch-up rules: {error}", file=sys.stderr)
        return 1
    for item in args.cells:
        name, _, path = item.partition("=")
        try:
            if not name or not path:
                raise RuleError(f"{item!r} is not CELL=GDS")
            lines, passed = judge(path, name, limits)
        except RuleError as error:
            print(f"{name}: error: {error}")
            failed += 1
            continue
        print(f"{name}:")
        print("\n".join(lines))
        failed += not passed
    print(f"latch-up rules: {len(args.cells) - failed} of {len(args.cells)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
