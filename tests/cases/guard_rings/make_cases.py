"""Writes the guard ring rule's test cells (GDS) into the folder given."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from menos.layout.pcells import load_library  # noqa: E402

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}
RING = 0.5
CLEAR = 0.8
CONTACT = 0.16
CONTACT_PITCH = 0.36
LINE = 0.3
SIDES = ("left", "right", "bottom", "top")

# devices of the case schematic that are drawn: model, x of the Activ's lower left corner, w, l
DEVICES = {
    "a": ("nmosHV", 0.0, 2.0, 0.5),
    "b": ("nmosHV", 6.0, 3.0, 0.6),
    "c": ("pmosHV", 13.0, 2.0, 0.5),
}
SUPPLY = {"a": "vss", "b": "vss", "c": "vdd"}
TAP = {"a": "ptap", "b": "ptap", "c": "ntap"}

# each case changes the ring of device a (joined, that of b too)
CASES = {
    "present": {},
    "gap_195": {"gap": 0.195},
    "gap_200": {"gap": 0.200},
    "gap_205": {"gap": 0.205},
    "gap_210": {"gap": 0.210},
    "contacts_cut": {"contacts": ()},
    "side_cut": {"contacts": ("left", "bottom", "top")},
    "wrong_tap": {"tap": "ntap"},
    "wrong_supply": {"supply": "vdd"},
    "dropped": {"drop": True},
    "tied_inner": {"outer": "untied"},
    "tied_outer": {"outer": "tied", "contacts": ()},
    "no_cont": {"strip": "Cont"},
    "joined": {"joined": True},
    "fed": {"supply": "", "feed_strip": True},
    "poly_cut": {"poly": 0.13},
    "diagonal_090": {"jog": (0.09, 0.09)},
    "diagonal_150": {"jog": (0.15, 0.15)},
}


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, x, y, text):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(x, y)))

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell


def device(cell, name):
    """A transistor with its source and drain strips labelled s<name> and d<name>; returns its Activ box."""
    model, x, width, length = DEVICES[name]
    placed = cell.pcell(model, x, 0.0, w=f"{width}u", l=f"{length}u", ng="1")
    layout = cell.layout
    boxes = []
    shapes = placed.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))
    while not shapes.at_end():
        boxes.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    for strip, prefix in zip(sorted(boxes, key=lambda box: box.left), ("s", "d")):
        cell.label("Metal1.pin", x + strip.center().x, strip.center().y, prefix + name)
    activ = placed.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
    return activ.moved(x, 0.0)


def ring(cell, inner, tap, supply, gap=0.0, contacts=SIDES, poly=0.0, jog=None):
    """A tap ring of width RING around the inner box.

    A gap opens its Activ in the middle of its right side, or a GatPoly line of the width given
    crosses it there. A jog (dx, dy) moves the upper half of the right side out by RING + dx, so
    that the two halves face each other only across a diagonal gap of dx by dy.
    """
    x0, y0, x1, y1 = inner.left - RING, inner.bottom - RING, inner.right + RING, inner.top + RING
    middle = (y0 + y1) / 2
    dx, dy = jog or (0.0, 0.0)
    shift = RING + dx if jog else 0.0
    opening = max(gap, dy)
    pieces = [(x0, y0, x1, inner.bottom), (x0, inner.top, x1 + shift, y1), (x0, inner.bottom, inner.left, inner.top)]
    if opening:
        pieces.append((inner.right, inner.bottom, x1, middle - opening / 2))
        pieces.append((inner.right + shift, middle + opening / 2, x1 + shift, inner.top))
    else:
        pieces.append((inner.right, inner.bottom, x1, inner.top))
    for left, bottom, right, top in pieces:
        cell.rect("Activ", left, bottom, right, top)
        if tap == "ptap":
            cell.rect("pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
        else:
            cell.rect("NWell", left - 0.3, bottom - 0.3, right + 0.3, top + 0.3)
    if poly:
        cell.rect("GatPoly", inner.right - 0.2, middle - poly / 2, x1 + 0.2, middle + poly / 2)
        opening = poly

    # Metal1 runs over the gap, so a gapped ring stays tied
    inset = (RING - LINE) / 2
    cell.rect("Metal1", x0 + inset, y0 + inset, x1 - inset, y0 + inset + LINE)
    cell.rect("Metal1", x0 + inset, y1 - inset - LINE, x1 + shift - inset, y1 - inset)
    cell.rect("Metal1", x0 + inset, y0 + inset, x0 + inset + LINE, y1 - inset)
    cell.rect("Metal1", x1 - inset - LINE, y0 + inset, x1 - inset, y1 - inset)
    if jog:
        cell.rect("Metal1", x1 - inset - LINE, middle - LINE / 2, x1 + shift - inset, middle + LINE / 2)
        cell.rect("Metal1", x1 + shift - inset - LINE, middle - LINE / 2, x1 + shift - inset, y1 - inset)
    if supply:
        cell.rect("Metal1.pin", x0 + inset, y0 + inset, x1 - inset, y0 + inset + LINE)
        cell.label("Metal1.pin", (x0 + x1) / 2, y0 + RING / 2, supply)

    # contacts along the middle of each side, clear of the gap
    half = CONTACT / 2
    clear = opening / 2 + half + 0.07
    along = {
        "bottom": [(x, y0 + RING / 2) for x in steps(x0 + RING, x1 - RING)],
        "top": [(x, y1 - RING / 2) for x in steps(x0 + RING, x1 - RING)],
        "left": [(x0 + RING / 2, y) for y in steps(y0 + RING, y1 - RING)],
        "right": [(x1 - RING / 2 + (shift if y > middle else 0.0), y) for y in steps(y0 + RING, y1 - RING)
                  if not opening or abs(y - middle) > clear],
    }
    for side in contacts:
        for x, y in along[side]:
            cell.rect("Cont", x - half, y - half, x + half, y + half)
    return db.DBox(x0, y0, x1 + shift, y1)


def steps(low, high):
    count = int((high - low - CONTACT) // CONTACT_PITCH) + 1
    start = (low + high) / 2 - (count - 1) * CONTACT_PITCH / 2
    return [round(start + index * CONTACT_PITCH, 3) for index in range(count)]


def bar(cell, x, bottom, top):
    """A ptap bar across a ring from its bottom side to its top side, contacted along its length."""
    cell.rect("Activ", x - RING / 2, bottom, x + RING / 2, top)
    cell.rect("pSD", x - RING / 2 - 0.03, bottom, x + RING / 2 + 0.03, top)
    cell.rect("Metal1", x - LINE / 2, bottom - RING / 2, x + LINE / 2, top + RING / 2)
    half = CONTACT / 2
    for y in steps(bottom, top):
        cell.rect("Cont", x - half, y - half, x + half, y + half)


def feed(cell, outline):
    """A tied ptap strip abutting the bottom of a ring, with Metal1 of its own."""
    bottom = outline.bottom - 1.0
    cell.rect("Activ", outline.left, bottom, outline.right, outline.bottom)
    cell.rect("pSD", outline.left - 0.03, bottom - 0.03, outline.right + 0.03, outline.bottom)
    cell.rect("Metal1", outline.left + 0.1, bottom + 0.25, outline.right - 0.1, bottom + 0.65)
    cell.rect("Metal1.pin", outline.left + 0.1, bottom + 0.25, outline.right - 0.1, bottom + 0.65)
    cell.label("Metal1.pin", outline.center().x, bottom + 0.45, "vss")
    half = CONTACT / 2
    for x in steps(outline.left, outline.right):
        cell.rect("Cont", x - half, bottom + 0.45 - half, x + half, bottom + 0.45 + half)


def generator(gap=0.0, contacts=SIDES, tap=None, supply=None, drop=False,
              outer=None, strip=None, joined=False, feed_strip=False, poly=0.0, jog=None):
    """The case cell and the rings that it declares, by device.

    Dropped, device a has neither its ring nor a declaration of it. Joined, devices a and b share
    one ring with a bar between them, so each sits in a hole of its own. Fed, the ring of a has no
    label and reaches vss only through the diffusion of a strip below it.
    """
    cell = Cell("case")
    declared = []
    boxes = {}
    for name in DEVICES:
        box = device(cell, name)
        boxes[name] = box
        if name == "c":
            cell.rect("NWell", box.left - 2.0, box.bottom - 2.0, box.right + 2.0, box.top + 2.0)
        if name == "a" and drop:
            continue
        if name == "b" and joined:
            inner = (boxes["a"] + box).enlarged(CLEAR, CLEAR)
            ring(cell, inner, "ptap", "vss")
            bar(cell, (boxes["a"].right + box.left) / 2, inner.bottom, inner.top)
            declared += ["a", "b"]
            continue
        if name == "a" and joined:
            continue
        inner = box.enlarged(CLEAR, CLEAR)
        if name == "a":
            label = SUPPLY[name] if supply is None else supply
            outline = ring(cell, inner, tap or TAP[name], label, gap, contacts, poly, jog)
            if feed_strip:
                feed(cell, outline)
            if outer:
                ring(cell, outline.enlarged(1.0, 1.0), TAP[name], SUPPLY[name],
                     contacts=SIDES if outer == "tied" else ())
        else:
            ring(cell, inner, TAP[name], SUPPLY[name])
        declared.append(name)
    if strip:
        cell.layout.clear_layer(cell.layout.layer(*LAYERS[strip]))
        cell.layout.delete_layer(cell.layout.layer(*LAYERS[strip]))
    return cell, declared


def finger(cell, x):
    """One finger of device a (w = 1 um), its gate, source and drain brought out to Metal2 at x."""
    placed = cell.pcell("nmosHV", x, 0.0, w="1u", l="0.5u", ng="1")
    activ = placed.dbbox_per_layer(cell.layout.layer(*LAYERS["Activ"])).moved(x, 0.0)
    gate = x + 0.34 + 0.25
    source, drain = x + 0.15, activ.right - 0.15

    # gate: poly up to a contacted pad
    cell.rect("GatPoly", gate - 0.25, 1.0, gate + 0.25, 2.2)
    cell.rect("Cont", gate - 0.08, 1.92, gate + 0.08, 2.08)
    cell.rect("Metal1", gate - 0.2, 1.8, gate + 0.2, 2.2)
    cell.rect("Via1", gate - 0.095, 1.905, gate + 0.095, 2.095)

    # source strip down and drain strip up to their vias
    cell.rect("Metal1", source - 0.08, -0.5, source + 0.08, 1.0)
    cell.rect("Metal1", source - 0.2, -0.5, source + 0.2, -0.1)
    cell.rect("Via1", source - 0.095, -0.395, source + 0.095, -0.205)
    cell.rect("Metal1", drain - 0.08, 0.0, drain + 0.08, 1.5)
    cell.rect("Metal1", drain - 0.2, 1.1, drain + 0.2, 1.5)
    cell.rect("Via1", drain - 0.095, 1.205, drain + 0.095, 1.395)
    return activ, gate, source, drain


def split(outside):
    """Device a as two parallel fingers joined in Metal2, the second inside its ring or outside it."""
    cell = Cell("case")
    first = finger(cell, 0.0)
    second = finger(cell, 6.0 if outside else 2.0)
    for index, (low, high) in ((2, (-0.5, -0.1)), (3, (1.1, 1.5)), (1, (1.8, 2.2))):
        cell.rect("Metal2", first[index] - 0.2, low, second[index] + 0.2, high)
    cell.label("Metal1.pin", first[2], 0.5, "sa")
    cell.label("Metal1.pin", first[3], 0.5, "da")
    inner = (first[0] if outside else first[0] + second[0]).enlarged(1.5, 1.5)
    ring(cell, inner, "ptap", "vss")
    return cell


def plain():
    """A cell with a tap strip and no devices, which the table does not name."""
    cell = Cell("plain")
    cell.pcell("ptap1", 0.0, 0.0, w="3u", l="0.5u")
    return cell


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    load_library()
    for name, options in CASES.items():
        cell, declared = generator(**options)
        cell.layout.write(str(folder / f"{name}.gds"))
        (folder / f"{name}.declared").write_text("".join(f"{device}\n" for device in declared))
    split(outside=False).layout.write(str(folder / "finger_inside.gds"))
    split(outside=True).layout.write(str(folder / "finger_outside.gds"))
    plain().layout.write(str(folder / "plain.gds"))
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02not a stream file")
    return 0


if __name__ == "__main__":
    sys.exit(main())
