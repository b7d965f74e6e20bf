import importlib.util

import pytest

from menos import ROOT
from menos.layout import centroid
from menos.layout.centroid import GRADIENT, TOLERANCE, CentroidError

CASE_FOLDER = ROOT / "tests/cases/centroid"


def load_cases():
    spec = importlib.util.spec_from_file_location("make_cases", CASE_FOLDER / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_cases = load_cases()


@pytest.fixture
def written(tmp_path):
    def write(name):
        return make_cases.write(name, tmp_path)
    return write


def run(capsys, gds, netlist):
    code = centroid.main(["--gds", str(gds), "--netlist", str(netlist)])
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def test_good_array_passes(written, capsys):
    code, lines = run(capsys, *written("good"))
    assert code == 0
    assert lines[-1].startswith("centroid check PASS: cap_array_hg")
    assert "0.0100%" in lines[-1]


def test_good_array_figures(written):
    result = centroid.check(*written("good"))
    assert result.passed
    assert [len(result.groups[name].units) for name in ("C_s", "C_dac", "C_f", "C_t0", "C_t1")] == [6, 4, 6, 1, 2]
    assert all(abs(error) < 1e-7 for error in result.errors.values())
    assert result.ring is None


def test_kit_pcell_array_passes(written):
    result = centroid.check(*written("pcell"))
    assert result.passed, result.verdict()


def test_dummies_listed_in_the_netlist_pass(written):
    assert centroid.check(*written("dummies_listed")).passed


def test_dummy_count_against_a_listing(written, tmp_path):
    gds, netlist = written("dummies_listed")
    extra = "XCdum0 vss vss cap_cmim w=9.945u l=9.945u\nXCdum99 vss vss"
    text = netlist.read_text().replace("XCdum0 vss vss", extra, 1)
    netlist.write_text(text)
    result = centroid.check(gds, netlist)
    assert "dummies: 20 in the GDS, 21 in the netlist" in result.failures


def test_swapped_units_fail_with_the_ratio_error(written, capsys):
    code, lines = run(capsys, *written("swapped"))
    assert code == 1
    assert lines[-1] == ("centroid check FAIL: cap_array_hg: C_s/C_f moves by -0.0400% under a 1%/100 um "
                         "gradient in x, past 0.0100%")
    assert any(line.startswith("C_s/C_f     error in x = -0.0400%") for line in lines)


def test_swapped_dac_unit_is_the_worse_ratio(written, capsys):
    result = centroid.check(*written("dac_swapped"))
    assert result.errors[("C_dac/C_f", "x")] == pytest.approx(5.0 * GRADIENT, rel=1e-3)
    assert result.errors[("C_s/C_f", "x")] == pytest.approx(2.0 * GRADIENT, rel=1e-3)
    assert result.failures == ["C_dac/C_f moves by +0.0500% under a 1%/100 um gradient in x, past 0.0100%"]


def test_trim_units_are_listed_and_not_held(written, capsys):
    code, lines = run(capsys, *written("good"))
    assert code == 0
    trims = [line for line in lines if line.startswith("C_t")]
    assert len(trims) == 4
    assert all(line.endswith("(trim, not held)") for line in trims if "error" in line)


@pytest.mark.parametrize("name, place", [("ring_side", "upper side"), ("ring_corner", "lower right corner")])
def test_missing_dummy_fails(written, capsys, name, place):
    code, lines = run(capsys, *written(name))
    assert code == 1
    assert lines[-1].startswith("centroid check FAIL: cap_array_hg: dummy ring: the unit at")
    assert lines[-1].endswith(f"has no MIM neighbour at the gap on its {place}")


@pytest.mark.parametrize("name, passed, axis, error", [
    ("x_past", False, "x", 1.02e-4),
    ("x_inside", True, "x", 0.98e-4),
    ("y_past", False, "y", 1.02e-4),
    ("y_inside", True, "y", 0.98e-4),
])
def test_gradient_reports_the_worse_axis(written, capsys, name, passed, axis, error):
    gds, netlist = written(name)
    result = centroid.check(gds, netlist)
    other = "y" if axis == "x" else "x"
    assert result.errors[("C_s/C_f", axis)] == pytest.approx(error, rel=1e-9)
    assert result.errors[("C_s/C_f", other)] == pytest.approx(0.8e-4, rel=1e-9)
    assert result.passed is passed

    code, lines = run(capsys, gds, netlist)
    assert code == (0 if passed else 1)
    if passed:
        assert lines[-1].endswith(f"worst gradient error {100 * error:+.4f}% (C_s/C_f in {axis}) within 0.0100%")
    else:
        assert lines[-1].endswith(f"C_s/C_f moves by {100 * error:+.4f}% under a 1%/100 um gradient in {axis}, "
                                  "past 0.0100%")


def test_two_units_give_the_gradient_times_their_distance(written):
    result = centroid.check(*written("hand"))
    distance = 7.5
    assert result.errors[("C_s/C_f", "x")] == pytest.approx(-GRADIENT * distance, rel=1e-12, abs=1e-15)
    assert result.errors[("C_s/C_f", "y")] == pytest.approx(0.0, abs=1e-15)
    assert not result.passed
    assert GRADIENT * distance > TOLERANCE


def test_unit_on_nets_of_no_group_fails(written, capsys):
    code, lines = run(capsys, *written("stray"))
    assert code == 1
    assert "top plate on sum and its bottom plate on bs, which no group of the netlist has" in lines[-1]


def test_count_mismatch_fails(written, capsys):
    code, lines = run(capsys, *written("count"))
    assert code == 1
    assert lines[-1] == "centroid check FAIL: cap_array_hg: C_s: 6 units in the GDS, 7 in the netlist"


def test_size_mismatch_fails(written):
    result = centroid.check(*written("size"))
    assert result.failures == ["C_f: unit sizes 6 x 9.945x9.945 in the GDS, 6 x 9.850x9.850 in the netlist"]


def test_group_without_units_fails(written):
    result = centroid.check(*written("no_trim_unit"))
    assert "no unit of C_t2 found in the GDS" in result.failures


def test_missing_port_label_fails(written, capsys):
    code, lines = run(capsys, *written("no_label"))
    assert code == 1
    assert lines == ["centroid check FAIL: port bd has no label on metal in the top cell"]


def test_untraced_top_plate_fails(written):
    with pytest.raises(CentroidError, match="has no Vmim, so its top plate cannot be traced"):
        centroid.check(*written("no_vmim"))


def test_untraced_bottom_plate_fails(written):
    with pytest.raises(CentroidError, match="Metal5 does not cover the MIM unit at .*, so its bottom plate cannot"):
        centroid.check(*written("no_plate"))


def test_missing_gds_fails(written, capsys, tmp_path):
    _, netlist = written("good")
    code, lines = run(capsys, tmp_path / "absent.gds", netlist)
    assert code == 1
    assert lines == [f"centroid check FAIL: GDS {tmp_path / 'absent.gds'} is missing"]


@pytest.mark.parametrize("content, message", [
    (b"", "is empty"),
    (b"\x00\x06\x00\x02\x02\x58garbage" * 7, "cannot read GDS"),
])
def test_unreadable_gds_fails(written, tmp_path, content, message):
    _, netlist = written("good")
    gds = tmp_path / "broken.gds"
    gds.write_bytes(content)
    with pytest.raises(CentroidError, match=message):
        centroid.check(gds, netlist)


def test_gds_without_mim_fails(written, tmp_path):
    import klayout.db as db
    _, netlist = written("good")
    layout = db.Layout()
    layout.create_cell("cap_array_hg")
    gds = tmp_path / "bare.gds"
    layout.write(str(gds))
    with pytest.raises(CentroidError, match="holds no MIM"):
        centroid.check(gds, netlist)


def test_missing_netlist_fails(written, capsys, tmp_path):
    gds, _ = written("good")
    code, lines = run(capsys, gds, tmp_path / "absent.spice")
    assert code == 1
    assert lines == [f"centroid check FAIL: netlist {tmp_path / 'absent.spice'} is missing"]


@pytest.mark.parametrize("old, new, message", [
    ("w=9.85u", "w=9.85q", "cannot read w, l or m"),
    ("XCs0 top bs cap_cmim", "XCs0 top bs", "not a two-terminal cap_cmim"),
    ("XCs0 top bs cap_cmim", "XCs0 top bs cap_rfcmim", "not a two-terminal cap_cmim"),
    ("XCs0 top bs cap_cmim", "R0 top bs 1k\nXCs0 top bs cap_cmim", "cannot read 'R0 top bs 1k'"),
    (".subckt cap_array_hg", ".subckt cap_array_xx", "has no subcircuit cap_array_hg"),
    (".ends cap_array_hg", "", "has no .ends"),
    ("XCs0 top bs", "XCx0 top bs", "a name of no group"),
    ("XCs0 top bs", "XCs0 top n7", "n7, which is no port"),
])
def test_garbled_netlist_fails(written, old, new, message):
    gds, netlist = written("good")
    text = netlist.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new, 1))
    with pytest.raises(CentroidError, match=message):
        centroid.check(gds, netlist)


def test_binary_netlist_fails(written):
    gds, netlist = written("good")
    netlist.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(CentroidError):
        centroid.check(gds, netlist)


@pytest.mark.parametrize("cell", ["cap_array_hg", "cap_array_lg"])
def test_committed_arrays_pass(cell, tmp_path):
    from menos.layout import cap_array
    gds = tmp_path / f"{cell}.gds"
    cap_array.build(cell.removeprefix("cap_array_"), out=gds)
    result = centroid.check(gds, ROOT / "cells" / f"{cell}.spice")
    assert result.passed, "\n".join(result.lines + [result.verdict()])


def test_committed_hg_array_with_a_swapped_pair_fails(tmp_path, monkeypatch):
    from menos.layout import cap_array
    rows = list(cap_array.PATTERNS["hg"])
    assert rows[0] == "DSF"
    monkeypatch.setitem(cap_array.PATTERNS, "hg", ("SDF", *rows[1:]))
    monkeypatch.setattr(cap_array, "check_pattern", lambda modulator: (3, len(rows)))
    gds = tmp_path / "cap_array_hg.gds"
    cap_array.build("hg", out=gds)
    result = centroid.check(gds, ROOT / "cells/cap_array_hg.spice")
    assert result.failures[0].startswith("C_dac/C_f moves by +0.0294% under a 1%/100 um gradient in x")


def test_committed_lg_array_without_a_ring_dummy_fails(tmp_path):
    import klayout.db as db
    from menos.layout import cap_array
    gds = tmp_path / "cap_array_lg.gds"
    cap_array.build("lg", out=gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(-1, True)
    mim = top.shapes(layout.layer(36, 0))
    thin = [shape for shape in mim.each() if min(shape.dbbox().width(), shape.dbbox().height()) < 2.0]
    mim.erase(max(thin, key=lambda shape: (shape.dbbox().top, shape.dbbox().width())))
    layout.write(str(gds))
    result = centroid.check(gds, ROOT / "cells/cap_array_lg.spice")
    assert result.ring and "has no MIM neighbour at the gap" in result.ring
