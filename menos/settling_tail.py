"""How much of each cycle's input charge the HG integrator takes, and its settling tail."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, corners, logic_check, netlist, opcheck, spice
from .spec import Spec

# two pixels 0.15 V apart, with the decisions held so that only the input differs between them
POINTS = [(0.225, -0.225), (0.3, -0.3)]
CYCLES = 8
CLOCK = "vclock clock 0 pulse(0 {vdd}"

# samples of the integration phase of cycle 2, in ns from the start of the cycle
TAIL_NS = tuple(range(66, 122, 5))
END_NS = 121

# The tail is fitted on the last three steps between samples above this, because a settled
# output still drifts by about 1 uV in 5 ns.
FLOOR_MV = 0.02

CONTROL = """.control
tran 0.1n 2u 0 0.5n
let pixel = 0
while pixel < 2
  let cycle = 0
  while cycle < {cycles}
    let at = pixel*1u + cycle*125n + {end}n
    meas tran out_now find v(xdut.xmod_hg.out) at=$&at
    let mv = (out_now - {vcm})*1000
    echo "cycle $&pixel $&cycle $&mv"
    let cycle = cycle + 1
  end
  let pixel = pixel + 1
end
{tail}.endc
.end
"""

# Each tail sample is printed as pixel 1 less pixel 0, from its value at the end of the phase and
# in uV, because echo keeps six digits and the last steps at ff_cold are below 1 uV of 220 mV.
TAIL = """meas tran first_{ns} find v(xdut.xmod_hg.out) at={first}n
meas tran second_{ns} find v(xdut.xmod_hg.out) at={second}n
"""
ECHO = """let uv = ((second_{ns} - first_{ns}) - (second_{end} - first_{end}))*1e6
echo "tail {ns} $&uv"
"""

CYCLE = re.compile(r"^cycle (\d+) (\d+) (\S+)$")
TAIL_LINE = re.compile(r"^tail (\d+) (\S+)$")


class TailError(ValueError):
    pass


PARAMS = re.compile(r"^\.param search=1 code0=(\d) code1=(\d) code2=(\d) code3=(\d)$", re.MULTILINE)


def deck(vcm, code, text=None):
    """The conversion deck converting POINTS at its own trim code with its flops never clocked,
    and probes of HG's output. code is the trim code the deck must hold."""
    text = logic_check.deck(POINTS, vcm, text)
    if text.count(CLOCK) != 1:
        raise TailError(f"the conversion deck needs exactly one line starting {CLOCK!r}")
    text = text.replace(CLOCK, "vclock clock 0 pulse(0 0")
    params = PARAMS.findall(text)
    if len(params) != 1:
        raise TailError("the conversion deck needs one line '.param search=1 code0=.. code3=..'")
    held = sum(int(bit) << index for index, bit in enumerate(params[0]))
    if held != code:
        raise TailError(f"the conversion deck holds trim code {held}, not {code}")
    text = PARAMS.sub(lambda found: found.group(0).replace("search=1", "search=0"), text)
    head, marker, _ = text.partition("\n.control\n")
    if not marker:
        raise TailError("the conversion deck has no .control line")
    tail = "".join(TAIL.format(ns=ns, first=2 * 125 + ns, second=1000 + 2 * 125 + ns) for ns in TAIL_NS)
    tail += "".join(ECHO.format(ns=ns, end=END_NS) for ns in TAIL_NS)
    return head + "\n" + CONTROL.format(cycles=CYCLES, end=END_NS, vcm=vcm, tail=tail)


@dataclass
class Tail:
    increments: list    # HG output step of each cycle, pixel 1 less pixel 0, in mV
    ideal: float        # the same from the capacitor ratio, in mV
    tau_ns: float       # time constant of the last samples of cycle 2
    left_mv: float      # what the tail would still add after the end of the phase

    @property
    def share(self):
        return sum(self.increments) / len(self.increments) / self.ideal


def derive(output, ideal_mv):
    """The figures from the deck's echo lines."""
    values = {}
    for line in output.splitlines():
        line = line.strip()
        cycle, tail = CYCLE.match(line), TAIL_LINE.match(line)
        if not (cycle or tail):
            if line.startswith(("cycle", "tail")):
                raise TailError(f"unread line {line!r}")
            continue
        key = ("cycle", int(cycle.group(1)), int(cycle.group(2))) if cycle else ("tail", int(tail.group(1)))
        text = (cycle or tail).groups()[-1]
        try:
            value = float(text)
        except ValueError as err:
            raise TailError(f"unread line {line!r}") from err
        if not math.isfinite(value):
            raise TailError(f"unread line {line!r}")
        values[key] = value
    try:
        outs = [[values[("cycle", pixel, cycle)] for cycle in range(CYCLES)] for pixel in (0, 1)]
        tail = [values[("tail", ns)] / 1e3 for ns in TAIL_NS]
    except KeyError as err:
        raise TailError(f"the run printed no value for {err.args[0]}") from err
    difference = [second - first for first, second in zip(*outs)]
    increments = [difference[0]] + [b - a for a, b in zip(difference, difference[1:])]
    steps = [b - a for a, b in zip(tail, tail[1:])]
    # the last three falling steps above the floor
    for last in range(len(steps) - 1, 1, -1):
        window = steps[last - 2:last + 1]
        if min(window) >= FLOOR_MV and window[2] < window[1] < window[0]:
            break
    else:
        raise TailError(f"cycle 2 shows no settling tail ({', '.join(f'{s:.4f}' for s in steps)} mV)")
    ratio = math.sqrt(window[2] / window[0])
    tau = (TAIL_NS[1] - TAIL_NS[0]) / math.log(1 / ratio)
    after = len(steps) - 1 - last
    return Tail(increments, ideal_mv, tau, window[2] * ratio ** (after + 1) / (1 - ratio))


def ideal_mv(spec, trim):
    """HG's output step for the 75 mV between the two points' v_r, from the capacitor ratio at the
    nominal trim code."""
    caps = spec.capacitors
    sample = caps["sample_units_hg"] * trim["sample_ff"] + trim["nominal_code"] * trim["lsb_ff"]
    return sample / (caps["feedback_units"] * caps["unit_ff"]) * (POINTS[1][0] - POINTS[0][0]) * 1e3


def run(workdir, corner_name="tt", spec_path=ROOT / "specs" / "channel.toml"):
    spec = Spec.read(spec_path)
    trim = netlist.trim_table(ROOT / "cells" / "channel_sizes.toml")
    for key in ("sample_ff", "lsb_ff"):
        if not trim.get(key, 0) > 0:
            raise TailError(f"[trim] {key} is missing")
    text = deck(spec.supply["vcm"], int(trim["nominal_code"])).replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    header = opcheck.header(corners.get(corner_name), netlist.cell_netlists())
    output = spice.ngspice(title + "\n" + header + body, workdir, name="tail", timeout=3600)
    return derive(output, ideal_mv(spec, trim))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menos.settling_tail")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or ROOT / "build" / "settling_tail" / args.corner)
    try:
        tail = run(workdir, args.corner)
    except (spice.SpiceError, TailError, ValueError, KeyError) as err:
        print(f"settling tail: could not run: {err}")
        return 1
    print(f"settling tail: {args.corner}: cycle steps "
          + ", ".join(f"{step:.3f}" for step in tail.increments)
          + f" mV for {tail.ideal:.3f} mV from the capacitors")
    print(f"settling tail: {args.corner}: HG takes {tail.share * 100:.2f}% of each cycle's input charge, "
          f"tail time constant {tail.tau_ns:.1f} ns, {tail.left_mv:.3f} mV still to come at the end "
          "of the phase")
    return 0


if __name__ == "__main__":
    sys.exit(main())
