"""Guard ring rule: each table group in a closed ring of its tap, tied to its supply; it judges no LVS."""

import argparse
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "GatPoly", "Cont", "Metal1")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2")
CAPACITORS = ("CAP_CMIM",)
LABEL_DATATYPES = (2, 25)
MODELS = {"SG13_HV_NMOS": "n", "SG13_HV_PMOS": "p"}
TAPS = {"ptap": "n", "ntap": "p"}
COLUMNS = ("cell", "group", "devices", "tap", "supply")
SIDES = ("left", "right", "bottom", "top")

# Tap gaps up to 0.20 um are closed before a ring is judged. Act.b allows Activ 0.21 um apart,
# so every gap that DRC passes stays open here, and a narrower one is left to DRC to flag.
TOLERANCE = 0.20


class RuleError(Exception):
    pass


@dataclass
class Group:
    cell: str
    name: str
    devices: list
    tap: str
    supply: str


@dataclass
class Found:
    name: str
    region: db.Region


# table

def device_key(name):
    """A device's name as the flattened schematic gives it: Xota.XMin1 is OTA.XMIN1."""
    parts = name.split(".")
    parts = [part[1:] if part[:1] in "xX" else part for part in parts[:-1]] + parts[-1:]
    return ".".join(parts).upper()


def read_table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"table {path}: {error.strerror}") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"table {path}: {error}") from error
    unknown = set(data) - {"groups"}
    if unknown:
        raise RuleError(f"table {path}: unknown key {', '.join(sorted(unknown))}")
    rows = data.get("groups")
    if not isinstance(rows, list):
        raise RuleError(f"table {path}: no [[groups]] rows")

    groups = []
    for number, row in enumerate(rows, 1):
        where = f"table {path}, row {number}"
        if not isinstance(row, dict):
            raise RuleError(f"{where}: not a table")
        unknown = set(row) - set(COLUMNS)
        if unknown:
            raise RuleError(f"{where}: unknown column {', '.join(sorted(unknown))}")
        missing = [column for column in COLUMNS if column not in row]
        if missing:
            raise RuleError(f"{where}: missing column {', '.join(missing)}")
        for column in ("cell", "group", "tap", "supply"):
            if not isinstance(row[column], str) or not row[column].strip():
                raise RuleError(f"{where}: {column} must be a name")
        devices = row["devices"]
        if not isinstance(devices, list) or not devices or not all(isinstance(name, str) and name.strip()
                                                                   for name in devices):
            raise RuleError(f"{where}: devices must be a list of device names")
        if len({device_key(name) for name in devices}) != len(devices):
            raise RuleError(f"{where}: a device is named twice")
        if row["tap"] not in TAPS:
            raise RuleError(f"{where}: tap {row['tap']!r} is neither ptap nor ntap")
        groups.append(Group(row["cell"], row["group"], devices, row["tap"], row["supply"]))

    names = [(group.cell, group.name) for group in groups]
    for cell, name in names:
        if names.count((cell, name)) > 1:
            raise RuleError(f"table {path}: group {name!r} of {cell} appears twice")
    return groups


# schematic

class Transistors(db.NetlistSpiceReaderDelegate):
    """Reads the kit's X calls of sg13_hv_nmos and sg13_hv_pmos as three-terminal MOS devices."""

    def __init__(self):
        super().__init__()
        self.with_capacitors = set()

    def wants_subcircuit(self, name):
        return name.upper() in MODELS or name.upper() in CAPACITORS

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element == "X" and model.upper() in CAPACITORS:
            # the rule extracts no capacitor from the layout either
            self.with_capacitors.add(circuit.name)
            return True
        if element != "X" or model.upper() not in MODELS:
            # The kit's MOS models are subcircuits, so an M card naming one is a netlist error that
            # the reader would otherwise take for a four-terminal MOS
            if model.upper() in MODELS:
                self.error(f"{element}{name}: {model.lower()} is a subcircuit of the kit and needs an X call")
            return super().element(circuit, element, name, model, value, nets, parameters)
        if len(nets) != 4:
            self.error(f"{element}{name}: {model} needs four nodes, got {len(nets)}")
        if "W" not in parameters or "L" not in parameters:
            self.error(f"{element}{name}: {model} needs w and l")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model.upper())
        if device_class is None:
            device_class = db.DeviceClassMOS3Transistor()
            device_class.name = model.upper()
            netlist.add(device_class)
        device = circuit.create_device(device_class, element + name)
        for terminal, net in zip(("D", "G", "S"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", parameters["W"] * 1e6)
        device.set_parameter("L", parameters["L"] * 1e6)
        return True


def read_schematic(path, cell, library=()):
    """The cell's subcircuit, flattened, with the subcircuits it calls from the library files."""
    texts = []
    for source in [*[item for item in library if Path(item).resolve() != Path(path).resolve()], path]:
        if not Path(source).is_file():
            raise RuleError(f"schematic {source} is missing")
        try:
            texts.append(Path(source).read_text(errors="replace"))
        except OSError as error:
            raise RuleError(f"schematic {source}: {error.strerror}") from error
    text = "\n".join(texts)
    lines = [line.split()[0].lower() for line in text.splitlines() if line.strip()]
    if lines.count(".subckt") != lines.count(".ends"):
        raise RuleError(f"schematic {path}: {lines.count('.subckt')} .subckt lines but {lines.count('.ends')} .ends")
    netlist = db.Netlist()
    reader = Transistors()
    with tempfile.TemporaryDirectory(prefix="guard-rings-") as folder:
        joined = Path(folder) / Path(path).name
        joined.write_text(text)
        try:
            netlist.read(str(joined), db.NetlistSpiceReader(reader))
        except RuntimeError as error:
            raise RuleError(f"schematic {path}: {str(error).splitlines()[0]}") from error
    circuit = netlist.circuit_by_name(cell.upper())
    if circuit is None:
        raise RuleError(f"schematic {path} has no subcircuit {cell}")
    for subcircuit in circuit.each_subcircuit():
        called = subcircuit.circuit_ref()
        if called.name in reader.with_capacitors:
            continue
        if not any(True for _ in called.each_device()) and not any(True for _ in called.each_subcircuit()):
            raise RuleError(f"schematic {path}: {subcircuit.name} calls {subcircuit.circuit_ref().name}, "
                            f"which holds no devices")
    netlist.flatten_circuits([child for child in netlist.each_circuit() if child is not circuit])
    netlist.combine_devices()
    if not any(True for _ in circuit.each_device()):
        raise RuleError(f"schematic {path}: subcircuit {cell} holds no transistors")
    return netlist, circuit


# layout

def flat(region):
    return db.Region(list(region.each()))


def wire(l2n, layout, layer):
    """Metal1 up to Metal4 through their vias, with the labels of each metal."""

    # connect(a, b) leaves a and b unconnected within themselves, so each is declared alone too
    for name in STACK:
        l2n.connect(layer[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layer[lower], layer[upper])
    for name in METALS:
        for datatype in LABEL_DATATYPES:
            labels = l2n.make_text_layer(layout.layer(LAYERS[name][0], datatype), f"{name}.{datatype}")
            l2n.connect(layer[name], labels)


class Extraction:
    """Transistors, taps and nets of one flattened cell."""

    def __init__(self, layout, cell):
        present = {(info.layer, info.datatype) for info in layout.layer_infos()}
        for name in REQUIRED:
            if LAYERS[name] not in present:
                raise RuleError(f"{cell.name}: layer {name} {LAYERS[name][0]}/{LAYERS[name][1]} is missing")
        cell.flatten(True)
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        l2n = self.l2n
        layer = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}

        # diffusion and gates
        activ, poly, psd, nwell, thick = (layer[name] for name in ("Activ", "GatPoly", "pSD", "NWell",
                                                                    "ThickGateOx"))
        n_activ, p_activ = activ - psd, activ & psd
        gate = poly & activ
        n_gate = (gate & n_activ & thick) - nwell
        p_gate = gate & p_activ & thick & nwell
        n_diffusion = (n_activ - nwell) - poly
        p_diffusion = (p_activ & nwell) - poly
        ptap = (p_activ - nwell) - poly
        ntap = (n_activ & nwell) - poly
        for name, region in (("ngate", n_gate), ("pgate", p_gate), ("nsd", n_diffusion), ("psd", p_diffusion),
                             ("ptap", ptap), ("ntap", ntap)):
            l2n.register(region, name)
            layer[name] = region

        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("SG13_HV_NMOS"),
                            {"SD": n_diffusion, "G": n_gate})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("SG13_HV_PMOS"),
                            {"SD": p_diffusion, "G": p_gate})

        # wells and substrate stay unconnected, so a ring reaches its supply only through metal
        for region in (n_gate, p_gate, n_diffusion, p_diffusion, ptap, ntap, poly):
            l2n.connect(region)
        for region in (n_diffusion, p_diffusion, ptap, ntap, poly):
            l2n.connect(region, layer["Cont"])
        for region in (n_gate, p_gate):
            l2n.connect(region, poly)
        wire(l2n, layout, layer)
        l2n.connect(layer["Cont"])
        l2n.connect(layer["Cont"], layer["Metal1"])
        l2n.extract_netlist()

        # metal alone, so that a ring whose diffusion touches a tied tap still needs its own metal
        self.metal = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        metal = {name: self.metal.make_layer(layout.layer(*LAYERS[name]), name) for name in STACK}
        wire(self.metal, layout, metal)
        self.metal.extract_netlist()
        self.metal1 = metal["Metal1"]
        self.metal1_shapes = flat(metal["Metal1"])

        self.netlist = l2n.netlist()
        self.netlist.make_top_level_pins()
        self.netlist.combine_devices()
        self.circuit = self.netlist.circuit_by_name(cell.name)
        self.layer = layer
        self.taps = {"ptap": flat(ptap), "ntap": flat(ntap)}
        self.contacts = flat(layer["Cont"])
        self.activ = flat(activ)
        self.poly = flat(poly)

    def region_of(self, device):
        """Gate and source/drain diffusion of a layout device, every combined finger included."""
        internal = self.l2n.internal_layout()
        parts = [(device.device_abstract, db.DCplxTrans())]
        parts += [(reference.device_abstract, reference.trans) for reference in device.each_combined_abstract()]
        region = db.Region()
        for abstract, trans in parts:
            placement = db.ICplxTrans(device.trans * trans, internal.dbu)
            cell = internal.cell(abstract.cell_index())
            for index in internal.layer_indexes():
                region.insert(db.Region(cell.begin_shapes_rec(index)).transformed(placement))
        return (region & self.activ).merged()

    def net_at(self, region, polygon, extraction=None):
        inside = polygon.decompose_trapezoids()[0].bbox().center()
        net = (extraction or self.l2n).probe_net(region, inside)
        if net is None:
            return None
        return net.name or f"unlabelled {net.expanded_name()}"


def pair_devices(extraction, schematic, circuit):
    """Layout devices paired with each schematic device by name.

    NetlistComparer only finds which extracted transistors stand for which schematic device. The
    comparison's verdict is not used, because LVS is judged at sign-off.
    """
    layout_netlist = extraction.netlist
    comparer = db.NetlistComparer()
    comparer.same_circuits(extraction.circuit, circuit)
    for model in MODELS:
        layout_class = layout_netlist.device_class_by_name(model)
        schematic_class = schematic.device_class_by_name(model)
        if layout_class is not None and schematic_class is not None:
            comparer.same_device_classes(layout_class, schematic_class)
    cross = db.NetlistCrossReference()
    comparer.compare(layout_netlist, schematic, cross)

    pairs = {}
    for circuits in cross.each_circuit_pair():
        if circuits.second() is None or circuits.second().name != circuit.name:
            continue
        for devices in cross.each_device_pair(circuits):
            if devices.first() is None or devices.second() is None:
                continue
            pairs.setdefault(devices.second().name.upper(), []).append(devices.first())
    return pairs


# rings

@dataclass
class Ring:
    outline: db.Polygon
    holes: db.Region
    held: list
    partly: list


def rings(taps, poly, found, dbu):
    """Closed rings of the tap region, each with the devices that its holes hold whole.

    A ring that shares a side with an inner ring has a hole on each side of it, so the devices
    of one ring may sit in different holes.
    """
    grow = int(round(TOLERANCE / 2 / dbu))

    # Corners grow as an octagon inside the circle of the tolerance, so a diagonal gap closes
    # only when it is no wider than the tolerance. Poly across a tap cuts its implant, so a cut
    # is opened again after the gaps are closed.
    closed = (taps.sized(grow, grow, 0).sized(-grow, -grow, 0) - poly).merged()
    result = []
    for outline in closed.each():
        holes, held, partly = db.Region(), [], []
        for index in range(outline.holes()):
            hole = db.Region(db.Polygon(list(outline.each_point_hole(index))))
            inside = [device.name for device in found if (device.region - hole).is_empty()]
            partly += [device.name for device in found
                       if device.name not in inside and not (device.region & hole).is_empty()]
            if inside:
                holes += hole
                held += inside
        if held or partly:
            result.append(Ring(outline, holes, held, partly))
    return result


def contacts_by_side(extraction, pieces, holes, supply):
    """Contacts under Metal1 on each side of a ring: those that reach the supply, and all.

    A contact is on the right side when the holes lie to its left along its row and not to its
    right, and so on for the other sides, which also holds for a ring that is not a rectangle.
    """
    contacts = extraction.contacts.inside(pieces).interacting(extraction.metal1_shapes)
    reach = holes.bbox().enlarged(1, 1)
    counts = {side: [0, 0] for side in SIDES}
    for contact in contacts.each():
        center = contact.bbox().center()
        rays = {
            "left": db.Box(center.x, center.y - 1, reach.right, center.y + 1),
            "right": db.Box(reach.left, center.y - 1, center.x, center.y + 1),
            "bottom": db.Box(center.x - 1, center.y, center.x + 1, reach.top),
            "top": db.Box(center.x - 1, reach.bottom, center.x + 1, center.y),
        }
        hits = {side: not (holes & db.Region(ray)).is_empty() for side, ray in rays.items()}
        opposite = {"left": "right", "right": "left", "bottom": "top", "top": "bottom"}
        sides = [side for side in SIDES if hits[side] and not hits[opposite[side]]]
        net = extraction.net_at(extraction.metal1, contact, extraction.metal)
        for side in sides:
            counts[side][1] += 1
            if net == supply:
                counts[side][0] += 1
    return counts


def um_box(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.2f}, {box.bottom:.2f})-({box.right:.2f}, {box.top:.2f}) um"


def judge(extraction, group, found, others=()):
    """Print the ring of one group and return True when it passes.

    A ring that also holds a device outside the group is not the group's ring: an input pair
    inside the ring of its whole half still needs one of its own.
    """
    dbu = extraction.dbu
    need = group.tap
    other = "ntap" if need == "ptap" else "ptap"
    names = [device.name for device in found]
    around = rings(extraction.taps[need], extraction.poly, found, dbu)
    whole = [ring for ring in around if len(ring.held) == len(found)]
    partly = [ring for ring in around if ring.partly]
    shared = {}
    for ring in whole:
        strangers = [device.name for device in others if not (device.region & ring.holes).is_empty()]
        if strangers:
            shared[id(ring)] = strangers
    crowded = [ring for ring in whole if id(ring) in shared]
    whole = [ring for ring in whole if id(ring) not in shared]

    if not whole and crowded:
        ring = min(crowded, key=lambda ring: ring.outline.bbox().area())
        print(f"  fail: the closed {need} ring {um_box(ring.outline.bbox(), dbu)} also holds "
              f"{', '.join(shared[id(ring)])}, which are not of the group; it needs a ring of its own")
        return False
    if not whole:
        if any(len(ring.held) == len(found) for ring in rings(extraction.taps[other], extraction.poly, found, dbu)):
            print(f"  fail: a closed {other} ring surrounds the group, which needs a {need} ring")
        elif partly:
            ring = partly[0]
            print(f"  fail: {', '.join(ring.partly)} only partly inside the closed {need} ring "
                  f"{um_box(ring.outline.bbox(), dbu)}")
        elif any(ring.held for ring in around):
            best = max(around, key=lambda ring: len(ring.held))
            outside = [name for name in names if name not in best.held]
            print(f"  fail: no closed {need} ring holds every device; the fullest, "
                  f"{um_box(best.outline.bbox(), dbu)}, leaves out {', '.join(outside)}")
        else:
            print(f"  fail: no closed {need} ring around any of {', '.join(names)} "
                  f"(gaps up to {TOLERANCE:.2f} um closed)")
        return False

    # a tied ring passes even if a tighter one is not tied
    whole.sort(key=lambda ring: ring.outline.bbox().area())
    verdicts = []
    for ring in whole:
        pieces = extraction.taps[need] & db.Region(ring.outline)
        nets = sorted({extraction.net_at(extraction.layer[need], piece) or "no net" for piece in pieces.each()})
        counts = contacts_by_side(extraction, pieces, ring.holes, group.supply)
        tied = nets == [group.supply] and all(counts[side][0] > 0 for side in SIDES)
        verdicts.append((tied, ring, nets, counts))
    tied, ring, nets, counts = next((verdict for verdict in verdicts if verdict[0]), verdicts[0])

    sides = ", ".join(f"{side} {counts[side][0]}/{counts[side][1]}" for side in SIDES)
    print(f"  ring {need} {um_box(ring.outline.bbox(), dbu)}, net {', '.join(nets)}")
    print(f"  contacts to Metal1 on {group.supply} by side: {sides}")
    if tied:
        print("  pass")
        return True
    if nets != [group.supply]:
        print(f"  fail: the {need} ring is on {', '.join(nets)}, not {group.supply}")
    else:
        bare = [side for side in SIDES if counts[side][0] == 0]
        print(f"  fail: the {need} ring has no contact to Metal1 on {group.supply} on its {', '.join(bare)} side")
    return False


# cells

def read_layout(path, cell_name):
    if not Path(path).is_file():
        raise RuleError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"GDS {path}: {str(error).splitlines()[0]}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"GDS {path} has no cell {cell_name}")
    return layout, cell


def check_cell(cell_name, gds, schematic_path, groups, library=()):
    layout, cell = read_layout(gds, cell_name)
    if schematic_path is not None and not schematic_path.is_file():
        raise RuleError(f"schematic {schematic_path} is missing")
    if not groups:
        print(f"{cell_name}: no guard ring groups in the table, pass")
        return 0
    if schematic_path is None:
        raise RuleError(f"{cell_name}: the table has groups for it but no schematic was given")
    schematic, circuit = read_schematic(schematic_path, cell_name, library)
    extraction = Extraction(layout, cell)
    if extraction.circuit is None:
        raise RuleError(f"{cell_name}: no circuit was extracted from {gds}")
    pairs = pair_devices(extraction, schematic, circuit)
    known = {device.name.upper(): device for device in circuit.each_device()}
    names = {layout_device.id(): known[key].name if key in known else key
             for key, matched in pairs.items() for layout_device in matched}
    everyone = {}
    for layout_device in extraction.circuit.each_device():
        name = names.get(layout_device.id(), f"unpaired layout device {layout_device.expanded_name()}")
        everyone.setdefault(name, db.Region())
        everyone[name] += extraction.region_of(layout_device)

    failed = 0
    for group in groups:
        print(f"{cell_name}: {group.name} ({group.tap} ring to {group.supply})")
        found, lost = [], []
        for name in group.devices:
            key = device_key(name)
            device = known.get(key)
            if device is None:
                lost.append(f"{name} is not in {schematic_path}")
                continue
            polarity = MODELS.get(device.device_class().name)
            if polarity is None:
                lost.append(f"{name} is a {device.device_class().name.lower()}, not a high-voltage MOS of the kit")
                continue
            if polarity != TAPS[group.tap]:
                lost.append(f"{name} is a {polarity}-device, which a {group.tap} ring does not guard")
                continue
            matched = pairs.get(key, [])
            if not matched:
                lost.append(f"{name} was not found in the layout")
                continue
            region = db.Region()
            for layout_device in matched:
                region += extraction.region_of(layout_device)
            region.merge()
            found.append(Found(name, region))
            fingers = sum(1 + len(list(layout_device.each_combined_abstract())) for layout_device in matched)
            print(f"  {name} {device.device_class().name.lower()} at {um_box(region.bbox(), extraction.dbu)}, "
                  f"{fingers} finger{'s' if fingers > 1 else ''}")
        for message in lost:
            print(f"  fail: {message}")
        if lost:
            failed += 1
            continue
        members = {device_key(name) for name in group.devices}
        others = [Found(name, region) for name, region in everyone.items() if name.upper() not in members]
        if not judge(extraction, group, found, others):
            failed += 1
    return failed


def parse_cell(text):
    name, equals, paths = text.partition("=")
    if not equals or not name or not paths:
        raise RuleError(f"cell argument {text!r} is not CELL=GDS or CELL=GDS:SCHEMATIC")
    gds, colon, schematic = paths.partition(":")
    if not gds or (colon and not schematic):
        raise RuleError(f"cell argument {text!r} is not CELL=GDS or CELL=GDS:SCHEMATIC")
    return name, Path(gds), Path(schematic) if schematic else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard ring rule on built GDS cells.")
    parser.add_argument("--table", type=Path, required=True, help="guard ring table (TOML)")
    parser.add_argument("--library", type=Path, action="append", default=[],
                        help="schematic that defines subcircuits the cells call (repeatable)")
    parser.add_argument("cells", nargs="+", metavar="CELL=GDS[:SCHEMATIC]")
    args = parser.parse_args(argv)

    try:
        groups = read_table(args.table)
        cells = {}
        for text in args.cells:
            name, gds, schematic = parse_cell(text)
            if name in cells:
                raise RuleError(f"cell {name} is given twice")
            cells[name] = (gds, schematic)
        ungiven = sorted({group.cell for group in groups} - set(cells))
        if ungiven:
            raise RuleError(f"no GDS given for {', '.join(ungiven)}, which the table names")
        failed = 0
        total = 0
        for name, (gds, schematic) in cells.items():
            mine = [group for group in groups if group.cell == name]
            total += len(mine)
            failed += check_cell(name, gds, schematic, mine, args.library)
    except RuleError as error:
        print(f"guard rings: error: {error}")
        return 2

    print(f"guard rings: {total - failed} of {total} groups pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
