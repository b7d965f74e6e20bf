"""Predictions of the sizers against simulations of the sized schematics."""

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ROOT, gmid, netlist, opcheck, spice
from ..spec import MODULATORS, Spec
from . import comparator, ota

BENCHES = {"ac": ROOT / "benches/ota_ac.sp", "step": ROOT / "benches/ota_step.sp",
           "noise": ROOT / "benches/ota_noise.sp", "swing": ROOT / "benches/ota_swing.sp"}

# figure of the sizer, bench, its figure, kind of tolerance, tolerance
COMPARISONS = [
    ("dc_gain_db", "ac", "dc_gain_db", "abs", 3.0),
    ("gbw_mhz", "ac", "gbw_mhz", "rel", 0.30),
    ("pm_deg", "ac", "pm_deg", "abs", 10.0),
    ("tau_ns", "ac", "tau_ns", "rel", 0.15),
    ("current_ua", "ac", "ota_current_ua", "rel", 0.05),
    ("settle_ns", "step", "settle_ns", "rel", 0.20),
    ("slew_v_us", "step", "slew_v_us", "rel", 0.25),
    ("swing_low_v", "swing", "swing_low_v", "abs", 0.15),
    ("swing_high_v", "swing", "swing_high_v", "abs", 0.15),
    ("white_nv_rthz", "noise", "white_nv_rthz", "rel", 0.20),
    ("flicker_1k_nv_rthz", "noise", "flicker_1k_nv_rthz", "rel", 0.30),
    ("out_white_uv", "noise", "out_white_uv", "rel", 0.25),
]

COMPARATOR_BENCH = ROOT / "benches/comparator.sp"

# figure of the comparator sizer, bench figure, kind of tolerance, tolerance
COMPARATOR_COMPARISONS = [
    ("decision_small_ns", "decision_small_pos_ns", "rel", 0.35),
    ("kick_fc", "kick_fc", "rel", 0.25),
    ("cin_ff", "cin_ff", "rel", 0.25),
]
OFFSET_SAMPLES = 30
OFFSET_TOLERANCE = 0.35

# table entries against a single-device .op: device, L, VDS, gm/ID
TABLE_POINTS = [("nmos", 0.6, 1.5, 16.0), ("nmos", 2.0, 0.45, 10.0), ("pmos", 1.0, 0.5, 8.0),
                ("pmos", 0.6, 1.2, 12.0)]


def within(predicted, simulated, kind, tolerance):
    """Whether a prediction lies within its tolerance of the simulation."""
    for value in (predicted, simulated):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"not a finite number: {value!r}")
    if kind == "abs":
        return abs(predicted - simulated) <= tolerance
    if kind == "rel":
        if simulated == 0:
            raise ValueError("relative tolerance against zero")
        return abs(predicted / simulated - 1.0) <= tolerance
    raise ValueError(f"unknown tolerance kind {kind!r}")


def parameters(deck_path):
    """Index and {name: text} of the .param line of a bench deck."""
    lines = Path(deck_path).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".param "):
            return index, dict(re.findall(r"(\w+)=(\S+)", line))
    raise spice.SpiceError(f"{deck_path} has no .param line")


def with_parameters(deck_path, values, out_path):
    """A copy of a bench deck whose .param line takes the values given, each of which it must hold."""
    lines = Path(deck_path).read_text().splitlines()
    index, held = parameters(deck_path)
    missing = [key for key in values if key not in held]
    if missing:
        raise spice.SpiceError(f"{deck_path} sets no parameter {', '.join(missing)}")
    held.update({key: f"{value:.6g}" for key, value in values.items()})
    lines[index] = ".param " + " ".join(f"{key}={value}" for key, value in held.items())
    lines.insert(1, f"* copy of {Path(deck_path).name} with {', '.join(values) or 'no parameter'} changed")
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(lines) + "\n")
    return Path(out_path)


def integrator_parameters(spec, modulator):
    """The capacitors of the benches' integration phase for one modulator, in farads."""
    c_s = spec.c_sample(modulator)
    c_p = spec.capacitors["summing_parasitic_ff"] * 1e-15
    return {"cf": spec.c_feedback, "cs": c_s, "cdac": spec.c_dac, "cp": c_p, "csum": c_s + spec.c_dac + c_p,
            "cload": spec.c_output}


def drive_level(spec, modulator):
    """Level the ota_step drive falls to from vcm, so that the output steps by step_v."""
    return spec.supply["vcm"] - spec.ota(modulator)["step_v"] * spec.c_feedback / spec.c_sample(modulator)


DRIVE = re.compile(r"^(vdrv drv 0 pwl\(0 \S+ \S+ \S+ \S+ )(\S+)\)$", re.MULTILINE)


def with_drive(deck_path, level):
    """Set the level the drive of a copied ota_step deck falls to."""
    text = Path(deck_path).read_text()
    if len(DRIVE.findall(text)) != 1:
        raise spice.SpiceError(f"{deck_path} has no single vdrv pwl line to set")
    Path(deck_path).write_text(DRIVE.sub(lambda match: f"{match.group(1)}{level:.6g})", text))
    return Path(deck_path)


def benches(spec, modulator, workdir):
    """The OTA benches as signoff runs them (HG), or copies with the modulator's capacitors.

    In the LG copy of ota_step the drive falls by C_f/C_s times the output step, 2 V for a 1 V step.
    """
    if modulator == "hg":
        return dict(BENCHES)
    values = integrator_parameters(spec, modulator)
    decks = {}
    for name, deck in BENCHES.items():
        held = {key: value for key, value in values.items() if key in parameters(deck)[1]}
        decks[name] = with_parameters(deck, held, Path(workdir) / f"{modulator}_{deck.name}")
    with_drive(decks["step"], drive_level(spec, modulator))
    return decks


def compare(design, corners_list, workdir, cells):
    """Rows of (figure, where, predicted, simulated, kind, tolerance, met) for the design's modulator."""
    gap = design.spec.clock["gap_ns"]
    modulator = design.modulator
    decks = benches(design.spec, modulator, workdir)
    rows = []
    for corner in corners_list:
        predicted = design.figures(corner)
        simulated = {}
        for name, deck in decks.items():
            figures = opcheck.run_bench(deck, corner, Path(workdir) / f"{modulator}_{name}_{corner}", cells)
            simulated[name] = figures
        for figure, bench, printed, kind, tolerance in COMPARISONS:
            if printed not in simulated[bench]:
                raise spice.SpiceError(f"bench {bench} printed no {printed} at {corner}")
            value = predicted[figure] - (gap if figure == "settle_ns" else 0.0)
            measured = simulated[bench][printed]
            rows.append((figure, f"{modulator.upper()} {corner}", value, measured, kind, tolerance,
                         within(value, measured, kind, tolerance)))
    return rows


def compare_comparator(design, corners_list, workdir, cells):
    """The comparator bench on the sized schematic at each corner, against the sizer."""
    rows = []
    for corner in corners_list:
        predicted = design.figures(corner)
        figures = opcheck.run_bench(COMPARATOR_BENCH, corner, Path(workdir) / f"comparator_{corner}", cells)
        for figure, printed, kind, tolerance in COMPARATOR_COMPARISONS:
            if printed not in figures:
                raise spice.SpiceError(f"the comparator bench printed no {printed} at {corner}")
            rows.append((figure, f"comparator {corner}", predicted[figure], figures[printed], kind,
                         tolerance, within(predicted[figure], figures[printed], kind, tolerance)))
    return rows


def offset_spread(workdir, cells, samples=OFFSET_SAMPLES, corner="tt", jobs=4):
    """Offsets (mV) of the comparator bench over mismatch seeds 1 to samples."""
    def one(seed):
        figures = opcheck.run_bench(COMPARATOR_BENCH, corner, Path(workdir) / f"offset_{seed}", cells,
                                    seed=seed)
        if "offset_mv" not in figures:
            raise spice.SpiceError(f"the comparator bench printed no offset_mv for seed {seed}")
        return figures["offset_mv"]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(1, samples + 1)))


def compare_offset(design, offsets, corner="tt"):
    """Predicted offset sigma against the spread of the Monte Carlo offsets."""
    if len(offsets) < 2 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in offsets):
        raise ValueError("the offset spread needs at least two finite samples")
    simulated = statistics.stdev(offsets)
    predicted = design.figures(corner)["offset_sigma_mv"]
    return [("offset_sigma_mv", f"comparator {corner}, {len(offsets)} samples", predicted, simulated, "rel",
             OFFSET_TOLERANCE, within(predicted, simulated, "rel", OFFSET_TOLERANCE))]


def compare_table(table, workdir):
    """ID/W and gm/gds of the tt table against a .op of one device at the looked-up VGS."""
    rows = []
    for kind, length, vds, gm_id in TABLE_POINTS:
        vgs = table.lookup(kind, "VGS", l=length, vds=vds, gm_id=gm_id)
        op = gmid.op_point(kind, length, vgs, vds, Path(workdir) / f"table_{kind}_{length}_{vds}")
        ids, gm, gds = op["ids"], op["gm"], op["gds"]
        label = f"{kind} L={length} VDS={vds} gm/ID={gm_id}"
        for figure, predicted, simulated, tolerance in (
                ("ID/W (uA/um)", table.lookup(kind, "ID_W", l=length, vds=vds, gm_id=gm_id) * 1e6,
                 ids / gmid.WIDTH_UM * 1e6, 0.03),
                ("gm/gds", table.lookup(kind, "GM_GDS", l=length, vds=vds, gm_id=gm_id), gm / gds, 0.05)):
            rows.append((figure, label, predicted, simulated, "rel", tolerance,
                         within(predicted, simulated, "rel", tolerance)))
    return rows


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def write(rows, csv_path, inc_path, reports=()):
    """The comparison as CSV and as the reStructuredText block of doc/sizing.rst.

    reports holds (title, text) of each sizer's figures, printed ahead of the table.
    """
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    with open(csv_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "where", "predicted", "simulated", "kind", "tolerance", "met"])
        writer.writerows(rows)
    lines = [f".. Generated by python3 -m menos.sizing.check at commit {commit()}; do not edit.", ""]
    for title, text in reports:
        lines += [f"{title} at that commit::", ""]
        lines += ["    " + line if line else "" for line in text.splitlines()]
        lines.append("")
    if reports:
        lines += ["The predictions against simulations of the sized schematics:", ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - where", "     - predicted", "     - simulated",
             "     - difference", "     - tolerance", "     - within"]
    for figure, where, predicted, simulated, kind, tolerance, met in rows:
        if kind == "rel":
            difference = f"{100 * (predicted / simulated - 1):+.1f}%"
            allowed = f"{100 * tolerance:.0f}%"
        else:
            difference = f"{predicted - simulated:+.2f}"
            allowed = f"{tolerance:g}"
        lines += [f"   * - {figure}", f"     - {where}", f"     - {predicted:.4g}",
                  f"     - {simulated:.4g}", f"     - {difference}", f"     - {allowed}",
                  f"     - {'yes' if met else 'no'}"]
    inc_path.write_text("\n".join(lines) + "\n")


def source_study(ratios, tables, workdir, corner="ss_hot"):
    """Settling of designs sized for other source-to-tail ratios: (aim, ratio at tt, uA, ns with gap)."""
    from .. import netlist, sizes

    spec = Spec.read(ROOT / "specs" / "channel.toml")
    rows = []
    for aim in ratios:
        design = ota.OtaSizer(spec, tables, source_to_tail=aim).size()
        folder = Path(workdir) / f"ratio_{aim:g}"
        folder.mkdir(parents=True, exist_ok=True)
        sizes.write(folder / "ota_sizes.toml", design.devices, design.ibias_ua, generator="source_study")
        cells = folder / "ota.spice"
        netlist.render_ota(folder / "ota_sizes.toml", cells)
        figures = opcheck.run_bench(BENCHES["step"], corner, folder / "step", cells)
        if "settle_ns" not in figures:
            raise spice.SpiceError(f"ota_step printed no settle_ns for the ratio {aim}")
        current = design.currents("tt")
        rows.append((aim, current["mps"] / current["mtail"], design.figures(corner)["current_ua"],
                     figures["settle_ns"] + spec.clock["gap_ns"]))
    return rows


def tail_study(lengths, spec, tables, workdir):
    """The comparator bench for designs with other tail lengths: (um, predicted and simulated
    decision at ss_hot in ns, kick at ss_hot in mV, tail margin at ff_cold in V)."""
    from .. import netlist, sizes

    sizer = comparator.ComparatorSizer(spec, tables, ota.OtaSizer(spec, tables).size())
    rows = []
    for length in lengths:
        design = sizer.design(length)
        folder = Path(workdir) / f"tail_{length:g}"
        folder.mkdir(parents=True, exist_ok=True)
        sizes.write(folder / "comparator_sizes.toml", design.devices, None, generator="tail_study")
        cells = folder / "comparator.spice"
        netlist.render_comparator(folder / "comparator_sizes.toml", cells)
        slow = opcheck.run_bench(COMPARATOR_BENCH, "ss_hot", folder / "ss_hot", cells)
        fast = opcheck.run_bench(COMPARATOR_BENCH, "ff_cold", folder / "ff_cold", cells)
        for figures, name in ((slow, "decision_small_pos_ns"), (slow, "kick_mv"), (fast, "tail_margin_v")):
            if name not in figures:
                raise spice.SpiceError(f"the comparator bench printed no {name} for a {length} um tail")
        rows.append((length, design.figures("ss_hot")["decision_small_ns"], slow["decision_small_pos_ns"],
                     slow["kick_mv"], fast["tail_margin_v"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menos.sizing.check")
    parser.add_argument("--source-to-tail", type=float, nargs="+", metavar="RATIO",
                        help="only size for these ratios and print their settling at ss_hot")
    parser.add_argument("--tail-length", type=float, nargs="+", metavar="UM",
                        help="only size the comparator with these tail lengths and run its bench")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once for the offset spread")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    spec = Spec.read(ROOT / "specs" / "channel.toml")
    tables = {corner: gmid.load(corner) for corner in ota.CORNERS}
    if args.tail_length:
        print("tail/um  decision at ss_hot/ns (predicted, simulated)  kick at ss_hot/mV  "
              "tail margin at ff_cold/V")
        for length, predicted, simulated, kick, margin in tail_study(args.tail_length, spec, tables,
                                                                      ROOT / "build" / "sizing" / "tails"):
            print(f"{length:6.2f} {predicted:12.2f} {simulated:10.2f} {kick:20.2f} {margin:18.2f}")
        return 0
    if args.source_to_tail:
        print("aim   ratio at tt   current/uA   settle at ss_hot with gaps/ns")
        for aim, ratio, current, settle in source_study(args.source_to_tail, tables,
                                                        ROOT / "build" / "sizing" / "ratios"):
            print(f"{aim:4.2f} {ratio:12.3f} {current:12.1f} {settle:12.1f}")
        return 0
    designs = {modulator: ota.OtaSizer(spec, tables, modulator=modulator).size() for modulator in MODULATORS}
    latch = comparator.ComparatorSizer(spec, tables, designs["hg"]).size()
    work = ROOT / "build" / "sizing" / "check"
    # the LG OTA is rendered under the name the benches instantiate
    lg_cells = work / "lg" / "ota.spice"
    lg_cells.parent.mkdir(parents=True, exist_ok=True)
    netlist.render_ota(ROOT / "cells" / ota.SIZES_FILES["lg"], lg_cells)
    cells = {"hg": ROOT / "cells" / "ota.spice", "lg": lg_cells}
    latch_cells = ROOT / "cells" / "comparator.spice"
    rows = compare_table(tables["tt"], work)
    for modulator, design in designs.items():
        rows += compare(design, ota.CORNERS, work, cells[modulator])
    rows += compare_comparator(latch, ota.CORNERS, work, latch_cells)
    rows += compare_offset(latch, offset_spread(work, latch_cells, jobs=args.jobs))
    write(rows, ROOT / "build" / "sizing" / "check.csv", ROOT / "doc" / "sizing_check.inc",
          [("The HG OTA sizer's figures (``make sizes``)", designs["hg"].report()),
           ("The LG OTA sizer's figures", designs["lg"].report()),
           ("The comparator sizer's figures", latch.report())])
    misses = [row for row in rows if not row[6]]
    for row in rows:
        print(f"{row[0]:20s} {row[1]:34s} {row[2]:10.4g} {row[3]:10.4g} {'' if row[6] else 'OUTSIDE'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
