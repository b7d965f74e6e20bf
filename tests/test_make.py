"""The main job on a Python that has none of the project's packages."""

import os
import shutil
import subprocess
import sys

import pytest

from menos import ROOT

NETLISTS = ("ota.spice", "ota_lg.spice", "comparator.spice", "cap_array_hg.spice", "cap_array_lg.spice",
            "modulator_hg.spice", "modulator_lg.spice", "channel.spice")


def sources(folder):
    """The repository's files as a fresh clone of the work tree would have them."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for name in listed.split("\0"):
        if name and (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)


@pytest.fixture
def venv(tmp_path):
    path = tmp_path / "venv"
    subprocess.run([sys.executable, "-m", "venv", str(path)], check=True, timeout=300)
    yield path

    # A venv with the packages is about 500 MB, too much to leave among pytest's kept folders
    shutil.rmtree(path)


@pytest.mark.slow
def test_make_installs_the_packages_and_builds_every_netlist_and_layout(tmp_path, venv):
    for tool in ("make", "git"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    copy = tmp_path / "menos"
    sources(copy)
    for name in NETLISTS:
        (copy / "cells" / name).unlink()
    env = {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH", "PYTHONHOME")}
    env.update(PATH=f"{venv / 'bin'}{os.pathsep}{env['PATH']}", VIRTUAL_ENV=str(venv))

    def make(*args):
        return subprocess.run(["make", *args], cwd=copy, env=env, capture_output=True, text=True,
                              timeout=1200)

    bare = subprocess.run(["python3", "-c", "import jinja2"], env=env, capture_output=True, text=True)
    assert bare.returncode != 0 and "jinja2" in bare.stderr

    result = make()
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pip install" in result.stdout
    for name in NETLISTS:
        assert (copy / "cells" / name).read_text() == (ROOT / "cells" / name).read_text(), name
    for name in ("ota.gds", "ota_lg.gds", "comparator.gds", "cap_array_hg.gds", "cap_array_lg.gds",
                 "modulator_hg.gds", "modulator_lg.gds"):
        assert (copy / "build" / "gds" / name).stat().st_size > 0, name

    again = make()
    assert again.returncode == 0, again.stdout + again.stderr
    assert "pip" not in again.stdout

    os.utime(copy / "pyproject.toml")
    assert "pip install" in make("-n").stdout
