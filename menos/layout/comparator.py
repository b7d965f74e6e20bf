"""Layout of the double-tail latched comparator, drawn from cells/comparator_sizes.toml."""

import math
import sys

from .. import ROOT, sizes
from ..sizes import COMPARATOR_DEVICES
from .ota import MARGIN, WIDTH, fit, flow, pair, single
from .pcells import (RING, RING_CLEAR, TAP, VIA_HALF, WELL_MARGIN, Band, LayoutError, Mos, TapRow, command, draw,
                     snap, tracks)

SIZES = ROOT / "cells" / "comparator_sizes.toml"
OUT = ROOT / "build" / "gds" / "comparator.gds"
PORTS = {"inp": "bottom", "inn": "bottom", "latch": "top", "outp": "bottom", "outn": "bottom"}
REACH = 1.0
PAIR_REACH = 2.5
SPREAD = 6.0
INSET = WELL_MARGIN + TAP + RING_CLEAR   # column edge to the devices inside the rings
TIE = WELL_MARGIN + TAP / 2              # column edge to the middle of a ring's upright


class Reach:
    """A transistor whose tracks and outer gate straps run on past its diffusion on either side.

    Single fingers leave a line to their gate no room beside the lines to their tracks; the
    lengthened pins give every line room of its own.
    """

    def __init__(self, device, reach=REACH):
        self.device = device
        self.reach = reach
        self.name = device.name

    @property
    def width(self):
        return self.device.width + 2 * self.reach

    def extent(self):
        return self.device.extent()

    def draw(self, x, y):
        canvas = self.device.canvas
        pins = self.device.draw(x + self.reach, y)
        left, right = x, x + self.width
        inner = (x + self.reach + 1e-6, x + self.reach + self.device.width - 1e-6)
        straps = {}
        for pin in pins:
            if pin.layer == "Metal2":
                box = pin.box
                pin.box = canvas.rect("Metal2", left if box.left < inner[0] else box.left, box.bottom,
                                      right if box.right > inner[1] else box.right, box.top)
            else:
                straps.setdefault(pin.box.bottom, []).append(pin)
        for row in straps.values():
            row.sort(key=lambda pin: pin.box.left)
            first, last = row[0], row[-1]
            first.box = canvas.rect("Metal1", left, first.box.bottom, first.box.right, first.box.top)
            last.box = canvas.rect("Metal1", last.box.left, last.box.bottom, right, last.box.top)
        return pins


class Sides(Band):
    """Devices pushed to the sides of the column, the first to the left and the last to the right.

    Lines run down the middle of the column between the pairs, so the clock devices keep out of it.
    """

    def draw(self, canvas, left, right, y):
        first, *middle, last = self.devices if len(self.devices) > 1 else [*self.devices, None]
        start, stop = left + INSET, right - INSET
        places = [(first, start)]
        if last is not None:
            places.append((last, stop - last.width))
        if middle:
            width = sum(device.width for device in middle) + self.gap * (len(middle) - 1)
            x = (left + right - width) / 2
            x = min(max(x, start + first.width + self.gap), stop - last.width - self.gap - width)
            for device in middle:
                places.append((device, x))
                x += device.width + self.gap
        pins = []
        for device, x in places:
            pins += device.draw(x, y)
        return pins


class Tied(Band):
    """A band whose pins on one net run out in Metal2 to the uprights of the ring around it, at both ends.

    A line from the pin to the rail would run beside one half only.
    """

    def __init__(self, devices, net, **options):
        super().__init__(devices, **options)
        self.net = net

    def draw(self, canvas, left, right, y):
        pins = super().draw(canvas, left, right, y)
        tied = [pin for pin in pins if pin.net == self.net]
        for pin in tied:
            box = pin.box
            middle = box.center().y
            canvas.rect("Metal2", left + TIE, box.bottom, right - TIE, box.top)
            ends = [left + TIE, right - TIE]
            if pin.layer == "Metal1":
                ends += [box.left + VIA_HALF, box.right - VIA_HALF]
            for x in ends:
                canvas.via("Metal1", "Metal2", x, middle)
        return [pin for pin in pins if pin not in tied]


def mirrored(canvas, name, device, drains, gates, source, room, split=(), order=()):
    """A pair with a gate each, its halves mirrored about a shared source strip and both strapped above.

    Interleaved fingers would need one strap below, which narrow fingers have no room for, so
    the halves stay side by side; a pair wider than the room folds into rows of equal halves.
    """
    count = device["ng"]
    most = fit(device, room) // 2
    if most < 1:
        raise LayoutError(f"{name}: two fingers do not fit the {room:.2f} um room")
    pieces = math.ceil(count / most)
    rows = []
    for piece in range(pieces):
        fingers = count // pieces + (1 if piece < count % pieces else 0)
        left = [source if (fingers - index) % 2 == 0 else drains[0] for index in range(fingers + 1)]
        right = [source if index % 2 == 0 else drains[1] for index in range(fingers + 1)]
        label = name if pieces == 1 else f"{name}_{piece}"
        rows.append(Mos(canvas, label, device["model"], device["w"] / count, device["l"],
                        [gates[0]] * fingers + [gates[1]] * fingers, left + right[1:], split=split, order=order))
    return rows


def inputs(canvas, device, room):
    """The input pair in one row on the tail, interdigitated with inn strapped below.

    A strap below closes the way down from the diffusion, so fingers too narrow for the dp,
    tail and dn tracks over them take the mirrored halves, both strapped above. Drains side by side
    share one track, cut between them, so that dp and dn see the same neighbours.
    """
    drains = ("dp", "dn")
    if tracks(snap(device["w"] / device["ng"]), 3) is None:
        rows = mirrored(canvas, "min", device, drains, ("inp", "inn"), "tail", room, split=drains)
    else:
        rows = pair(canvas, "min", device, drains, ("inp", "inn"), "tail", room, bottom=True, split=drains)
    if len(rows) != 1:
        raise LayoutError(f"the input pair needs {len(rows)} rows; its ring holds one")
    return rows


def widened(rows, reach=REACH):
    return [Reach(row, reach) for row in rows]


def elements(canvas, d):
    """Taps, bands and rails from the top of the column down."""
    room = WIDTH - 2 * INSET
    inner = room - 2 * PAIR_REACH

    # p-channel half: clock inverter, reset switches, latch top and p latch
    clock_p = single(canvas, "mclkp", d["mclkp"], "latchb", "latch", "vdd", inner)
    latch_top = single(canvas, "mtop", d["mtop"], "top", "latchb", "vdd", inner)
    reset = pair(canvas, "mreset", d["mreset"], ("dp", "dn"), ("latch", "latch"), "vdd", inner, split=("dp", "dn"))
    latch_p = mirrored(canvas, "mlatp", d["mlatp"], ("outp", "outn"), ("outn", "outp"), "top", inner)
    upper = [*widened(clock_p), *widened(reset, PAIR_REACH), *widened(latch_top)]
    upper = [Sides(band, well="n", gap=SPREAD) for band in flow(upper, room, SPREAD)]
    upper += [Band([row], well="n") for row in widened(latch_p, PAIR_REACH)]

    # n-channel half: n latch, output drivers, input pair in its ring, tails
    latch_n = mirrored(canvas, "mlatn", d["mlatn"], ("outp", "outn"), ("outn", "outp"), "vss", inner)
    # Under narrow fingers this puts outp's track next to the input ring, as outn's is next to the
    # well row in the p latch, so that each output runs beside one supply.
    drive = mirrored(canvas, "mdrive", d["mdrive"], ("outp", "outn"), ("dp", "dn"), "vss", inner,
                     order=("outn", "vss", "outp"))
    ring_room = inner - 2 * (RING + RING_CLEAR)
    input_pair = inputs(canvas, d["min"], ring_room)
    clock_n = single(canvas, "mclkn", d["mclkn"], "latchb", "latch", "vss", inner)
    tail = single(canvas, "mtail", d["mtail"], "tail", "latch", "vss", inner)
    lower = [Tied([row], "vss") for row in widened(latch_n + drive, PAIR_REACH)]
    lower.append(Tied(widened(input_pair, PAIR_REACH), "vss", ring="vss"))
    lower += [Sides(band, gap=SPREAD) for band in flow([*widened(clock_n), *widened(tail)], room, SPREAD)]

    # the two halves each inside a ring of taps closed on its rail
    top = TapRow("ntap1", "vdd", rail=True)
    bottom = TapRow("ptap1", "vss", rail=True)
    return [top, *upper, TapRow("ntap1", "vdd", closes=top), TapRow("ptap1", "vss", closes=bottom), *lower, bottom]


def build(sizes_path=SIZES, out=OUT):
    """Write the comparator's GDS and return its width and height in um."""
    devices, _ = sizes.read(sizes_path, required=COMPARATOR_DEVICES, bias=False)
    return draw("comparator", lambda canvas: elements(canvas, devices), PORTS, out, WIDTH, MARGIN, mirrored=True)


def main(argv=None):
    return command("menos.layout.comparator", build, SIZES, OUT, argv)


if __name__ == "__main__":
    sys.exit(main())
