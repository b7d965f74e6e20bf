"""Layout of the folded-cascode integrator OTA, the HG cell ota and the LG cell ota_lg."""

import math
import sys

from .. import ROOT, sizes
from ..netlist import OTA_DEVICES
from .pcells import RING, RING_CLEAR, TAP, WELL_MARGIN, Band, LayoutError, Mos, TapRow, command, draw

WIDTH = 48.0
MARGIN = 1.0
GAP = 1.0
FINGER_SPACE = 0.38      # contact and its two gate spacings between fingers of the SG13_dev MOS PCells
UPRIGHT_CLEAR = 0.40     # a ptap upright to n diffusion, for pSD.j1 (0.40 um to a thick-oxide n gate)
SIZES = ROOT / "cells" / "ota_sizes.toml"
OUT = ROOT / "build" / "gds" / "ota.gds"
CELLS = ("ota", "ota_lg")
PORTS = {"inp": "top", "inn": "top", "out": "top", "ibias": "bottom"}


def fit(device, room):
    """Fingers of this device that one row of the given width holds."""
    return int((room - 0.3) // (device["l"] + FINGER_SPACE))


def single(canvas, name, device, drain, gate, source, room):
    """One transistor, folded into equal rows when it is wider than the room."""
    count = device["ng"]
    pieces = math.ceil(count / max(1, fit(device, room)))
    ties = {drain} if drain == gate else ()
    rows = []
    for piece in range(pieces):
        fingers = count // pieces + (1 if piece < count % pieces else 0)
        strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        label = name if pieces == 1 else f"{name}_{piece}"
        rows.append(Mos(canvas, label, device["model"], device["w"] / count, device["l"], [gate] * fingers,
                        strips, ties=ties))
    return rows


def alternate(count, first):
    other = "B" if first == "A" else "A"
    return [first if index % 2 == 0 else other for index in range(count)]


def swapped(units):
    return [("B" if letter == "A" else "A", fingers) for letter, fingers in units]


def unit_rows(device, room):
    """Rows of (transistor, fingers) units for a pair sharing its source.

    Units are two fingers around one drain. One row is ABBA-ordered, or for an odd number of
    units alternates them between single A fingers at its ends (A BB AA BB A); pairs of rows are
    alternating and mirrored A for B, which keeps a common centroid. An odd finger count puts one single finger of each
    transistor at the ends of the first row (or row pair).
    """
    count = device["ng"]
    most = fit(device, room)
    units, odd = divmod(count, 2)
    if 2 * count <= most:
        if units % 2 and not odd:
            # an odd number of units a side: A's outer units are split to the two ends
            return [[("A", 1)] + [(letter, 2) for letter in alternate(2 * units - 1, "B")] + [("A", 1)]]
        order = [("ABBA"[index % 4], 2) for index in range(2 * units)]
        if odd:
            order = [("A", 1)] + order + [("B", 1)]
        return [order]
    pairs = 1
    while 2 * (units // pairs) + odd > most or 2 * math.ceil(units / pairs) > most:
        pairs += 1
        if pairs > units:
            raise LayoutError(f"a pair of {count} fingers does not fold into rows of {most}")
    rows = []
    for pair in range(pairs):
        share = units // pairs + (1 if pair >= pairs - units % pairs else 0)
        upper = [(letter, 2) for letter in alternate(share, "A")]
        if odd and pair == 0:
            upper = [("A", 1)] + upper
        rows += [upper, swapped(upper)]
    return rows


def pair(canvas, name, device, drains, gates, source, room, bottom=False, split=()):
    """Interdigitated pair on one source; with two gates the B gate is strapped below."""
    nets = {"A": drains[0], "B": drains[1]}
    gate_of = {"A": gates[0], "B": gates[1]}
    rows = []
    for number, order in enumerate(unit_rows(device, room)):
        strips = [source]
        fingers = []
        for position, (letter, count) in enumerate(order):
            if count == 1 and position == 0:
                strips = [nets[letter], source]
            elif count == 1:
                strips.append(nets[letter])
            else:
                strips += [nets[letter], source]
            fingers += [gate_of[letter]] * count
        under = [gates[1]] if bottom and gates[0] != gates[1] else ()
        rows.append(Mos(canvas, f"{name}_{number}", device["model"], device["w"] / device["ng"], device["l"],
                        fingers, strips, bottom=under, split=split))
    return rows


def flow(devices, room, gap=GAP):
    """Fill bands left to right in the order given."""
    bands, current, width = [], [], 0.0
    for device in devices:
        extra = device.width + (gap if current else 0.0)
        if current and width + extra > room:
            bands.append(current)
            current, width = [], 0.0
            extra = device.width
        if extra > room:
            raise LayoutError(f"{device.name} is {device.width:.2f} um wide, more than the {room:.2f} um room")
        current.append(device)
        width += extra
    if current:
        bands.append(current)
    return bands


def elements(canvas, d):
    """Taps, bands and rails from the top of the column down."""
    room = WIDTH - 2 * MARGIN

    # p-channel half: folding sources between the cascodes, then the p bias
    mps = pair(canvas, "mps", d["mps"], ("f1", "f2"), ("vbp", "vbp"), "vdd", room)
    mpc = [*single(canvas, "mpc1", d["mpc"], "x1", "vbpc", "f1", room),
           *single(canvas, "mpc2", d["mpc"], "out", "vbpc", "f2", room)]
    pbias = [*single(canvas, "mpb2", d["mpb2"], "vbpc", "vbpc", "vdd", room),
             *single(canvas, "mpb1", d["mpb1"], "vbp", "vbp", "vdd", room),
             *single(canvas, "mpb3", d["mpb3"], "vbnc", "vbp", "vdd", room)]
    upper = [Band(band, well="n") for band in flow(mpc[:1] + mps + mpc[1:] + pbias, room)]

    # n-channel half: the input pair in its ring, with as many of the others beside it as fit
    load = [*single(canvas, "mnc1", d["mnc"], "x1", "vbnc", "y1", room),
            *pair(canvas, "mnm", d["mnm"], ("y1", "y2"), ("x1", "x1"), "vss", room),
            *single(canvas, "mnc2", d["mnc"], "out", "vbnc", "y2", room),
            *single(canvas, "mtail", d["mtail"], "tail", "ibias", "vss", room),
            *single(canvas, "mnb0", d["mnb0"], "ibias", "ibias", "vss", room),
            *single(canvas, "mnb1", d["mnb1"], "vbp", "ibias", "vss", room),
            *single(canvas, "mnb2", d["mnb2"], "vbpc", "ibias", "vss", room),
            *single(canvas, "mnb3", d["mnb3"], "vbnc", "vbnc", "vss", room)]
    # the ring's band stands inside the taps that join the tap row over it to the rail
    inside = WIDTH - 2 * (WELL_MARGIN + TAP + UPRIGHT_CLEAR)
    ring_room = inside - 2 * (RING + RING_CLEAR)
    inputs = pair(canvas, "min", d["min"], ("f1", "f2"), ("inp", "inn"), "tail", ring_room, bottom=True)
    if len(inputs) != 1:
        raise LayoutError(f"the input pair needs {len(inputs)} rows; its ring holds one")
    beside = 0
    while beside < len(load) and Band(inputs, ring="vss", beside=load[:beside + 1]).width <= inside:
        beside += 1
    # a ptap row under each band, the last joined to the rail by taps up both ends of the column
    rail = TapRow("ptap1", "vss", rail=True)
    lower = [part for band in flow(load[beside:], room) for part in (Band(band), TapRow("ptap1", "vss"))][:-1]
    lower += [TapRow("ptap1", "vss", closes=rail), Band(inputs, ring="vss", beside=load[:beside]), rail]

    return [TapRow("ntap1", "vdd", rail=True), *upper, TapRow("ntap1", "vdd"), *lower]


def build(sizes_path=SIZES, out=OUT, cell="ota"):
    """Write the OTA's GDS with the top cell named cell and return its width and height in um."""
    if cell not in CELLS:
        raise LayoutError(f"no OTA cell {cell!r}; the cells are {', '.join(CELLS)}")
    devices, _ = sizes.read(sizes_path, required=OTA_DEVICES)
    return draw(cell, lambda canvas: elements(canvas, devices), PORTS, out, WIDTH, MARGIN)


def main(argv=None):
    return command("menos.layout.ota", build, SIZES, OUT, argv, cells=CELLS)


if __name__ == "__main__":
    sys.exit(main())
