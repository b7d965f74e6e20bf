"""The settle bench: a 1 V step of each integrator in cycle 7 with the hold closed, and its figures."""

import argparse
import bisect
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, netlist
from .spec import Spec

DECK = ROOT / "benches" / "settle.sp"
DATA = "settle.dat"
WINDOWS = "settle.win"

CYCLE_NS = 125.0
CYCLES = 8
PIXEL_NS = CYCLES * CYCLE_NS

# Clock edges within a cycle, in ns, as the conversion bench times them
PHI1E = (2.0, 59.5)
PHI1D = (2.0, 60.5)
PHI2E = (64.5, 121.5)
PHI2D = (64.5, 122.5)
LATCH = (123.5, 164.0)
RST = (2.0, 59.5)
HOLD = (875.5, 997.5)
DAC_AT = 10.0
EDGE = 0.5

# The integration half period starts here. Windows end where phi2e starts to fall, because the top
# plate switch already kicks the output on the edge.
HALF_NS = 62.5
PHASE_END_NS = PHI2E[1] - HALF_NS

# Every step's cycle 7 keeps its phase 2 this much longer than a normal one. The final value is read
# at its end and must have moved less than DRIFT_UV over the last DRIFT_NS.
STRETCH_NS = 300.0
DRIFT_NS = 50.0
DRIFT_UV = 10.0

# LG's far residue, the end of the range that calibration reads from LG
FAR_V = 0.7

BAND_MV = 1.0
STEP_V = 1.0
START_V = 0.5

# States inside a pixel stay this close to vcm, and vin this close, before the step
STATE_LIMIT_V = 0.65
INPUT_LIMIT_V = 0.75


class SettleError(ValueError):
    pass


@dataclass(frozen=True)
class Gains:
    """Per-cycle gains of the two integrators, relative to C_f: input and DAC step."""
    hg: float
    lg: float
    dac: float

    @classmethod
    def from_design(cls, spec, trim):
        caps = spec.capacitors
        feedback = caps["feedback_units"] * caps["unit_ff"]
        sample_hg = caps["sample_units_hg"] * trim["sample_ff"] + trim["nominal_code"] * trim["lsb_ff"]
        sample_lg = caps["sample_units_lg"] * caps["unit_ff"]
        dac = caps["dac_units"] * caps["unit_ff"] * spec.supply["delta_vref"]
        return cls(sample_hg / feedback, sample_lg / feedback, dac / feedback)

    def of(self, modulator):
        return {"hg": self.hg, "lg": self.lg}[modulator]


def increment(gain, dac, inverted, u, code):
    """One cycle's output change from vcm, as the cycle model counts it: code 1 takes a DAC step off."""
    return (-1.0 if inverted else 1.0) * gain * u - dac * (2 * code - 1)


@dataclass
class Pixel:
    """Inputs of one pixel and the integrator it steps. vin is in V from vcm per cycle, codes per
    cycle before the INV mapping."""
    name: str
    vin: list
    codes: dict
    stepper: str

    def states(self, gains):
        out = {}
        for modulator in ("hg", "lg"):
            state, trace = 0.0, []
            for cycle in range(CYCLES):
                state += increment(gains.of(modulator), gains.dac, cycle >= CYCLES // 2,
                                   self.vin[cycle], self.codes[modulator][cycle])
                trace.append(state)
            out[modulator] = trace
        return out


def _codes(total, path):
    """Seven codes whose DAC steps sum to total (in steps), ordered so that the state follows path,
    the state each cycle would have from the input alone less the target's share."""
    ones = (7 - total) // 2
    codes, state, left = [], 0.0, ones
    for cycle in range(7):
        remaining = 7 - cycle
        if left == remaining:
            code = 1
        elif left == 0:
            code = 0
        else:
            code = 1 if state + path[cycle] > 0 else 0
        left -= code
        state += path[cycle] - (2 * code - 1)
        codes.append(code)
    return codes


def _prepare(gains, targets):
    """vin and codes of cycles 0 to 6 that bring both integrators near targets (V from vcm). The
    first target is met exactly, the second as nearly as the DAC steps allow."""
    (first, aim), (second, other) = targets
    best = None
    for k_first in range(-7, 8, 2):
        total = (aim - gains.dac * k_first) / gains.of(first)
        for k_second in range(-7, 8, 2):
            miss = abs(gains.of(second) * total + gains.dac * k_second - other)
            if abs(total) / 7 > INPUT_LIMIT_V:
                continue
            key = (round(miss, 9), abs(total))
            if best is None or key < best[0]:
                best = (key, total, {first: k_first, second: k_second})
    if best is None:
        raise SettleError(f"no input reaches {targets}")
    _, total, steps = best
    share = total / 7
    vin = [share] * 4 + [-share] * 3
    codes = {}
    for modulator in (first, second):
        per_cycle = gains.of(modulator) * share / gains.dac
        codes[modulator] = _codes(steps[modulator], [per_cycle] * 7)
    return vin, codes


def _pixel(gains, name, stepper, start, step, other_end):
    """A pixel whose cycle 7 steps stepper from start by step and leaves the other integrator
    near other_end."""
    other = "lg" if stepper == "hg" else "hg"
    # cycle 7 inverts: the DAC takes a step with the step's sign, the input the rest
    code = 1 if step < 0 else 0
    u7 = -(step - (-gains.dac * (2 * code - 1))) / gains.of(stepper)
    options = []
    for other_code in (0, 1):
        change = increment(gains.of(other), gains.dac, True, u7, other_code)
        options.append((abs(other_end - change), other_code, other_end - change))
    _, other_code, other_start = min(options, key=lambda option: abs(option[2]))
    vin, codes = _prepare(gains, [(stepper, start), (other, other_start)])
    codes[stepper].append(code)
    codes[other].append(other_code)
    return Pixel(name, vin + [u7], codes, stepper)


def schedule(gains):
    """The bench's pixels. Each modulator steps up from vcm - 0.5 V and back, and once more down
    from vcm + 0.5 V while its hold capacitor still holds a residue at the far end of the range,
    so that the OTA first restores 1.2 V or more in the sampling phase. In the LG pixels the HG
    input takes twice the LG one, so HG clips at the end of its swing, which is where the far
    residue of the HG far pixel comes from."""
    pixels = [
        ("hg_up", "hg", -START_V, STEP_V, 0.0),
        ("hg_back", "hg", START_V, -STEP_V, -START_V),
        ("lg_up", "lg", -START_V, STEP_V, 2 * START_V),
        ("lg_back", "lg", START_V, -STEP_V, -2 * START_V),
        ("hg_far", "hg", START_V, -STEP_V, -FAR_V),
        ("lg_far", "lg", START_V, -STEP_V, -2 * START_V),
    ]
    return [_pixel(gains, *entry) for entry in pixels]


def check_schedule(pixels, gains):
    """The ideal states stay inside the swing before cycle 7, and each step is 1 V."""
    faults = []
    for pixel in pixels:
        states = pixel.states(gains)
        for modulator, trace in states.items():
            if max(abs(s) for s in trace[:-1]) > STATE_LIMIT_V:
                faults.append(f"{pixel.name}: {modulator} leaves {STATE_LIMIT_V} V before cycle 7")
        if max(abs(u) for u in pixel.vin[:-1]) > INPUT_LIMIT_V:
            faults.append(f"{pixel.name}: vin leaves {INPUT_LIMIT_V} V before cycle 7")
        trace = states[pixel.stepper]
        if abs(abs(trace[-1] - trace[-2]) - STEP_V) > 1e-9:
            faults.append(f"{pixel.name}: step of {trace[-1] - trace[-2]:.4f} V")
    return faults


@dataclass(frozen=True)
class Window:
    """Times in ns of one step: the start of cycle 7's integration half period, the end of the
    normal phase, and the end of the stretched phase."""
    modulator: str
    name: str
    start: float
    phase_end: float
    end: float


def timeline(pixels):
    """Start time of each pixel in ns, the stop time, and the window of every step."""
    starts, windows, time = [], [], 0.0
    half = 7 * CYCLE_NS + HALF_NS
    for pixel in pixels:
        starts.append(time)
        windows.append(Window(pixel.stepper, pixel.name, time + half, time + half + PHASE_END_NS,
                              time + half + PHASE_END_NS + STRETCH_NS))
        time += PIXEL_NS + STRETCH_NS
    return starts, time, windows


def _pwl(points):
    """A pwl source body from (ns, value) points, values as text."""
    words = [f"{t:g}n {v}" for t, v in points]
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) > 96:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def _clock(starts, pixels, edges, cycles=range(CYCLES)):
    """Points of a clock that is high between edges in the given cycles of every pixel."""
    points = [(0.0, "0")]
    for start, pixel in zip(starts, pixels):
        for cycle in cycles:
            rise, fall = edges(cycle)
            # the stretched cycle 7 moves every edge after the start of phase 2
            if cycle == CYCLES - 1:
                rise += STRETCH_NS if rise > PHI2E[0] else 0.0
                fall += STRETCH_NS if fall > PHI2E[0] else 0.0
            base = start + cycle * CYCLE_NS
            points += [(base + rise, "0"), (base + rise + EDGE, "{vdd}"),
                       (base + fall, "{vdd}"), (base + fall + EDGE, "0")]
    return points


def _levels(starts, pixels, level, at):
    """Points of a signal set per cycle by level(pixel, cycle), changing at 'at' ns into each cycle."""
    points = []
    for start, pixel in zip(starts, pixels):
        for cycle in range(CYCLES):
            time = start + cycle * CYCLE_NS + at
            value = level(pixel, cycle)
            if points:
                points.append((time, points[-1][1]))
            points.append((time + EDGE, value))
    points[0] = (0.0, points[0][1])
    return points


def deck(gains, vcm):
    pixels = schedule(gains)
    faults = check_schedule(pixels, gains)
    if faults:
        raise SettleError("; ".join(faults))
    starts, stop, windows = timeline(pixels)

    def fixed(rise, fall):
        return lambda cycle: (rise, fall)

    # phase 1 (phi1e and phia) and rst start high, and hold starts closed until phase 1 of cycle 0
    # ends, so that every capacitor node has a DC path in the operating point
    phi1e = _clock(starts, pixels, fixed(*PHI1E))
    phi2e = _clock(starts, pixels, fixed(*PHI2E))
    phia = _clock(starts, pixels, lambda c: PHI1D if c < 4 else PHI2D)
    phib = _clock(starts, pixels, lambda c: PHI2D if c < 4 else PHI1D)
    latch = _clock(starts, pixels, fixed(*LATCH))
    rst = _clock(starts, pixels, fixed(*RST), cycles=[0])
    hold = _clock(starts, pixels, lambda c: (HOLD[0] - 7 * CYCLE_NS, HOLD[1] - 7 * CYCLE_NS), cycles=[7])
    for points in (phi1e, phia, rst):
        points[0] = (0.0, "{vdd}")
        points[1] = (points[1][0], "{vdd}")
    hold[:1] = [(0.0, "{vdd}"), (PHI1E[1], "{vdd}"), (PHI1E[1] + EDGE, "0")]

    def dac(modulator):
        def level(pixel, cycle):
            code = pixel.codes[modulator][cycle] ^ (1 if cycle >= 4 else 0)
            return "{vdd}" if code else "0"
        return level

    def vin(pixel, cycle):
        return f"{vcm + pixel.vin[cycle]:.5f}"

    lines = [
        "settle of a 1 V step of each integrator in cycle 7 with the hold closed "
        "(generated by python3 -m menos.settle --write; do not edit)",
        ".param vcm=1.65 dvref=0.4 iref=5u",
        ".option method=trap reltol=1e-4 abstol=1e-11 vntol=1e-6 klu",
        "",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vcm vcm 0 {vcm}",
        "vcmo vcmo 0 {vcm}",
        "vrefp vrefp 0 {vcm+dvref}",
        "vrefn vrefn 0 {vcm-dvref}",
        "iref vdd ibias {iref}",
        "vtrim0 trim0 0 0",
        "vtrim1 trim1 0 0",
        "vtrim2 trim2 0 0",
        "vtrim3 trim3 0 {vdd}",
    ]
    sources = [("phi1e", phi1e), ("phi2e", phi2e), ("phia", phia), ("phib", phib), ("latch", latch),
               ("rst", rst), ("hold", hold),
               ("dac_hg", _levels(starts, pixels, dac("hg"), DAC_AT)),
               ("dac_lg", _levels(starts, pixels, dac("lg"), DAC_AT)),
               ("vin", _levels(starts, pixels, vin, -1.0))]
    for name, points in sources:
        lines.append(f"v{name} {name} 0 pwl(")
        lines.append(_pwl(points) + ")")
    lines += [
        "",
        "xdut vdd vss vin vcm vcmo vrefp vrefn ibias phi1e phi2e phia phib rst hold latch dac_hg dac_lg",
        "+ cmp_hg cmp_lg vo_hg vo_lg trim0 trim1 trim2 trim3 channel",
        "",
        ".control",
        "save v(vo_hg) v(vo_lg)",
        f"tran 0.1n {stop:g}n 0 0.5n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DATA} v(vo_hg) v(vo_lg)",
        f'echo "# windows of benches/settle.sp in ns" > {WINDOWS}',
    ]
    for w in windows:
        lines.append(f'echo "step {w.modulator} {w.name} {w.start:.2f} {w.phase_end:.2f} {w.end:.2f}" >> {WINDOWS}')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Step:
    modulator: str
    name: str
    settle_ns: float     # from the half period's start to the last entry into the band
    amplitude_v: float   # final value less the value at the half period's start
    held_mv: float       # value at the end of the normal phase less the final value
    drift_uv: float      # span over the last DRIFT_NS of the stretched phase


def read_windows(path):
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"{path} is missing")
    windows = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 6 or words[0] != "step" or words[1] not in ("hg", "lg"):
            raise SettleError(f"{path}: unread line {line!r}")
        try:
            times = [float(word) for word in words[3:]]
        except ValueError as err:
            raise SettleError(f"{path}: unread line {line!r}") from err
        if not all(math.isfinite(t) for t in times) or not times[0] < times[1] < times[2]:
            raise SettleError(f"{path}: unread line {line!r}")
        if any(w.name == words[2] for w in windows):
            raise SettleError(f"{path}: step {words[2]} is named twice")
        windows.append(Window(words[1], words[2], *times))
    if not windows:
        raise SettleError(f"{path} names no step")
    return windows


def read_data(path):
    """Time in ns and vo_hg, vo_lg in V from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SettleError(f"{path} is empty")
    header = lines[0].split()
    if header != ["time", "v(vo_hg)", "v(vo_lg)"]:
        raise SettleError(f"{path}: header {lines[0]!r} is not 'time v(vo_hg) v(vo_lg)'")
    time, outputs = [], {"hg": [], "lg": []}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError as err:
            raise SettleError(f"{path}:{number}: unread line {line!r}") from err
        if len(values) != 3 or not all(math.isfinite(v) for v in values):
            raise SettleError(f"{path}:{number}: unread line {line!r}")
        if time and values[0] * 1e9 < time[-1]:
            raise SettleError(f"{path}:{number}: time runs backwards")
        time.append(values[0] * 1e9)
        outputs["hg"].append(values[1])
        outputs["lg"].append(values[2])
    return time, outputs


def _at(time, values, t):
    """values interpolated at t, which must lie inside the data."""
    if not time or t < time[0] or t > time[-1]:
        raise SettleError(f"the data does not reach {t:.2f} ns")
    index = bisect.bisect_left(time, t)
    if time[index] == t or index == 0:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)


def _last_entry(time, values, start, end, final, band):
    """Time after start at which the output last enters the band about final inside [start, end],
    0 when it never leaves it, None when it is outside at end."""
    error = lambda t, v: abs(v - final)
    if error(end, _at(time, values, end)) > band:
        return None
    inside = [i for i, t in enumerate(time) if start < t < end]
    points = [(start, _at(time, values, start))] + [(time[i], values[i]) for i in inside]
    points.append((end, _at(time, values, end)))
    last = None
    for index in range(len(points) - 1, -1, -1):
        if error(*points[index]) > band:
            last = index
            break
    if last is None:
        return 0.0
    # The output can cross its final value between two points, so it enters by the band's edge on
    # the side it comes from
    (t0, v0), (t1, v1) = points[last], points[last + 1]
    edge = final + (band if v0 > final else -band)
    return t0 + (t1 - t0) * (v0 - edge) / (v0 - v1) - start


def step(time, outputs, window, band_mv=BAND_MV):
    values = outputs[window.modulator]
    band = band_mv * 1e-3
    final = _at(time, values, window.end)
    # the span, not the two ends, so that a ripple or a kick inside the last DRIFT_NS counts
    first, last = bisect.bisect_right(time, window.end - DRIFT_NS), bisect.bisect_left(time, window.end)
    tail = values[first:last] + [_at(time, values, window.end - DRIFT_NS), final]
    drift = (max(tail) - min(tail)) * 1e6
    if drift >= DRIFT_UV:
        raise SettleError(f"{window.name}: the output still moves {drift:.1f} uV over the last "
                          f"{DRIFT_NS:g} ns of the stretched phase, so it gives no final value")
    settle = _last_entry(time, values, window.start, window.end, final, band)
    if settle is None or settle > window.end - window.start - DRIFT_NS:
        raise SettleError(f"{window.name}: the output never enters the {band_mv:g} mV band before the "
                          f"last {DRIFT_NS:g} ns of the stretched phase")
    amplitude = final - _at(time, values, window.start)
    held = (_at(time, values, window.phase_end) - final) * 1e3
    return Step(window.modulator, window.name, settle, amplitude, held, drift)


def figures(time, outputs, windows):
    """Every step, and the worse settling time of each modulator and of both."""
    steps = [step(time, outputs, window) for window in windows]
    for modulator in ("hg", "lg"):
        if not any(s.modulator == modulator for s in steps):
            raise SettleError(f"no step of {modulator}")
    worst = {m: max(s.settle_ns for s in steps if s.modulator == m) for m in ("hg", "lg")}
    return steps, worst


def report(steps, worst):
    lines = []
    for s in steps:
        lines += [f"settle_{s.name}_ns = {s.settle_ns:.3f}", f"step_{s.name}_v = {s.amplitude_v:.4f}",
                  f"held_{s.name}_mv = {s.held_mv:.4f}"]
    lines += [f"settle_hg_ns = {worst['hg']:.3f}", f"settle_lg_ns = {worst['lg']:.3f}",
              f"settle_ns = {max(worst.values()):.3f}"]
    return lines


def design_gains(spec_path=ROOT / "specs" / "channel.toml", sizes_path=ROOT / "cells" / "channel_sizes.toml"):
    spec = Spec.read(spec_path)
    return Gains.from_design(spec, netlist.trim_table(sizes_path)), spec.supply["vcm"]


EXTRACTED = ROOT / "build" / "extracted"
LAYOUTS = ROOT / "build" / "gds"
MODULATORS = ("modulator_hg", "modulator_lg")


def extracted_cells(extracted=EXTRACTED, layouts=LAYOUTS):
    """The channel's cell netlists with both modulators as signoff extracts them (``signoff extract
    signoff/channel.toml modulator_hg modulator_lg``), each newer than its layout."""
    replaced = {}
    for name in MODULATORS:
        path, gds = Path(extracted) / f"{name}.spice", Path(layouts) / f"{name}.gds"
        if not path.is_file() or not gds.is_file():
            raise SettleError(f"{path} or {gds} is missing")
        if path.stat().st_mtime <= gds.stat().st_mtime:
            raise SettleError(f"{path} is older than {gds}")
        replaced[name] = path
    return [replaced.get(cell.stem, cell) for cell in netlist.cell_netlists()]


def run(corner, folder, seed=None, extracted=False):
    """The deck at one corner (with the mismatch of seed) on the schematic channel or on the channel
    with its modulators extracted, and its steps and worst times."""
    from . import corners, opcheck, spice

    cells = extracted_cells() if extracted else netlist.cell_netlists()
    lines = DECK.read_text().splitlines()
    header = opcheck.header(corners.get(corner), cells, seed)
    spice.ngspice(lines[0] + "\n" + header + "\n".join(lines[1:]) + "\n", folder, name="settle", timeout=7200)
    time, outputs = read_data(Path(folder) / DATA)
    return figures(time, outputs, read_windows(Path(folder) / WINDOWS))


def _one(job):
    corner, seed, extracted, folder = job
    try:
        steps, worst = run(corner, folder, seed, extracted)
    except Exception as err:  # a run that fails is reported and counted, never skipped
        return corner, seed, None, str(err)
    return corner, seed, (steps, worst), None


def judge(results, limit):
    """Corners whose settle_ns lies past limit, from {corner: settle_ns}, worst first; a corner with
    no figure is a fault too."""
    if not results:
        return ["no corner was run"]
    faults = [f"{corner}: no figure" for corner, value in results.items()
              if not isinstance(value, float) or not math.isfinite(value)]
    late = sorted(((value, corner) for corner, value in results.items()
                   if isinstance(value, float) and math.isfinite(value) and value > limit), reverse=True)
    return faults + [f"{corner}: settle_ns {value:.3f} ns past {limit:g} ns" for value, corner in late]


def check(folder, corners_list=("tt", "ss_hot", "ff_cold"), jobs=3):
    """The halved-tail fault's own check: the deck at the integrator_settling row's corners on the
    schematic, each held to the row's limit. It stands in for the [[fault]] on the row, whose clean
    copy signoff runs with every row of the specification (doc/ci_budget.rst, The settle bench)."""
    from concurrent.futures import ProcessPoolExecutor

    from . import corners

    limit = corners.row_limit("integrator_settling")
    jobs_list = [(corner, None, False, Path(folder) / corner) for corner in corners_list]
    results = {}
    with ProcessPoolExecutor(max(1, jobs)) as pool:
        for corner, _, result, error in pool.map(_one, jobs_list):
            results[corner] = max(result[1].values()) if result else None
            if error:
                print(f"settle check: {corner}: {error}")
    for corner, value in results.items():
        if value is not None:
            print(f"settle check: {corner}: settle_ns = {value:.3f}")
    return judge(results, limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menos.settle")
    parser.add_argument("--write", action="store_true", help=f"rewrite {DECK.relative_to(ROOT)}")
    parser.add_argument("--run", action="store_true", help="run the deck and print its figures")
    parser.add_argument("--check", action="store_true",
                        help="run the deck at the row's corners and fail past the row's limit")
    parser.add_argument("--corner", default="tt", help="corners, with commas between them")
    parser.add_argument("--seeds", default=None, help="mismatch seeds FIRST-LAST, none for no mismatch")
    parser.add_argument("--extracted", action="store_true", help="the modulators as extracted")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default=str(ROOT / "build" / "settle"))
    args = parser.parse_args(argv)
    if args.check:
        faults = check(Path(args.out) / "check")
        for fault in faults:
            print(f"settle check: {fault}")
        if faults:
            print("settle check: the integrator settles past the integrator_settling row")
            return 1
        print("settle check: every corner within the integrator_settling row")
        return 0
    if not args.run:
        gains, vcm = design_gains()
        text = deck(gains, vcm)
        if args.write:
            DECK.write_text(text)
        else:
            sys.stdout.write(text)
        return 0

    from concurrent.futures import ProcessPoolExecutor

    seeds = [None]
    if args.seeds:
        first, _, last = args.seeds.partition("-")
        seeds = list(range(int(first), int(last or first) + 1))
    view = "extracted" if args.extracted else "schematic"
    jobs = [(corner, seed, args.extracted, Path(args.out) / view / f"{corner}_{seed or 'nominal'}")
            for corner in args.corner.split(",") for seed in seeds]
    failed = 0
    with ProcessPoolExecutor(max(1, args.jobs)) as pool:
        for corner, seed, result, error in pool.map(_one, jobs):
            if error:
                failed += 1
                print(f"{view} {corner} seed {seed}: failed: {error}")
                continue
            steps, worst = result
            print(f"{view} {corner} seed {seed}: settle_ns {max(worst.values()):.3f} hg {worst['hg']:.3f} "
                  f"lg {worst['lg']:.3f} " + " ".join(f"{s.name} {s.settle_ns:.2f}/{s.amplitude_v:.4f}/"
                                                      f"{s.held_mv:.3f}" for s in steps), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
