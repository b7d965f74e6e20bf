from collections import Counter

import klayout.db as db
import pytest

from menos import ROOT, netlist
from menos.layout import cap_array
from menos.layout.pcells import LayoutError
from menos.spec import SpecError

SPEC = ROOT / "specs/channel.toml"
SIZES = ROOT / "cells/channel_sizes.toml"

# layer, datatype of the conductors and the cuts between them, for the connectivity of the tests
CONDUCTORS = {"m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0), "tm2": (134, 0)}
CUTS = {"via3": ((49, 0), "m3", "m4"), "via4": ((66, 0), "m4", "m5"), "topvia1": ((125, 0), "m5", "tm1"),
        "topvia2": ((133, 0), "tm1", "tm2")}
PINS = {"m4": (50, 2), "m5": (67, 2), "tm2": (134, 2)}
MIM = (36, 0)


def draw(modulator, out, spec=SPEC, sizes=SIZES):
    cap_array.build(modulator, sizes, spec, out)
    layout = db.Layout()
    layout.read(str(out))
    return layout


@pytest.fixture(scope="module", params=["hg", "lg"])
def drawn(request, tmp_path_factory):
    modulator = request.param
    return modulator, draw(modulator, tmp_path_factory.mktemp("arrays") / f"cap_array_{modulator}.gds")


def connectivity(layout):
    """Nets of the drawn metal, named by the port labels on their pin shapes."""
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS.items()}
    for name, (spec, lower, upper) in CUTS.items():
        cut = l2n.make_layer(layout.layer(*spec), name)
        l2n.connect(cut)
        l2n.connect(layers[lower], cut)
        l2n.connect(cut, layers[upper])
    for name, layer in layers.items():
        l2n.connect(layer)
    for name, spec in PINS.items():
        pin = l2n.make_layer(layout.layer(*spec), f"{name}_pin")
        text = l2n.make_text_layer(layout.layer(*spec), f"{name}_text")
        l2n.connect(pin)
        l2n.connect(layers[name], pin)
        l2n.connect(pin, text)
    l2n.extract_netlist()
    return l2n, layers


def mims(layout):
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*MIM)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


def plates(layout):
    """(side x, side y, centre, top net, bottom net) of every MIM."""
    l2n, layers = connectivity(layout)
    found = []
    for box in mims(layout):
        point = box.center()
        nets = []
        for name in ("tm1", "m5"):
            net = l2n.probe_net(layers[name], point)
            nets.append(net.expanded_name() if net is not None else None)
        found.append((round(box.width(), 3), round(box.height(), 3), point, *nets))
    return found


def active(found):
    return [plate for plate in found if plate[3] != "vss" or plate[4] != "vss"]


def test_top_cell_and_column_width(drawn):
    modulator, layout = drawn
    assert [cell.name for cell in layout.top_cells()] == [f"cap_array_{modulator}"]
    box = layout.top_cell().dbbox()
    assert box.left == 0 and box.bottom == 0
    assert box.width() <= 41.0 < cap_array.WIDTH


def test_every_port_labelled_on_metal_in_top_cell(drawn, unlabelled):
    modulator, layout = drawn
    assert unlabelled(layout, netlist.ARRAY_PORTS[modulator]) == []


def test_units_per_size_and_plates_match_the_netlist(drawn):
    modulator, layout = drawn
    units = netlist.array_units(modulator)
    found = active(plates(layout))
    assert Counter((plate[0], plate[3], plate[4]) for plate in found if plate[0] == plate[1]) \
        == Counter((unit.side, unit.top, unit.bottom) for unit in units)
    assert len(found) == len(units)


def test_dummies_hold_both_plates_on_vss(drawn):
    modulator, layout = drawn
    found = plates(layout)
    dummies = [plate for plate in found if plate[3] == plate[4] == "vss"]
    assert all(None not in plate[3:] for plate in found)
    columns, rows = len(cap_array.PATTERNS[modulator][0]), len(cap_array.PATTERNS[modulator])
    ring = 2 * (columns + rows) + 4
    inner = sum(row.count("X") for row in cap_array.PATTERNS[modulator])
    trim = 2 * (len(cap_array.TRIM_COLUMNS) + cap_array.TRIM_ROWS) + 4 + 1 if modulator == "hg" else 0
    assert len(dummies) == ring + inner + trim


def test_every_group_point_symmetric_about_the_array_centre(drawn):
    modulator, layout = drawn
    groups = {}
    for unit in netlist.array_units(modulator):
        groups.setdefault((unit.top, unit.bottom, unit.side), unit.group)
    found = active(plates(layout))
    main = [plate for plate in found if not groups[plate[3], plate[4], plate[0]].startswith("t")]
    xs, ys = [plate[2].x for plate in main], [plate[2].y for plate in main]
    centre = db.DPoint((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    by_group = {}
    for plate in main:
        by_group.setdefault(groups[plate[3], plate[4], plate[0]], []).append(plate[2])
    assert set(by_group) == {"s", "d", "f"}
    for group, points in by_group.items():
        mirrored = [db.DPoint(2 * centre.x - point.x, 2 * centre.y - point.y) for point in points]
        unpaired = [point for point in mirrored
                    if not any(point.distance(other) < 0.006 for other in points)]
        at_centre = [point for point in points if point.distance(centre) < 0.006]
        assert unpaired == [], group
        if modulator == "lg" and group == "s":
            assert len(at_centre) == 1
        else:
            assert at_centre == []
        x = sum(point.x for point in points) / len(points)
        y = sum(point.y for point in points) / len(points)
        assert (x, y) == (pytest.approx(centre.x, abs=0.003), pytest.approx(centre.y, abs=0.003)), group


def test_groups_interleaved_over_rows_and_columns():
    for modulator, rows in cap_array.PATTERNS.items():
        columns = ["".join(row[index] for row in rows) for index in range(len(rows[0]))]
        for letter in "SDF":
            assert sum(letter in row for row in rows) >= 3, (modulator, letter)
            assert sum(letter in column for column in columns) >= 2, (modulator, letter)


def test_trim_bits_spread_over_the_bank():
    columns = cap_array.TRIM_COLUMNS
    for bit in (2, 3):
        held = [index for index, held in enumerate(columns) if held == bit]
        assert sum(held) / len(held) == pytest.approx((len(columns) - 1) / 2)
    for bit in range(4):
        dummies = bit == columns[cap_array.TRIM_DUMMY[0]]
        assert columns.count(bit) * cap_array.TRIM_ROWS - dummies == 2 ** bit


def test_committed_arrays_build(tmp_path):
    for modulator in ("hg", "lg"):
        assert cap_array.main(["--cell", modulator, "--out", str(tmp_path / f"{modulator}.gds")]) == 0


def test_pattern_not_point_symmetric_is_refused(monkeypatch):
    monkeypatch.setitem(cap_array.PATTERNS, "lg", ("FDF", "DFS", "XSX", "SFD", "FFD"))
    with pytest.raises(LayoutError, match=r"lg pattern: site \(0, 4\) holds F, its mirror D"):
        cap_array.check_pattern("lg")


def test_pattern_and_netlist_disagree(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text().replace("dac_units = 4", "dac_units = 6"))
    with pytest.raises(LayoutError, match="holds 4 sites of group d, the netlist 6 units"):
        draw("lg", tmp_path / "lg.gds", spec=spec)


def test_too_wide_array_is_refused(tmp_path, capsys):
    spec = tmp_path / "spec.toml"
    text = SPEC.read_text()
    assert "unit_ff = 150" in text
    spec.write_text(text.replace("unit_ff = 150", "unit_ff = 240"))
    with pytest.raises(LayoutError, match=r"cap_array_lg is 4\d\.\d\d um wide, over the column's 48 um"):
        draw("lg", tmp_path / "lg.gds", spec=spec)
    assert cap_array.main(["--cell", "lg", "--spec", str(spec), "--out", str(tmp_path / "lg.gds")]) == 1
    assert "over the column's 48 um" in capsys.readouterr().err


def test_missing_sizes_file_fails(tmp_path, capsys):
    with pytest.raises(netlist.NetlistError, match="is missing"):
        draw("hg", tmp_path / "hg.gds", sizes=tmp_path / "none.toml")
    assert cap_array.main(["--cell", "hg", "--sizes", str(tmp_path / "none.toml"),
                           "--out", str(tmp_path / "hg.gds")]) == 1
    assert "cap_array_hg layout" in capsys.readouterr().err
    assert not (tmp_path / "hg.gds").exists()


def test_garbled_sizes_and_spec_fail(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace("lsb_side_um = 1.145", "lsb_side_um = 'wide'"))
    with pytest.raises(netlist.NetlistError, match="lsb_side_um must be a positive number"):
        draw("hg", tmp_path / "hg.gds", sizes=sizes)
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text().replace("[capacitors]", "[capacitors"))
    with pytest.raises(SpecError):
        draw("lg", tmp_path / "lg.gds", spec=spec)


def test_trim_unit_too_large_for_its_pitch(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace("lsb_side_um = 1.145", "lsb_side_um = 2.3"))
    with pytest.raises(LayoutError, match="trim units of 2.3 um do not fit"):
        draw("hg", tmp_path / "hg.gds", sizes=sizes)


def test_picture_of_an_array(tmp_path, drawn):
    from menos.layout import pictures

    modulator, layout = drawn
    gds = tmp_path / "array.gds"
    layout.write(str(gds))
    assert pictures.main([str(gds), str(tmp_path / "array.png")]) == 0
    assert (tmp_path / "array.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_of_a_missing_layout_fails(tmp_path, capsys):
    from menos.layout import pictures

    assert pictures.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "none.png").exists()
