import re

import klayout.db as db
import pytest

from menos import ROOT, sizes
from menos.layout import ota
from menos.layout.pcells import TAP, WELL_MARGIN, Canvas, LayoutError, TapRow
from menos.netlist import render_ota
from menos.sizing import ota as sizer

PORTS = {"vdd", "vss", "inp", "inn", "out", "ibias"}
PAIRS = {"min", "mps", "mpc", "mnc", "mnm"}


def draw(sizes_path, out):
    ota.build(sizes_path, out)
    layout = db.Layout()
    layout.read(str(out))
    return layout


def gates(layout):
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    return poly & activ


def gate_area(layout):
    return gates(layout).area() * layout.dbu ** 2


def netlist_fingers(sizes_path):
    text = render_ota(sizes_path)
    return sum(int(re.search(r"\bng=(\d+)", line).group(1)) for line in text.splitlines() if line.startswith("X"))


def parts(sizes_path):
    devices, _ = sizes.read(sizes_path, required=ota.OTA_DEVICES)
    return ota.elements(Canvas("ota"), devices)


def fingers_of(row, source):
    """Drain strip of each finger of a pair row, left to right."""
    return [left if left != source else right for left, right in zip(row.strips, row.strips[1:])]


def sized_area(sizes_path):
    devices, _ = sizes.read(sizes_path)
    return sum(dev["w"] * dev["l"] * (2 if name in PAIRS else 1) for name, dev in devices.items())


SIZES = {"ota": ROOT / "cells/ota_sizes.toml", "ota_lg": ROOT / "cells/ota_lg_sizes.toml"}


@pytest.fixture(scope="module", params=list(SIZES))
def drawn(request, tmp_path_factory):
    cell = request.param
    out = tmp_path_factory.mktemp(cell) / f"{cell}.gds"
    ota.build(SIZES[cell], out, cell=cell)
    layout = db.Layout()
    layout.read(str(out))
    return cell, layout


def test_top_cell_takes_the_cell_name(drawn):
    cell, layout = drawn
    assert [top.name for top in layout.top_cells()] == [cell]


def test_fits_the_column(drawn):
    box = drawn[1].top_cell().dbbox()
    assert box.width() <= ota.WIDTH + 1e-9
    assert box.height() < 90


def test_every_port_labelled_on_metal_in_top_cell(drawn, unlabelled):
    assert unlabelled(drawn[1], PORTS) == []


def test_one_drawn_transistor_per_finger_of_each_cell(drawn):
    cell, layout = drawn
    assert gates(layout).count() == netlist_fingers(SIZES[cell])


def test_main_names_the_cell(tmp_path):
    out = tmp_path / "ota_lg.gds"
    assert ota.main(["--cell", "ota_lg", "--sizes", str(SIZES["ota_lg"]), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert [top.name for top in layout.top_cells()] == ["ota_lg"]


def test_unknown_cell_name_refused(tmp_path):
    with pytest.raises(LayoutError, match="no OTA cell 'ota_mg'"):
        ota.build(SIZES["ota_lg"], tmp_path / "ota_mg.gds", cell="ota_mg")
    assert not (tmp_path / "ota_mg.gds").exists()
    with pytest.raises(SystemExit):
        ota.main(["--cell", "ota_mg", "--out", str(tmp_path / "ota_mg.gds")])


@pytest.mark.parametrize("case", ["sizes/good.toml", "sizes/finger_at_limit.toml", "layout/bias_longest.toml"])
def test_gate_area_follows_sizes(cases, tmp_path, case):
    layout = draw(cases / case, tmp_path / "ota.gds")
    assert gate_area(layout) == pytest.approx(sized_area(cases / case), rel=1e-3)
    assert layout.top_cell().dbbox().width() <= ota.WIDTH + 1e-9


@pytest.mark.parametrize("case", ["committed", "sizes/good.toml", "sizes/finger_at_limit.toml",
                                  "layout/bias_longest.toml"])
def test_one_drawn_transistor_per_finger(cases, tmp_path, case):
    path = ota.SIZES if case == "committed" else cases / case
    layout = draw(path, tmp_path / "ota.gds")
    assert gates(layout).count() == netlist_fingers(path)


def test_committed_ota_within_the_finger_budget(drawn):
    _, layout = drawn
    assert gates(layout).count() <= sizer.FINGER_BUDGET


def test_input_pair_alone_in_its_ring():
    [ring] = [part for part in parts(ota.SIZES) if getattr(part, "ring", None)]
    assert ring.ring == "vss"
    assert {row.name.split("_")[0] for row in ring.devices} == {"min"}


def band_above(elements, part):
    """The nearest band over the part, past the tap rows between them."""
    return next(element for element in reversed(elements[:elements.index(part)]) if hasattr(element, "devices"))


def test_ring_takes_the_load_beside_it_in_order():
    elements = parts(ota.SIZES)
    [ring] = [part for part in elements if getattr(part, "ring", None)]
    beside = [device.name for device in ring.beside]
    assert beside[:4] == ["mnc1", "mnm_0", "mnc2", "mtail"]
    inside = ota.WIDTH - 2 * (WELL_MARGIN + TAP + ota.UPRIGHT_CLEAR)
    assert ring.width <= inside
    above = band_above(elements, ring)
    assert ring.width + above.devices[0].width + ring.gap > inside


@pytest.mark.parametrize("sizes_path", [ota.SIZES, ROOT / "cells" / "ota_lg_sizes.toml"])
def test_every_n_band_stands_on_a_ptap_row(sizes_path):
    elements = parts(sizes_path)
    well = next(index for index, part in enumerate(elements) if isinstance(part, TapRow) and part.kind == "ntap1"
                and not part.rail)
    lower = elements[well + 1:]
    bands = [index for index, part in enumerate(lower) if hasattr(part, "devices")]
    assert bands
    for index in bands:
        below = lower[index + 1]
        assert isinstance(below, TapRow) and below.kind == "ptap1" and below.net == "vss"
    [ring] = [part for part in lower if getattr(part, "ring", None)]
    assert lower[lower.index(ring) - 1].closes is lower[-1]


def test_bias_beside_the_ring_moves_out_when_too_long(cases):
    elements = parts(cases / "layout/bias_longest.toml")
    [ring] = [part for part in elements if getattr(part, "ring", None)]
    assert "mnb3" not in {device.name for device in ring.beside}
    assert [device.name for device in band_above(elements, ring).devices] == ["mnb3"]
    assert {row.name.split("_")[0] for row in ring.devices} == {"min"}


@pytest.mark.parametrize("count", [2, 4, 6, 8])
def test_pair_rows_keep_a_common_centroid(count):
    [row] = ota.unit_rows({"ng": count, "l": 1.0}, 46.0)
    places = {"A": [], "B": []}
    position = 0
    for letter, fingers in row:
        places[letter] += range(position, position + fingers)
        position += fingers
    assert len(places["A"]) == len(places["B"]) == count
    assert sum(places["A"]) == sum(places["B"])


@pytest.mark.parametrize("name,drains,source", [("min", ("f1", "f2"), "tail"), ("mps", ("f1", "f2"), "vdd"),
                                                ("mnm", ("y1", "y2"), "vss")])
def test_committed_pairs_drawn_common_centroid(name, drains, source):
    rows = [row for part in parts(ota.SIZES)
            for row in [*getattr(part, "devices", []), *getattr(part, "beside", [])]
            if row.name.startswith(name + "_")]
    assert len(rows) == 1
    order = fingers_of(rows[0], source)
    centre = {net: sum(k for k, drain in enumerate(order) if drain == net) / order.count(net) for net in drains}
    assert order.count(drains[0]) == order.count(drains[1])
    assert centre[drains[0]] == centre[drains[1]]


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
