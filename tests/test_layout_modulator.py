import klayout.db as db
import pytest

from menos import ROOT, netlist, sizes
from menos.layout import modulator
from menos.layout.pcells import LayoutError

SIZES = ROOT / "cells/channel_sizes.toml"


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def netlist_count(cell):
    text = netlist.render_modulator(cell)
    return netlist.transistor_count(f"modulator_{cell}", text, *netlist.cell_netlists()[:5])


@pytest.fixture(scope="module", params=["hg", "lg"])
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(request.param) / f"modulator_{request.param}.gds"
    width, height, count = modulator.build(request.param, out=out)
    return request.param, read(out), width, count


@pytest.mark.xfail(strict=True, reason="the HG switch stack finds no free Metal3 line for every net yet")
def test_hg_builds(tmp_path):
    modulator.build("hg", out=tmp_path / "modulator_hg.gds")


def test_lg_builds_within_the_column(tmp_path):
    width, height, count = modulator.build("lg", out=tmp_path / "modulator_lg.gds")
    assert width <= modulator.WIDTH
    layout = read(tmp_path / "modulator_lg.gds")
    assert [cell.name for cell in layout.top_cells()] == ["modulator_lg"]
    assert layout.top_cell().dbbox().width() <= 48.0 + 1e-6


def test_lg_ports_labelled_on_metal(tmp_path, unlabelled):
    modulator.build("lg", out=tmp_path / "modulator_lg.gds")
    layout = read(tmp_path / "modulator_lg.gds")
    assert unlabelled(layout, netlist.MODULATOR_PORTS["lg"]) == []


def test_lg_places_its_cells_as_instances(tmp_path):
    modulator.build("lg", out=tmp_path / "modulator_lg.gds")
    layout = read(tmp_path / "modulator_lg.gds")
    children = {layout.cell(index).name for index in layout.top_cell().each_child_cell()}
    assert {"cap_array_lg", "ota_lg", "comparator"} <= children


def test_lg_count_matches_the_netlist(tmp_path):
    _, _, count = modulator.build("lg", out=tmp_path / "modulator_lg.gds")
    assert count == netlist_count("lg") == 67


def test_shares_fit_the_channel_budget():
    assert netlist.MODULATOR_SHARES == {"hg": 82, "lg": 69}
    assert sum(netlist.MODULATOR_SHARES.values()) + netlist.CHANNEL_DEVICES_COUNT <= netlist.DEVICE_BUDGET


def test_count_at_the_share_is_accepted(tmp_path, monkeypatch):
    monkeypatch.setitem(modulator.MODULATOR_SHARES, "lg", 67)
    _, _, count = modulator.build("lg", out=tmp_path / "modulator_lg.gds")
    assert count == 67


def test_count_just_past_the_share_is_refused(tmp_path, monkeypatch):
    monkeypatch.setitem(modulator.MODULATOR_SHARES, "lg", 66)
    with pytest.raises(LayoutError, match="holds 67 transistors, over its share of 66"):
        modulator.build("lg", out=tmp_path / "modulator_lg.gds")
    assert not (tmp_path / "modulator_lg.gds").exists()


def test_count_is_one_gate_per_finger():
    layout = db.Layout()
    top = layout.create_cell("top")
    poly, active = layout.layer(5, 0), layout.layer(1, 0)
    top.shapes(active).insert(db.DBox(0, 0, 5, 1))
    for x in (1, 2, 3):
        top.shapes(poly).insert(db.DBox(x, -0.5, x + 0.4, 1.5))
    top.shapes(poly).insert(db.DBox(0, 3, 5, 3.3))
    assert modulator.transistors(layout, top) == 3


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="missing"):
        modulator.build("lg", sizes_path=tmp_path / "none.toml", out=tmp_path / "modulator_lg.gds")
    assert modulator.main(["--cell", "lg", "--sizes", str(tmp_path / "none.toml"),
                           "--out", str(tmp_path / "modulator_lg.gds")]) == 1


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("[device.tgn]", "[device.tgn"))
    with pytest.raises(sizes.SizesError, match="not valid TOML"):
        modulator.build("lg", sizes_path=path, out=tmp_path / "modulator_lg.gds")


def test_sizes_file_without_a_switch_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.read_text().replace("[device.holddn]", "[device.unused]"))
    with pytest.raises(sizes.SizesError, match="device holddn is missing"):
        modulator.build("lg", sizes_path=path, out=tmp_path / "modulator_lg.gds")


def test_unknown_modulator_fails(tmp_path):
    with pytest.raises(LayoutError, match="no modulator"):
        modulator.build("mg", out=tmp_path / "modulator_mg.gds")
