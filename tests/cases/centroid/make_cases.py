"""Small MIM arrays and their netlists for the centroid check, drawn with plain shapes."""

import argparse
from collections import namedtuple
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

LAYERS = {
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
PLATE = 0.3          # Metal5 beyond the MIM
INSET = 0.1          # TopMetal1 inside the MIM
PCELL_INSET = 0.56   # the same in the kit's cmim
PCELL_PLATE = 0.6
BUS = 0.4
BUS_PITCH = 1.0
TRIM = 1.145

# character: (group, top net, bottom net)
ROLES = {
    "s": ("C_s", "top", "bs"),
    "d": ("C_dac", "top", "bd"),
    "f": ("C_f", "sum", "out"),
    ".": ("dummy", "vss", "vss"),
    "x": ("stray", "sum", "bs"),
}
Placed = namedtuple("Placed", "x y group top bottom size row column")
PREFIX = {"C_s": "XCs", "C_dac": "XCd", "C_f": "XCf"}
TOP_NETS = ["top", "sum"]
BOTTOM_NETS = ["bs", "bd", "out", "vss"]

HG_CORE = ["fsdf", "sfsd", "dsfs", "fdsf"]
SKEWED_CORE = ["fsds", "sffd", "dsfs", "fdsf"]
SWAPPED_CORE = ["sfdf", "sfsd", "dsfs", "fdsf"]
DAC_SWAPPED_CORE = ["fsfd", "sfsd", "dsfs", "fdsf"]


def ringed(core):
    width = len(core[0]) + 2
    return ["." * width] + [f".{row}." for row in core] + ["." * width]


def blank(rows, row, column):
    rows = list(rows)
    rows[row] = rows[row][:column] + " " + rows[row][column + 1:]
    return rows


def recast(rows, row, column, role):
    rows = list(rows)
    rows[row] = rows[row][:column] + role + rows[row][column + 1:]
    return rows


@dataclass
class Case:
    rows: list
    pitch: tuple = (12.0, 12.0)
    sizes: dict = field(default_factory=lambda: {"C_s": 9.85, "C_dac": 9.945, "C_f": 9.945, "dummy": 9.945,
                                                 "stray": 9.945})
    trims: tuple = (1, 2)
    unlabelled: tuple = ()
    no_vmim: tuple = ()
    no_plate: tuple = ()
    extra: dict = field(default_factory=dict)      # devices added to the netlist only, by group
    sizes_listed: dict = field(default_factory=dict)
    list_dummies: bool = False
    pcell: bool = False


SMALL = {"C_s": 1.0, "C_dac": 1.0, "C_f": 1.0, "dummy": 1.0, "stray": 1.0}


def gradient(pitch_x, pitch_y):
    return Case(ringed(SKEWED_CORE), pitch=(pitch_x, pitch_y), sizes=dict(SMALL), trims=())


GOOD = Case(ringed(HG_CORE))
CASES = {
    "good": GOOD,
    "swapped": replace(GOOD, rows=ringed(SWAPPED_CORE)),
    "dac_swapped": replace(GOOD, rows=ringed(DAC_SWAPPED_CORE)),
    "ring_side": replace(GOOD, rows=blank(ringed(HG_CORE), 0, 2)),
    "ring_corner": replace(GOOD, rows=blank(ringed(HG_CORE), 5, 5)),
    "stray": replace(GOOD, rows=recast(ringed(HG_CORE), 2, 2, "x")),
    "count": replace(GOOD, extra={"C_s": 1}),
    "size": replace(GOOD, sizes_listed={"C_f": 9.85}),
    "no_trim_unit": replace(GOOD, extra={"C_t2": 1}),
    "no_label": replace(GOOD, unlabelled=("bd",)),
    "no_vmim": replace(GOOD, no_vmim=((3, 3),)),
    "no_plate": replace(GOOD, no_plate=((2, 1),)),
    "dummies_listed": replace(GOOD, list_dummies=True),
    "x_past": gradient(3.06, 2.4),
    "x_inside": gradient(2.94, 2.4),
    "y_past": gradient(2.4, 3.06),
    "y_inside": gradient(2.4, 2.94),
    "pcell": replace(GOOD, pcell=True),
    "hand": Case(ringed(["sf"]), pitch=(7.5, 7.5), sizes={"C_s": 5.0, "C_f": 5.0, "dummy": 5.0}, trims=()),
    "trio": Case(ringed(["sdf"]), pitch=(7.5, 7.5), sizes={"C_s": 5.0, "C_dac": 5.0, "C_f": 5.0, "dummy": 5.0},
                 trims=()),
}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.units = {}

    def cmim(self, x, y, size):
        """The kit's cmim PCell with its MIM centred on (x, y)."""
        if size not in self.units:
            from menos.layout.pcells import load_library
            load_library()
            text = f"{size:g}u"
            self.units[size] = self.layout.create_cell("cmim", "SG13_dev", {"w": text, "l": text})
        corner = db.DVector(round(x - size / 2, 3), round(y - size / 2, 3))
        self.cell.insert(db.DCellInstArray(self.units[size].cell_index(), db.DTrans(corner)))

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def ports(case):
    bits = sorted(set(range(len(case.trims))) | {int(name[3:]) for name in case.extra if name.startswith("C_t")})
    return ["top", "sum", "out", "bs", "bd"] + [f"t{bit}" for bit in bits] + ["vss"]


def units(case):
    pitch_x, pitch_y = case.pitch
    count = len(case.rows)
    placed = []
    for row, text in enumerate(case.rows):
        for column, role in enumerate(text):
            if role == " ":
                continue
            group, top, bottom = ROLES[role]
            placed.append(Placed(column * pitch_x, (count - 1 - row) * pitch_y, group, top, bottom,
                                 case.sizes[group], row, column))
    right = max((unit.x + unit.size / 2 for unit in placed), default=0.0) + 3.0
    for bit, number in enumerate(case.trims):
        for index in range(number):
            placed.append(Placed(right, index * 3.0, f"C_t{bit}", f"t{bit}", "bs", TRIM, None, None))
            right += 3.0
    return placed


def draw(case, path, name="cap_array_hg"):
    drawing = Drawing(name)
    placed = units(case)
    rows = len(case.rows)
    smallest = min(unit.size for unit in placed if unit.row is not None)
    if case.pcell:
        # cuts and buses that Magic's extraction takes as vias
        inset, plate, bus, bus_pitch = PCELL_INSET, PCELL_PLATE, 1.2, 2.0
        top_width, top_cut, bottom_width, bottom_cut, stack_cut = 1.0, 0.9, 0.3, 0.19, 0.42
        span = smallest - 2 * inset - top_width
    else:
        inset, plate, bus, bus_pitch = INSET, PLATE, BUS, BUS_PITCH
        span = smallest - 2 * inset - 2 * INSET
        top_width = top_cut = bottom_width = bottom_cut = span / max(rows - 1, 1) / 3
        stack_cut = plate / 4
    left = min(unit.x - unit.size / 2 for unit in placed) - 2.0
    right = max(unit.x + unit.size / 2 for unit in placed) + 2.0
    high = max(unit.y + unit.size / 2 for unit in placed) + plate
    low = min(unit.y - unit.size / 2 for unit in placed) - plate
    top_nets = TOP_NETS + [port for port in ports(case) if port.startswith("t") and port != "top"]
    top_bus = {net: high + 1.0 + index * bus_pitch for index, net in enumerate(top_nets)}
    bottom_bus = {net: low - 1.0 - index * bus_pitch for index, net in enumerate(BOTTOM_NETS)}

    # buses and labels
    for net, y in top_bus.items():
        drawing.box("TopMetal1", left, y - bus / 2, right, y + bus / 2)
        if net not in case.unlabelled:
            drawing.label("TopMetal1.pin", net, left + 0.2, y)
    for net, y in bottom_bus.items():
        drawing.box("Metal3", left, y - BUS / 2, right, y + BUS / 2)
        if net not in case.unlabelled:
            drawing.label("Metal3.pin", net, left + 0.2, y)

    # units
    for x, y, group, top, bottom, size, row, column in placed:
        half = size / 2
        if case.pcell:
            drawing.cmim(x, y, size)
            if row is None:
                drawing.square("TopMetal1", x, y, top_width / 2 + 0.1)
        else:
            drawing.square("MIM", x, y, half)
            if (row, column) not in case.no_plate:
                drawing.square("Metal5", x, y, half + PLATE)
            drawing.box("TopMetal1", x - half + INSET, y - half + INSET, x + half - INSET, y + half - INSET)
            if (row, column) not in case.no_vmim:
                quarter = size / 4
                for dx in (-quarter, quarter):
                    for dy in (-quarter, quarter):
                        drawing.square("Vmim", x + dx, y + dy, min(0.1, size / 10))
        slot = x if row is None else x - span / 2 + row * span / max(rows - 1, 1)
        if top == bottom:
            drawing.box("TopMetal1", x + half - inset - INSET, y - half / 4, x + half + plate - 0.05, y + half / 4)
            drawing.square("TopVia1", x + half + plate / 2, y, stack_cut / 2)
        else:
            drawing.square("TopVia2", slot, y, top_cut / 2)
            drawing.box("TopMetal2", slot - top_width / 2, y - top_width / 2, slot + top_width / 2,
                        top_bus[top] + top_width / 2)
            drawing.square("TopVia2", slot, top_bus[top], top_cut / 2)
        drawing.square("Via4", slot, y, bottom_cut / 2)
        drawing.box("Metal4", slot - bottom_width / 2, bottom_bus[bottom] - bottom_width / 2, slot + bottom_width / 2,
                    y + bottom_width / 2)
        drawing.square("Via3", slot, bottom_bus[bottom], bottom_cut / 2)

    drawing.layout.write(str(path))


def netlist(case, name="cap_array_hg"):
    counts = {}
    sizes = {}
    for unit in units(case):
        group = unit.group
        if group == "stray":
            continue
        counts[group] = counts.get(group, 0) + 1
        sizes[group] = (unit.top, unit.bottom, unit.size)
    for group, number in case.extra.items():
        counts[group] = counts.get(group, 0) + number
        if group not in sizes:
            sizes[group] = (f"t{group[3:]}", "bs", TRIM)
    lines = ["* generated by tests/cases/centroid/make_cases.py", f".subckt {name} {' '.join(ports(case))}"]
    for group, number in counts.items():
        top, bottom, size = sizes[group]
        size = case.sizes_listed.get(group, size)
        for index in range(number):
            if group == "dummy":
                if case.list_dummies:
                    lines.append(f"XCdum{index} vss vss cap_cmim w={size:g}u l={size:g}u mm_ok=1")
                continue
            device = f"XCt{group[3:]}_{index}" if group.startswith("C_t") else f"{PREFIX[group]}{index}"
            lines.append(f"{device} {top} {bottom} cap_cmim w={size:g}u l={size:g}u mm_ok=1")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def write(case_name, folder, name="cap_array_hg"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    case = CASES[case_name]
    gds = folder / f"{case_name}.gds"
    spice = folder / f"{case_name}.spice"
    draw(case, gds, name)
    spice.write_text(netlist(case, name))
    return gds, spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("cases", nargs="*", default=sorted(CASES))
    args = parser.parse_args()
    for case_name in args.cases:
        for path in write(case_name, args.folder):
            print(path)


if __name__ == "__main__":
    main()
