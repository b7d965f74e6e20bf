"""Capacitor arrays of the two modulators, drawn from the units of their netlists."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from .. import ROOT
from ..netlist import ARRAY_PORTS, NetlistError, array_units
from ..spec import SpecError
from .pcells import GRID, Canvas, LayoutError, snap

WIDTH = 48.0
SIZES = ROOT / "cells" / "channel_sizes.toml"
SPEC = ROOT / "specs" / "channel.toml"

# Sites from the top row down: S is C_s, D C_dac, F C_f, X a dummy on vss. Every site has its
# group's partner at the point mirrored about the centre; LG's centre C_s is the one exception.
PATTERNS = {
    "hg": ("DSF",
           "SFX",
           "FDS",
           "SDF",
           "XFS",
           "FSD"),
    "lg": ("FDF",
           "DFS",
           "XSX",
           "SFD",
           "FDF"),
}
GROUPS = {"S": "s", "D": "d", "F": "f"}

# Trim bank: the bit whose units fill each column, two rows high. The upper site of bit 0's
# column is a dummy, and one column of each bit takes its line on to the cell's edge.
TRIM_COLUMNS = (3, 2, 3, 1, 0, 3, 2, 3)
TRIM_ROWS = 2
TRIM_DUMMY = (4, 1)
TRIM_THROUGH = {3: 0, 2: 1, 1: 3, 0: 4}

# plates
PLATE = 0.6              # Metal5 beyond the MIM in the kit's cmim (MIM.c)
PLATE_SPACE = 0.6        # Mn.f between wide Metal5 plates
PITCH_GRID = 0.05
RING_DEPTH = 1.2         # MIM depth of a ring dummy
TOP_STRIP = 1.64         # TM1.a
TRIM_PITCH = 4.0         # one TopMetal2 line over each trim column (TM2.a and TM2.b)
TRIM_TOP = 2.0           # TopMetal1 over a trim unit, for its TopVia2 (TV2.c)
TRIM_STRAP = 0.5
TIE = 0.42               # TopVia1, TV1.a

# lines
LINE = 2.0               # TopMetal2 lines and TopMetal1 bars
LINE_SPACE = 2.0
TOP_SPACE = 1.64         # TM1.b
MIM_SPACE = 0.6          # MIM.e
VIA2_REACH = 1.0         # TopMetal2 line end beyond a TopVia2 centre
TRACKS = {"top": -2.0, "sum": 2.0}
BOTTOM_LINE = 0.5
BOTTOMS = {"bs": -3.75, "bd": -1.25, "vss": 1.25, "out": 3.75}   # vss shields out from the others
BOTTOM_BARS = {"bs": 1.0, "bd": 3.0, "out": 5.0}
EXITS = {"top": -18.0, "sum": 18.0}
VSS_EXIT = 6.0


def down(value):
    """On the grid, a value half a step off rounded down, so that centred boxes move together."""
    return round(math.floor(value / GRID + 0.5 - 1e-6) * GRID, 6)


def pattern_sites(modulator):
    """(letter, column, row) of every site, rows counted from the bottom."""
    rows = PATTERNS[modulator]
    count = len(rows)
    return [(letter, column, count - 1 - index) for index, row in enumerate(rows)
            for column, letter in enumerate(row)]


def check_pattern(modulator):
    rows = PATTERNS[modulator]
    columns, count = len(rows[0]), len(rows)
    if any(len(row) != columns for row in rows):
        raise LayoutError(f"{modulator} pattern rows differ in length")
    grid = {(column, row): letter for letter, column, row in pattern_sites(modulator)}
    for (column, row), letter in grid.items():
        partner = grid[(columns - 1 - column, count - 1 - row)]
        if partner != letter:
            raise LayoutError(f"{modulator} pattern: site ({column}, {row}) holds {letter}, "
                              f"its mirror {partner}")
    return columns, count


def assign(modulator, units):
    """Netlist units on the pattern's sites, in netlist order from the top row down."""
    check_pattern(modulator)
    groups = {}
    for unit in units:
        groups.setdefault(unit.group, []).append(unit)
    sites = {}
    for letter, column, row in pattern_sites(modulator):
        if letter == "X":
            continue
        group = GROUPS.get(letter)
        if group is None:
            raise LayoutError(f"{modulator} pattern holds an unknown letter {letter!r}")
        sites.setdefault(group, []).append((column, row))
    for group in set(sites) | {unit.group for unit in units if not unit.group.startswith("t")}:
        placed, listed = len(sites.get(group, [])), len(groups.get(group, []))
        if placed != listed:
            raise LayoutError(f"{modulator} pattern holds {placed} sites of group {group}, "
                              f"the netlist {listed} units")
    return {group: list(zip(groups[group], sites[group])) for group in sites}


def pitch(side):
    return math.ceil((side + 2 * PLATE + PLATE_SPACE) / PITCH_GRID - 1e-9) * PITCH_GRID


class Array:
    """One array cell, with every port on its bottom edge, where the modulator's switches sit.

    The units stand on the pitch of a Metal5 plate and its Mn.f space, 11.75 um both ways for a
    150 fF unit. A top plate reaches its net through a TopVia2 onto one of the two TopMetal2
    lines over its column (top on the left, sum on the right), and a bottom plate through Via4
    onto one of the Metal4 lines under it (bs, bd, vss, out). Below the array the top lines join
    a TopMetal2 bar, the sum lines a TopMetal1 bar and the bottom lines Metal3 bars, each bar
    with one line to its port.

    The ring dummies are thin, 1.2 um of MIM over the unit's full length and square at the
    corners, so that the cell stays within about 41 um and leaves room for the switches. They
    stand off the units by the units' own MIM gap. One TopMetal1 strip joins their top plates,
    and a TopVia1 in every gap between them ties it to their Metal5 frame, which is vss. The inner
    dummies sit beside the ring and join its strip and frame.

    The HG trim bank lies below, in a ring of trim-size dummies of its own. Each of its columns
    holds one bit under a TopMetal2 line, the bits' columns are spread over the bank, and the
    lines of the bits that fill several columns join on TopMetal1 bars below it. The bank is
    recalibrated at power-up, so its bits need no exact centroid.
    """

    def __init__(self, modulator, units):
        self.modulator = modulator
        self.canvas = Canvas(f"cap_array_{modulator}")
        self.main = assign(modulator, units)
        self.trim = [unit for unit in units if unit.group.startswith("t")]
        self.side = max(unit.side for group in self.main.values() for unit, _ in group)
        self.pitch = pitch(self.side)
        self.gap = snap(self.pitch - self.side)
        self.columns, self.rows = len(PATTERNS[modulator][0]), len(PATTERNS[modulator])
        # Centres half a grid step off put the 9.945 um units exactly on their sites. A 9.85 um
        # C_s unit then sits 2.5 nm off, and so does its group's centroid.
        self.x = GRID / 2
        self.ports = {}

    # drawing helpers

    def rect(self, layer, x0, y0, x1, y1):
        """A box of exactly its drawn size on the grid; centres may sit half a grid step off."""
        left, bottom = down(min(x0, x1)), down(min(y0, y1))
        width, height = snap(abs(x1 - x0)), snap(abs(y1 - y0))
        return self.canvas.rect(layer, left, bottom, left + width, bottom + height)

    def vertical(self, layer, x, width, low, high):
        return self.rect(layer, x - width / 2, low, x + width / 2, high)

    def horizontal(self, layer, y, width, low, high):
        return self.rect(layer, low, y - width / 2, high, y + width / 2)

    def square(self, layer, x, y, side):
        return self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        return self.canvas.via(bottom, top, down(x), down(y), columns, rows)

    def cmim(self, side_x, side_y, x, y):
        """A kit cmim centred at (x, y); returns its MIM box."""
        cell = self.canvas.pcell("cmim", w=f"{snap(side_x):g}u", l=f"{snap(side_y):g}u")
        left, bottom = down(x - side_x / 2), down(y - side_y / 2)
        self.canvas.place(cell, left, bottom)
        return db.DBox(left, bottom, left + snap(side_x), bottom + snap(side_y))

    def tie(self, x, y):
        self.square("TopVia1", x, y, TIE)

    def port(self, net, layer, x, width):
        self.vertical(f"{layer}.pin", x, width, 0, LINE)
        self.canvas.label(f"{layer}.pin", down(x), LINE / 2, net)
        self.ports[net] = layer

    def ring(self, inner, depth, side, pitch_x, pitch_y, columns, rows):
        """Dummy ring on vss around a grid of sites, with its Metal5 frame and TopMetal1 strip.

        inner is the box of the grid's outer MIM edges; ring dummies stand off it by the grid's
        own MIM gap, and every gap between two ring dummies holds a TopVia1 from strip to frame.
        """
        gap_x, gap_y = pitch_x - side, pitch_y - side
        left, right = inner.left - gap_x - depth / 2, inner.right + gap_x + depth / 2
        bottom, top = inner.bottom - gap_y - depth / 2, inner.top + gap_y + depth / 2
        xs = [inner.left + side / 2 + index * pitch_x for index in range(columns)]
        ys = [inner.bottom + side / 2 + index * pitch_y for index in range(rows)]
        for x in xs:
            for y in (bottom, top):
                self.cmim(side, depth, x, y)
        for y in ys:
            for x in (left, right):
                self.cmim(depth, side, x, y)
        for x in (left, right):
            for y in (bottom, top):
                self.cmim(depth, depth, x, y)

        reach = depth / 2 + PLATE
        strip = TOP_STRIP / 2
        for y in (bottom, top):
            self.rect("Metal5", left - reach, y - reach, right + reach, y + reach)
            self.rect("TopMetal1", left - strip, y - strip, right + strip, y + strip)
        for x in (left, right):
            self.rect("Metal5", x - reach, bottom - reach, x + reach, top + reach)
            self.rect("TopMetal1", x - strip, bottom - strip, x + strip, top + strip)

        ends_x = [left] + xs + [right]
        ends_y = [bottom] + ys + [top]
        for first, second in zip(ends_x, ends_x[1:]):
            for y in (bottom, top):
                self.tie((first + second) / 2, y)
        for first, second in zip(ends_y, ends_y[1:]):
            for x in (left, right):
                self.tie(x, (first + second) / 2)
        return db.DBox(left - reach, bottom - reach, right + reach, top + reach)

    def dummy(self, side, x, y, ring, top_width):
        """An inner dummy joined to the ring beside it, plate to frame and top plate to strip.
        ring is the ring's centre line level with the dummy: (x, None) or (None, y)."""
        self.cmim(side, side, x, y)
        if top_width:
            self.square("TopMetal1", x, y, top_width)
        ring_x, ring_y = ring
        if ring_y is None:
            self.horizontal("Metal5", y, side + 2 * PLATE, x, ring_x)
            self.horizontal("TopMetal1", y, LINE, x, ring_x)
        else:
            self.vertical("Metal5", x, side + 2 * PLATE, y, ring_y)
            self.vertical("TopMetal1", x, LINE, y, ring_y)

    # the bottom: Metal3 bars, trim bank, TopMetal bars, in that order upward

    def bottom_bars(self, lines):
        for net, xs in lines.items():
            y = BOTTOM_BARS[net]
            self.horizontal("Metal3", y, BOTTOM_LINE, min(xs) - BOTTOM_LINE / 2, max(xs) + BOTTOM_LINE / 2)
            for x in xs:
                self.via("Metal3", "Metal4", x, y)

    def trim_bank(self):
        """The trim bank's units, ring, lines and bars. Returns its ring's frame, the top of its
        lines and the centre of its ring's top row."""
        side = max(unit.side for unit in self.trim)
        if side + 2 * PLATE + PLATE_SPACE > TRIM_PITCH:
            raise LayoutError(f"trim units of {side:g} um do not fit the trim pitch of "
                              f"{TRIM_PITCH:g} um")
        sites = [(column, row) for row in range(TRIM_ROWS) for column in range(len(TRIM_COLUMNS))
                 if (column, row) != TRIM_DUMMY]
        bits = sorted({unit.group for unit in self.trim})
        for bit in bits:
            number = int(bit[1:])
            held = [site for site in sites if TRIM_COLUMNS[site[0]] == number]
            units = [unit for unit in self.trim if unit.group == bit]
            if len(held) != len(units):
                raise LayoutError(f"the trim bank holds {len(held)} sites of bit {number}, "
                                  f"the netlist {len(units)} units")

        # bars of the bits that fill several columns, the highest bit lowest
        shared = sorted({bit for bit in TRIM_COLUMNS if TRIM_COLUMNS.count(bit) > 1}, reverse=True)
        bar_y = {bit: LINE + index * (LINE + LINE_SPACE) for index, bit in enumerate(shared)}
        bars_top = max(bar_y.values(), default=0) + LINE / 2

        count = len(TRIM_COLUMNS)
        xs = [self.x + (column - (count - 1) / 2) * TRIM_PITCH for column in range(count)]
        ring_y = snap(bars_top + TOP_SPACE + TOP_STRIP / 2 + 0.05) + GRID / 2
        ys = [ring_y + (row + 1) * TRIM_PITCH for row in range(TRIM_ROWS)]
        inner = db.DBox(xs[0] - side / 2, ys[0] - side / 2, xs[-1] + side / 2, ys[-1] + side / 2)
        frame = self.ring(inner, side, side, TRIM_PITCH, TRIM_PITCH, count, TRIM_ROWS)

        # Units with their top plates widened for their TopVia2. Each keeps its own Metal5 plate, so
        # that an edge unit sees the same plate beneath its TopMetal1 as an inner one, and a narrow
        # strap along each row joins the plates to the bs lines beneath.
        reach = side / 2 + PLATE
        for column, row in sites:
            x, y = xs[column], ys[row]
            self.cmim(side, side, x, y)
            self.square("TopMetal1", x, y, TRIM_TOP)
            self.via("TopMetal1", "TopMetal2", x, y)
        for row, y in enumerate(ys):
            held = [column for column in range(count) if (column, row) in sites]
            runs = [[held[0]]]
            for column in held[1:]:
                if column == runs[-1][-1] + 1:
                    runs[-1].append(column)
                else:
                    runs.append([column])
            for run in runs:
                low, high = xs[run[0]], xs[run[-1]]
                self.horizontal("Metal5", y, TRIM_STRAP, low, high)
                joined = [x for x in self.lines["bs"] if low <= x <= high]
                if not joined:
                    raise LayoutError(f"trim units in row {row} from column {run[0]} to {run[-1]} "
                                      f"lie over no bs line")
                for x in joined:
                    self.via("Metal4", "Metal5", x, y, 2, 2)

        # the dummy, beside the top side of the trim ring
        column, row = TRIM_DUMMY
        if row != TRIM_ROWS - 1:
            raise LayoutError("the trim dummy must sit in the bank's top row, beside its ring")
        self.dummy(side, xs[column], ys[row], (None, frame.top - reach), TRIM_TOP)

        # a TopMetal2 line over each column; one column of each bit runs on to its port
        top_y = ys[-1] + VIA2_REACH
        for column, bit in enumerate(TRIM_COLUMNS):
            x = xs[column]
            highest = max(ys[row] for row in range(TRIM_ROWS) if (column, row) != TRIM_DUMMY)
            if TRIM_THROUGH[bit] == column:
                self.vertical("TopMetal2", x, LINE, 0, highest + VIA2_REACH)
                self.port(f"t{bit}", "TopMetal2", x, LINE)
            else:
                self.vertical("TopMetal2", x, LINE, bar_y[bit] - VIA2_REACH, highest + VIA2_REACH)
            if bit in bar_y:
                self.via("TopMetal1", "TopMetal2", x, bar_y[bit])
        for bit, y in bar_y.items():
            columns = [xs[column] for column, held in enumerate(TRIM_COLUMNS) if held == bit]
            self.horizontal("TopMetal1", y, LINE, min(columns) - LINE / 2, max(columns) + LINE / 2)
        return frame, top_y, ys[-1] + TRIM_PITCH

    def build(self):
        canvas = self.canvas
        columns, rows, pitch_ = self.columns, self.rows, self.pitch
        column_x = [self.x + (column - (columns - 1) / 2) * pitch_ for column in range(columns)]
        centre = (columns - 1) // 2
        self.lines = {net: [x + offset for x in column_x] for net, offset in BOTTOMS.items()
                      if net != "vss"}

        # the trim bank (HG), then the TopMetal bars and the ring above them
        frame_low = None
        if self.trim:
            frame_low, trim_top, trim_ring = self.trim_bank()
            bar_bottom = snap(trim_top + LINE_SPACE)
            strip_top = trim_ring + TOP_STRIP / 2
        else:
            bar_bottom, strip_top = 1.0, 0.0
        top_bar = bar_bottom + LINE / 2
        sum_bar = snap(max(top_bar + LINE / 2 + LINE_SPACE + VIA2_REACH, strip_top + TOP_SPACE + LINE / 2))
        ring_y = snap(sum_bar + LINE / 2 + TOP_SPACE + TOP_STRIP / 2 + 0.05)
        row0 = ring_y + RING_DEPTH / 2 + self.gap + self.side / 2
        row_y = [row0 + row * pitch_ for row in range(rows)]

        # units
        half = self.side / 2
        inner = db.DBox(column_x[0] - half, row_y[0] - half, column_x[-1] + half, row_y[-1] + half)
        frame = self.ring(inner, RING_DEPTH, self.side, pitch_, pitch_, columns, rows)
        highest = {}
        for placed in self.main.values():
            for unit, (column, row) in placed:
                x, y = column_x[column], row_y[row]
                self.cmim(unit.side, unit.side, x, y)
                self.via("TopMetal1", "TopMetal2", x + TRACKS[unit.top], y)
                self.via("Metal4", "Metal5", x + BOTTOMS[unit.bottom], y, 2, 2)
                key = (column, unit.top)
                highest[key] = max(highest.get(key, y), y)
        reach = RING_DEPTH / 2 + PLATE
        for letter, column, row in pattern_sites(self.modulator):
            if letter == "X":
                if column not in (0, columns - 1):
                    raise LayoutError(f"{self.modulator} pattern: the dummy in column {column} "
                                      f"is not beside the ring")
                ring_x = frame.left + reach if column == 0 else frame.right - reach
                self.dummy(self.side, column_x[column], row_y[row], (ring_x, None), 0)

        # frames joined, and vss out at the bottom edge
        lowest = frame_low if frame_low is not None else frame
        if frame_low is not None:
            # the two frames' side bands overlap in x, and a strip on each side joins them
            low_band = max(unit.side for unit in self.trim) + 2 * PLATE
            band = RING_DEPTH + 2 * PLATE
            left = max(frame.left, frame_low.left)
            right = min(frame.left + band, frame_low.left + low_band)
            if right - left < 0.5:
                raise LayoutError("the trim bank's ring does not reach under the main ring's side")
            for start, stop in ((left, right), (2 * self.x - right, 2 * self.x - left)):
                self.rect("Metal5", start, frame_low.top - 0.5, stop, frame.bottom + 0.5)
        self.vertical("Metal5", self.x + VSS_EXIT, LINE, 0, lowest.bottom + 0.5)
        self.port("vss", "Metal5", self.x + VSS_EXIT, LINE)

        # bottom plates: Metal4 lines under every column, Metal3 bars, the centre column's to the edge
        line_top = row_y[-1] + 0.6
        for net, xs in self.lines.items():
            for index, x in enumerate(xs):
                low = 0 if index == centre else BOTTOM_BARS[net] - BOTTOM_LINE / 2
                self.vertical("Metal4", x, BOTTOM_LINE, low, line_top)
            self.port(net, "Metal4", xs[centre], BOTTOM_LINE)
        self.bottom_bars(self.lines)
        ring_rows = (frame.bottom + reach, frame.top - reach)
        for x in column_x:
            x += BOTTOMS["vss"]
            self.vertical("Metal4", x, BOTTOM_LINE, ring_rows[0] - 0.5, ring_rows[1] + 0.5)
            for y in ring_rows:
                self.via("Metal4", "Metal5", x, y, 2, 2)

        # top plates: TopMetal2 lines over every column, top onto a TopMetal2 bar, sum onto a
        # TopMetal1 bar, each bar with one line to the edge
        top_x, sum_x = self.x + EXITS["top"], self.x + EXITS["sum"]
        self.horizontal("TopMetal2", top_bar, LINE, top_x - LINE / 2,
                        max(x + TRACKS["top"] for x in column_x) + LINE / 2)
        self.vertical("TopMetal2", top_x, LINE, 0, top_bar)
        self.port("top", "TopMetal2", top_x, LINE)
        self.horizontal("TopMetal1", sum_bar, LINE, min(x + TRACKS["sum"] for x in column_x) - LINE / 2,
                        sum_x + LINE / 2)
        self.via("TopMetal1", "TopMetal2", sum_x, sum_bar)
        self.vertical("TopMetal2", sum_x, LINE, 0, sum_bar + VIA2_REACH)
        self.port("sum", "TopMetal2", sum_x, LINE)
        for (column, net), y in highest.items():
            x = column_x[column] + TRACKS[net]
            if net == "top":
                self.vertical("TopMetal2", x, LINE, top_bar - LINE / 2, y + VIA2_REACH)
            else:
                self.vertical("TopMetal2", x, LINE, sum_bar - VIA2_REACH, y + VIA2_REACH)
                self.via("TopMetal1", "TopMetal2", x, sum_bar)

        missing = [net for net in ARRAY_PORTS[self.modulator] if net not in self.ports]
        if missing:
            raise LayoutError(f"cap_array_{self.modulator}: ports {', '.join(missing)} "
                              f"have no line to the edge")
        box = canvas.top.dbbox()
        if box.width() > WIDTH + 1e-9:
            raise LayoutError(f"cap_array_{self.modulator} is {box.width():.2f} um wide, over the "
                              f"column's {WIDTH:g} um")
        shift = db.Trans(-canvas.top.bbox().left, 0)
        canvas.top.transform(shift)
        return canvas.top.dbbox()


def build(modulator, sizes_path=SIZES, spec_path=SPEC, out=None):
    """Write one array's GDS and return its width and height in um."""
    units = array_units(modulator, sizes_path, spec_path)
    array = Array(modulator, units)
    box = array.build()
    out = out or ROOT / "build" / "gds" / f"cap_array_{modulator}.gds"
    array.canvas.write(out)
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m menos.layout.cap_array")
    parser.add_argument("--cell", choices=sorted(ARRAY_PORTS), required=True)
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--spec", type=Path, default=SPEC)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    out = args.out or ROOT / "build" / "gds" / f"cap_array_{args.cell}.gds"
    try:
        width, height = build(args.cell, args.sizes, args.spec, out)
    except (NetlistError, SpecError, LayoutError) as error:
        print(f"cap_array_{args.cell} layout: {error}", file=sys.stderr)
        return 1
    print(f"{out}: {width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
