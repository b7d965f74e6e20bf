"""Common-centroid, linear-gradient and dummy-ring check of a MIM capacitor array against its netlist."""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

GRID = 0.005

# A linear gradient adds straight onto the random ratio mismatch, whose line in the reconstruction
# budget is 0.1% at three sigma. We let a gradient of 1% per 100 um take a tenth of that line, so each
# ratio may move by 0.01%, which is a centroid 1 um away from C_f's along either axis.
GRADIENT = 0.01 / 100.0
TOLERANCE = 1e-4
MISMATCH_LINE = 1e-3

CONDUCTORS = {
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "Vmim": (129, 0),
}
STACK = [
    ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"),
    ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"), ("TopMetal1", "TopVia2"),
    ("TopVia2", "TopMetal2"), ("Vmim", "TopMetal1"),
]
METALS = ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
MIM = (36, 0)
LABEL_PURPOSES = (2, 25)

RATIO_GROUPS = ("C_s", "C_dac", "C_f")
REFERENCE = "C_f"
NAMES = [
    (re.compile(r"^xct(\d+)_\d+$"), None),
    (re.compile(r"^xcs\d+$"), "C_s"),
    (re.compile(r"^xcd\d+$"), "C_dac"),
    (re.compile(r"^xcf\d+$"), "C_f"),
]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$")


class CentroidError(ValueError):
    pass


@dataclass
class Device:
    name: str
    top: str
    bottom: str
    width: float
    length: float
    count: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


@dataclass
class Unit:
    box: db.DBox
    top: str | None
    bottom: str | None
    dummy: bool

    @property
    def centre(self):
        return self.box.center()

    @property
    def area(self):
        return self.box.area()

    @property
    def size(self):
        return tuple(sorted((round(self.box.width() / GRID), round(self.box.height() / GRID))))

    def where(self):
        centre = self.centre
        return f"({centre.x:.3f}, {centre.y:.3f}) um"


@dataclass
class Group:
    name: str
    top: str
    bottom: str
    devices: list
    units: list = field(default_factory=list)

    @property
    def trim(self):
        return self.name.startswith("C_t")

    def centroid(self):
        area = sum(unit.area for unit in self.units)
        x = sum(unit.area * unit.centre.x for unit in self.units) / area
        y = sum(unit.area * unit.centre.y for unit in self.units) / area
        return db.DPoint(x, y)


@dataclass
class Result:
    cell: str
    lines: list
    failures: list
    groups: dict
    errors: dict
    ring: str | None

    @property
    def passed(self):
        return not self.failures

    def verdict(self):
        if self.passed:
            worst = max(self.errors.items(), key=lambda item: abs(item[1]))
            (ratio, axis), error = worst
            return (f"centroid check PASS: {self.cell}, worst gradient error {tidy(100 * error, 4):+.4f}% "
                    f"({ratio} in {axis}) within {100 * TOLERANCE:.4f}%")
        more = f" (and {len(self.failures) - 1} more above)" if len(self.failures) > 1 else ""
        return f"centroid check FAIL: {self.cell}: {self.failures[0]}{more}"


# netlist

def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def device(number, text, path):
    tokens = text.split()
    params = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, item = token.partition("=")
            params[key.lower()] = item
        elif params:
            raise CentroidError(f"{path} line {number}: cannot read '{text}'")
        else:
            positional.append(token)
    if len(positional) != 3 or positional[-1].lower() != "cap_cmim":
        raise CentroidError(f"{path} line {number}: not a two-terminal cap_cmim: '{text}'")
    try:
        width = value(params["w"]) * 1e6
        length = value(params["l"]) * 1e6
        count = int(value(params.get("m", "1")))
    except (KeyError, ValueError):
        raise CentroidError(f"{path} line {number}: cannot read w, l or m in '{text}'") from None
    if width <= 0 or length <= 0 or count < 1:
        raise CentroidError(f"{path} line {number}: size out of range in '{text}'")
    return Device(tokens[0], positional[0].lower(), positional[1].lower(), width, length, count)


def read_subcircuit(path, name):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"netlist {path} is missing")
    try:
        lines = logical_lines(path)
    except (OSError, UnicodeDecodeError) as error:
        raise CentroidError(f"cannot read netlist {path}: {error}") from None

    start = None
    for index, (number, text) in enumerate(lines):
        tokens = text.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise CentroidError(f"netlist {path} has no subcircuit {name}")
    ports = [token.lower() for token in lines[start][1].split()[2:] if "=" not in token]

    devices = []
    for number, text in lines[start + 1:]:
        if not text or text.startswith("*"):
            continue
        if text.lower().split()[0] == ".ends":
            break
        if not text[0] in "xX":
            raise CentroidError(f"{path} line {number}: cannot read '{text}'")
        devices.append(device(number, text, path))
    else:
        raise CentroidError(f"netlist {path}: subcircuit {name} has no .ends")
    if not devices:
        raise CentroidError(f"netlist {path}: subcircuit {name} holds no capacitor")
    return Subcircuit(name, ports, devices)


def group_name(device_name):
    for pattern, name in NAMES:
        match = pattern.match(device_name.lower())
        if match:
            return name or f"C_t{int(match.group(1))}"
    return None


def netlist_groups(subcircuit):
    groups = {}
    dummies = []
    for item in subcircuit.devices:
        for net in (item.top, item.bottom):
            if net not in subcircuit.ports:
                raise CentroidError(f"device {item.name} is on {net}, which is no port of {subcircuit.name}, "
                                    "so no label can name it")
        if item.top == item.bottom:
            dummies.append(item)
            continue
        name = group_name(item.name)
        if name is None:
            raise CentroidError(f"device {item.name} has plates on two nets and a name of no group "
                                "(XCs, XCd, XCf, XCt<bit>_)")
        key = (item.top, item.bottom)
        group = groups.setdefault(key, Group(name, item.top, item.bottom, []))
        if group.name != name:
            raise CentroidError(f"nets {key[0]} and {key[1]} hold devices of {group.name} and {name}")
        group.devices.append(item)

    named = Counter(group.name for group in groups.values())
    for name, count in named.items():
        if count > 1:
            raise CentroidError(f"{name} is on {count} pairs of nets")
    for name in ("C_s", REFERENCE):
        if name not in named:
            raise CentroidError(f"subcircuit {subcircuit.name} has no {name} device")
    return {group.name: group for group in groups.values()}, dummies


# layout

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"GDS {path} is missing")
    if path.stat().st_size == 0:
        raise CentroidError(f"GDS {path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"cannot read GDS {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CentroidError(f"GDS {path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def labels(layout, top):
    found = []
    metals = {CONDUCTORS[name][0]: name for name in METALS}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in metals or info.datatype not in LABEL_PURPOSES:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                position = shape.text_dpos
                found.append((shape.text_string.lower(), metals[info.layer], db.DPoint(position.x, position.y)))
    return found


def connectivity(layout, top):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (number, datatype) in CONDUCTORS.items():
        index = layout.find_layer(number, datatype)
        layers[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)
        extractor.connect(layers[name])
    for lower, upper in STACK:
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def name_nets(extractor, layers, found, ports):
    names = {}
    for text, metal, position in found:
        net = extractor.probe_net(layers[metal], position)
        if net is None:
            raise CentroidError(f"label {text} at ({position.x:.3f}, {position.y:.3f}) um is on no {metal}")
        other = names.setdefault(net.cluster_id, text)
        if other != text:
            raise CentroidError(f"labels {other} and {text} are on one net")
    for port in ports:
        ids = [cluster for cluster, text in names.items() if text == port]
        if not ids:
            raise CentroidError(f"port {port} has no label on metal in the top cell")
        if len(ids) > 1:
            raise CentroidError(f"label {port} is on {len(ids)} nets that are not joined")
    return names


def trace(layout, top, names):
    # Labels count in the top cell only, and the extraction runs flat so that every net is a top net
    found = labels(layout, top)
    top.flatten(-1, True)
    extractor, layers = connectivity(layout, top)
    dbu = layout.dbu
    mim = region(layout, top, MIM)
    if mim.is_empty():
        raise CentroidError("the GDS holds no MIM")
    vmim = region(layout, top, CONDUCTORS["Vmim"])
    metal5 = region(layout, top, CONDUCTORS["Metal5"])
    net_names = name_nets(extractor, layers, found, names)

    units = []
    for polygon in mim.each():
        box = polygon.bbox().to_dtype(dbu)
        where = f"({box.center().x:.3f}, {box.center().y:.3f}) um"
        if not polygon.is_box():
            raise CentroidError(f"MIM at {where} is not a rectangle")
        inside = db.Region(polygon)

        cuts = vmim & inside
        if cuts.is_empty():
            raise CentroidError(f"MIM unit at {where} has no Vmim, so its top plate cannot be traced")
        tops = set()
        for cut in cuts.each():
            net = extractor.probe_net(layers["TopMetal1"], cut.bbox().center().to_dtype(dbu))
            if net is None:
                raise CentroidError(f"Vmim in the MIM unit at {where} has no TopMetal1 over it")
            tops.add(net.cluster_id)
        if len(tops) > 1:
            raise CentroidError(f"top plate of the MIM unit at {where} is on {len(tops)} nets")

        if not (inside - metal5).is_empty():
            raise CentroidError(f"Metal5 does not cover the MIM unit at {where}, so its bottom plate cannot be traced")
        if metal5.interacting(inside).count() != 1:
            raise CentroidError(f"bottom plate of the MIM unit at {where} is split")
        net = extractor.probe_net(layers["Metal5"], box.center())
        if net is None:
            raise CentroidError(f"bottom plate of the MIM unit at {where} cannot be traced")

        top_net = tops.pop()
        units.append(Unit(box, net_names.get(top_net), net_names.get(net.cluster_id), top_net == net.cluster_id))
    return units


# check

def gradient_error(group, reference, axis):
    """Relative change of the ratio group/reference when every unit scales by 1 + g (x - x0)."""
    origin = getattr(reference.centroid(), axis)

    def weighted(units):
        return sum(unit.area * (1 + GRADIENT * (getattr(unit.centre, axis) - origin)) for unit in units)

    plain = sum(unit.area for unit in group.units) / sum(unit.area for unit in reference.units)
    return weighted(group.units) / weighted(reference.units) / plain - 1


def gaps(actives):
    horizontal = []
    vertical = []
    for first in actives:
        for second in actives:
            a, b = first.box, second.box
            if b.left >= a.right and min(a.top, b.top) > max(a.bottom, b.bottom):
                horizontal.append(b.left - a.right)
            if b.bottom >= a.top and min(a.right, b.right) > max(a.left, b.left):
                vertical.append(b.bottom - a.top)
    if not horizontal and not vertical:
        raise CentroidError("fewer than two active units face each other, so the array has no gap")
    gap_x = min(horizontal) if horizontal else min(vertical)
    gap_y = min(vertical) if vertical else min(horizontal)
    return gap_x, gap_y


def ring_fault(units, actives):
    """The first active unit, bottom row first, that lacks a MIM neighbour at the gap on a side or corner."""
    gap_x, gap_y = gaps(actives)
    sides = [side for unit in actives for side in (unit.box.width(), unit.box.height())]
    slack = max(sides) - min(sides) + GRID + 1e-6
    boxes = [unit.box for unit in units]

    def covered(points):
        return any(all(box.contains(point) for point in points) for box in boxes)

    for unit in sorted(actives, key=lambda item: (round(item.centre.y, 3), round(item.centre.x, 3))):
        box = unit.box
        keep = box.enlarged(gap_x - slack, gap_y - slack)
        for other in boxes:
            if other != box and other.overlaps(keep):
                return (f"the MIM at ({other.center().x:.3f}, {other.center().y:.3f}) um is closer than the "
                        f"gap to the unit at {unit.where()}")
        right = box.right + gap_x + slack
        left = box.left - gap_x - slack
        above = box.top + gap_y + slack
        below = box.bottom - gap_y - slack
        low = box.bottom + slack
        high = box.top - slack
        near = box.left + slack
        far = box.right - slack
        places = {
            "right side": [db.DPoint(right, low), db.DPoint(right, high)],
            "left side": [db.DPoint(left, low), db.DPoint(left, high)],
            "upper side": [db.DPoint(near, above), db.DPoint(far, above)],
            "lower side": [db.DPoint(near, below), db.DPoint(far, below)],
            "upper right corner": [db.DPoint(right, above)],
            "upper left corner": [db.DPoint(left, above)],
            "lower right corner": [db.DPoint(right, below)],
            "lower left corner": [db.DPoint(left, below)],
        }
        for place, points in places.items():
            if not covered(points):
                return f"the unit at {unit.where()} has no MIM neighbour at the gap on its {place}"
    return None


def match(units, groups, dummies, failures):
    dummy_nets = {item.top for item in dummies} or {"vss"}
    by_nets = {(group.top, group.bottom): group for group in groups.values()}
    extra_dummies = []
    for unit in units:
        if unit.dummy:
            if unit.top not in dummy_nets:
                failures.append(f"dummy at {unit.where()} has both plates on {unit.top or 'an unlabelled net'}, "
                                f"not {' or '.join(sorted(dummy_nets))}")
            extra_dummies.append(unit)
            continue
        group = by_nets.get((unit.top, unit.bottom))
        if group is None:
            failures.append(f"unit at {unit.where()} has its top plate on {unit.top or 'an unlabelled net'} and "
                            f"its bottom plate on {unit.bottom or 'an unlabelled net'}, "
                            "which no group of the netlist has")
            continue
        group.units.append(unit)

    if dummies:
        expected = sum(item.count for item in dummies)
        if len(extra_dummies) != expected:
            failures.append(f"dummies: {len(extra_dummies)} in the GDS, {expected} in the netlist")

    for group in groups.values():
        expected = Counter()
        for item in group.devices:
            expected[tuple(sorted((round(item.width / GRID), round(item.length / GRID))))] += item.count
        drawn = Counter(unit.size for unit in group.units)
        if sum(drawn.values()) != sum(expected.values()):
            failures.append(f"{group.name}: {sum(drawn.values())} units in the GDS, "
                            f"{sum(expected.values())} in the netlist")
        elif drawn != expected:
            failures.append(f"{group.name}: unit sizes {size_text(drawn)} in the GDS, "
                            f"{size_text(expected)} in the netlist")
    return extra_dummies


def tidy(number, digits=3):
    return round(number, digits) + 0.0


def size_text(counter):
    return ", ".join(f"{count} x {a * GRID:.3f}x{b * GRID:.3f}" for (a, b), count in sorted(counter.items()))


def check(gds, netlist, cell=None):
    layout, top = read_layout(gds)
    cell = cell or top.name
    if top.name != cell:
        raise CentroidError(f"GDS {gds} has top cell {top.name}, not {cell}")
    subcircuit = read_subcircuit(netlist, cell)
    groups, dummies = netlist_groups(subcircuit)
    units = trace(layout, top, subcircuit.ports)

    failures = []
    drawn_dummies = match(units, groups, dummies, failures)
    ordered = [groups[name] for name in RATIO_GROUPS if name in groups]
    ordered += sorted((group for group in groups.values() if group.trim), key=lambda group: group.name)
    actives = [unit for group in ordered if not group.trim for unit in group.units]
    empty = [group.name for group in ordered if not group.units]
    if empty:
        failures.append(f"no unit of {', '.join(empty)} found in the GDS")
        return Result(cell, [], failures, groups, {}, None)

    box = db.DBox()
    for unit in actives:
        box += unit.box
    centre = box.center()
    reference = groups[REFERENCE]
    lines = [
        f"{cell}: {len(units)} MIM units, {len(actives)} of C_s, C_dac and C_f, "
        f"{sum(len(group.units) for group in ordered if group.trim)} trim, {len(drawn_dummies)} dummy",
        f"array centre, the centre of the bounding box of the C_s, C_dac and C_f units: "
        f"x = {centre.x:.3f} um, y = {centre.y:.3f} um",
        f"{'group':<7} {'top':<6} {'bottom':<6} {'units':>5}  {'unit um':<13} {'centroid x, y um':<19} "
        f"{'offset x, y um':<16}",
    ]
    for group in ordered:
        point = group.centroid()
        sizes = sorted({unit.size for unit in group.units})
        size = " ".join(f"{a * GRID:.3f}x{b * GRID:.3f}" for a, b in sizes)
        lines.append(f"{group.name:<7} {group.top:<6} {group.bottom:<6} {len(group.units):>5}  {size:<13} "
                     f"{point.x:8.3f} {point.y:8.3f}   "
                     f"{tidy(point.x - centre.x):+7.3f} {tidy(point.y - centre.y):+7.3f}")

    lines.append(f"gradient {100 * GRADIENT * 100:.0f}% per 100 um, each unit scaled by 1 + g (x - x0) with x0 at "
                 f"the C_f centroid; tolerance {100 * TOLERANCE:.4f}% for each ratio, a tenth of the "
                 f"{100 * MISMATCH_LINE:.1f}% ratio-mismatch line of the reconstruction budget")
    errors = {}
    for group in ordered:
        if group is reference:
            continue
        ratio = f"{group.name}/{REFERENCE}"
        error_x = gradient_error(group, reference, "x")
        error_y = gradient_error(group, reference, "y")
        note = "  (trim, not held)" if group.trim else ""
        lines.append(f"{ratio:<11} error in x = {tidy(100 * error_x, 4):+.4f}%   "
                     f"in y = {tidy(100 * error_y, 4):+.4f}%{note}")
        if not group.trim:
            errors[(ratio, "x")] = error_x
            errors[(ratio, "y")] = error_y
    if errors:
        (ratio, axis), worst = max(errors.items(), key=lambda item: abs(item[1]))
        if abs(worst) >= TOLERANCE:
            failures.append(f"{ratio} moves by {100 * worst:+.4f}% under a 1%/100 um gradient in {axis}, "
                            f"past {100 * TOLERANCE:.4f}%")

    ring = ring_fault(units, actives)
    if ring:
        failures.append(f"dummy ring: {ring}")
        lines.append(f"dummy ring: {ring}")
    else:
        gap_x, gap_y = gaps(actives)
        lines.append(f"dummy ring: every C_s, C_dac and C_f unit has a MIM neighbour on each side and corner "
                     f"(gap {gap_x:.3f} um in x, {gap_y:.3f} um in y)")
    return Result(cell, lines, failures, groups, errors, ring)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menos.layout.centroid", description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", help="subcircuit and top cell (default: the GDS's top cell)")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.netlist, args.cell)
    except CentroidError as error:
        print(f"centroid check FAIL: {error}")
        return 1
    for line in result.lines:
        print(line)
    for failure in result.failures[1:]:
        print(f"fail: {failure}")
    print(result.verdict())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
