import klayout.db as db
import pytest

from menos import ROOT, sizes
from menos.layout import ota
from menos.layout.pcells import LayoutError

PORTS = {"vdd", "vss", "inp", "inn", "out", "ibias"}
PAIRS = {"min", "mps", "mpc", "mnc", "mnm"}


def draw(sizes_path, out):
    ota.build(sizes_path, out)
    layout = db.Layout()
    layout.read(str(out))
    return layout


def gate_area(layout):
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    return (poly & activ).area() * layout.dbu ** 2


def sized_area(sizes_path):
    devices, _ = sizes.read(sizes_path)
    return sum(dev["w"] * dev["l"] * (2 if name in PAIRS else 1) for name, dev in devices.items())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(ROOT / "cells/ota_sizes.toml", tmp_path_factory.mktemp("ota") / "ota.gds")


def test_top_cell_is_ota(drawn):
    assert [cell.name for cell in drawn.top_cells()] == ["ota"]


def test_fits_the_column(drawn):
    box = drawn.top_cell().dbbox()
    assert box.width() <= ota.WIDTH + 1e-9
    assert box.height() < 100


def test_every_port_labelled_on_metal_in_top_cell(drawn, unlabelled):
    assert unlabelled(drawn, PORTS) == []


@pytest.mark.parametrize("case", ["sizes/good.toml", "sizes/finger_at_limit.toml", "layout/bias_longest.toml"])
def test_gate_area_follows_sizes(cases, tmp_path, case):
    layout = draw(cases / case, tmp_path / "ota.gds")
    assert gate_area(layout) == pytest.approx(sized_area(cases / case), rel=1e-3)
    assert layout.top_cell().dbbox().width() <= ota.WIDTH + 1e-9


def test_missing_device_refused(cases, tmp_path):
    with pytest.raises(sizes.SizesError, match="mtail is missing"):
        ota.build(cases / "sizes/missing_tail.toml", tmp_path / "ota.gds")
    assert not (tmp_path / "ota.gds").exists()


def test_garbled_sizes_refused(cases, tmp_path):
    with pytest.raises(sizes.SizesError):
        ota.build(cases / "sizes/garbled.toml", tmp_path / "ota.gds")


def test_device_wider_than_column_refused(cases, tmp_path):
    with pytest.raises(LayoutError, match="mnb3 is 46.08 um wide"):
        ota.build(cases / "layout/bias_too_long.toml", tmp_path / "ota.gds")
    assert not (tmp_path / "ota.gds").exists()


def test_main_reports_refusal(cases, tmp_path, capsys):
    assert ota.main(["--sizes", str(cases / "sizes/missing_tail.toml"), "--out", str(tmp_path / "ota.gds")]) == 1
    assert "mtail is missing" in capsys.readouterr().err
