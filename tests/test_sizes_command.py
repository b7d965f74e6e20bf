"""menos sizes into the committed folder or another one, with the sizers stubbed."""

import shutil
import tomllib

import pytest

import menos
from menos import ROOT, cli, gmid, netlist
from menos.sizing import comparator, ota, switches
from menos.sizing import trim as sizer
from menos.spec import Spec

CELLS = ROOT / "cells"
SPEC = ROOT / "specs" / "channel.toml"
FILES = ["channel_sizes.toml", "comparator_sizes.toml", "ota_lg_sizes.toml", "ota_sizes.toml"]
REPORTS = ["comparator.txt", "ota.txt", "ota_lg.txt"]
BUILD_REPORTS = ROOT / "build" / "sizing"


@pytest.fixture
def sizers(monkeypatch):
    """The OTA and comparator sizers replaced by copies of the committed sizes files and a
    one-line report each."""
    calls = []

    def size_otas(spec_path, folder, reports, designs=None):
        calls.append("ota")
        reports.mkdir(parents=True, exist_ok=True)
        for name in ota.SIZES_FILES.values():
            shutil.copy(CELLS / name, folder / name)
            (reports / name.replace("_sizes.toml", ".txt")).write_text(f"report of {name}\n")

    def size_comparator(spec_path, out, reports):
        calls.append("comparator")
        reports.mkdir(parents=True, exist_ok=True)
        shutil.copy(CELLS / "comparator_sizes.toml", out)
        (reports / "comparator.txt").write_text("report of comparator_sizes.toml\n")

    monkeypatch.setattr(ota, "main", size_otas)
    monkeypatch.setattr(comparator, "main", size_comparator)
    return calls


def sizes(*args):
    return cli.main(["sizes", "--spec", str(SPEC), *map(str, args)])


def contents(folder):
    return {path.name: path.read_text() if path.is_file() else "folder" for path in sorted(folder.iterdir())}


def snapshot(folder):
    """Every file under folder with its time and text, or None for no folder."""
    if not folder.exists():
        return None
    return {path: (path.stat().st_mtime_ns, path.read_bytes()) for path in folder.rglob("*") if path.is_file()}


def test_a_new_folder_gets_every_sizes_file(tmp_path, sizers):
    folder = tmp_path / "new" / "sizes"
    assert sizes("--out", folder) == 0
    assert sizers == ["ota", "comparator"]
    assert sorted(contents(folder)) == FILES + ["reports"]
    assert sorted(contents(folder / "reports")) == REPORTS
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
    assert sorted(contents(tmp_path)) == FILES + ["reports"]


def test_an_empty_existing_folder_gets_the_committed_channel_devices(tmp_path, sizers):
    assert sizes("--out", tmp_path) == 0
    assert contents(tmp_path) == {**{name: (CELLS / name).read_text() for name in FILES}, "reports": "folder"}


def test_unmet_goals_fail_once_every_file_is_written(tmp_path, sizers, monkeypatch):
    size_otas = ota.main

    def unmet(spec_path, folder, reports, designs=None):
        size_otas(spec_path, folder, reports)
        raise SystemExit("sizing leaves goals unmet: HG dc_gain_db at ss_hot")

    monkeypatch.setattr(ota, "main", unmet)
    with pytest.raises(SystemExit, match="HG dc_gain_db at ss_hot"):
        sizes("--out", tmp_path / "new")
    assert sizers == ["ota", "comparator"]
    assert sorted(contents(tmp_path / "new")) == FILES + ["reports"]
    assert sorted(contents(tmp_path / "new" / "reports")) == REPORTS


# the sizers' reports

def test_reports_follow_out_and_leave_build_sizing_alone(tmp_path, sizers):
    before = snapshot(BUILD_REPORTS)
    assert sizes("--out", tmp_path / "new") == 0
    assert contents(tmp_path / "new" / "reports") == {
        name: f"report of {name.replace('.txt', '_sizes.toml')}\n" for name in REPORTS}
    assert snapshot(BUILD_REPORTS) == before


def test_cells_keep_their_reports_in_build_sizing(tmp_path, sizers, monkeypatch):
    """The default --out, with the repository moved to a scratch copy of its cells."""
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    shutil.copytree(CELLS, tmp_path / "cells")
    assert cli.main(["sizes", "--spec", str(SPEC)]) == 0
    assert sorted(contents(tmp_path / "build" / "sizing")) == REPORTS
    assert not (tmp_path / "cells" / "reports").exists()
    assert cli.reports_folder(tmp_path / "cells" / ".." / "cells") == tmp_path / "build" / "sizing"
    assert cli.reports_folder(tmp_path / "cells" / "old") == tmp_path / "cells" / "old" / "reports"


class FakeDesign:
    """What the sizers' main functions use of a design, without a gm/ID table."""

    def __init__(self, name):
        self.name = name
        self.devices = {}
        self.ibias_ua = 5

    def report(self):
        return f"fake {self.name} report"

    def goals(self):
        return []


@pytest.fixture
def fake_designs(monkeypatch):
    """The real main functions of the sizers, with their sizing replaced by FakeDesign."""
    class OtaSizer:
        def __init__(self, spec, tables, modulator="hg"):
            self.modulator = modulator

        def size(self):
            return FakeDesign(f"{self.modulator} OTA")

    class ComparatorSizer:
        def __init__(self, spec, tables, ota_design):
            pass

        def size(self):
            return FakeDesign("comparator")

    def size_switches(spec_path, designs, trim, channel_text, reports=None):
        (reports / "switches.txt").write_text("fake switches report\n")
        return channel_text

    monkeypatch.setattr(gmid, "load", lambda corner, rebuild=False: None)
    monkeypatch.setattr(switches, "main", size_switches)
    monkeypatch.setattr(ota, "OtaSizer", OtaSizer)
    monkeypatch.setattr(comparator, "ComparatorSizer", ComparatorSizer)


def test_the_sizers_write_their_reports_where_they_are_told(tmp_path, fake_designs):
    before = snapshot(BUILD_REPORTS)
    assert sizes("--out", tmp_path / "new") == 0
    assert contents(tmp_path / "new" / "reports") == {"comparator.txt": "fake comparator report\n",
                                                      "ota.txt": "fake hg OTA report\n",
                                                      "ota_lg.txt": "fake lg OTA report\n",
                                                      "switches.txt": "fake switches report\n"}
    assert snapshot(BUILD_REPORTS) == before


def test_the_sizers_report_to_build_sizing_by_default(tmp_path, fake_designs, monkeypatch):
    monkeypatch.setattr(menos, "ROOT", tmp_path)
    (tmp_path / "cells").mkdir()
    ota.main(SPEC, tmp_path / "cells")
    comparator.main(SPEC, tmp_path / "cells" / "comparator_sizes.toml")
    assert sorted(contents(tmp_path / "build" / "sizing")) == REPORTS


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


def test_a_file_in_place_of_the_reports_folder_is_refused(tmp_path, sizers):
    (tmp_path / "reports").write_text("")
    with pytest.raises(SystemExit, match="reports is not a folder; no sizes file was written"):
        sizes("--out", tmp_path)
    assert sizers == [] and contents(tmp_path) == {"reports": ""}


def test_a_sizer_that_fails_leaves_no_file(tmp_path, sizers, monkeypatch):
    def fails(spec_path, out, reports):
        raise RuntimeError("no tail length decides within 1.00 ns at ss_hot")

    monkeypatch.setattr(comparator, "main", fails)
    (tmp_path / "old" / "reports").mkdir(parents=True)
    (tmp_path / "old" / "ota_sizes.toml").write_text("stale\n")
    (tmp_path / "old" / "reports" / "ota.txt").write_text("old report\n")
    before = snapshot(BUILD_REPORTS)
    old = {"ota_sizes.toml": "stale\n", "reports": "folder"}
    for folder, left in ((tmp_path / "new", None), (tmp_path / "old", old)):
        with pytest.raises(RuntimeError, match="no tail length"):
            sizes("--out", folder)
        assert (contents(folder) if folder.exists() else None) == left
    assert contents(tmp_path / "old" / "reports") == {"ota.txt": "old report\n"}
    assert snapshot(BUILD_REPORTS) == before


def test_template_is_read_only_for_a_missing_file(tmp_path):
    bank = sizer.size(Spec.read(SPEC), sizer.Kit(1.14, 1.3, 0.01))
    template = tmp_path / "template.toml"
    template.write_text("ibias_ua = 7\n")
    (tmp_path / "own.toml").write_text("ibias_ua = 5\n")
    assert sizer.edited(tmp_path / "own.toml", bank, template).startswith("ibias_ua = 5\n")
    assert sizer.edited(tmp_path / "none.toml", bank, template).startswith("ibias_ua = 7\n")
    with pytest.raises(sizer.TrimError, match="template.toml.gone is missing"):
        sizer.edited(tmp_path / "none.toml", bank, tmp_path / "template.toml.gone")
