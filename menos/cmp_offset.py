"""Mean comparator offset inside a modulator at tt, extracted against schematic."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from . import ROOT

CONFIG = "signoff/channel.toml"
BENCHES = {"modulator_hg": "modulator_offset", "modulator_lg": "modulator_lg_offset"}
VIEWS = ("extracted", "schematic")
CORNER = "tt"
SAMPLES = 30

# A fifth of the comparator's 17 mV sigma, which catches a wiring asymmetry like the 30 mV of the
# comparator's first layout. Note that signoff draws other mismatch for the extracted devices than
# for the schematic's, so the two means carry a standard error of about 5 mV at 30 samples each.
LIMIT_MV = 3.0

FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
VOID = re.compile(r"error|abort|failed|too small", re.IGNORECASE)


class OffsetError(Exception):
    pass


def command(cell, view, out, samples=SAMPLES, jobs=3):
    line = ["signoff", "sim", CONFIG, BENCHES[cell], "--corner", CORNER, "--samples", str(samples),
            "-j", str(jobs), "--out", str(out)]
    if view == "schematic":
        line.append("--schematic")
    return line


def simulate(cell, view, out, samples=SAMPLES, jobs=3):
    line = command(cell, view, out, samples, jobs)
    print("$ " + " ".join(line), flush=True)
    try:
        done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    except OSError as err:
        raise OffsetError(f"cannot run signoff: {err}") from err
    sys.stdout.write(done.stdout)
    sys.stdout.write(done.stderr)
    if done.returncode != 0:
        raise OffsetError(f"signoff sim ended with status {done.returncode} for the {view} {cell}")


def read_log(path):
    """The offset printed in one run's log, in mV."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path}: missing")
    text = path.read_text(errors="replace")
    void = VOID.search(text)
    if void:
        line = text[text.rfind("\n", 0, void.start()) + 1:text.find("\n", void.start())]
        raise OffsetError(f"{path}: the run reports {line.strip()!r}")
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise OffsetError(f"{path}: {len(found)} lines of offset_mv, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise OffsetError(f"{path}: offset_mv {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise OffsetError(f"{path}: offset_mv is {found[0]}")
    return value


def read_runs(out, bench, samples=SAMPLES):
    """Offsets of samples 1 to samples, from the run folders under a signoff --out folder."""
    runs = Path(out) / "spec" / bench
    return [read_log(runs / f"{CORNER}_sample_{sample}" / "run.log") for sample in range(1, samples + 1)]


def read_nominal(out, bench):
    """Offset of the run without mismatch."""
    return read_log(Path(out) / "spec" / bench / CORNER / "run.log")


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise OffsetError(f"{len(values)} samples, at least two are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def judge(extracted, schematic, limit_mv=LIMIT_MV):
    """Mean and sigma of each view and the difference of the means; passes within limit_mv."""
    if len(extracted) != len(schematic):
        raise OffsetError(f"{len(extracted)} extracted runs against {len(schematic)} schematic runs")
    mean_extracted, sigma_extracted = mean_sigma(extracted)
    mean_schematic, sigma_schematic = mean_sigma(schematic)
    difference = mean_extracted - mean_schematic
    return {
        "extracted": (mean_extracted, sigma_extracted),
        "schematic": (mean_schematic, sigma_schematic),
        "difference": difference,
        "differences": mean_sigma([a - b for a, b in zip(extracted, schematic)]),
        "pass": abs(difference) <= limit_mv,
    }


def report(cell, extracted, schematic, nominal, limit_mv=LIMIT_MV):
    result = judge(extracted, schematic, limit_mv)
    lines = [f"{cell}: comparator offset at {CORNER} (mV)", "sample  extracted  schematic  difference"]
    lines.append(f"{'none':>6}  {nominal[0]:+9.2f}  {nominal[1]:+9.2f}  {nominal[0] - nominal[1]:+10.2f}")
    for sample, (a, b) in enumerate(zip(extracted, schematic), start=1):
        lines.append(f"{sample:6d}  {a:+9.2f}  {b:+9.2f}  {a - b:+10.2f}")
    for view in VIEWS:
        mean, sigma = result[view]
        lines.append(f"{view}: mean {mean:+.2f} mV, sigma {sigma:.2f} mV over {len(extracted)} samples")
    error = math.hypot(result["extracted"][1], result["schematic"][1]) / math.sqrt(len(extracted))
    lines.append(f"standard error of the difference of the means: {error:.2f} mV, "
                 f"{result['differences'][1] / math.sqrt(len(extracted)):.2f} mV from the sample differences")
    verdict = "pass" if result["pass"] else "FAIL"
    lines.append(f"{cell}: means differ by {result['difference']:+.2f} mV, limit {limit_mv:g} mV: {verdict}")
    return "\n".join(lines), result["pass"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menos.cmp_offset")
    parser.add_argument("--cell", choices=sorted(BENCHES), action="append")
    parser.add_argument("--out", default=str(ROOT / "build" / "cmp_offset"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--limit-mv", type=float, default=LIMIT_MV)
    parser.add_argument("--read", action="store_true", help="read the runs of an earlier call only")
    args = parser.parse_args(argv)

    status = 0
    for cell in args.cell or ["modulator_hg"]:
        try:
            offsets, nominal = {}, {}
            for view in VIEWS:
                out = Path(args.out) / cell / view
                if not args.read:
                    simulate(cell, view, out.with_name(view + "_nominal"), 0, 1)
                    simulate(cell, view, out, args.samples, args.jobs)
                nominal[view] = read_nominal(out.with_name(view + "_nominal"), BENCHES[cell])
                offsets[view] = read_runs(out, BENCHES[cell], args.samples)
            text, passed = report(cell, offsets["extracted"], offsets["schematic"],
                                  (nominal["extracted"], nominal["schematic"]), args.limit_mv)
        except OffsetError as err:
            print(f"{cell}: comparator offset could not be judged: {err}")
            status = 1
            continue
        print(text)
        if not passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
