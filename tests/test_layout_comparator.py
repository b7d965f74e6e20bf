import re

import klayout.db as db
import pytest

from menos import sizes
from menos.layout import comparator
from menos.layout.pcells import LayoutError
from menos.netlist import render_comparator

PORTS = {"vdd", "vss", "inp", "inn", "latch", "outp", "outn"}
PIN_LAYERS = {(8, 2), (10, 2), (30, 2)}
PAIRS = {"min", "mreset", "mlatp", "mlatn", "mdrive"}
CASES = ["committed", "layout/comparator_fingers.toml", "layout/comparator_tail_longest.toml"]


def source(cases, case):
    return comparator.SIZES if case == "committed" else cases / case


def draw(sizes_path, out):
    comparator.build(sizes_path, out)
    layout = db.Layout()
    layout.read(str(out))
    return layout


def gates(layout):
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    return poly & activ


def sized_area(sizes_path):
    devices, _ = sizes.read(sizes_path, bias=False)
    return sum(dev["w"] * dev["l"] * (2 if name in PAIRS else 1) for name, dev in devices.items())


def netlist_fingers(sizes_path):
    text = render_comparator(sizes_path)
    return sum(int(re.search(r"\bng=(\d+)", line).group(1)) for line in text.splitlines() if line.startswith("X"))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(comparator.SIZES, tmp_path_factory.mktemp("comparator") / "comparator.gds")


def test_top_cell_is_comparator(drawn):
    assert [cell.name for cell in drawn.top_cells()] == ["comparator"]


def test_fits_the_column(drawn):
    box = drawn.top_cell().dbbox()
    assert box.width() <= comparator.WIDTH + 1e-9
    assert box.height() < 100


def test_every_port_labelled_on_metal_in_top_cell(drawn):
    top = drawn.top_cell()
    labelled = {}
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labelled.setdefault(shape.text_string, set()).add((info.layer, info.datatype))
    for port in PORTS:
        assert labelled.get(port, set()) & PIN_LAYERS, port


@pytest.mark.parametrize("case", CASES)
def test_gate_area_follows_sizes(cases, tmp_path, case):
    layout = draw(source(cases, case), tmp_path / "comparator.gds")
    assert gates(layout).area() * layout.dbu ** 2 == pytest.approx(sized_area(source(cases, case)), rel=1e-3)
    assert layout.top_cell().dbbox().width() <= comparator.WIDTH + 1e-9


@pytest.mark.parametrize("case", CASES)
def test_one_drawn_transistor_per_finger(cases, tmp_path, case):
    layout = draw(source(cases, case), tmp_path / "comparator.gds")
    assert gates(layout).count() == netlist_fingers(source(cases, case))


def test_missing_device_refused(cases, tmp_path):
    with pytest.raises(sizes.SizesError, match="mlatn is missing"):
        comparator.build(cases / "sizes/comparator_missing_pair.toml", tmp_path / "comparator.gds")
    assert not (tmp_path / "comparator.gds").exists()


def test_garbled_sizes_refused(cases, tmp_path):
    with pytest.raises(sizes.SizesError):
        comparator.build(cases / "sizes/garbled.toml", tmp_path / "comparator.gds")
    assert not (tmp_path / "comparator.gds").exists()


def test_device_wider_than_column_refused(cases, tmp_path):
    with pytest.raises(LayoutError, match="mtail is 46.08 um wide"):
        comparator.build(cases / "layout/comparator_tail_too_long.toml", tmp_path / "comparator.gds")
    assert not (tmp_path / "comparator.gds").exists()


def test_main_reports_refusal(cases, tmp_path, capsys):
    out = tmp_path / "comparator.gds"
    assert comparator.main(["--sizes", str(cases / "sizes/comparator_missing_pair.toml"), "--out", str(out)]) == 1
    assert "mlatn is missing" in capsys.readouterr().err
