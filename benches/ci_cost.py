"""CPU seconds per simulated microsecond of the integrator and conversion benches, for the CI budget."""

import argparse
import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from menos import conversion, corners, netlist, opcheck  # noqa: E402

KIT = "ihp-sg13g2"
DECK = ROOT / "benches/integrator_cost.sp"
OUT = ROOT / "build/ci_cost"
GDS = ROOT / "build/gds/ota.gds"
BEFORE_GDS = ROOT / "build/ci_cost/ota_before.gds"
EXTRACTED = ROOT / "build/extracted"
LAYOUTS = ROOT / "build/gds"
MODULATORS = ("modulator_hg", "modulator_lg")

CONVERSION = ROOT / "benches/conversion.sp"
POST = ROOT / "benches/conversion.py"
LOGIC = ROOT / "benches/channel_logic.spice"
CELLS = netlist.cell_netlists()
CORNER = "tt"

NETLISTS = {
    "schematic": ROOT / "cells/ota.spice",
    "c": ROOT / "build/extracted/ota.spice",
    "rc": ROOT / "build/ci_cost/ota_rc.spice",
    "before": ROOT / "build/ci_cost/ota_before_c.spice",
}
BEFORE_AFTER = ("schematic", "before", "c")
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
SEARCH = re.compile(r"^let search_pixels = (\d+)\s*$", re.MULTILINE)
CONTROL_TRAN = re.compile(r"^\s*tran\s.*$", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)

# MOS devices of the kit, and its other subcircuits, which hold no transistor
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVES = {"cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh"}
ENDC = re.compile(r"^\.endc\s*$", re.IGNORECASE | re.MULTILINE)
KLU_OPTION = re.compile(r"^\.option\b.*\bklu\b", re.IGNORECASE | re.MULTILINE)

# end of the run, printed after the deck's own measurements
RUN_LENGTH = """let sim_time_us = time[length(time)-1]*1e6
print sim_time_us
let timepoints = length(time)
print timepoints
"""

# end of the trim search, printed right after its transient
SEARCH_LENGTH = """let search_time_us = time[length(time)-1]*1e6
print search_time_us
let search_timepoints = length(time)
print search_timepoints
"""
CONVERSION_FIGURES = ("idd_ua", "error_nominal_pct_fs", "error_pct_fs", "trim_code", "cal_ok")

COLUMNS = ("variant", "solver", "sim_us", "timepoints", "runs", "cpu_s", "wall_s", "cpu_s_per_us",
           "least_s_per_us", "greatest_s_per_us", "transistors", "fingers", "step_v", "residue_v", "netlist",
           "netlist_sha", "deck_sha")
CHANNEL_COLUMNS = ("bench", "modulators", "corner", "solver", "sim_us", "timepoints", "runs", "cpu_s", "wall_s",
                   "cpu_s_per_us", "least_s_per_us", "greatest_s_per_us", "transistors", "fingers", "idd_ua",
                   "error_nominal_pct_fs", "error_pct_fs", "gain_error_pct", "trim_code", "cal_ok", "reference",
                   "reference_s_per_us", "ratio", "deck_sha", "logic_sha", "ota_sha", "comparator_sha",
                   "channel_sha", "modulator_sha")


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


def ports(path):
    """Name and ports of the first subcircuit of a netlist, its continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        match = SUBCKT.match(line.strip())
        if match:
            return [match.group(1).lower(), *match.group(2).lower().split()]
    raise CostError(f"{path} holds no .subckt line")


def modulator_cells(extracted=EXTRACTED, layouts=LAYOUTS, cells=CELLS):
    """The channel's cell netlists with both modulators taken from extraction, each checked against
    its layout and against the ports of its schematic."""
    replaced = {}
    for name in MODULATORS:
        path = Path(extracted) / f"{name}.spice"
        check_netlist(name, path, Path(layouts) / f"{name}.gds")
        schematic = ROOT / f"cells/{name}.spice"
        if ports(path) != ports(schematic):
            raise CostError(f"{path}: subcircuit {' '.join(ports(path))} differs from {schematic}'s")
        replaced[name] = path
    return [replaced.get(Path(cell).stem, cell) for cell in cells]


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def expand(text, base):
    """The deck's text with every .include read in, relative to base."""
    parts = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1]) if Path(words[1]).is_absolute() else Path(base) / words[1]
            if not path.is_file():
                raise CostError(f"included netlist {path} is missing")
            parts.append(expand(path.read_text(), path.parent))
        else:
            parts.append(line)
    return "\n".join(parts)


def transistors(text, base):
    """Transistors of a deck as the simulator holds them, and their fingers (ng)."""
    circuits, top, inside, control = {}, [], None, False
    for line in logical_lines(expand(text, base)):
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif control:
            continue
        elif lower.startswith(".subckt"):
            inside = lower.split()[1]
            circuits[inside] = []
        elif lower.startswith(".ends"):
            inside = None
        elif lower[0] in "xm":
            (top if inside is None else circuits[inside]).append(lower.split())

    def count(instances, path):
        devices, fingers = 0, 0
        for words in instances:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            names = [word for word in words if "=" not in word]
            cell = names[5] if words[0].startswith("m") else names[-1]
            try:
                multiple = int(float(values.get("m", 1)))
                ng = int(float(values.get("ng", 1)))
            except ValueError:
                raise CostError(f"{words[0]} in {path}: m or ng is not a number") from None
            if cell in MOS:
                devices += multiple
                fingers += multiple * ng
            elif cell in circuits:
                if cell in path:
                    raise CostError(f"subcircuit {cell} instantiates itself")
                inner = count(circuits[cell], (*path, cell))
                devices += multiple * inner[0]
                fingers += multiple * inner[1]
            elif cell not in PASSIVES:
                raise CostError(f"{words[0]} in {'/'.join(path) or 'the deck'}: unknown subcircuit {cell}")
        return devices, fingers

    return count(top, ())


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
    """The conversion deck as committed, trim search included, with its models and cells, and the
    length of the search and of the conversion printed after each transient."""
    title, _, body = text.replace("$ROOT", str(ROOT)).partition("\n")
    pixels = PIXELS.findall(body)
    if len(pixels) != 1:
        raise CostError("the conversion deck needs exactly one 'let pixels = N' line")
    search = SEARCH.findall(body)
    if len(search) != 1:
        raise CostError("the conversion deck needs exactly one 'let search_pixels = N' line")
    if int(search[0]) < 1:
        raise CostError("the conversion deck has no trim search, 'let search_pixels' must be 1 or more")
    trans = list(CONTROL_TRAN.finditer(body))
    if len(trans) != 2:
        raise CostError("the conversion deck needs exactly two 'tran' lines, the search and the conversion")
    cut = trans[0].end() + 1
    body = body[:cut] + SEARCH_LENGTH + body[cut:]
    if len(ENDC.findall(body)) != 1:
        raise CostError("the conversion deck needs exactly one '.endc' line")
    body = ENDC.sub(lambda match: RUN_LENGTH + match.group(0), body)
    solver = "klu" if KLU_OPTION.search(body) else "sparse"
    return f"{title}\n{header}{body}", int(pixels[0]), int(search[0]), solver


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


def judge_conversion(log, data, solver, pixels, search):
    """Length of a search and conversion run whose log is sane and whose data file holds every pixel.
    The simulated time and the time points are those of both transients."""
    # one pixel a microsecond
    figures = judge_log(log, solver, float(pixels), ("sim_time_us", "timepoints", "search_time_us",
                                                      "search_timepoints"))
    if abs(figures["search_time_us"] - search) > 1e-3 * search:
        raise CostError(f"the trim search stopped at {figures['search_time_us']} us, not {search} us")
    if figures["search_timepoints"] < 2:
        raise CostError("the trim search has no time points")
    try:
        conversion.read(data, pixels=pixels, search=search)
    except (conversion.ConversionError, ValueError) as err:
        raise CostError(f"data file: {err}") from None
    return {"sim_time_us": figures["sim_time_us"] + figures["search_time_us"],
            "timepoints": figures["timepoints"] + figures["search_timepoints"]}


def judge_post(output):
    """Figures of the post script. A failed calibration is a figure too (cal_ok = 0), and then
    gain_error_pct must be absent."""
    text = parse_figures(output)
    figures = numbers(text, CONVERSION_FIGURES)
    if figures["idd_ua"] <= 0:
        raise CostError(f"idd_ua = {figures['idd_ua']} is not positive")
    for name in ("error_nominal_pct_fs", "error_pct_fs"):
        if figures[name] < 0:
            raise CostError(f"{name} = {figures[name]} is negative")
    if figures["cal_ok"] not in (0, 1):
        raise CostError(f"cal_ok = {figures['cal_ok']} is neither 0 nor 1")
    if figures["trim_code"] not in range(16):
        raise CostError(f"trim_code = {figures['trim_code']} is no code of the 4-bit bank")
    if figures["cal_ok"] == 1:
        figures.update(numbers(text, ("gain_error_pct",)))
    elif "gain_error_pct" in text:
        raise CostError("gain_error_pct is given although the calibration failed")
    return figures


RUNNING = set()
RUNNING_LOCK = threading.Lock()


def stop_all():
    with RUNNING_LOCK:
        for process in RUNNING:
            process.kill()


def run_child(command, folder, env, timeout):
    """Run one child and return its exit code, output and its own CPU seconds (user and system).
    wait4 gives the rusage of that child alone, so children may run side by side."""
    # two files, so that stderr can't split a figure line of stdout
    with open(folder / "child.out", "w") as out, open(folder / "child.err", "w") as err:
        process = subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=out,
                                   stderr=err, text=True)
    with RUNNING_LOCK:
        RUNNING.add(process)
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, expire)
    timer.start()
    start = time.monotonic()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
        with RUNNING_LOCK:
            RUNNING.discard(process)
    wall = time.monotonic() - start
    process.returncode = os.waitstatus_to_exitcode(status)
    output = "".join((folder / name).read_text(errors="replace") for name in ("child.out", "child.err"))
    for name in ("child.out", "child.err"):
        (folder / name).unlink()
    return process.returncode, output, usage.ru_utime + usage.ru_stime, wall, expired.is_set()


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

    code, log, cpu, wall, timed_out = run_child([exe, "-b", "run.sp"], folder, env, timeout)
    (folder / "run.log").write_text(log)
    if timed_out:
        raise CostError(f"{label}: ngspice ran past {timeout} s")
    if code != 0:
        raise CostError(f"{label}: ngspice exited with {code}, see {folder / 'run.log'}")
    if cpu <= 0:
        raise CostError(f"{label}: no CPU time was recorded")
    return log, cpu, wall


def measure(deck, variant, netlist, solver, tstop_us, out, timeout):
    folder = out / f"{variant}_{solver}"
    text = run_deck(deck.read_text(), netlist.resolve(), solver, tstop_us)
    try:
        devices, fingers = transistors(text, deck.parent)
    except CostError as err:
        raise CostError(f"{variant} {solver}: {err}") from None
    log, cpu, wall = run_ngspice(folder, text, f"{variant} {solver}", timeout)
    try:
        figures = judge(log, solver, tstop_us)
    except CostError as err:
        raise CostError(f"{variant} {solver}: {err}, see {folder / 'run.log'}") from None
    return dict(figures, cpu_s=cpu, wall_s=wall, transistors=devices, fingers=fingers)


def measure_channel(deck, out, timeout, modulators="schematic", cells=CELLS):
    label = f"conversion {CORNER}" if modulators == "schematic" else f"conversion {modulators} {CORNER}"
    folder = out / (f"conversion_{CORNER}" if modulators == "schematic" else f"conversion_{modulators}_{CORNER}")
    text, pixels, search, solver = conversion_deck(deck.read_text(), opcheck.header(corners.get(CORNER), cells))
    try:
        devices, fingers = transistors(text, ROOT)
    except CostError as err:
        raise CostError(f"{label}: {err}") from None
    log, cpu, wall = run_ngspice(folder, text, label, timeout)
    try:
        figures = judge_conversion(log, folder / "conversion.dat", solver, pixels, search)
    except CostError as err:
        raise CostError(f"{label}: {err}, see {folder}") from None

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
    return dict(figures, solver=solver, cpu_s=cpu, wall_s=wall, transistors=devices, fingers=fingers)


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
        "transistors": f"{runs[0]['transistors']}",
        "fingers": f"{runs[0]['fingers']}",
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


def channel_summary(runs, deck, references, modulators="schematic", cells=CELLS):
    """Rows of the conversion runs, one for each deck they are compared with (label: runs)."""
    if len({run["solver"] for run in runs}) != 1:
        raise CostError(f"conversion {modulators}: repeated runs used different solvers")
    first = runs[0]
    shared = {
        "bench": "conversion",
        "modulators": modulators,
        "corner": CORNER,
        "solver": first["solver"],
        **spread(f"conversion {modulators}", runs),
        "idd_ua": f"{first['idd_ua']:.3f}",
        "error_nominal_pct_fs": f"{first['error_nominal_pct_fs']:.4f}",
        "error_pct_fs": f"{first['error_pct_fs']:.4f}",
        "gain_error_pct": f"{first['gain_error_pct']:.4f}" if first["cal_ok"] == 1 else "none",
        "trim_code": f"{first['trim_code']:.0f}",
        "cal_ok": f"{first['cal_ok']:.0f}",
        "deck_sha": digest(deck),
        "logic_sha": digest(LOGIC),
        "ota_sha": digest(ROOT / "cells/ota.spice"),
        "comparator_sha": digest(ROOT / "cells/comparator.spice"),
        # the channel with the modulators and the LG OTA that it instantiates
        "channel_sha": digest(*(ROOT / f"cells/{name}.spice" for name in
                                ("ota_lg", "modulator_hg", "modulator_lg", "channel"))),
        "modulator_sha": digest(*(cell for cell in cells if Path(cell).stem in MODULATORS)),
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


def interleaved(runs, channels, repeat, measure_one, measure_conversion):
    """Every deck in turn, round after round, one run at a time."""
    for _ in range(repeat):
        for key in runs:
            measure_one(key)
        for modulators in channels:
            measure_conversion(modulators)


def side_by_side(runs, channels, repeat, reference_repeat, measure_one, measure_conversion):
    """The integrator decks in one lane and each channel in a lane of its own, all at once. A lane that
    fails stops the others."""
    stopping = threading.Event()
    failures = []

    def lane(steps):
        for step in steps:
            if stopping.is_set():
                return
            try:
                step()
            except BaseException as err:
                # the runs killed below fail as well, so only the first failure is reported
                with RUNNING_LOCK:
                    failures.append(err)
                stopping.set()
                stop_all()
                raise

    lanes = [[(lambda key=key: measure_one(key)) for _ in range(reference_repeat) for key in runs]]
    lanes += [[(lambda name=name: measure_conversion(name)) for _ in range(repeat)] for name in channels]
    with ThreadPoolExecutor(max_workers=len(lanes)) as pool:
        futures = [pool.submit(lane, steps) for steps in lanes]
    for future in futures:
        future.exception()
    if failures:
        raise failures[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--variant", action="append", choices=list(NETLISTS),
                        help="OTA netlist to run (repeatable, default schematic, c and rc, or schematic with "
                             "--channel)")
    parser.add_argument("--solver", action="append", choices=SOLVERS,
                        help="linear solver (repeatable, default both)")
    parser.add_argument("--netlist", action="append", default=[], metavar="VARIANT=PATH",
                        help="another netlist for a variant")
    parser.add_argument("--gds", type=Path, default=GDS, help="layout the extracted netlists must be newer than")
    parser.add_argument("--before-after", action="store_true",
                        help="the schematic OTA, the OTA extracted before the finger reduction (before) and the "
                             "current one (c)")
    parser.add_argument("--before-gds", type=Path, default=BEFORE_GDS,
                        help="layout the netlist of variant before was extracted from")
    parser.add_argument("--tstop-us", type=float, default=4.0)
    parser.add_argument("--repeat", type=int, default=3, help="runs of each variant, interleaved")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--timeout", type=float, default=3600.0)
    parser.add_argument("--channel", action="store_true",
                        help=f"also run the conversion deck on the schematic channel at {CORNER}, interleaved")
    parser.add_argument("--extracted-channel", action="store_true",
                        help="with --channel, and also on the channel with both modulators as extracted")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the extracted modulators")
    parser.add_argument("--layouts", type=Path, default=LAYOUTS, help="folder of the modulators' layouts")
    parser.add_argument("--conversion-deck", type=Path, default=CONVERSION)
    parser.add_argument("--side-by-side", action="store_true",
                        help="run the integrator decks and each channel at once, each in its own lane")
    parser.add_argument("--reference-repeat", type=int,
                        help="with --side-by-side, runs of each integrator deck (default --repeat)")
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
    reference_repeat = args.repeat if args.reference_repeat is None else args.reference_repeat
    if reference_repeat < 1:
        parser.error("--reference-repeat must be at least 1")
    if reference_repeat != args.repeat and not args.side_by_side:
        parser.error("--reference-repeat needs --side-by-side, interleaved rounds run every deck alike")
    channel = args.channel or args.extracted_channel
    if args.before_after:
        if args.variant:
            parser.error("--before-after sets the variants itself")
        variants = list(BEFORE_AFTER)
    else:
        variants = args.variant or (["schematic"] if channel else ["schematic", "c", "rc"])
    solvers = args.solver or list(SOLVERS)
    if channel and "schematic" not in variants:
        parser.error("--channel needs the schematic integrator in the same run, its rate is the reference")

    # results of an earlier run must not outlive a failed one
    for name in ("rates.csv", "channel.csv"):
        (args.out / name).unlink(missing_ok=True)

    try:
        if not args.deck.is_file():
            raise CostError(f"deck {args.deck} is missing")
        for variant in variants:
            check_netlist(variant, netlists[variant], args.before_gds if variant == "before" else args.gds)
        channels = {}
        if channel:
            for path in (args.conversion_deck, POST, LOGIC, *CELLS):
                if not path.is_file():
                    raise CostError(f"{path} is missing")
            channels["schematic"] = CELLS
        if args.extracted_channel:
            channels["extracted"] = modulator_cells(args.extracted, args.layouts)

        runs = {(variant, solver): [] for variant in variants for solver in solvers}
        channel_runs = {name: [] for name in channels}

        def measure_one(key):
            variant, solver = key
            done = runs[key]
            done.append(measure(args.deck, variant, netlists[variant], solver, args.tstop_us, args.out,
                                args.timeout))
            print(f"run {len(done)} of {variant} {solver}: {rate(done[-1:]):.3f} s/us", flush=True)

        def measure_conversion(name):
            done = channel_runs[name]
            done.append(measure_channel(args.conversion_deck, args.out, args.timeout, name, channels[name]))
            label = "conversion" if name == "schematic" else f"conversion {name}"
            print(f"run {len(done)} of {label} {CORNER} {done[-1]['solver']}: {rate(done[-1:]):.3f} s/us",
                  flush=True)

        if args.side_by_side:
            side_by_side(runs, channels, args.repeat, reference_repeat, measure_one, measure_conversion)
        else:
            interleaved(runs, channels, args.repeat, measure_one, measure_conversion)

        rows = [summary(variant, solver, done, args.deck, netlists[variant])
                for (variant, solver), done in runs.items()]
        channel_rows = []
        references = {f"schematic {solver}": runs[("schematic", solver)] for solver in solvers}
        for name, done in channel_runs.items():
            compared = dict(references)
            if name != "schematic":
                compared["schematic channel"] = channel_runs["schematic"]
            channel_rows += channel_summary(done, args.conversion_deck, compared, name, channels[name])
    except CostError as err:
        print(f"ci_cost: {err}", file=sys.stderr)
        return 1

    print(table(rows, ("variant", "solver", "sim_us", "timepoints", "runs", "cpu_s", "wall_s", "cpu_s_per_us",
                       "least_s_per_us", "greatest_s_per_us", "transistors", "fingers", "residue_v")))
    args.out.mkdir(parents=True, exist_ok=True)
    write(args.out / "rates.csv", COLUMNS, rows)
    if channel_rows:
        print()
        print(table(channel_rows, ("bench", "modulators", "corner", "solver", "sim_us", "timepoints", "runs",
                                   "cpu_s", "wall_s", "cpu_s_per_us", "least_s_per_us", "greatest_s_per_us",
                                   "reference", "reference_s_per_us", "ratio")))
        print()
        print(table([row for row in channel_rows if row["reference"] == channel_rows[0]["reference"]],
                    ("modulators", "transistors", "fingers", "idd_ua", "error_nominal_pct_fs", "error_pct_fs",
                     "gain_error_pct", "trim_code", "cal_ok")))
        write(args.out / "channel.csv", CHANNEL_COLUMNS, channel_rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
