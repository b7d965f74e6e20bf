"""menos sizes into the committed folder or another one, with the sizers stubbed."""

import shutil
import tomllib

import pytest

from menos import ROOT, cli, netlist
from menos.sizing import comparator, ota
from menos.sizing import trim as sizer
from menos.spec import Spec

CELLS = ROOT / "cells"
SPEC = ROOT / "specs" / "channel.toml"
FILES = ["channel_sizes.toml", "comparator_sizes.toml", "ota_lg_sizes.toml", "ota_sizes.toml"]


@pytest.fixture
def sizers(monkeypatch):
    """The OTA and comparator sizers replaced by copies of the committed sizes files."""
    calls = []

    def size_otas(spec_path, folder):
        calls.append("ota")
        for name in ota.SIZES_FILES.values():
            shutil.copy(CELLS / name, folder / name)

    def size_comparator(spec_path, out):
        calls.append("comparator")
        shutil.copy(CELLS / "comparator_sizes.toml", out)

    monkeypatch.setattr(ota, "main", size_otas)
    monkeypatch.setattr(comparator, "main", size_comparator)
    return calls


def sizes(*args):
    return cli.main(["sizes", "--spec", str(SPEC), *map(str, args)])


def contents(folder):
    return {path.name: path.read_text() for path in sorted(folder.iterdir())}


def test_a_new_folder_gets_every_sizes_file(tmp_path, sizers):
    folder = tmp_path / "new" / "sizes"
    assert sizes("--out", folder) == 0
    assert sizers == ["ota", "comparator"]
    assert sorted(contents(folder)) == FILES
    for name in FILES:
        assert (folder / name).read_text() == (CELLS / name).read_text(), name
    assert netlist.trim_table(folder / "channel_sizes.toml")["bits"] == 4


def test_an_existing_folder_keeps_its_channel_devices(tmp_path, sizers):
    devices = '# our own switches\nibias_ua = 4\n\n[device.tgn]\nmodel = "sg13_hv_nmos"\nw = 3\nl = 0.45\nng = 1\n'
    stale = f"{sizer.BEGIN}\n[trim]\nbits = 9\n{sizer.END}\n"
    (tmp_path / "channel_sizes.toml").write_text(devices + "\n" + stale)
    (tmp_path / "ota_sizes.toml").write_text("stale\n")
    assert sizes("--out", tmp_path) == 0
    text = (tmp_path / "channel_sizes.toml").read_text()
    assert text.startswith(devices)
    assert text.count("\n[trim]\n") == 1 and tomllib.loads(text)["trim"]["bits"] == 4
    assert (tmp_path / "ota_sizes.toml").read_text() == (CELLS / "ota_sizes.toml").read_text()
    assert sorted(contents(tmp_path)) == FILES


def test_an_empty_existing_folder_gets_the_committed_channel_devices(tmp_path, sizers):
    assert sizes("--out", tmp_path) == 0
    assert contents(tmp_path) == {name: (CELLS / name).read_text() for name in FILES}


def test_unmet_goals_fail_once_every_file_is_written(tmp_path, sizers, monkeypatch):
    size_otas = ota.main

    def unmet(spec_path, folder):
        size_otas(spec_path, folder)
        raise SystemExit("sizing leaves goals unmet: HG dc_gain_db at ss_hot")

    monkeypatch.setattr(ota, "main", unmet)
    with pytest.raises(SystemExit, match="HG dc_gain_db at ss_hot"):
        sizes("--out", tmp_path / "new")
    assert sizers == ["ota", "comparator"]
    assert sorted(contents(tmp_path / "new")) == FILES


# refusals, before anything is written

def test_a_missing_specification_is_refused(tmp_path, sizers):
    with pytest.raises(SystemExit, match="none.toml is missing; no sizes file was written"):
        cli.main(["sizes", "--spec", str(tmp_path / "none.toml"), "--out", str(tmp_path / "new")])
    assert sizers == [] and not (tmp_path / "new").exists()


def test_a_missing_kit_is_refused(tmp_path, sizers, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="not found under .*; no sizes file was written"):
        sizes("--out", tmp_path / "new")
    assert sizers == [] and not (tmp_path / "new").exists()


def test_broken_trim_markers_are_refused_and_the_folder_kept(tmp_path, sizers):
    (tmp_path / "channel_sizes.toml").write_text("ibias_ua = 5\n" + sizer.BEGIN + "\n[trim]\n")
    (tmp_path / "ota_sizes.toml").write_text("stale\n")
    before = contents(tmp_path)
    with pytest.raises(SystemExit, match="markers are broken"):
        sizes("--out", tmp_path)
    assert sizers == [] and contents(tmp_path) == before


def test_a_missing_committed_channel_file_is_refused(tmp_path, sizers, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="cells/channel_sizes.toml is missing"):
        sizes("--out", tmp_path / "new")
    assert sizers == [] and not (tmp_path / "new").exists()


def test_a_file_in_place_of_the_folder_is_refused(tmp_path, sizers):
    (tmp_path / "new").write_text("")
    with pytest.raises(SystemExit, match="is not a folder"):
        sizes("--out", tmp_path / "new")
    assert sizers == []


def test_a_sizer_that_fails_leaves_no_file(tmp_path, sizers, monkeypatch):
    def fails(spec_path, out):
        raise RuntimeError("no tail length decides within 1.00 ns at ss_hot")

    monkeypatch.setattr(comparator, "main", fails)
    (tmp_path / "old").mkdir()
    (tmp_path / "old" / "ota_sizes.toml").write_text("stale\n")
    for folder, left in ((tmp_path / "new", None), (tmp_path / "old", {"ota_sizes.toml": "stale\n"})):
        with pytest.raises(RuntimeError, match="no tail length"):
            sizes("--out", folder)
        assert (contents(folder) if folder.exists() else None) == left


def test_template_is_read_only_for_a_missing_file(tmp_path):
    bank = sizer.size(Spec.read(SPEC), sizer.Kit(1.14, 1.3, 0.01))
    template = tmp_path / "template.toml"
    template.write_text("ibias_ua = 7\n")
    (tmp_path / "own.toml").write_text("ibias_ua = 5\n")
    assert sizer.edited(tmp_path / "own.toml", bank, template).startswith("ibias_ua = 5\n")
    assert sizer.edited(tmp_path / "none.toml", bank, template).startswith("ibias_ua = 7\n")
    with pytest.raises(sizer.TrimError, match="template.toml.gone is missing"):
        sizer.edited(tmp_path / "none.toml", bank, tmp_path / "template.toml.gone")
