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


def test_builds_within_the_column(built):
    cell, layout, width, _ = built
    assert [top.name for top in layout.top_cells()] == [f"modulator_{cell}"]
    assert width <= modulator.WIDTH
    box = layout.top_cell().dbbox()
    assert (box.left, box.right) == (0, 48.0)


def test_every_port_labelled_on_metal_in_the_top_cell(built, unlabelled):
    cell, layout, _, _ = built
    assert unlabelled(layout, netlist.MODULATOR_PORTS[cell]) == []
    assert unlabelled(layout, ["cmpb"]) == ["cmpb"]


def test_cells_placed_as_instances(built):
    cell, layout, _, _ = built
    children = {layout.cell(index).name for index in layout.top_cell().each_child_cell()}
    assert {f"cap_array_{cell}", netlist.MODULATOR_OTAS[cell], "comparator"} <= children


def test_count_matches_the_netlist(built):
    cell, _, _, count = built
    assert count == netlist_count(cell) == {"hg": 81, "lg": 68}[cell]
    assert count <= netlist.MODULATOR_SHARES[cell]


def test_trim_switches_only_in_hg(built):
    cell, layout, _, _ = built
    labels = {shape.text_string for index in layout.layer_indexes()
              for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert ({f"trim{bit}" for bit in range(4)} <= labels) == (cell == "hg")


def test_shares_fit_the_channel_budget():
    assert netlist.MODULATOR_SHARES == {"hg": 82, "lg": 69}
    assert sum(netlist.MODULATOR_SHARES.values()) + netlist.CHANNEL_DEVICES_COUNT <= netlist.DEVICE_BUDGET


@pytest.mark.parametrize("cell,count", [("hg", 81), ("lg", 68)])
def test_count_at_the_share_is_accepted(tmp_path, monkeypatch, cell, count):
    monkeypatch.setitem(modulator.MODULATOR_SHARES, cell, count)
    assert modulator.build(cell, out=tmp_path / "modulator.gds")[2] == count


@pytest.mark.parametrize("cell,count", [("hg", 81), ("lg", 68)])
def test_count_just_past_the_share_is_refused(tmp_path, monkeypatch, cell, count):
    monkeypatch.setitem(modulator.MODULATOR_SHARES, cell, count - 1)
    with pytest.raises(LayoutError, match=f"holds {count} transistors, over its share of {count - 1}"):
        modulator.build(cell, out=tmp_path / "modulator.gds")
    assert not (tmp_path / "modulator.gds").exists()


# The drawn cell spans exactly the 48 um column, which the built cells above pass. A column
# narrowed to 47.99 um leaves it just past the limit.

@pytest.mark.parametrize("cell", ["hg", "lg"])
def test_a_modulator_just_past_the_column_is_refused_and_writes_nothing(tmp_path, monkeypatch, cell):
    monkeypatch.setattr(modulator, "WIDTH", 47.99)
    with pytest.raises(LayoutError, match=f"modulator_{cell} is 48.00 um wide, over the column's 47.99 um"):
        modulator.build(cell, out=tmp_path / "modulator.gds")
    assert list(tmp_path.iterdir()) == []


def test_a_refused_modulator_removes_an_older_gds(tmp_path, monkeypatch):
    out = tmp_path / "modulator_lg.gds"
    modulator.build("lg", out=out)
    monkeypatch.setattr(modulator, "WIDTH", 47.99)
    assert modulator.main(["--cell", "lg", "--out", str(out)]) == 1
    assert list(tmp_path.iterdir()) == []

    # the same for a refusal before the width check
    out.write_text("older layout")
    monkeypatch.setitem(modulator.MODULATOR_SHARES, "lg", 57)
    with pytest.raises(LayoutError, match="over its share"):
        modulator.build("lg", out=out)
    assert list(tmp_path.iterdir()) == []


def test_an_accepted_modulator_replaces_an_older_gds(tmp_path):
    out = tmp_path / "modulator_lg.gds"
    out.write_text("older layout")
    modulator.build("lg", out=out)
    layout = read(out)
    assert [top.name for top in layout.top_cells()] == ["modulator_lg"]
    assert list(tmp_path.iterdir()) == [out]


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
    path.write_text(SIZES.read_text().replace("[device.input_n]", "[device.input_n"))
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
