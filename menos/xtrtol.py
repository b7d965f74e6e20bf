"""The conversion deck at trtol 1 and with xtrtol 7, and whether the two agree."""

import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, calibration, conversion, corners, netlist
from .spec import Spec

DECK = ROOT / "benches" / "conversion.sp"
CONFIG = ROOT / "signoff" / "channel.toml"
SETTING = "set xtrtol=7"
CORNERS = ("tt", "ss_hot", "ff_cold")

# A figure may move by this share of its margin to the row's limit
MARGIN_SHARE = 0.1

# figures of the post script and the rows that judge them
ROWS = {"idd_ua": "supply_current", "error_pct_fs": "reconstruction_error"}


class CompareError(ValueError):
    pass


def deck(text, xtrtol):
    """The conversion deck with xtrtol 7 set first in its control block, or without it."""
    lines = text.splitlines(keepends=True)
    if any(line.strip().startswith("set xtrtol") for line in lines):
        raise CompareError("the conversion deck sets xtrtol already")
    starts = [number for number, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise CompareError("the conversion deck needs exactly one .control line")
    if xtrtol:
        lines.insert(starts[0] + 1, SETTING + "\n")
    return "".join(lines)


def config(text, deck_path):
    """signoff/channel.toml with its conversion bench on another deck."""
    old = 'deck = "benches/conversion.sp"'
    if text.count(old) != 1:
        raise CompareError(f"the sign-off configuration needs exactly one line {old!r}")
    return text.replace(old, f'deck = "{deck_path}"')


def figures(path):
    """The 'name = value' lines of a post script's log."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"post log {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            found[name.strip()] = float(value)
        except ValueError as err:
            raise CompareError(f"{path.name}: {line!r} is no figure") from err
    for name in (*ROWS, "cal_ok", "trim_code"):
        if name not in found:
            raise CompareError(f"{path.name} has no {name}")
    return found


@dataclass
class Run:
    figures: dict
    data: conversion.Data
    steps: list         # each code step of the bank, in LSB
    choices: list       # HG or LG kept in each ramp pixel


def read_run(folder, nominal, trim):
    folder = Path(folder)
    try:
        data = conversion.read(folder / "conversion.dat", pixels=len(conversion.PIXELS),
                               search=len(conversion.SEARCH))
        found, _ = conversion.trim_search(data, nominal, trim)
        fit = conversion.calibrate(data.pixels[:len(conversion.CALIBRATION)], nominal)
    except (conversion.ConversionError, calibration.CalibrationError) as err:
        raise CompareError(f"{folder}: {err}") from err
    ramp = data.pixels[len(conversion.CALIBRATION):]
    choices = [conversion.calibrated(pixel, nominal, fit)[1] for pixel in ramp]
    return Run(figures(folder / "post.log"), data, [step / trim.lsb for step in found.steps()], choices)


def _counts(pixel):
    return (pixel.d_r["hg"], pixel.d_s["hg"], pixel.d_r["lg"], pixel.d_s["lg"])


def compare(reference, candidate, limits, step_tolerance):
    """What differs between a run at trtol 1 (reference) and one with xtrtol 7 (candidate)."""
    faults = []

    # figures against a tenth of the reference's margin
    for name, limit in limits.items():
        ours, theirs = reference.figures[name], candidate.figures[name]
        margin = limit - ours
        if margin <= 0:
            faults.append(f"{name} {ours:g} at trtol 1 leaves no margin to {limit:g}")
        elif abs(theirs - ours) > MARGIN_SHARE * margin:
            faults.append(f"{name} moved from {ours:g} to {theirs:g}, more than a tenth of its "
                          f"margin {margin:g}")

    # decisions
    if reference.figures["cal_ok"] != candidate.figures["cal_ok"]:
        faults.append("the calibration succeeded in one run only")
    if reference.data.trim_code != candidate.data.trim_code:
        faults.append(f"trim code {reference.data.trim_code} against {candidate.data.trim_code}")
    for (_, ours), (_, theirs) in zip(reference.data.search, candidate.data.search):
        if _counts(ours) != _counts(theirs):
            faults.append(f"search pixel {ours.index}: counts {_counts(ours)} against {_counts(theirs)}")
    for ours, theirs in zip(reference.data.pixels, candidate.data.pixels):
        if _counts(ours) != _counts(theirs) or ours.codes != theirs.codes:
            faults.append(f"pixel {ours.index}: counts or codes differ")
    for index, (ours, theirs) in enumerate(zip(reference.choices, candidate.choices)):
        if ours != theirs:
            faults.append(f"ramp pixel {index}: {ours.upper()} kept against {theirs.upper()}")
    for code, (ours, theirs) in enumerate(zip(reference.steps, candidate.steps)):
        margin = step_tolerance - abs(ours - 1)
        if (margin < 0) != (step_tolerance - abs(theirs - 1) < 0):
            faults.append(f"the step from code {code} passes its check in one run only")
        elif abs(theirs - ours) > MARGIN_SHARE * abs(margin):
            faults.append(f"the step from code {code} moved from {ours:.4f} to {theirs:.4f} LSB, more "
                          f"than a tenth of its margin {abs(margin):.4f} LSB")
    return faults


def _sim(config_path, corner_list):
    """signoff sim of one variant. It exits non-zero when a run gives no figures, which the
    comparison reads from the run folders."""
    command = ["signoff", "sim", str(config_path), "conversion", "--schematic", "--corner",
               ",".join(corner_list), "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(config_path).with_suffix(".out")).write_text(result.stdout + result.stderr)
    return result.returncode


def aborted(folder):
    """Why ngspice stopped a run that left no post log, from its log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        return "no run log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
             if "too small" in line or "aborted" in line or line.lstrip().startswith("Error")]
    return lines[0] if lines else "no post log and no error in the run log"


def run(corner_list=CORNERS, workdir=ROOT / "build" / "xtrtol"):
    """Both decks through signoff sim at each corner, side by side, and their comparison."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    configs = {}
    for variant, xtrtol in (("trtol1", False), ("xtrtol7", True)):
        deck_path = workdir / f"conversion_{variant}.sp"
        deck_path.write_text(deck(text, xtrtol))
        configs[variant] = workdir / f"{variant}.toml"
        shown = deck_path.relative_to(ROOT) if deck_path.is_relative_to(ROOT) else deck_path
        configs[variant].write_text(config(CONFIG.read_text(), shown))
    # runs left by an earlier comparison must never be read as this one's
    for variant in configs:
        shutil.rmtree(ROOT / "build" / "signoff" / f"{variant}.sim.conversion", ignore_errors=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda path: _sim(path, corner_list), configs.values()))

    nominal = conversion.Nominal.from_spec(Spec.read(ROOT / "specs" / "channel.toml"),
                                           corners.row_limit("reconstruction_error"))
    trim = calibration.Trim.from_table(netlist.trim_table(ROOT / "cells" / "channel_sizes.toml"))
    limits = {name: corners.row_limit(row) for name, row in ROWS.items()}
    results = {}
    for corner in corner_list:
        folders = [ROOT / "build" / "signoff" / f"{variant}.sim.conversion" / "spec" / "conversion" / corner
                   for variant in configs]
        reference = read_run(folders[0], nominal, trim)
        if not (folders[1] / "post.log").is_file():
            results[corner] = ((reference, None), [f"the run with xtrtol 7 failed: {aborted(folders[1])}"])
            continue
        candidate = read_run(folders[1], nominal, trim)
        results[corner] = ((reference, candidate), compare(reference, candidate, limits, trim.step_tolerance))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menos.xtrtol")
    parser.add_argument("--corner", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    try:
        results = run(args.corner.split(","))
    except (CompareError, OSError, KeyError, ValueError) as err:
        print(f"xtrtol: could not compare: {err}")
        return 1
    disagree = 0
    for corner, ((reference, candidate), faults) in results.items():
        for name in (*ROWS, "trim_code", "gain_ratio", "trim_step_min_lsb", "trim_step_max_lsb"):
            theirs = None if candidate is None else candidate.figures.get(name)
            print(f"xtrtol: {corner} {name} {reference.figures.get(name)} at trtol 1, {theirs} with xtrtol 7")
        if candidate is not None:
            steps = max(abs(a - b) for a, b in zip(reference.steps, candidate.steps))
            print(f"xtrtol: {corner} largest step change {steps:.4f} LSB, "
                  f"{sum(c == 'lg' for c in reference.choices)} ramp pixels on LG")
        for fault in faults:
            print(f"xtrtol: {corner}: {fault}")
        disagree += bool(faults)
        print(f"xtrtol: {corner}: {'disagree' if faults else 'agree'}")
    return 1 if disagree else 0


if __name__ == "__main__":
    sys.exit(main())
