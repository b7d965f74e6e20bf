"""Extracted MIM capacitance of each group of a capacitor array against its drawn area and perimeter."""

import argparse
import sys
from pathlib import Path

from menos.layout import centroid
from menos.layout.centroid import CentroidError

# cmim_core, the capacitor inside the kit's cap_cmim: CJ = cap_carea of the cap_typ corner per um2 and CJSW per um
AREA = 1.5
FRINGE = 0.04
TOLERANCE = 0.02
TOP_PLATES = (("top", "C_s"), ("sum", "C_f"))


def capacitance(width, length):
    return AREA * width * length + FRINGE * 2 * (width + length)


def read_extracted(path, name):
    """Ports, cap_cmim devices and parasitic capacitors (fF) of one subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"extracted netlist {path} is missing")
    try:
        lines = centroid.logical_lines(path)
    except (OSError, UnicodeDecodeError) as error:
        raise CentroidError(f"cannot read extracted netlist {path}: {error}") from None

    start = next((index for index, (_, text) in enumerate(lines)
                  if text.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise CentroidError(f"extracted netlist {path} has no subcircuit {name}")
    ports = [token.lower() for token in lines[start][1].split()[2:] if "=" not in token]

    devices = []
    parasitics = []
    for number, text in lines[start + 1:]:
        if not text or text.startswith("*"):
            continue
        tokens = text.split()
        kind = tokens[0][0].lower()
        if tokens[0].lower() == ".ends":
            break
        if kind == "x":
            devices.append(centroid.device(number, text, path))
        elif kind in "cr" and len(tokens) == 4:
            try:
                amount = centroid.value(tokens[3])
            except ValueError:
                raise CentroidError(f"{path} line {number}: cannot read '{text}'") from None
            if kind == "c":
                parasitics.append((tokens[1].lower(), tokens[2].lower(), amount * 1e15))
        else:
            raise CentroidError(f"{path} line {number}: cannot read '{text}'")
    else:
        raise CentroidError(f"extracted netlist {path}: subcircuit {name} has no .ends")
    if not devices:
        raise CentroidError(f"extracted netlist {path}: subcircuit {name} holds no cap_cmim")
    if not parasitics:
        raise CentroidError(f"extracted netlist {path}: subcircuit {name} holds no parasitic capacitor, "
                            "so it was not extracted with its wiring")
    return ports, devices, parasitics


def wiring(parasitics, net):
    return sum(amount for first, second, amount in parasitics if net in (first, second) and first != second)


def check(extracted, gds, netlist, cell=None):
    layout, top = centroid.read_layout(gds)
    cell = cell or top.name
    subcircuit = centroid.read_subcircuit(netlist, cell)
    groups, dummies = centroid.netlist_groups(subcircuit)
    ports, devices, parasitics = read_extracted(extracted, cell)
    if ports != subcircuit.ports:
        raise CentroidError(f"extracted ports {' '.join(ports)} differ from the netlist's {' '.join(subcircuit.ports)}")
    failures = []
    drawn_dummies = centroid.match(centroid.trace(layout, top, subcircuit.ports), groups, dummies, failures)
    if failures:
        raise CentroidError(f"the GDS does not match the netlist: {failures[0]}")

    # extracted sums
    by_nets = {(group.top, group.bottom): group.name for group in groups.values()}
    totals = {name: 0.0 for name in groups}
    totals["dummy"] = 0.0
    counts = dict.fromkeys(totals, 0)
    for item in devices:
        name = "dummy" if item.top == item.bottom else by_nets.get((item.top, item.bottom))
        if name is None:
            failures.append(f"extracted {item.name} has its plates on {item.top} and {item.bottom}, "
                            "which no group of the netlist has")
            continue
        totals[name] += capacitance(item.width, item.length) * item.count
        counts[name] += item.count

    # hand values from the drawn MIM
    drawn = {name: group.units for name, group in groups.items()}
    drawn["dummy"] = drawn_dummies
    hand = {name: sum(capacitance(unit.box.width(), unit.box.height()) for unit in units)
            for name, units in drawn.items()}

    lines = [
        f"{cell}: {AREA:g} fF/um2 of area and {FRINGE:g} fF/um of perimeter (cmim_core at typical), "
        f"each group's extracted sum held within {100 * TOLERANCE:g}% of its drawn MIM",
        f"{'group':<7} {'units':>5} {'drawn':>5}  {'extracted fF':>12} {'hand fF':>10} {'ratio':>7}",
    ]
    ordered = [name for name in centroid.RATIO_GROUPS if name in groups]
    ordered += sorted(name for name in groups if name not in ordered) + ["dummy"]
    worst = None
    for name in ordered:
        if name == "dummy" and not drawn_dummies and not counts["dummy"]:
            continue
        ratio = totals[name] / hand[name] if hand[name] else float("inf")
        note = "  (not held)" if name == "dummy" else ""
        lines.append(f"{name:<7} {counts[name]:>5} {len(drawn[name]):>5}  {totals[name]:12.2f} {hand[name]:10.2f} "
                     f"{ratio:7.4f}{note}")
        if name == "dummy":
            continue
        if abs(ratio - 1) > TOLERANCE:
            failures.append(f"{name} extracted {totals[name]:.2f} fF against {hand[name]:.2f} fF drawn, "
                            f"ratio {ratio:.4f}, past {100 * TOLERANCE:g}%")
        if worst is None or abs(ratio - 1) > abs(worst[1] - 1):
            worst = (name, ratio)

    for net, name in TOP_PLATES:
        amount = wiring(parasitics, net)
        if not totals[name]:
            failures.append(f"no extracted unit of {name}")
            continue
        lines.append(f"wiring on {net} = {amount:.2f} fF, {100 * amount / totals[name]:.2f}% of {name} "
                     f"({totals[name]:.2f} fF)")
    coupling = sum(amount for first, second, amount in parasitics if {first, second} == {"top", "sum"})
    lines.append(f"top to sum = {coupling:.2f} fF")

    # wiring between a group's own plates adds to the group, and so moves the ratios
    between = {}
    for name, group in groups.items():
        between[name] = sum(amount for first, second, amount in parasitics
                            if {first, second} == {group.top, group.bottom})
        if name in centroid.RATIO_GROUPS and totals[name]:
            lines.append(f"wiring between the plates of {name} ({group.top} to {group.bottom}) = "
                         f"{between[name]:.2f} fF, {100 * between[name] / totals[name]:.3f}% of {name}")
    if totals.get("C_f"):
        feedback = (totals["C_f"] + between["C_f"]) / totals["C_f"]
        for name in ("C_s", "C_dac"):
            if name in groups and totals[name]:
                shift = (totals[name] + between[name]) / totals[name] / feedback - 1
                lines.append(f"{name}/C_f with that wiring moves by {100 * shift:+.3f}%")
    if failures:
        more = f" (and {len(failures) - 1} more above)" if len(failures) > 1 else ""
        verdict = f"capacitance check FAIL: {cell}: {failures[0]}{more}"
    else:
        verdict = (f"capacitance check PASS: {cell}, every group within {100 * TOLERANCE:g}% of its drawn MIM "
                   f"(worst {worst[0]}, ratio {worst[1]:.4f})")
    return lines, failures, verdict, totals, hand


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menos.layout.capcheck", description=__doc__)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", help="subcircuit and top cell (default: the GDS's top cell)")
    args = parser.parse_args(argv)
    try:
        lines, failures, verdict, _, _ = check(args.extracted, args.gds, args.netlist, args.cell)
    except CentroidError as error:
        print(f"capacitance check FAIL: {error}")
        return 1
    for line in lines:
        print(line)
    for failure in failures[1:]:
        print(f"fail: {failure}")
    print(verdict)
    return 0 if not failures else 1


if __name__ == "__main__":
    sys.exit(main())
