"""SG13_dev PCells placed in rows, with straps, taps, vias and Metal3 routes between their pins."""

import argparse
import math
import os
import shutil
import sys
import tempfile
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
}

GRID = 0.005
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# straps
BELOW = 0.30             # Activ bottom to the first track under narrow fingers
BELOW_PITCH = 0.55
GATE_GAP = 0.40          # Activ edge to the poly strap, so a finger of the other strap clears it by Gat.b
BAR = 0.30               # poly and Metal1 strap height, one contact row
CONT_PITCH = 0.34
CONT_SPACE = 0.18        # Cnt.b

# Metal2 tracks and Metal3 lines
TRACK_MIN = 0.20
TRACK_SPACE = 0.21
TRACK_SPACE_WIDE = 0.25  # Mn.e, for tracks wider than 0.39 um
WIDE = 0.39
LINE = 0.30
PITCH = 0.65
PAD = (0.42, 0.36)       # Metal2 under a Metal1 to Metal3 stack, for the M2.d minimum area
VIA_HALF = 0.145         # half the long side of a one-cut via pad
STRIP_MIN = 0.32         # Metal1 strip length that a 0.29 um wide strip needs for M1.d (0.09 um2)

# taps
TAP = 1.0                # ntap1 narrower than this breaks NBL.a
RING = 0.50
RING_CLEAR = 0.60        # guard ring inside edge to the straps and diffusion it surrounds
WELL_MARGIN = 0.70       # NWell around P+ and ntap inside ThickGateOx (NW.c1, NW.e1), and to N+ outside (NW.d1)


class LayoutError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def um(value):
    return f"{snap(value):g}u"


def load_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    python = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    folders = [python, python / "pycell4klayout-api" / "source" / "python"]
    for folder in folders:
        if not folder.is_dir():
            raise LayoutError(f"kit folder {folder} is missing")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    # The kit's loader writes preprocessed modules under fixed names in the temporary folder, so
    # processes that load it at once overwrite each other's files; each gets a folder of its own.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise LayoutError("the SG13_dev PCell library did not load")
    return library


@dataclass
class Pin:
    net: str
    layer: str
    box: db.DBox


class Canvas:
    """The top cell and the PCell variants placed in it."""

    def __init__(self, name):
        load_library()
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self._variants = {}
        self.drawing = True

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"SG13_dev has no PCell {name}")
            self._variants[key] = cell
        return self._variants[key]

    @contextmanager
    def dry(self):
        """Geometry and pins only: nothing is drawn inside this block."""
        self.drawing = False
        try:
            yield
        finally:
            self.drawing = True

    def place(self, cell, x, y):
        if not self.drawing:
            return
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if self.drawing:
            self.top.shapes(self.layer(layer)).insert(box)
        return box

    def label(self, layer, x, y, text):
        if self.drawing:
            self.top.shapes(self.layer(layer)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def boxes(self, cell, layer):
        found = []
        shapes = cell.begin_shapes_rec(self.layer(layer))
        while not shapes.at_end():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(cell, x, y)
        return cell.dbbox().moved(snap(x), snap(y))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def tracks(height, count):
    """Bottom and top of `count` equal Metal2 tracks across `height`, or None if they do not fit."""
    if count == 0:
        return []
    for space in (TRACK_SPACE_WIDE, TRACK_SPACE):
        width = (height - (count - 1) * space) / count
        width = math.floor(width / GRID + 1e-6) * GRID
        if width >= TRACK_MIN and (space == TRACK_SPACE_WIDE or width <= WIDE):
            break
    else:
        return None
    return [(snap(k * (width + space)), snap(k * (width + space) + width)) for k in range(count)]


class Mos:
    """One nmosHV or pmosHV PCell whose strips and fingers carry the nets given.

    Gates are strapped in poly above (top) or below the fingers, source and drain strips reach
    Metal2 tracks laid over the diffusion, and a tied net runs its strips up into its gate strap.
    Nets named in split whose strips lie side by side share one track, cut between them, so that
    the two drains of a mirrored pair sit at the same height. Nets named in order take the first
    tracks in that order (the lowest over the diffusion, or the highest under it).
    """

    def __init__(self, canvas, name, model, finger, length, gates, strips, bottom=(), ties=(), split=(), order=()):
        if len(strips) != len(gates) + 1:
            raise LayoutError(f"{name}: {len(gates)} fingers need {len(gates) + 1} strips, got {len(strips)}")
        self.canvas = canvas
        self.name = name
        self.model = model
        self.finger = snap(finger)
        self.length = snap(length)
        self.gates = list(gates)
        self.strips = list(strips)
        self.bottom_gates = set(bottom)
        self.ties = set(ties)
        count = len(gates)
        self.cell = canvas.pcell(PCELLS[model], w=um(self.finger * count), l=um(self.length), ng=str(count))

        activ = canvas.boxes(self.cell, "Activ")
        self.activ = db.DBox()
        for box in activ:
            self.activ += box
        self.fingers = [box for box in canvas.boxes(self.cell, "GatPoly") if box.height() > self.finger]
        self.strip_x = [box.center().x for box in canvas.boxes(self.cell, "Metal1")]
        if len(self.fingers) != count or len(self.strip_x) != count + 1:
            raise LayoutError(f"{name}: the PCell drew {len(self.fingers)} fingers and "
                              f"{len(self.strip_x)} strips for ng={count}")
        self.nets = [net for net in dict.fromkeys(self.strips) if net not in self.ties]
        self.nets.sort(key=lambda net: order.index(net) if net in order else len(order))
        self.lanes = self._lanes(split)
        rows = tracks(self.activ.height(), len(self.lanes))
        self.below = rows is None
        if self.below:
            # narrow fingers: the strips run down to tracks under the diffusion instead
            if self.strap_nets("bottom"):
                raise LayoutError(f"{name}: {len(self.lanes)} tracks do not fit a {self.finger} um finger "
                                  f"strapped on both sides")
            rows = [(-BELOW - index * BELOW_PITCH - LINE, -BELOW - index * BELOW_PITCH)
                    for index in range(len(self.lanes))]
        self.tracks = {net: (self.activ.bottom + low, self.activ.bottom + high)
                       for lane, (low, high) in zip(self.lanes, rows) for net in lane}
        self.pieces = {}
        for lane in self.lanes:
            ends = [self.activ.left]
            for before, after in zip(lane, lane[1:]):
                middle = (self.span(before)[1] + self.span(after)[0]) / 2
                ends += [middle - TRACK_SPACE_WIDE / 2, middle + TRACK_SPACE_WIDE / 2]
            ends.append(self.activ.right)
            for index, net in enumerate(lane):
                self.pieces[net] = (ends[2 * index], ends[2 * index + 1])

    def span(self, net):
        places = [x for x, strip in zip(self.strip_x, self.strips) if strip == net]
        return min(places), max(places)

    def _lanes(self, split):
        """Nets sharing each track, from left to right, the tracks in the order the nets first appear."""
        room = 2 * VIA_HALF + TRACK_SPACE_WIDE
        lanes = []
        for net in self.nets:
            low, high = self.span(net)
            for lane in lanes if net in split else []:
                if all(other in split and (low - self.span(other)[1] >= room or self.span(other)[0] - high >= room)
                       for other in lane):
                    lane.append(net)
                    lane.sort(key=self.span)
                    break
            else:
                lanes.append([net])
        return lanes

    @property
    def width(self):
        return self.activ.width()

    def strap_nets(self, side):
        bottom = side == "bottom"
        return [net for net in dict.fromkeys(self.gates) if (net in self.bottom_gates) == bottom]

    def extent(self):
        """Lowest and highest drawn y, poly, metal and implants, relative to the Activ bottom."""
        low = self.activ.bottom - (GATE_GAP + BAR if self.strap_nets("bottom") else 0.4)
        if self.below:
            low = min(self.tracks.values())[0]
        high = self.activ.top + (GATE_GAP + BAR if self.strap_nets("top") else 0.4)
        return low - self.activ.bottom, high - self.activ.bottom

    def draw(self, x, y):
        """Place with the Activ's lower left corner at (x, y) and return the pins."""
        canvas = self.canvas
        dx, dy = snap(x - self.activ.left), snap(y - self.activ.bottom)
        canvas.place(self.cell, dx, dy)
        activ = self.activ.moved(dx, dy)
        pins = []

        # a strip on a narrow finger is shorter than the Metal1 minimum area (M1.d), so it is lengthened
        if self.activ.height() < STRIP_MIN:
            middle = (activ.bottom + activ.top) / 2
            for strip in self.strip_x:
                canvas.rect("Metal1", strip + dx - VIA_HALF, middle - STRIP_MIN / 2,
                            strip + dx + VIA_HALF, middle + STRIP_MIN / 2)

        # source and drain tracks
        for net, (low, high) in self.tracks.items():
            low, high = low + dy, high + dy
            left, right = self.pieces[net]
            box = canvas.rect("Metal2", left + dx, low, right + dx, high)
            pins.append(Pin(net, "Metal2", box))
            rows = max(1, int((high - low - 0.10 + 0.22) // 0.41))
            for strip, strip_net in zip(self.strip_x, self.strips):
                if strip_net == net:
                    if self.below:
                        canvas.rect("Metal1", strip + dx - 0.08, low, strip + dx + 0.08, activ.bottom)
                    canvas.via("Metal1", "Metal2", strip + dx, (low + high) / 2, rows=rows)

        # gate straps
        for side in ("top", "bottom"):
            for net in self.strap_nets(side):
                pins.append(self._strap(net, side, activ, dx))
        return pins

    def _strap(self, net, side, activ, dx):
        canvas = self.canvas
        if side == "top":
            edge, inner, outer = activ.top, activ.top + GATE_GAP, activ.top + GATE_GAP + BAR
        else:
            edge, inner, outer = activ.bottom, activ.bottom - GATE_GAP, activ.bottom - GATE_GAP - BAR
        fingers = [box.moved(dx, 0) for box, gate in zip(self.fingers, self.gates) if gate == net]
        for box in fingers:
            canvas.rect("GatPoly", box.left, edge, box.right, inner)
        left, right = fingers[0].left, fingers[-1].right
        canvas.rect("GatPoly", left, inner, right, outer)
        columns = max(1, int((right - left - 0.14 + 0.18 + 1e-6) // CONT_PITCH))
        canvas.via("GatPoly", "Metal1", (left + right) / 2, (inner + outer) / 2, columns=columns)

        # a tied net brings its drain strips up into the strap
        metal_left, metal_right = left, right
        for strip, strip_net in zip(self.strip_x, self.strips):
            if strip_net == net and net in self.ties:
                canvas.rect("Metal1", strip + dx - 0.08, edge, strip + dx + 0.08, (inner + outer) / 2)
                metal_left, metal_right = min(metal_left, strip + dx - 0.08), max(metal_right, strip + dx + 0.08)
        if net in self.ties and len(self.gates) == 1:
            metal_left, metal_right = activ.left, activ.right
        box = canvas.rect("Metal1", metal_left, inner, metal_right, outer)
        return Pin(net, "Metal1", box)


class Band:
    """Devices side by side on one Activ baseline, optionally inside a ptap guard ring.

    Devices given as beside stand outside the ring, to its right.
    """

    def __init__(self, devices, well="p", ring=None, gap=1.0, beside=()):
        self.devices = list(devices)
        self.beside = list(beside)
        self.well = well
        self.ring = ring
        self.gap = gap
        self.rail = None

    @property
    def ring_width(self):
        width = sum(device.width for device in self.devices) + self.gap * (len(self.devices) - 1)
        return width + (2 * (RING_CLEAR + RING) if self.ring else 0)

    @property
    def width(self):
        return self.ring_width + sum(device.width + self.gap for device in self.beside)

    def extent(self):
        lows, highs = zip(*(device.extent() for device in self.devices))
        low, high = min(lows), max(highs)
        if self.ring:
            low, high = low - RING_CLEAR - RING, high + RING_CLEAR + RING
        for device in self.beside:
            low, high = min(low, device.extent()[0]), max(high, device.extent()[1])
        return low, high

    def draw(self, canvas, left, right, y):
        pins = []
        x = left + (right - left - self.width) / 2
        start = x
        if self.ring:
            x += RING + RING_CLEAR
        for device in self.devices:
            pins += device.draw(x, y)
            x += device.width + self.gap
        if self.ring:
            lows, highs = zip(*(device.extent() for device in self.devices))
            low, high = min(lows) - RING_CLEAR - RING, max(highs) + RING_CLEAR + RING
            pins.append(guard_ring(canvas, start, y + low, start + self.ring_width, y + high, self.ring))
        x = start + self.ring_width + self.gap
        for device in self.beside:
            pins += device.draw(x, y)
            x += device.width + self.gap
        return pins


class TapRow:
    """A tap across the whole column; a rail also carries its net in Metal2 for every line to land on.

    A row that closes a rail row is joined to it by taps up both ends of the column, a ring around
    everything between them; it needs no line of its own, since the ring's Metal1 reaches the rail.
    Both rows then stop a tap's width short of each end, where the uprights run past them.
    """

    def __init__(self, kind, net, rail=False, closes=None):
        if closes is not None and (closes.kind != kind or closes.rail is None):
            raise LayoutError(f"a {kind} row closes a ring only with a {kind} rail row")
        self.kind = kind
        self.net = net
        self.well = "n" if kind == "ntap1" else "p"
        self.rail = net if rail else None
        self.closes = closes
        self.ends = 0.0
        if closes is not None:
            self.ends = closes.ends = TAP

    def extent(self):
        return 0.0, TAP

    def draw(self, canvas, left, right, y):
        pin = tap_strip(canvas, self.kind, left, right, y, self.net, self.rail is not None, self.ends)
        return [] if self.closes is not None else [pin]


def guard_ring(canvas, x0, y0, x1, y1, net):
    """Closed ptap ring with the outer corners given; the bottom side is its pin."""
    width, height = x1 - x0, y1 - y0
    side = canvas.pcell("ptap1", w=um(width), l=um(RING))
    canvas.place(side, x0, y0)
    canvas.place(side, x0, y1 - RING)
    upright = canvas.pcell("ptap1", w=um(RING), l=um(height - 2 * RING))
    canvas.place(upright, x0, y0 + RING)
    canvas.place(upright, x1 - RING, y0 + RING)

    # the PCells leave Metal1 gaps at the corners
    inset = (RING - LINE) / 2
    bottom = canvas.rect("Metal1", x0 + inset, y0 + inset, x1 - inset, y0 + inset + LINE)
    canvas.rect("Metal1", x0 + inset, y1 - inset - LINE, x1 - inset, y1 - inset)
    canvas.rect("Metal1", x0 + inset, y0 + inset, x0 + inset + LINE, y1 - inset)
    canvas.rect("Metal1", x1 - inset - LINE, y0 + inset, x1 - inset, y1 - inset)
    return Pin(net, "Metal1", bottom)


def uprights(canvas, kind, x0, x1, low, high):
    """Taps up both ends of the column, from the bottom of the lower tap row to the top of the upper.

    The rows end against the uprights, so the diffusion merges into one ring. The PCells centre
    their contacts, so the contacts of a row and an upright can come closer than Cnt.b across the
    joint, and the PCells stop their Metal1 short of it; the corners are closed in Metal1.
    """
    upright = canvas.pcell(kind, w=um(TAP), l=um(high - low))
    row = canvas.pcell(kind, w=um(x1 - x0 - 2 * (WELL_MARGIN + TAP)), l=um(TAP))
    joint = TAP - max(box.right for box in canvas.boxes(upright, "Cont"))
    joint += min(box.left for box in canvas.boxes(row, "Cont"))
    if joint < CONT_SPACE - 1e-6:
        raise LayoutError(f"a {kind} ring {x1 - x0:.2f} um wide leaves {joint:.3f} um between contacts at its corners")
    for x in (x0 + WELL_MARGIN, x1 - WELL_MARGIN - TAP):
        canvas.place(upright, x, low)

        # corners, from the upright's Metal1 edge half a tap into the row's
        near, far = (x, x + TAP + 0.5) if x < (x0 + x1) / 2 else (x - 0.5, x + TAP)
        for y in (low, high - TAP):
            canvas.rect("Metal1", near + 0.08, y + 0.03, far - 0.08, y + TAP - 0.03)


def tap_strip(canvas, kind, x0, x1, y, net, rail, ends=0.0):
    """A tap inset from x0 and x1 by the thick-oxide well margin and ends; a rail's Metal2 runs the whole way."""
    inset = WELL_MARGIN + ends
    cell = canvas.pcell(kind, w=um(x1 - x0 - 2 * inset), l=um(TAP))
    canvas.place(cell, x0 + inset, y)
    metal = canvas.boxes(cell, "Metal1")[0].moved(snap(x0 + inset), snap(y))
    if not rail:
        return Pin(net, "Metal1", metal)
    columns = int((x1 - x0 - 2 * ends - 1.0) // 0.41)
    canvas.via("Metal1", "Metal2", (x0 + x1) / 2, metal.center().y, columns=columns)
    box = canvas.rect("Metal2", x0, metal.bottom, x1, metal.top)
    return Pin(net, "Metal2", box)


@dataclass
class Line:
    net: str
    x: float
    low: float
    high: float


class Reroute(Exception):
    """A net found no free straight line, so it goes through a channel on the next attempt."""

    def __init__(self, net):
        super().__init__(net)
        self.net = net


class Stack:
    """Elements from the top down, with Metal2 channels between them and Metal3 lines to the pins.

    A net whose pins share an x range gets one straight line through all of them; any other net
    gets a track in the channel nearest its pins and a line from each pin to that track. Rail nets
    run a line from each pin to their rail. Ports leave the cell at its top or bottom edge.
    Mirrored channel tracks reach as far left of the column's middle as right of it, so that nets
    crossing either half see the same tracks.
    """

    def __init__(self, canvas, width, elements, ports, channels=(), margin=1.0, mirrored=False):
        self.canvas = canvas
        self.mirrored = mirrored
        self.width = width
        self.elements = list(elements)
        self.ports = dict(ports)
        self.forced = set(channels)
        self.left, self.right = margin, width - margin
        self.lines = []

    def clearance(self, upper, lower):
        if upper.well != lower.well:
            return 2 * WELL_MARGIN + 0.3
        return 0.6

    def plan(self):
        canvas = self.canvas
        with canvas.dry():
            local = [element.draw(canvas, 0.0, self.width, 0.0) for element in self.elements]
        self.rails = {element.rail: index for index, element in enumerate(self.elements) if element.rail}
        nets = {}
        for index, pins in enumerate(local):
            for pin in pins:
                nets.setdefault(pin.net, []).append((index, pin))
        for net in self.ports:
            if net not in nets:
                raise LayoutError(f"port {net} reaches no pin")

        last = len(self.elements) - 1
        self.routes = {}
        counts = [0] * last
        for net, entries in nets.items():
            if net in self.rails:
                self.routes[net] = ("rail", self.rails[net])
                continue
            spans = [(pin.box.left, pin.box.right) for _, pin in entries]
            places = [index for index, _ in entries]
            if net in self.ports:
                spans.append((self.left, self.right))
                places.append(-0.5 if self.ports[net] == "top" else last + 0.5)
            if len(places) < 2:
                raise LayoutError(f"net {net} has a single pin")
            shared = min(high for _, high in spans) - max(low for low, _ in spans)
            if net not in self.forced and shared >= 2 * VIA_HALF + PITCH:
                self.routes[net] = ("direct",)
                continue
            channel = min(range(last), key=lambda k: (sum(abs(k + 0.5 - place) for place in places), counts[k]))
            self.routes[net] = ("channel", channel, counts[channel])
            counts[channel] += 1
        return counts

    def place(self, counts):
        """Origins from the top down, then shifted so the cell starts at y = 0."""
        self.origins = [0.0]
        self.gaps = []
        for index in range(len(self.elements) - 1):
            upper, lower = self.elements[index], self.elements[index + 1]
            gap = max(self.clearance(upper, lower), PITCH * counts[index] + LINE)
            top = self.origins[index] + upper.extent()[0]
            self.gaps.append((top - gap, top))
            self.origins.append(top - gap - lower.extent()[1])
        bottom = self.origins[-1] + self.elements[-1].extent()[0] - 0.3
        self.origins = [origin - bottom for origin in self.origins]
        self.gaps = [(low - bottom, high - bottom) for low, high in self.gaps]
        self.top = self.origins[0] + self.elements[0].extent()[1] + WELL_MARGIN
        self.bottom = 0.0

    def track(self, channel, slot, counts):
        low, high = self.gaps[channel]
        start = (low + high) / 2 - (PITCH * counts[channel] - LINE) / 2
        return snap(start + slot * PITCH), snap(start + slot * PITCH + LINE)

    def run(self):
        counts = self.plan()
        self.place(counts)
        pins = {}
        for element, origin in zip(self.elements, self.origins):
            for pin in element.draw(self.canvas, 0.0, self.width, origin):
                pins.setdefault(pin.net, []).append(pin)
        self.pins = pins

        requests = []
        for net, route in self.routes.items():
            if route[0] == "direct":
                requests.append((0, net, route, pins[net]))
        for net, route in self.routes.items():
            if route[0] != "direct":
                for pin in pins[net]:
                    if route[0] == "channel" or pin is not self._rail_pin(net):
                        requests.append((1, net, route, [pin]))
                if net in self.ports and route[0] == "channel":
                    requests.append((1, net, route, []))
        requests.sort(key=lambda request: (request[0], self._span(request[3])))

        drawn = []
        for _, net, route, group in requests:
            drawn.append(self._claim(net, route, group, counts))
        tracks = {}
        for net, x, low, high, ends, track in drawn:
            self.canvas.rect("Metal3", x - LINE / 2, low, x + LINE / 2, high)
            for pin, y in ends:
                self._land(pin, x, y)
            if track is not None:
                tracks.setdefault((net, track), []).append(x)
        for (net, (low, high)), xs in tracks.items():
            middle = (min(xs) + max(xs)) / 2
            reach = max(max(xs) - min(xs) + 2 * VIA_HALF, 0.6) / 2
            if self.mirrored:
                middle = self.width / 2
                reach = max(max(abs(x - middle) for x in xs) + VIA_HALF, 0.3)
            self.canvas.rect("Metal2", middle - reach, low, middle + reach, high)
            for x in xs:
                self.canvas.via("Metal2", "Metal3", x, (low + high) / 2)
        self._labels()

    def _span(self, group):
        if not group:
            return self.right - self.left
        return min(pin.box.right for pin in group) - max(pin.box.left for pin in group)

    def _edge(self, net):
        return self.top if self.ports[net] == "top" else self.bottom

    def _claim(self, net, route, group, counts):
        lows = [pin.box.left for pin in group] or [self.left]
        highs = [pin.box.right for pin in group] or [self.right]
        ys = [pin.box.center().y for pin in group]
        track = None
        if route[0] == "rail":
            rail = self._rail_pin(net)
            ys.append(rail.box.center().y)
            ends = [(pin, pin.box.center().y) for pin in group] + [(rail, rail.box.center().y)]
        elif route[0] == "channel":
            track = self.track(route[1], route[2], counts)
            ys.append((track[0] + track[1]) / 2)
            ends = [(pin, pin.box.center().y) for pin in group]
            if not group:
                ys.append(self._edge(net))
        else:
            ends = [(pin, pin.box.center().y) for pin in group]
            if net in self.ports:
                ys.append(self._edge(net))
        low, high = min(ys), max(ys)
        ends_low = low if (net in self.ports and low == self.bottom) else low - LINE / 2 - 0.05
        ends_high = high if (net in self.ports and high == self.top) else high + LINE / 2 + 0.05
        x = self._column(net, lows, highs, ends_low, ends_high)
        if x is None:
            if route[0] == "direct":
                raise Reroute(net)
            raise LayoutError(f"net {net} found no free Metal3 line")
        return net, x, ends_low, ends_high, ends, track

    def _rail_pin(self, net):
        for pin in self.pins[net]:
            if pin.layer == "Metal2" and pin.box.width() >= self.right - self.left:
                return pin
        raise LayoutError(f"rail {net} has no Metal2 pin")

    def _column(self, net, lows, highs, low, high):
        start = snap(max(max(lows), self.left) + VIA_HALF)
        stop = snap(min(min(highs), self.right) - VIA_HALF)
        if stop < start:
            return None
        middle = (start + stop) / 2
        steps = int(round((stop - start) / GRID))
        for x in sorted((snap(start + k * GRID) for k in range(steps + 1)), key=lambda x: abs(x - middle)):
            if all(line.high + LINE < low or high + LINE < line.low or abs(line.x - x) >= PITCH - 1e-6
                   for line in self.lines):
                self.lines.append(Line(net, x, low, high))
                return x
        return None

    def _land(self, pin, x, y):
        if pin.layer == "Metal1":
            self.canvas.via("Metal1", "Metal3", x, y)
            self.canvas.rect("Metal2", x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)
        else:
            self.canvas.via("Metal2", "Metal3", x, y)

    def _labels(self):
        canvas = self.canvas
        for net in self.rails:
            box = self._rail_pin(net).box
            canvas.rect("Metal2.pin", box.left, box.bottom, box.right, box.top)
            canvas.label("Metal2.pin", box.center().x, box.center().y, net)
        for net, side in self.ports.items():
            xs = [line.x for line in self.lines if line.net == net and
                  (line.high == self.top if side == "top" else line.low == self.bottom)]
            if not xs:
                raise LayoutError(f"port {net} did not reach the {side} edge")
            edge = self._edge(net)
            inner = edge - 0.6 if side == "top" else edge + 0.6
            canvas.rect("Metal3.pin", xs[0] - LINE / 2, edge, xs[0] + LINE / 2, inner)
            canvas.label("Metal3.pin", xs[0], (edge + inner) / 2, net)


def draw(name, elements, ports, out, width, margin, mirrored=False):
    """Stack the elements from the top down, route them, cover them with wells and write the GDS.

    elements(canvas) returns the parts; a net that finds no straight line is routed through a
    channel on the next attempt. Returns the cell's width and height in um.
    """
    channels = set()
    while True:
        canvas = Canvas(name)
        parts = elements(canvas)
        stack = Stack(canvas, width, parts, ports, channels=channels, margin=margin, mirrored=mirrored)
        try:
            stack.run()
        except Reroute as reroute:
            if reroute.net in channels:
                raise LayoutError(f"net {reroute.net} cannot be routed") from reroute
            channels.add(reroute.net)
            continue
        break

    # rings closed between tap rows
    for index, part in enumerate(parts):
        if isinstance(part, TapRow) and part.closes is not None:
            other = stack.origins[parts.index(part.closes)]
            here = stack.origins[index]
            low, high = min(here, other), max(here, other)
            uprights(canvas, part.kind, 0.0, width, low, high + TAP)

    # wells and thick oxide over the whole cell
    well = next(index for index, part in enumerate(parts)
                if isinstance(part, TapRow) and part.kind == "ntap1" and not part.rail)
    canvas.rect("NWell", 0, stack.origins[well] - WELL_MARGIN, width, stack.top)
    canvas.rect("ThickGateOx", 0, stack.bottom, width, stack.top)
    canvas.write(out)
    box = canvas.top.dbbox()
    return box.width(), box.height()


def command(module, build, sizes_path, out, argv=None, cells=None):
    """Command line of a layout generator: build from a sizes file, report a refusal on stderr.
    With cells, --cell names the top cell, the first of them by default."""
    from .. import sizes

    cell = module.rsplit(".", 1)[-1]
    parser = argparse.ArgumentParser(prog=f"python -m {module}")
    parser.add_argument("--sizes", type=Path, default=sizes_path)
    parser.add_argument("--out", type=Path, default=out)
    if cells:
        parser.add_argument("--cell", choices=cells, default=cells[0])
    args = parser.parse_args(argv)
    named = {"cell": args.cell} if cells else {}
    try:
        width, height = build(args.sizes, args.out, **named)
    except (sizes.SizesError, LayoutError) as error:
        print(f"{named.get('cell', cell)} layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {width:.2f} x {height:.2f} um")
    return 0
