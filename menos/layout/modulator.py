"""Layout of the HG and LG modulators around their array, OTA and comparator cells."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .. import ROOT, netlist, sizes
from ..netlist import CHANNEL_DEVICES, MODULATOR_PORTS, MODULATOR_SHARES, NetlistError
from ..spec import SpecError
from . import cap_array, comparator, ota
from .comparator import Reach
from .pcells import (GRID, LINE, PAD, PITCH, TAP, VIA_HALF, WELL_MARGIN, Band, Canvas, LayoutError, Line, Mos, Pin,
                     Stack, TapRow, snap, uprights)

WIDTH = 48.0
MARGIN = 1.0
SIZES = ROOT / "cells" / "channel_sizes.toml"
SPEC = ROOT / "specs" / "channel.toml"
OTA_SIZES = {"hg": ROOT / "cells" / "ota_sizes.toml", "lg": ROOT / "cells" / "ota_lg_sizes.toml"}
COMPARATOR_SIZES = ROOT / "cells" / "comparator_sizes.toml"

# supplies in Metal4 up both edges of the column
EDGE = 0.6
SUPPLY_X = {"vdd": 0.4, "vss": WIDTH - 0.4}

# Switches as the netlist names them: size, drain, gate, source
SWITCHES = {
    "XMin_n": ("input_n", "vin", "phia", "bs"), "XMin_p": ("input_p", "vin", "phiab", "bs"),
    "XMin_cm": ("plate_cm", "bs", "phib", "vcm"),
    "XMref_p": ("ref_p", "vrefp", "dac", "ref"), "XMref_n": ("ref_n", "vrefn", "dac", "ref"),
    "XMda_n": ("dac_n", "ref", "phia", "bd"), "XMda_p": ("dac_p", "ref", "phiab", "bd"),
    "XMda_cm": ("plate_cm", "bd", "phib", "vcm"),
    "XMtop_cm": ("top_cm", "top", "phi1e", "vcm"), "XMtop_sum": ("top_sum", "top", "phi2e", "sum"),
    "XMreset": ("rstn", "sum", "rst", "out"),
    "XMhold_n": ("holdn", "out", "hold", "vo"), "XMhold_p": ("holdp", "out", "holdb", "vo"),
    "XMhold_dn": ("holddn", "vo", "holdb", "vo"), "XMhold_dp": ("holddp", "vo", "hold", "vo"),
}

# Rows from the top (the p row first) and columns from the left. The C_s and C_dac switches stand
# side by side with the same devices in the same rows.
ROWS = {
    "hg": (("XMref_p", "XMtrim3_cm", "XMtrim2_cm", "XMhold_dp", "XMtrim1_cm", "XMtrim0_cm", "XMhold_p", "XMin_p",
            "XMda_p", None),
           ("XMref_n", "XMtrim3", "XMtrim2", "XMhold_dn", "XMtrim1", "XMtrim0", "XMhold_n", "XMin_n", "XMda_n", None),
           ("XMtop_cm", None, None, None, None, None, "XMreset", "XMin_cm", "XMda_cm", "XMtop_sum")),
    "lg": ((None, "XMin_p", "XMda_p", None, "XMref_p", "XMhold_p", "XMhold_dp", None, None, None),
           ("XMin_cm", "XMin_n", "XMda_n", "XMda_cm", "XMref_n", "XMhold_n", "XMhold_dn", "XMtop_cm", "XMtop_sum",
            "XMreset")),
}
COLUMN_SPACE = 0.2

# Column edges where they are not even. In HG each trim switch pair stands under its port of the
# array (t3, t2, t1 and t0 at 10, 14, 22 and 26 um), so that t_k runs straight down to both.
EDGES = {"hg": (2.0, 8.0, 12.0, 16.0, 20.0, 24.0, 28.0, 32.0, 36.0, 40.0, 46.0)}

# Pads over and under the switches. A port's pad stands under the column of the switch named, and
# the ports that only p-devices use leave upward, so that their lines do not cross the n rows.
PAD_WIDTH = 1.0
PAD_SPACE = 0.3
PAD_HEIGHT = 0.5
PAD_STEP = 0.05
PAD_INSET = 1.6
KEEP = 0.75              # pad to a line that changes layer over or under the OTA
PORT_COLUMNS = {"vin": "XMin_n", "phia": "XMin_n", "phiab": "XMin_p", "phib": "XMin_cm", "vcm": "XMda_cm",
                "vrefp": "XMref_p", "vrefn": "XMref_n", "dac": "XMref_n", "hold": "XMhold_n", "holdb": "XMhold_p",
                "vo": "XMhold_dn", "phi1e": "XMtop_cm", "phi2e": "XMtop_sum", "rst": "XMreset",
                "trim0": "XMtrim0", "trim1": "XMtrim1", "trim2": "XMtrim2", "trim3": "XMtrim3"}
UPWARD = ("vrefp", "phiab")

# The bottom plates' pads stand over their switches and jog in Metal5 to the array's ports
JOGGED = {"bd": "XMda_cm", "bs": "XMin_cm"}
JOG_FIRST = 0.8
JOG_STEP = 0.6

# lines and gaps
PORT_LINE = 0.3
BOTTOM = 1.0             # bottom edge to the comparator, for the latch line
BELOW_OTA = 2.0          # OTA to comparator: out, vcm, cmp and ibias change layer here
ABOVE_OTA = 1.2          # OTA to the switches: vcmo changes layer here
UNDER_ARRAY = 3.2        # header pads to the array's bottom edge

# hold capacitor over the OTA, its Metal5 plate on vss at the right edge
HOLD_RIGHT = WIDTH - 0.905
HOLD_CONTACT = 1.64      # TM1.a


class Pads:
    """Metal2 pads at fixed places across the column, where the switches' lines end.

    The stack lands one Metal3 line on each pad; the modulator carries each net on from there to
    the array's port above the switches or to the OTA and the bottom edge below them.
    """

    def __init__(self, pads, well):
        self.pads = dict(pads)
        self.well = well
        self.rail = None

    def extent(self):
        return 0.0, PAD_HEIGHT

    def draw(self, canvas, left, right, y):
        return [Pin(net, "Metal2", canvas.rect("Metal2", x - width / 2, y, x + width / 2, y + PAD_HEIGHT))
                for net, (x, width) in self.pads.items()]


class Switches(Stack):
    """The stack of the switch rows. Lines keep to a grid of the line pitch where their pins allow,
    so that they pack across a column, and lines of one net may lie on each other."""

    def _column(self, net, lows, highs, low, high):
        start = snap(max(max(lows), self.left) + VIA_HALF)
        stop = snap(min(min(highs), self.right) - VIA_HALF)
        if stop < start:
            return None
        middle = (start + stop) / 2
        on_grid = [snap(k * PITCH) for k in range(int(start / PITCH) - 1, int(stop / PITCH) + 2)
                   if start - 1e-6 <= k * PITCH <= stop + 1e-6]
        steps = int(round((stop - start) / GRID))
        rest = sorted((snap(start + k * GRID) for k in range(steps + 1)), key=lambda x: abs(x - middle))
        for x in sorted(on_grid, key=lambda x: abs(x - middle)) + rest:
            if all((line.net == net and abs(line.x - x) < 1e-6) or line.high + LINE < low or high + LINE < line.low
                   or abs(line.x - x) >= PITCH - 1e-6 for line in self.lines):
                self.lines.append(Line(net, x, low, high))
                return x
        return None


class Columns(Band):
    """Devices on one baseline, each centred in its own column of the cell, so that a device stands
    over the devices of the other rows that share its nets."""

    def __init__(self, placed, spans, well="p"):
        super().__init__([device for device, _ in placed], well=well)
        self.placed = placed
        self.spans = spans

    def draw(self, canvas, left, right, y):
        pins = []
        for device, column in self.placed:
            low, high = self.spans[column]
            pins += device.draw(left + (low + high - device.width) / 2, y)
        return pins


class Modulator:
    """One modulator cell: the array above its switches, the OTA and the comparator below them.

    The switches sit in a stack of their own, n-channel under a ptap rail and p-channel in a well
    closed by an ntap rail, with a row of pads above for the array's ports and one below for the
    OTA's inputs and the cell's ports. The ports run in Metal4 over the OTA and the comparator to
    the bottom edge, the supplies up both edges. The comparator is mirrored so that its inputs
    face the OTA's output across a short gap, and the hold capacitor lies over the OTA with its
    vss plate shielding the lines beneath.
    """

    def __init__(self, modulator, sizes_path=SIZES, spec_path=SPEC, ota_sizes=None,
                 comparator_sizes=COMPARATOR_SIZES):
        if modulator not in MODULATOR_PORTS:
            raise LayoutError(f"no modulator {modulator!r}")
        self.modulator = modulator
        self.name = f"modulator_{modulator}"
        self.devices, _ = sizes.read(sizes_path, required=CHANNEL_DEVICES, bias=True)
        self.trim_bits = int(netlist.trim_table(sizes_path)["bits"]) if modulator == "hg" else 0
        self.hold_side = netlist.cmim_side(_hold_ff(spec_path))
        self.sizes_path, self.spec_path = sizes_path, spec_path
        self.ota_sizes = ota_sizes or OTA_SIZES[modulator]
        self.comparator_sizes = comparator_sizes
        self.canvas = Canvas(self.name)
        self.pins = []

    # cells placed as instances

    def child(self, name, path):
        source = db.Layout()
        source.read(str(path))
        cell = self.canvas.layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        return cell

    def children(self, folder):
        folder = Path(folder)
        cap_array.build(self.modulator, self.sizes_path, self.spec_path, folder / "array.gds")
        ota.build(self.ota_sizes, folder / "ota.gds", cell=netlist.MODULATOR_OTAS[self.modulator])
        comparator.build(self.comparator_sizes, folder / "comparator.gds")
        self.array = self.child(f"cap_array_{self.modulator}", folder / "array.gds")
        self.ota = self.child(netlist.MODULATOR_OTAS[self.modulator], folder / "ota.gds")
        self.comparator = self.child("comparator", folder / "comparator.gds")

    def place(self, cell, x, y, mirror=False):
        transform = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.canvas.top.insert(db.DCellInstArray(cell.cell_index(), transform))

    def ports_of(self, cell, x, y, mirror=False):
        """Port boxes of a placed cell from its labels, in the modulator's coordinates."""
        found = {}
        layout = self.canvas.layout
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 2:
                continue
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            boxes = [shape.dbbox() for shape in cell.shapes(index).each() if shape.is_box()]
            for text in texts:
                point = text.dtext.trans.disp
                box = next((box for box in boxes if box.contains(db.DPoint(point.x, point.y))), None)
                if box is None:
                    continue
                if mirror:
                    box = db.DBox(box.left, -box.top, box.right, -box.bottom)
                found[text.text_string] = (info.layer, box.moved(x, y))
        return found

    # switches

    def mos(self, name, kind, drain, gate, source):
        device = self.devices[kind]
        return Mos(self.canvas, name, device["model"], device["w"] / device["ng"], device["l"],
                   [gate] * device["ng"], [source if index % 2 else drain for index in range(device["ng"] + 1)])

    def switches(self):
        """The modulator's own transistors in rows of columns across the cell, a p row over one or
        two n rows. A device stands over the devices of the other rows that share its nets."""
        devices = dict(SWITCHES)
        for bit in range(self.trim_bits):
            devices[f"XMtrim{bit}"] = ("trimn", f"t{bit}", f"trim{bit}", "top")
            devices[f"XMtrim{bit}_cm"] = ("trimp", f"t{bit}", f"trim{bit}", "vcm")
        rows = ROWS[self.modulator]
        count = len(rows[0])
        edges = EDGES.get(self.modulator) or [2 * MARGIN + index * (WIDTH - 4 * MARGIN) / count
                                               for index in range(count + 1)]
        if len(edges) != count + 1:
            raise LayoutError(f"{self.name}: {len(edges) - 1} column spans for {count} columns")
        spans = list(zip(edges, edges[1:]))
        self.spans = {name: spans[index] for row in rows for index, name in enumerate(row) if name}
        self.places = {name: (low + high) / 2 for name, (low, high) in self.spans.items()}
        missing = sorted(set(devices) - set(self.places))
        if missing:
            raise LayoutError(f"{self.name}: no place for {', '.join(missing)}")
        placed = []
        for row in rows:
            if len(row) != count:
                raise LayoutError(f"{self.name}: rows of {len(row)} and {count} columns")
            placed.append([])
            for index, name in enumerate(row):
                if name:
                    device = self.mos(name, *devices[name])
                    room = spans[index][1] - spans[index][0]
                    if device.width > room:
                        raise LayoutError(f"{name} is {device.width:.2f} um wide, more than its column of {room:.2f} um")
                    # tracks and straps run across the whole column, less a line's space at the sides
                    placed[-1].append((Reach(device, snap((room - device.width) / 2 - COLUMN_SPACE)), index))
        return placed, spans

    def footer(self, array_x):
        """Pads of the nets that leave downward: sum and out over the OTA's inputs, each port under
        its own column, and none over the lines that change layer between the OTA and comparator."""
        pads = {"sum": (self.ota_ports["inn"][1].center().x, LINE),
                "out": (self.ota_ports["out"][1].center().x, LINE)}
        kept = [self.ota_ports["inp"][1].center().x, *(self.comparator_ports[name][1].center().x
                                                       for name in ("inp", "inn", "outp"))]
        kept.append(self.ota_ports["ibias"][1].center().x)
        kept += [x for x, _ in self.header(array_x).values()]
        return self.spread(pads, [net for net in PORT_COLUMNS if net not in UPWARD], kept)

    def spread(self, pads, nets, kept):
        """Pads of the ports given, each as near the middle of its column as the others allow."""
        for net in nets:
            if net not in MODULATOR_PORTS[self.modulator] and net not in JOGGED:
                continue
            wanted = self.places[PORT_COLUMNS.get(net) or JOGGED[net]]
            for step in range(800):
                x = snap(wanted + (step + 1) // 2 * PAD_STEP * (1 if step % 2 else -1))
                if PAD_INSET <= x <= WIDTH - PAD_INSET and \
                        all(abs(x - other) >= (PAD_WIDTH + width) / 2 + PAD_SPACE for other, width in pads.values()) \
                        and all(abs(x - other) >= KEEP for other in kept):
                    pads[net] = (x, PAD_WIDTH)
                    break
            else:
                raise LayoutError(f"no room for the pad of {net} beside the switches")
        return pads

    def header(self, array_x):
        """Pads over the switches: the array's ports, and the ports that only p-devices use, which
        leave in Metal4 over the switches rather than between the n-devices."""
        if getattr(self, "_header", None) is None:
            pads = {net: (array_x + box.center().x, PAD_WIDTH) for net, (_, box) in self.array_ports.items()
                    if net not in ("vss", *JOGGED)}
            kept = [self.ota_ports[name][1].center().x for name in ("inp", "inn", "out", "ibias")]
            kept += [self.comparator_ports[name][1].center().x for name in ("inp", "inn", "outp")]
            self._header = self.spread(pads, (*JOGGED, *UPWARD), kept)
        return self._header

    def stack(self, array_x):
        """Run the switch stack into a cell of its own and return the cell and its height."""
        canvas = self.canvas
        cell = canvas.layout.create_cell(f"{self.name}_switches")
        outer, canvas.top = canvas.top, cell
        try:
            rows, spans = self.switches()
            self.header_pads = Pads(self.header(array_x), "n")
            for bit in range(self.trim_bits):
                low, high = self.spans[f"XMtrim{bit}"]
                if not low + PAD_WIDTH / 2 <= self.header_pads.pads[f"t{bit}"][0] <= high - PAD_WIDTH / 2:
                    raise LayoutError(f"the array's port t{bit} is not over the column of XMtrim{bit}")
            self.footer_pads = Pads(self.footer(array_x), "p")
            rail_top = TapRow("ntap1", "vdd", rail=True)
            well_row = TapRow("ntap1", "vdd")
            rail_bottom = TapRow("ptap1", "vss", rail=True)
            # a ptap row between n rows, the lowest joined to the rail by taps up both ends of the column
            n_rows = [Columns(row, spans) for row in rows[1:]]
            ties = [TapRow("ptap1", "vss") for _ in n_rows[1:]]
            if ties:
                ties[-1] = TapRow("ptap1", "vss", closes=rail_bottom)
            lower = [n_rows[0], *[part for tie, row in zip(ties, n_rows[1:]) for part in (tie, row)]]
            elements = [self.header_pads, rail_top, Columns(rows[0], spans, well="n"), well_row, *lower, rail_bottom,
                        self.footer_pads]
            stack = Switches(canvas, WIDTH, elements, {}, margin=MARGIN)
            stack.run()
            self.rows = {element: origin for element, origin in zip(elements, stack.origins)}
            if ties:
                uprights(canvas, "ptap1", 0.0, WIDTH, self.rows[rail_bottom], self.rows[ties[-1]] + TAP)
            canvas.rect("NWell", 0, self.rows[well_row] - WELL_MARGIN, WIDTH, self.rows[rail_top] + TAP + WELL_MARGIN)
            canvas.rect("ThickGateOx", 0, stack.bottom, WIDTH, self.rows[rail_top] + TAP + WELL_MARGIN)
            self.lines = stack.lines
        finally:
            canvas.top = outer
        return cell, stack.top

    def landing(self, element, net, shift):
        """x and y of the stack's line on a pad, in the modulator's coordinates."""
        x, width = element.pads[net]
        y = self.rows[element] + PAD_HEIGHT / 2 + shift
        xs = [line.x for line in self.lines if line.net == net and line.low - 1e-6 <= y - shift <= line.high + 1e-6
              and x - width / 2 - 1e-6 <= line.x <= x + width / 2 + 1e-6]
        if not xs:
            raise LayoutError(f"no line of the switches reaches the pad of {net}")
        return xs[0], y

    # wiring helpers

    def rect(self, layer, x0, y0, x1, y1):
        return self.canvas.rect(layer, x0, y0, x1, y1)

    def vertical(self, layer, x, low, high, width=PORT_LINE):
        return self.rect(layer, x - width / 2, low, x + width / 2, high)

    def via(self, bottom, top, x, y, pads=()):
        """A via stack, with the Metal pads that its middle layers need for their minimum area."""
        box = self.canvas.via(bottom, top, x, y)
        for layer in pads:
            self.rect(layer, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)
        return box

    def label(self, layer, box, net):
        self.rect(f"{layer}.pin", box.left, box.bottom, box.right, box.top)
        self.canvas.label(f"{layer}.pin", box.center().x, box.center().y, net)
        self.pins.append(net)

    # the cell

    def build(self, out):
        with tempfile.TemporaryDirectory(prefix="menos-modulator-") as folder:
            self.children(folder)
        canvas = self.canvas
        array_box = self.array.dbbox()
        array_x = snap((WIDTH - array_box.width()) / 2)
        self.array_ports = self.ports_of(self.array, 0, 0)
        self.ota_ports = self.ports_of(self.ota, 0, 0)
        self.comparator_ports = self.ports_of(self.comparator, 0, 0, mirror=True)
        switches, switches_height = self.stack(array_x)

        # heights from the bottom edge up
        comparator_height = self.comparator.dbbox().height()
        ota_height = self.ota.dbbox().height()
        comparator_y = BOTTOM + comparator_height
        ota_y = comparator_y + BELOW_OTA
        switches_y = ota_y + ota_height + ABOVE_OTA
        header_y = switches_y + self.rows[self.header_pads] + PAD_HEIGHT / 2
        array_y = snap(header_y + UNDER_ARRAY)
        self.place(self.comparator, 0, comparator_y, mirror=True)
        self.place(self.ota, 0, ota_y)
        self.place(switches, 0, switches_y)
        self.place(self.array, array_x, array_y)
        ota_ports = {net: box.moved(0, ota_y) for net, (_, box) in self.ota_ports.items()}
        comparator_ports = {net: box.moved(0, comparator_y) for net, (_, box) in self.comparator_ports.items()}

        # thick oxide across the gaps between the cells
        canvas.rect("ThickGateOx", 0, BOTTOM, WIDTH, switches_y + 1.0)

        self.array_side(array_x, array_y, switches_y)
        self.upward(switches_y)
        self.below(ota_ports, comparator_ports, ota_y, comparator_y, switches_y)
        self.supplies(array_y, switches_y, ota_y, comparator_y)
        self.hold(ota_y, ota_height, switches_y)

        count = transistors(canvas.layout, canvas.top)
        share = MODULATOR_SHARES[self.modulator]
        if count > share:
            raise LayoutError(f"{self.name} holds {count} transistors, over its share of {share} "
                              f"of the channel's {netlist.DEVICE_BUDGET}")
        missing = [net for net in MODULATOR_PORTS[self.modulator] if net not in self.pins]
        if missing:
            raise LayoutError(f"{self.name}: ports {', '.join(missing)} are not labelled")
        box = canvas.top.dbbox()
        if box.width() > WIDTH + 1e-6:
            raise LayoutError(f"{self.name} is {box.width():.2f} um wide, over the column's {WIDTH:g} um")

        # written under another name first, so that an interrupted write leaves no GDS at out
        partial = Path(out).with_name(f".{Path(out).name}")
        canvas.write(partial)
        os.replace(partial, out)
        return box.width(), box.height(), count

    def array_side(self, array_x, array_y, switches_y):
        """From the header pads up to the array's ports in their own layers; vss to the right edge."""
        for net, (layer, box) in self.array_ports.items():
            layer = {50: "Metal4", 67: "Metal5", 134: "TopMetal2"}[layer]
            port = box.moved(array_x, array_y)
            if net == "vss":
                strip = (array_y - 1.2, array_y - 0.6)
                self.rect("Metal5", port.left, strip[0], port.right, array_y + 0.5)
                self.rect("Metal5", port.left, strip[0], WIDTH - 0.1, strip[1])
                self.via("Metal4", "Metal5", SUPPLY_X["vss"], (strip[0] + strip[1]) / 2)
                continue
            x, y = self.landing(self.header_pads, net, switches_y)
            if net in JOGGED:
                # in Metal5, over the Metal4 uprights of the other ports
                level = y + JOG_FIRST + JOG_STEP * list(JOGGED).index(net)
                self.via("Metal3", "Metal4", x, y)
                self.vertical("Metal4", x, y - 0.1, level + 0.1)
                self.via("Metal4", "Metal5", x, level)
                self.via("Metal4", "Metal5", port.center().x, level)
                self.rect("Metal5", min(x, port.center().x) - PORT_LINE / 2, level - PORT_LINE / 2,
                          max(x, port.center().x) + PORT_LINE / 2, level + PORT_LINE / 2)
                self.rect("Metal4", port.left, level - 0.1, port.right, array_y + 0.5)
            elif layer == "Metal4":
                self.via("Metal3", "Metal4", x, y)
                self.rect("Metal4", min(x - PORT_LINE / 2, port.left), y - 0.1, max(x + PORT_LINE / 2, port.right),
                          array_y + 0.5)
            else:
                # the stack to TopMetal2 stands under the port, so that its big pads keep their spaces
                middle = port.center().x
                self.rect("Metal3", min(x, middle) - VIA_HALF, y - 0.1, max(x, middle) + VIA_HALF, y + 0.1)
                self.via("Metal3", "TopMetal2", middle, y, pads=("Metal4",))
                self.rect("TopMetal2", port.left, y - 1.0, port.right, array_y + 0.5)

    def upward(self, switches_y):
        for net in UPWARD:
            if net in self.header_pads.pads:
                x, y = self.landing(self.header_pads, net, switches_y)
                self.via("Metal3", "Metal4", x, y)
                line = self.vertical("Metal4", x, 0, y + 0.1)
                self.label("Metal4", db.DBox(line.left, 0, line.right, 0.6), net)

    def below(self, ota_ports, comparator_ports, ota_y, comparator_y, switches_y):
        """Pads under the switches to the OTA and down to the bottom edge; the comparator's nets."""
        ota_top = ota_y + self.ota.dbbox().height()
        upper, lower = ota_y - 0.6, ota_y - 1.4
        for net in self.footer_pads.pads:
            x, y = self.landing(self.footer_pads, net, switches_y)
            if net in ("sum", "out"):
                port = ota_ports["inn" if net == "sum" else "out"]
                self.vertical("Metal3", port.center().x, port.bottom, y, LINE)
            if net == "sum":
                continue
            self.via("Metal3", "Metal4", x, y)
            if net == "out":
                # to the comparator's input, beside the OTA's ibias line
                target = comparator_ports["inp"].center().x
                self.vertical("Metal4", x, upper - PORT_LINE / 2, y)
                self.rect("Metal4", min(x, target) - PORT_LINE / 2, upper - PORT_LINE / 2,
                          max(x, target) + PORT_LINE / 2, upper + PORT_LINE / 2)
                self.vertical("Metal4", target, lower, upper)
                self.via("Metal3", "Metal4", target, lower)
                self.vertical("Metal3", target, comparator_ports["inp"].top - 0.6, lower, LINE)
                continue
            line = self.vertical("Metal4", x, 0, y)
            self.label("Metal4", db.DBox(line.left, 0, line.right, 0.6), net)
            if net == "vcm":
                # over to the comparator's other input, above the ibias and cmp vias
                target = comparator_ports["inn"].center().x
                self.via("Metal4", "Metal5", x, upper)
                self.via("Metal4", "Metal5", target, upper)
                self.rect("Metal5", min(x, target) - PORT_LINE / 2, upper - PORT_LINE / 2,
                          max(x, target) + PORT_LINE / 2, upper + PORT_LINE / 2)
                self.vertical("Metal4", target, lower, upper + 0.1)
                self.via("Metal3", "Metal4", target, lower)
                self.vertical("Metal3", target, comparator_ports["inn"].top - 0.6, lower, LINE)

        # vcmo from the OTA's top, ibias from its bottom, cmp from the comparator, latch below it
        inp = ota_ports["inp"]
        self.vertical("Metal3", inp.center().x, inp.bottom, ota_top + ABOVE_OTA / 2, LINE)
        self.via("Metal3", "Metal4", inp.center().x, ota_top + ABOVE_OTA / 2)
        line = self.vertical("Metal4", inp.center().x, 0, ota_top + ABOVE_OTA / 2)
        self.label("Metal4", db.DBox(line.left, 0, line.right, 0.6), "vcmo")
        for net, port in (("ibias", ota_ports["ibias"]), ("cmp", comparator_ports["outp"])):
            x = port.center().x
            self.vertical("Metal3", x, min(port.bottom, lower), max(port.top, lower), LINE)
            self.via("Metal3", "Metal4", x, lower)
            line = self.vertical("Metal4", x, 0, lower + 0.15)
            self.label("Metal4", db.DBox(line.left, 0, line.right, 0.6), net)
        latch = comparator_ports["latch"]
        line = self.vertical("Metal3", latch.center().x, 0, latch.top, LINE)
        self.label("Metal3", db.DBox(line.left, 0, line.right, 0.6), "latch")

    def supplies(self, array_y, switches_y, ota_y, comparator_y):
        """vdd and vss up the column's edges in Metal4, onto every rail of Metal2 they pass."""
        layout = self.canvas.layout
        rails = []
        for cell, (dx, dy, mirror) in ((self.ota, (0, ota_y, False)), (self.comparator, (0, comparator_y, True))):
            for net, (layer, box) in self.ports_of(cell, dx, dy, mirror).items():
                if net in SUPPLY_X and layer == 10:
                    rails.append((net, box.center().y))
        switches = layout.cell(f"{self.name}_switches")
        for net, (layer, box) in self.ports_of(switches, 0, switches_y).items():
            if net in SUPPLY_X and layer == 10:
                rails.append((net, box.center().y))
        if {net for net, _ in rails} != set(SUPPLY_X):
            raise LayoutError(f"{self.name}: the cells show no Metal2 rail of {', '.join(SUPPLY_X)}")
        tops = {"vdd": max(y for net, y in rails if net == "vdd") + 0.5, "vss": array_y - 0.6}
        for net, x in SUPPLY_X.items():
            line = self.vertical("Metal4", x, 0, tops[net], EDGE)
            for rail, y in rails:
                if rail == net:
                    self.canvas.via("Metal2", "Metal4", x, y, rows=2)
                    self.rect("Metal3", x - PAD[0] / 2, y - PAD[1], x + PAD[0] / 2, y + PAD[1])
            self.label("Metal4", db.DBox(line.left, 0, line.right, 0.6), net)

    def hold(self, ota_y, ota_height, switches_y):
        """The hold capacitor over the OTA, its plate to the vss edge and its top plate to vo."""
        side = self.hold_side
        x0 = snap(HOLD_RIGHT - side)
        y0 = snap(ota_y + (ota_height - side) / 2)
        self.canvas.place(self.canvas.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x0, y0)
        middle = snap(y0 + side / 2)
        self.rect("Metal5", x0 + side, middle - 1.0, WIDTH - 0.1, middle + 1.0)
        self.via("Metal4", "Metal5", SUPPLY_X["vss"], middle)
        x, _ = self.landing(self.footer_pads, "vo", switches_y)
        if x + 0.31 > x0 - 0.6 - 0.6:
            raise LayoutError(f"the vo line at {x:.2f} um is too near the hold capacitor's plate")
        self.via("Metal4", "TopMetal1", x, middle)
        self.rect("TopMetal1", x - HOLD_CONTACT / 2, middle - HOLD_CONTACT / 2, x0 + side / 2,
                  middle + HOLD_CONTACT / 2)


def _hold_ff(spec_path):
    from ..spec import Spec

    return Spec.read(spec_path).load["residue_hold_ff"]


def transistors(layout, cell):
    """Gates over diffusion in the flattened cell: one for each finger, as extraction finds them."""
    poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
    active = db.Region(cell.begin_shapes_rec(layout.layer(1, 0)))
    return (poly & active).merged().count()


def build(modulator, sizes_path=SIZES, spec_path=SPEC, out=None, ota_sizes=None,
          comparator_sizes=COMPARATOR_SIZES):
    """Write one modulator's GDS; returns its width and height in um and its transistor count.

    An older GDS at out is removed first, so that a modulator that is refused leaves none that
    sign-off could take for its layout.
    """
    out = Path(out or ROOT / "build" / "gds" / f"modulator_{modulator}.gds")
    out.unlink(missing_ok=True)
    cell = Modulator(modulator, sizes_path, spec_path, ota_sizes, comparator_sizes)
    return cell.build(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m menos.layout.modulator")
    parser.add_argument("--cell", choices=("hg", "lg"), required=True)
    parser.add_argument("--sizes", type=Path, default=SIZES, help="the channel's sizes file")
    parser.add_argument("--spec", type=Path, default=SPEC)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    name = f"modulator_{args.cell}"
    out = args.out or ROOT / "build" / "gds" / f"{name}.gds"
    try:
        width, height, count = build(args.cell, args.sizes, args.spec, out)
    except (sizes.SizesError, NetlistError, SpecError, LayoutError) as error:
        print(f"{name} layout: {error}", file=sys.stderr)
        return 1
    print(f"{out}: {width:.2f} x {height:.2f} um, {count} transistors (share {MODULATOR_SHARES[args.cell]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
