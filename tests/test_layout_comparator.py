import re

import klayout.db as db
import pytest

from menos import sizes
from menos.layout import comparator, pcells
from menos.layout.pcells import Canvas, LayoutError, TapRow, uprights
from menos.netlist import render_comparator

PORTS = {"vdd", "vss", "inp", "inn", "latch", "outp", "outn"}
PAIRS = {"min", "mreset", "mlatp", "mlatn", "mdrive"}
CASES = ["committed", "layout/comparator_fingers.toml", "layout/comparator_tail_longest.toml",
         "layout/comparator_single_fingers.toml", "layout/comparator_pair_narrow.toml",
         "layout/comparator_pair_tracks.toml", "layout/comparator_pair_widest.toml"]
SWAP = {"dp": "dn", "dn": "dp", "inp": "inn", "inn": "inp"}
HALVES = [("dp", "dn"), ("inp", "inn"), ("outp", "outn")]


def source(cases, case):
    return comparator.SIZES if case == "committed" else cases / case


def draw(sizes_path, out):
    comparator.build(sizes_path, out)
    layout = db.Layout()
    layout.read(str(out))
    return layout


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def gates(layout):
    return region(layout, (5, 0)) & region(layout, (1, 0))


def rings(taps):
    """Closed tap polygons, each with the region inside it, the widest first."""
    found = [(db.Region(polygon), db.Region(polygon).holes()) for polygon in taps.each() if polygon.holes()]
    return sorted(found, key=lambda ring: -ring[1].area())


def sides(ring):
    """The four sides of a ring: the bands between its outer box and the box of its hole."""
    outer, inner = ring[0].bbox(), ring[1].bbox()
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, outer.bottom, inner.left, outer.top),
            db.Box(inner.right, outer.bottom, outer.right, outer.top)]


def fingers(sizes_path, model):
    devices, _ = sizes.read(sizes_path, bias=False)
    return sum(dev["ng"] * (2 if name in PAIRS else 1) for name, dev in devices.items() if dev["model"] == model)


def sized_area(sizes_path):
    devices, _ = sizes.read(sizes_path, bias=False)
    return sum(dev["w"] * dev["l"] * (2 if name in PAIRS else 1) for name, dev in devices.items())


def netlist_fingers(sizes_path):
    text = render_comparator(sizes_path)
    return sum(int(re.search(r"\bng=(\d+)", line).group(1)) for line in text.splitlines() if line.startswith("X"))


def input_pair(sizes_path):
    devices, _ = sizes.read(sizes_path, bias=False)
    parts = comparator.elements(Canvas("comparator"), devices)
    [band] = [part for part in parts if getattr(part, "ring", None)]
    return [reach.device for reach in band.devices]


def centre(row, gate):
    places = [index for index, net in enumerate(row.gates) if net == gate]
    return sum(places) / len(places)


def mirror(row):
    return ([SWAP.get(net, net) for net in reversed(row.strips)] == row.strips
            and [SWAP[net] for net in reversed(row.gates)] == row.gates)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(comparator.SIZES, tmp_path_factory.mktemp("comparator") / "comparator.gds")


def test_top_cell_is_comparator(drawn):
    assert [cell.name for cell in drawn.top_cells()] == ["comparator"]


def test_fits_the_column(drawn):
    box = drawn.top_cell().dbbox()
    assert box.width() <= comparator.WIDTH + 1e-9
    assert box.height() < 100


def test_every_port_labelled_on_metal_in_top_cell(drawn, unlabelled):
    assert unlabelled(drawn, PORTS) == []


@pytest.mark.parametrize("case", CASES)
def test_gate_area_follows_sizes(cases, tmp_path, case):
    layout = draw(source(cases, case), tmp_path / "comparator.gds")
    assert gates(layout).area() * layout.dbu ** 2 == pytest.approx(sized_area(source(cases, case)), rel=1e-3)
    assert layout.top_cell().dbbox().width() <= comparator.WIDTH + 1e-9


@pytest.mark.parametrize("case", CASES)
def test_one_drawn_transistor_per_finger(cases, tmp_path, case):
    layout = draw(source(cases, case), tmp_path / "comparator.gds")
    assert gates(layout).count() == netlist_fingers(source(cases, case))


@pytest.mark.parametrize("case, narrow", [
    ("committed", True),
    ("layout/comparator_single_fingers.toml", True),
    ("layout/comparator_pair_narrow.toml", True),
    ("layout/comparator_pair_tracks.toml", False),
    ("layout/comparator_fingers.toml", False),
])
def test_input_pair_halves_share_a_track_on_narrow_fingers(cases, case, narrow):
    [row] = input_pair(source(cases, case))
    assert row.bottom_gates == (set() if narrow else {"inn"})
    assert set(row.tracks) == {"dp", "tail", "dn"}
    if narrow:
        assert sorted(row.lanes) == [["dp", "dn"], ["tail"]]
        assert row.tracks["dp"] == row.tracks["dn"]
        left, right = row.pieces["dp"], row.pieces["dn"]
        assert left[0] - row.activ.left == pytest.approx(row.activ.right - right[1])
        assert right[0] - left[1] > 0.2
    else:
        assert all(len(lane) == 1 for lane in row.lanes)


@pytest.mark.parametrize("case", CASES)
def test_input_pair_matched(cases, case):
    [row] = input_pair(source(cases, case))
    assert row.gates.count("inp") == row.gates.count("inn")
    assert mirror(row) or centre(row, "inp") == centre(row, "inn")


@pytest.mark.parametrize("case", CASES)
def test_input_pair_inside_closed_ring(cases, tmp_path, case):
    layout = draw(source(cases, case), tmp_path / "comparator.gds")
    top = layout.top_cell()
    taps = db.Region()
    for instance in top.each_inst():
        if instance.cell.name.startswith("ptap1"):
            taps.insert(instance.bbox())
    closed = [polygon for polygon in taps.merged().each() if polygon.holes()]
    assert len(closed) == 2 and all(polygon.holes() == 1 for polygon in closed)
    inner = min(closed, key=lambda polygon: polygon.area())
    inside = db.Region(inner).holes()
    devices, _ = sizes.read(source(cases, case), bias=False)
    assert (gates(layout) & inside).count() == 2 * devices["min"]["ng"]
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    assert (metal2.interacting(inside) - inside).is_empty()


@pytest.mark.parametrize("case", CASES)
def test_halves_inside_closed_tap_rings(cases, tmp_path, case):
    layout = draw(source(cases, case), tmp_path / "comparator.gds")
    activ, nwell, psd = region(layout, (1, 0)), region(layout, (31, 0)), region(layout, (14, 0))
    metal1, via1, cont = region(layout, (8, 0)), region(layout, (19, 0)), region(layout, (6, 0))
    channels = gates(layout)
    halves = {
        "vdd": (rings((activ & nwell) - psd), channels & nwell, fingers(source(cases, case), "sg13_hv_pmos")),
        "vss": (rings((activ & psd) - nwell), channels - nwell, fingers(source(cases, case), "sg13_hv_nmos")),
    }
    rails = {text.string: text for text in
             db.Texts(layout.top_cell().begin_shapes_rec(layout.layer(10, 2))).each()}
    for net, (closed, devices, count) in halves.items():
        assert len(closed) == (1 if net == "vdd" else 2)
        ring, inside = closed[0]
        assert (devices & inside).count() == devices.count() == count
        assert (devices - inside).is_empty()
        for side in sides(closed[0]):
            assert not (cont & ring & db.Region(side)).is_empty()
        assert any(polygon.holes() for polygon in (metal1 & ring).merged().each())
        rail = metal1.interacting(ring).interacting(via1)
        assert rail.interacting(db.Region(rails[net].bbox().enlarged(1))).count() == 1
    [(_, outer), (inner, _)] = halves["vss"][0]
    assert (inner - outer).is_empty()


@pytest.mark.parametrize("width, joint", [(48.0, None), (47.9, "0.150")])
def test_ring_corner_contacts_keep_their_space(width, joint):
    # a 44.5 um row centres its contacts 0.07 um from its ends, 0.02 um too near the upright's
    canvas = Canvas("ring")
    if joint is None:
        uprights(canvas, "ntap1", 0.0, width, 0.0, 10.0)
        return
    with pytest.raises(LayoutError, match=f"leaves {joint} um between contacts"):
        uprights(canvas, "ntap1", 0.0, width, 0.0, 10.0)


@pytest.mark.parametrize("kind, rail", [("ptap1", True), ("ntap1", False)])
def test_ring_closes_only_on_a_rail_of_its_kind(kind, rail):
    with pytest.raises(LayoutError, match="closes a ring only with a ntap1 rail row"):
        TapRow("ntap1", "vdd", closes=TapRow(kind, "vdd", rail=rail))


def routed(monkeypatch, sizes_path, out):
    """The router of a build, kept for its lines and pins."""
    stacks = []

    class Kept(pcells.Stack):
        def run(self):
            super().run()
            stacks.append(self)

    monkeypatch.setattr(pcells, "Stack", Kept)
    comparator.build(sizes_path, out)
    return stacks[-1]


@pytest.mark.parametrize("case", ["committed", "layout/comparator_single_fingers.toml"])
def test_halves_routed_alike(cases, tmp_path, monkeypatch, case):
    stack = routed(monkeypatch, source(cases, case), tmp_path / "comparator.gds")
    middle = comparator.WIDTH / 2

    def lines(net):
        return sorted((round(line.x - middle, 3), line.low, line.high) for line in stack.lines if line.net == net)

    def pins(net, layer):
        return sorted((round(pin.box.left - middle, 3), round(pin.box.right - middle, 3), pin.box.bottom, pin.box.top)
                      for pin in stack.pins[net] if pin.layer == layer)

    def mirror(boxes):
        return sorted((-right, -left, bottom, top) for left, right, bottom, top in boxes)

    # tracks across a whole pair are centred, and each net has as many
    for first, second in HALVES:
        assert lines(first)
        assert lines(first) == sorted((-x, low, high) for x, low, high in lines(second))
        assert pins(first, "Metal1") == mirror(pins(second, "Metal1"))
        tracks = pins(first, "Metal2"), pins(second, "Metal2")
        centred = all(left == -right for boxes in tracks for left, right, _, _ in boxes)
        assert tracks[0] == mirror(tracks[1]) or (centred and len(tracks[0]) == len(tracks[1]))


def test_input_pair_wider_than_ring_refused(cases, tmp_path):
    with pytest.raises(LayoutError, match="the input pair needs 2 rows"):
        comparator.build(cases / "layout/comparator_pair_too_wide.toml", tmp_path / "comparator.gds")
    assert not (tmp_path / "comparator.gds").exists()


def test_missing_device_refused(cases, tmp_path):
    with pytest.raises(sizes.SizesError, match="mlatn is missing"):
        comparator.build(cases / "sizes/comparator_missing_pair.toml", tmp_path / "comparator.gds")
    assert not (tmp_path / "comparator.gds").exists()


def test_garbled_sizes_refused(cases, tmp_path):
    with pytest.raises(sizes.SizesError):
        comparator.build(cases / "sizes/garbled.toml", tmp_path / "comparator.gds")
    assert not (tmp_path / "comparator.gds").exists()


def test_device_wider_than_column_refused(cases, tmp_path):
    with pytest.raises(LayoutError, match="mtail is 43.48 um wide, more than the 43.40 um room"):
        comparator.build(cases / "layout/comparator_tail_too_long.toml", tmp_path / "comparator.gds")
    assert not (tmp_path / "comparator.gds").exists()


def test_main_reports_refusal(cases, tmp_path, capsys):
    out = tmp_path / "comparator.gds"
    assert comparator.main(["--sizes", str(cases / "sizes/comparator_missing_pair.toml"), "--out", str(out)]) == 1
    assert "mlatn is missing" in capsys.readouterr().err
