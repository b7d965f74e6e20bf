"""Layout of the double-tail latched comparator, drawn from cells/comparator_sizes.toml."""

import math
import sys

from .. import ROOT, sizes
from ..sizes import COMPARATOR_DEVICES
from .ota import MARGIN, WIDTH, fit, flow, pair, single
from .pcells import RING, RING_CLEAR, Band, LayoutError, Mos, TapRow, command, draw, snap, tracks

SIZES = ROOT / "cells" / "comparator_sizes.toml"
OUT = ROOT / "build" / "gds" / "comparator.gds"
PORTS = {"inp": "bottom", "inn": "bottom", "latch": "top", "outp": "bottom", "outn": "bottom"}
REACH = 1.0
PAIR_REACH = 2.5
SPREAD = 6.0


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
        straps = {}
        for pin in pins:
            if pin.layer == "Metal2":
                pin.box = canvas.rect("Metal2", left, pin.box.bottom, right, pin.box.top)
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
        start, stop = left + MARGIN, right - MARGIN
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


def mirrored(canvas, name, device, drains, gates, source, room):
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
                        [gates[0]] * fingers + [gates[1]] * fingers, left + right[1:]))
    return rows


def inputs(canvas, device, room):
    """The input pair in one row on the tail, interdigitated with inn strapped below.

    A strap below closes the way down from the diffusion, so fingers too narrow for the dp,
    tail and dn tracks over them take the mirrored halves, both strapped above, and tracks below.
    """
    if tracks(snap(device["w"] / device["ng"]), 3) is None:
        rows = mirrored(canvas, "min", device, ("dp", "dn"), ("inp", "inn"), "tail", room)
    else:
        rows = pair(canvas, "min", device, ("dp", "dn"), ("inp", "inn"), "tail", room, bottom=True)
    if len(rows) != 1:
        raise LayoutError(f"the input pair needs {len(rows)} rows; its ring holds one")
    return rows


def widened(rows, reach=REACH):
    return [Reach(row, reach) for row in rows]


def elements(canvas, d):
    """Taps, bands and rails from the top of the column down."""
    room = WIDTH - 2 * MARGIN
    inner = room - 2 * PAIR_REACH

    # p-channel half: clock inverter, reset switches, latch top and p latch
    clock_p = single(canvas, "mclkp", d["mclkp"], "latchb", "latch", "vdd", inner)
    latch_top = single(canvas, "mtop", d["mtop"], "top", "latchb", "vdd", inner)
    reset = pair(canvas, "mreset", d["mreset"], ("dp", "dn"), ("latch", "latch"), "vdd", inner)
    latch_p = mirrored(canvas, "mlatp", d["mlatp"], ("outp", "outn"), ("outn", "outp"), "top", inner)
    upper = [*widened(clock_p), *widened(reset, PAIR_REACH), *widened(latch_top)]
    upper = [Sides(band, well="n", gap=SPREAD) for band in flow(upper, room, SPREAD)]
    upper += [Band([row], well="n") for row in widened(latch_p, PAIR_REACH)]

    # n-channel half: n latch, output drivers, input pair in its ring, tails
    latch_n = mirrored(canvas, "mlatn", d["mlatn"], ("outp", "outn"), ("outn", "outp"), "vss", inner)
    drive = mirrored(canvas, "mdrive", d["mdrive"], ("outp", "outn"), ("dp", "dn"), "vss", inner)
    ring_room = inner - 2 * (RING + RING_CLEAR)
    input_pair = inputs(canvas, d["min"], ring_room)
    clock_n = single(canvas, "mclkn", d["mclkn"], "latchb", "latch", "vss", inner)
    tail = single(canvas, "mtail", d["mtail"], "tail", "latch", "vss", inner)
    lower = [Band([row]) for row in widened(latch_n + drive, PAIR_REACH)]
    lower.append(Band(widened(input_pair, PAIR_REACH), ring="vss"))
    lower += [Sides(band, gap=SPREAD) for band in flow([*widened(clock_n), *widened(tail)], room, SPREAD)]

    return [TapRow("ntap1", "vdd", rail=True), *upper, TapRow("ntap1", "vdd"), *lower,
            TapRow("ptap1", "vss", rail=True)]


def build(sizes_path=SIZES, out=OUT):
    """Write the comparator's GDS and return its width and height in um."""
    devices, _ = sizes.read(sizes_path, required=COMPARATOR_DEVICES, bias=False)
    return draw("comparator", lambda canvas: elements(canvas, devices), PORTS, out, WIDTH, MARGIN)


def main(argv=None):
    return command("menos.layout.comparator", build, SIZES, OUT, argv)


if __name__ == "__main__":
    sys.exit(main())
