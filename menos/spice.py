"""Running ngspice with the kit's models."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import KIT


FATAL = re.compile(r"^\s*(Error|ERROR)\b|could not find a valid modelname|simulation\(s\) aborted|no such vector")


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise SpiceError(f"process kit {kit!r} not found under {pdk_root()}")
    return path


def ngspice(deck_text, workdir, name="run", timeout=600, kit=KIT):
    """Run one deck in batch mode in its own folder and return its stdout."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")
    kit_path = kit_dir(kit)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # one thread, as signoff runs it
    kit_init = (kit_path / "libs.tech/ngspice/.spiceinit").read_text()
    (workdir / ".spiceinit").write_text("set num_threads=1\n" + kit_init)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([exe, "-b", deck.name], cwd=workdir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as err:
        raise SpiceError(f"ngspice timed out on {deck}") from err
    (workdir / f"{name}.out").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {deck}: {bad[:1] or result.returncode}")
    return result.stdout


def parse_figures(text):
    """Collect 'name = value' lines printed by meas, print or echo."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        left, _, right = line.partition("=")
        key = left.strip()
        token = right.split()[0] if right.split() else ""
        if not key or " " in key:
            continue
        try:
            figures[key] = float(token)
        except ValueError:
            continue
    return figures
