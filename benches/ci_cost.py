"""CPU seconds per simulated microsecond of the integrator and conversion benches, for the CI budget."""

import argparse
import csv
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from menos import conversion, corners, netlist, opcheck  # noqa: E402

KIT = "ihp-sg13g2"
DECK = ROOT / "benches/integrator_cost.sp"
OUT = ROOT / "build/ci_cost"
GDS = ROOT / "build/gds/ota.gds"

CONVERSION = ROOT / "benches/conversion.sp"
POST = ROOT / "benches/conversion.py"
LOGIC = ROOT / "benches/channel_logic.spice"
CELLS = netlist.cell_netlists()
CORNER = "tt"

NETLISTS = {
    "schematic": ROOT / "cells/ota.spice",
    "c": ROOT / "build/extracted/ota.spice",
    "rc": ROOT / "build/ci_cost/ota_rc.spice",
}
SOLVERS = ("sparse", "klu")
SOLVER_LINE = {
    "sparse": "Using SPARSE 1.3 as Direct Linear Solver",
    "klu": "Using KLU as Direct Linear Solver",
}

# sanity bounds, ideal values from the deck's capacitors and levels
STEP_IDEAL = -(0.6 / 0.9) * (2.05 - 1.65)
RESIDUE_IDEAL = -4 * 0.2
TOLERANCE = 0.1
FIGURES = ("sim_time_us", "timepoints", "step_v", "residue_v", "residue_last_v", "idd_ua")

FATAL = re.compile(
    r"^\s*error\b|\berror:|fatal|timestep too small|aborted|interrupted|no such vector"
    r"|could not find|unknown subckt|not found|cannot open|can't open",
    re.IGNORECASE,
)
INCLUDE = re.compile(r"^\.include\s+\S*ota\.spice\s*$", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^(\s*tran\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
PIXELS = re.compile(r"^let pixels = (\d+)\s*$", re.MULTILINE)
SEARCH = re.compile(r"^let search_pixels = \d+\s*$", re.MULTILINE)
ENDC = re.compile(r"^\.endc\s*$", re.IGNORECASE | re.MULTILINE)
KLU_OPTION = re.compile(r"^\.option\b.*\bklu\b", re.IGNORECASE | re.MULTILINE)

# end of the run, printed after the deck's own measurements
RUN_LENGTH = """let sim_time_us = time[length(time)-1]*1e6
print sim_time_us
let timepoints = length(time)
print timepoints
"""

COLUMNS = ("variant", "solver", "sim_us", "timepoints", "runs", "cpu_s", "wall_s", "cpu_s_per_us",
           "least_s_per_us", "greatest_s_per_us", "step_v", "residue_v", "netlist", "netlist_sha", "deck_sha")
CHANNEL_COLUMNS = ("bench", "corner", "solver", "sim_us", "timepoints", "runs", "cpu_s", "wall_s", "cpu_s_per_us",
                   "least_s_per_us", "greatest_s_per_us", "idd_ua", "error_nominal_pct_fs", "reference",
                   "reference_s_per_us", "ratio", "deck_sha", "logic_sha", "ota_sha", "comparator_sha",
                   "channel_sha")


class CostError(RuntimeError):
    pass


def digest(*paths):
    return hashlib.sha256(b"".join(Path(path).read_bytes() for path in paths)).hexdigest()[:12]


def check_netlist(variant, netlist, gds):
    if not netlist.is_file():
        raise CostError(f"{variant}: netlist {netlist} is missing")
    if variant == "schematic":
        return
    if not gds.is_file():
        raise CostError(f"{variant}: layout {gds} is missing, so {netlist} can't be checked as current")
    if netlist.stat().st_mtime <= gds.stat().st_mtime:
        raise CostError(f"{variant}: {netlist} is older than {gds}")


def run_deck(text, netlist, solver, tstop_us):
    """Point the deck at one OTA netlist, set the stop time and the solver."""
    if len(INCLUDE.findall(text)) != 1:
        raise CostError("the deck needs exactly one '.include ...ota.spice' line")
    if len(TRAN.findall(text)) != 1:
        raise CostError("the deck needs exactly one 'tran' line")
    text = INCLUDE.sub(lambda _: f".include {netlist}", text)
    text = TRAN.sub(lambda match: f"{match.group(1)}{tstop_us:g}u{match.group(3)}", text)
    if solver == "klu":
        title, _, rest = text.partition("\n")
        text = f"{title}\n.option klu\n{rest}"
    return text


def conversion_deck(text, header):
    """The conversion deck with its models and cells, and the length of the run printed at its end.
    The trim search is left out, since it runs the same channel at the same rate."""
    title, _, body = text.replace("$ROOT", str(ROOT)).partition("\n")
    pixels = PIXELS.findall(body)
    if len(pixels) != 1:
        raise CostError("the conversion deck needs exactly one 'let pixels = N' line")
    if len(SEARCH.findall(body)) != 1:
        raise CostError("the conversion deck needs exactly one 'let search_pixels = N' line")
    body = SEARCH.sub("let search_pixels = 0", body)
    if len(ENDC.findall(body)) != 1:
        raise CostError("the conversion deck needs exactly one '.endc' line")
    body = ENDC.sub(lambda match: RUN_LENGTH + match.group(0), body)
    solver = "klu" if KLU_OPTION.search(body) else "sparse"
    return f"{title}\n{header}{body}", int(pixels[0]), solver


def spiceinit(kit_path):
    kit_init = (kit_path / "libs.tech/ngspice/.spiceinit").read_text()
    return "set num_threads=1\nset norefvalue\n" + kit_init


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def numbers(text, names):
    figures = {}
    for name in names:
        if name not in text:
            raise CostError(f"figure {name} is missing")
        try:
            value = float(text[name])
        except ValueError:
            raise CostError(f"figure {name} = {text[name]} is not a number") from None
        if not math.isfinite(value):
            raise CostError(f"figure {name} = {value} is not finite")
        figures[name] = value
    return figures


def judge_log(log, solver, tstop_us, names):
    """Figures of a whole run that shows no error and the solver asked for."""
    bad = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if bad:
        raise CostError(f"ngspice reported: {bad[0]}")
    if SOLVER_LINE[solver] not in log:
        raise CostError(f"the log does not show the {solver} solver")
    figures = numbers(parse_figures(log), names)
    if abs(figures["sim_time_us"] - tstop_us) > 1e-3 * tstop_us:
        raise CostError(f"the run stopped at {figures['sim_time_us']} us, not {tstop_us} us")
    if figures["timepoints"] < 2:
        raise CostError("the run has no time points")
    return figures


def judge(log, solver, tstop_us):
    """Return the figures of a finished run, or raise on anything that is not a sane, whole run."""
    figures = judge_log(log, solver, tstop_us, FIGURES)
    for name, ideal in (("step_v", STEP_IDEAL), ("residue_v", RESIDUE_IDEAL),
                        ("residue_last_v", RESIDUE_IDEAL)):
        if abs(figures[name] - ideal) > TOLERANCE * abs(ideal):
            raise CostError(f"{name} = {figures[name]} is more than {TOLERANCE:.0%} from {ideal:.4f}")
    if figures["idd_ua"] <= 0:
        raise CostError(f"idd_ua = {figures['idd_ua']} is not positive")
    return figures


def judge_conversion(log, data, solver, pixels):
    """Length of a conversion run whose log is sane and whose data file holds every pixel."""
    # one pixel a microsecond
    figures = judge_log(log, solver, float(pixels), ("sim_time_us", "timepoints"))
    try:
        conversion.read(data, pixels=pixels)
    except (conversion.ConversionError, ValueError) as err:
        raise CostError(f"data file: {err}") from None
    return figures


def judge_post(output):
    figures = numbers(parse_figures(output), ("idd_ua", "error_nominal_pct_fs"))
    if figures["idd_ua"] <= 0:
        raise CostError(f"idd_ua = {figures['idd_ua']} is not positive")
    if figures["error_nominal_pct_fs"] < 0:
        raise CostError(f"error_nominal_pct_fs = {figures['error_nominal_pct_fs']} is negative")
    return figures


def run_ngspice(folder, text, label, timeout):
    """Run one deck with one thread in a fresh folder and return its log and its CPU and wall seconds."""
    kit_path = Path(os.environ.get("PDK_ROOT", "")) / KIT
    if not os.environ.get("PDK_ROOT") or not (kit_path / "libs.tech/ngspice/.spiceinit").is_file():
        raise CostError(f"kit {KIT} not found under PDK_ROOT={os.environ.get('PDK_ROOT', '')!r}")
    exe = shutil.which("ngspice")
    if exe is None:
        raise CostError("ngspice is not on PATH")

    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_path))
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")

    # one child at a time, so the RUSAGE_CHILDREN delta is this run's own
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        result = subprocess.run([exe, "-b", "run.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CostError(f"{label}: ngspice ran past {timeout} s") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CostError(f"{label}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    if cpu <= 0:
        raise CostError(f"{label}: no CPU time was recorded")
    return log, cpu, wall


def measure(deck, variant, netlist, solver, tstop_us, out, timeout):
    folder = out / f"{variant}_{solver}"
    text = run_deck(deck.read_text(), netlist.resolve(), solver, tstop_us)
    log, cpu, wall = run_ngspice(folder, text, f"{variant} {solver}", timeout)
    try:
        figures = judge(log, solver, tstop_us)
    except CostError as err:
        raise CostError(f"{variant} {solver}: {err}, see {folder / 'run.log'}") from None
    return dict(figures, cpu_s=cpu, wall_s=wall)


def measure_channel(deck, out, timeout):
    label = f"conversion {CORNER}"
    folder = out / f"conversion_{CORNER}"
    text, pixels, solver = conversion_deck(deck.read_text(), opcheck.header(corners.get(CORNER), CELLS))
    log, cpu, wall = run_ngspice(folder, text, label, timeout)
    try:
        figures = judge_conversion(log, folder / "conversion.dat", solver, pixels)
    except CostError as err:
        raise CostError(f"{label}: {err}, see {folder}") from None

    # The post script is a child as well, so it runs only after the CPU time of ngspice is taken.
    try:
        post = subprocess.run([sys.executable, str(POST), str(folder)], cwd=ROOT, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CostError(f"{label}: the post script ran past {timeout} s") from None
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise CostError(f"{label}: the post script exited with {post.returncode}, see {folder / 'post.log'}")
    try:
        figures.update(judge_post(post.stdout))
    except CostError as err:
        raise CostError(f"{label}: post script: {err}, see {folder / 'post.log'}") from None
    return dict(figures, solver=solver, cpu_s=cpu, wall_s=wall)


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2


def rate(runs):
    """Median CPU seconds per simulated us of repeated runs of one deck."""
    return median([run["cpu_s"] for run in runs]) / runs[0]["sim_time_us"]


def spread(label, runs):
    if len({run["timepoints"] for run in runs}) != 1:
        raise CostError(f"{label}: repeated runs took different time points")
    sim_us = runs[0]["sim_time_us"]
    cpu = [run["cpu_s"] for run in runs]
    return {
        "sim_us": f"{sim_us:.3f}",
        "timepoints": f"{runs[0]['timepoints']:.0f}",
        "runs": str(len(runs)),
        "cpu_s": f"{median(cpu):.2f}",
        "wall_s": f"{median([run['wall_s'] for run in runs]):.2f}",
        "cpu_s_per_us": f"{rate(runs):.3f}",
        "least_s_per_us": f"{min(cpu) / sim_us:.3f}",
        "greatest_s_per_us": f"{max(cpu) / sim_us:.3f}",
    }


def summary(variant, solver, runs, deck, netlist):
    """One table row from repeated runs of one variant: the median CPU time and its spread."""
    return {
        "variant": variant,
        "solver": solver,
        **spread(f"{variant} {solver}", runs),
        "step_v": f"{runs[0]['step_v']:.4f}",
        "residue_v": f"{runs[0]['residue_v']:.4f}",
        "netlist": str(netlist),
        "netlist_sha": digest(netlist),
        "deck_sha": digest(deck),
    }


def channel_summary(runs, deck, references):
    """Rows of the conversion runs, one for each integrator they are compared with (label: runs)."""
    if len({run["solver"] for run in runs}) != 1:
        raise CostError("conversion: repeated runs used different solvers")
    shared = {
        "bench": "conversion",
        "corner": CORNER,
        "solver": runs[0]["solver"],
        **spread("conversion", runs),
        "idd_ua": f"{runs[0]['idd_ua']:.3f}",
        "error_nominal_pct_fs": f"{runs[0]['error_nominal_pct_fs']:.4f}",
        "deck_sha": digest(deck),
        "logic_sha": digest(LOGIC),
        "ota_sha": digest(ROOT / "cells/ota.spice"),
        "comparator_sha": digest(ROOT / "cells/comparator.spice"),
        # the channel with the modulators and the LG OTA that it instantiates
        "channel_sha": digest(*(ROOT / f"cells/{name}.spice" for name in
                                ("ota_lg", "modulator_hg", "modulator_lg", "channel"))),
    }
    return [dict(shared, reference=label, reference_s_per_us=f"{rate(done):.3f}",
                 ratio=f"{rate(runs) / rate(done):.3f}")
            for label, done in references.items()]


def table(rows, shown=("variant", "solver", "sim_us", "timepoints", "runs", "cpu_s", "wall_s", "cpu_s_per_us",
                       "least_s_per_us", "greatest_s_per_us", "residue_v")):
    widths = [max(len(name), *(len(row[name]) for row in rows)) for name in shown]
    lines = ["  ".join(name.ljust(width) for name, width in zip(shown, widths))]
    for row in rows:
        lines.append("  ".join(row[name].ljust(width) for name, width in zip(shown, widths)))
    return "\n".join(lines)


def write(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--variant", action="append", choices=list(NETLISTS),
                        help="OTA netlist to run (repeatable, default all three, or schematic with --channel)")
    parser.add_argument("--solver", action="append", choices=SOLVERS,
                        help="linear solver (repeatable, default both)")
    parser.add_argument("--netlist", action="append", default=[], metavar="VARIANT=PATH",
                        help="another netlist for a variant")
    parser.add_argument("--gds", type=Path, default=GDS, help="layout the extracted netlists must be newer than")
    parser.add_argument("--tstop-us", type=float, default=4.0)
    parser.add_argument("--repeat", type=int, default=3, help="runs of each variant, interleaved")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--timeout", type=float, default=3600.0)
    parser.add_argument("--channel", action="store_true",
                        help=f"also run the conversion deck on the schematic channel at {CORNER}, interleaved")
    parser.add_argument("--conversion-deck", type=Path, default=CONVERSION)
    args = parser.parse_args(argv)

    netlists = dict(NETLISTS)
    for item in args.netlist:
        variant, _, path = item.partition("=")
        if variant not in netlists or not path:
            parser.error(f"--netlist {item}: expected one of {', '.join(netlists)}=PATH")
        netlists[variant] = Path(path)
    if args.tstop_us < 1:
        parser.error("--tstop-us must be at least 1, the deck measures the residue of a whole pixel")
    if args.repeat < 1:
        parser.error("--repeat must be at least 1")
    variants = args.variant or (["schematic"] if args.channel else list(NETLISTS))
    solvers = args.solver or list(SOLVERS)
    if args.channel and "schematic" not in variants:
        parser.error("--channel needs the schematic integrator in the same run, its rate is the reference")

    # results of an earlier run must not outlive a failed one
    for name in ("rates.csv", "channel.csv"):
        (args.out / name).unlink(missing_ok=True)

    try:
        if not args.deck.is_file():
            raise CostError(f"deck {args.deck} is missing")
        for variant in variants:
            check_netlist(variant, netlists[variant], args.gds)
        if args.channel:
            for path in (args.conversion_deck, POST, LOGIC, *CELLS):
                if not path.is_file():
                    raise CostError(f"{path} is missing")
        runs = {(variant, solver): [] for variant in variants for solver in solvers}
        channel_runs = []
        for repeat in range(args.repeat):
            for (variant, solver), done in runs.items():
                done.append(measure(args.deck, variant, netlists[variant], solver, args.tstop_us,
                                    args.out, args.timeout))
                print(f"run {repeat + 1} of {variant} {solver}: {rate(done[-1:]):.3f} s/us", flush=True)
            if args.channel:
                channel_runs.append(measure_channel(args.conversion_deck, args.out, args.timeout))
                print(f"run {repeat + 1} of conversion {CORNER} {channel_runs[-1]['solver']}: "
                      f"{rate(channel_runs[-1:]):.3f} s/us", flush=True)
        rows = [summary(variant, solver, done, args.deck, netlists[variant])
                for (variant, solver), done in runs.items()]
        channel_rows = []
        if args.channel:
            references = {f"schematic {solver}": runs[("schematic", solver)] for solver in solvers}
            channel_rows = channel_summary(channel_runs, args.conversion_deck, references)
    except CostError as err:
        print(f"ci_cost: {err}", file=sys.stderr)
        return 1

    print(table(rows))
    args.out.mkdir(parents=True, exist_ok=True)
    write(args.out / "rates.csv", COLUMNS, rows)
    if channel_rows:
        print()
        print(table(channel_rows, ("bench", "corner", "solver", "sim_us", "timepoints", "runs", "cpu_s", "wall_s",
                                   "cpu_s_per_us", "least_s_per_us", "greatest_s_per_us", "reference",
                                   "reference_s_per_us", "ratio")))
        write(args.out / "channel.csv", CHANNEL_COLUMNS, channel_rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
