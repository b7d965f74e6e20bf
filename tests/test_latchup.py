import contextlib
import importlib.util
import io
import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from menos import ROOT
from menos.layout import comparator, modulator, ota

RULE = ROOT / "rules" / "latchup.py"
KIT = os.environ.get("PDK_ROOT", "/opt/pdk")


def load_rule():
    spec = importlib.util.spec_from_file_location("latchup", RULE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rule = load_rule()


def run(*cells, kit=KIT):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        code = rule.main(["--pdk-root", str(kit), *cells])
    return code, output.getvalue()


def draw(folder, shapes, name="case"):
    """A GDS of boxes in um, or polygons, on the rule's layers, with the top cell named name."""
    layout = db.Layout()
    top = layout.create_cell(name)
    for layer, shape in shapes:
        top.shapes(layout.layer(*rule.LAYERS[layer])).insert(shape if isinstance(shape, db.DPolygon)
                                                              else db.DBox(*shape))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return f"{name}={path}"


def ptap(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1)), ("pSD", (x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03))]


def verdict(output, check):
    return next(line.strip() for line in output.splitlines() if line.strip().startswith(check + ":"))


def kit_with(folder, **values):
    """A copy of the kit's DRC values with some replaced or, given None, removed."""
    data = json.loads((rule.Path(KIT) / rule.TECH).read_text())
    for key, value in values.items():
        if value is None:
            data["drc_rules"].pop(key)
        else:
            data["drc_rules"][key] = value
    path = folder / "kit" / rule.TECH
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    return folder / "kit"


# distances, against the 20 um of the kit's table

@pytest.mark.parametrize("end, passes", [(21.0, True), (21.01, False)])
def test_n_diffusion_at_and_just_past_the_distance(tmp_path, end, passes):
    # the tap's right edge is at 1 um, so the diffusion's far end lies end - 1 um from it
    code, output = run(draw(tmp_path, [*ptap(0, 0, 1, 1), ("Activ", (2, 0, end, 1))]))
    assert (code == 0) == passes, output
    if passes:
        assert verdict(output, "LU.b").startswith("LU.b: pass"), output
    else:
        assert verdict(output, "LU.b") == ("LU.b: fail: 1 parts of N+Activ outside NWell farther than 20 um from "
                                           "a substrate tie, at (21.000, 0.000)-(21.010, 1.000)"), output


@pytest.mark.parametrize("offset, passes", [(14.11, True), (14.15, False)])
def test_diagonal_distance_is_euclidean(tmp_path, offset, passes):
    # a 20 nm square off the tap's corner: sqrt(2) * 14.13 = 19.98 um, sqrt(2) * 14.15 = 20.01 um
    corner = 1 + offset
    code, output = run(draw(tmp_path, [*ptap(0, 0, 1, 1), ("Activ", (corner, corner, corner + 0.02, corner + 0.02))]))
    assert (code == 0) == passes, output


@pytest.mark.parametrize("left, right, passes", [(25, 15, True), (15, 25, True), (25, 25, False), (21, 21, False)])
def test_the_nearer_tap_decides_in_either_order(tmp_path, left, right, passes):
    shapes = [*ptap(-left - 1, 0, -left, 1), ("Activ", (0, 0, 1, 1)), *ptap(1 + right, 0, 2 + right, 1)]
    for order in (shapes, shapes[::-1]):
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        folder.mkdir()
        code, output = run(draw(folder, order))
        assert (code == 0) == passes, output


def ring(x0, y0, x1, y1, width):
    """A polygon with a hole, as a merged guard ring is."""
    polygon = db.DPolygon(db.DBox(x0, y0, x1, y1))
    polygon.insert_hole(db.DBox(x0 + width, y0 + width, x1 - width, y1 - width))
    return polygon


@pytest.mark.parametrize("end, passes", [(20.0, True), (21.0, True), (21.02, False)])
def test_a_ring_reaches_inward_from_its_inner_edges(tmp_path, end, passes):
    # a 1 um ring around a 60 um hole; the diffusion at mid-height is 29 um from the top and bottom
    shapes = [("Activ", ring(0, 0, 62, 62, 1)), ("pSD", ring(-0.03, -0.03, 62.03, 62.03, 1.06)),
              ("Activ", (2, 30, end, 31))]
    code, output = run(draw(tmp_path, shapes))
    assert (code == 0) == passes, output


@pytest.mark.parametrize("end, passes", [(21.0, True), (21.01, False)])
def test_p_diffusion_in_a_well_and_its_ntap(tmp_path, end, passes):
    shapes = [("NWell", (-2, -2, 30, 3)), ("Activ", (0, 0, 1, 1)), ("Activ", (2, 0, end, 1)),
              ("pSD", (1.8, -0.2, end + 0.2, 1.2))]
    code, output = run(draw(tmp_path, shapes))
    assert (code == 0) == passes, output
    assert verdict(output, "LU.a").startswith("LU.a: pass" if passes else "LU.a: fail: 1 parts of P+Activ"), output
    assert verdict(output, "LU.b") == "LU.b: no N+Activ outside NWell", output


def test_the_distance_is_the_kits(tmp_path):
    case = draw(tmp_path, [*ptap(0, 0, 1, 1), ("Activ", (2, 0, 16, 1))])
    assert run(case)[0] == 0
    code, output = run(case, kit=kit_with(tmp_path, LU_b=10.0))
    assert code == 1
    assert "farther than 10 um" in output, output


# what counts as a tap and as a diffusion

def test_a_p_diffusion_in_a_well_is_no_substrate_tie(tmp_path):
    shapes = [("NWell", (-2, -2, 3, 3)), ("Activ", (0, 0, 1, 1)), ("pSD", (-0.2, -0.2, 1.2, 1.2)),
              ("Activ", (6, 0, 30, 1))]
    code, output = run(draw(tmp_path, shapes))
    assert code == 1
    assert verdict(output, "LU.b").startswith("LU.b: fail: 1 parts of N+Activ"), output


def test_diffusion_under_the_n_implant_block_is_not_n(tmp_path):
    code, output = run(draw(tmp_path, [*ptap(0, 0, 1, 1), ("Activ", (2, 0, 40, 1)), ("nSD.block", (1.8, -0.2, 40.2, 1.2))]))
    assert code == 0, output
    assert verdict(output, "LU.b") == "LU.b: no N+Activ outside NWell", output


def test_one_failing_cell_fails_the_run(tmp_path):
    good = draw(tmp_path, [*ptap(0, 0, 1, 1), ("Activ", (2, 0, 10, 1))], name="good")
    bad = draw(tmp_path, [*ptap(0, 0, 1, 1), ("Activ", (2, 0, 30, 1))], name="bad")
    for cells in ((good, bad), (bad, good)):
        code, output = run(*cells)
        assert code == 1
        assert output.splitlines()[-1] == "latch-up rules: 1 of 2 cells pass", output


# inputs that can't be judged

def test_missing_layout_fails(tmp_path):
    code, output = run(f"case={tmp_path / 'absent.gds'}")
    assert code == 1
    assert "is missing" in output


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a layout\n")
    code, output = run(f"case={path}")
    assert code == 1
    assert "cannot be read" in output


def test_another_top_cell_fails(tmp_path):
    code, output = run(draw(tmp_path, ptap(0, 0, 1, 1), name="other").replace("other=", "case="))
    assert code == 1
    assert "not case" in output


def test_layout_without_diffusion_fails(tmp_path):
    code, output = run(draw(tmp_path, [("NWell", (0, 0, 5, 5))]))
    assert code == 1
    assert "has no Activ" in output


def test_argument_without_a_layout_fails(tmp_path):
    code, output = run("case")
    assert code == 1
    assert "is not CELL=GDS" in output


@pytest.mark.parametrize("values", [{"LU_b": None}, {"LU_a": "20"}, {"LU_b": 0}, {"LU_b": True}])
def test_kit_value_that_is_no_distance_fails(tmp_path, values):
    code, output = run(draw(tmp_path, ptap(0, 0, 1, 1)), kit=kit_with(tmp_path, **values))
    assert code == 1
    assert "not a distance" in output


def test_missing_and_garbled_kit_fail(tmp_path):
    case = draw(tmp_path, ptap(0, 0, 1, 1))
    code, output = run(case, kit=tmp_path / "nokit")
    assert code == 1
    assert "kit DRC values" in output
    garbled = tmp_path / "garbled" / rule.TECH
    garbled.parent.mkdir(parents=True)
    garbled.write_text("{")
    code, output = run(case, kit=tmp_path / "garbled")
    assert code == 1
    assert "no drc_rules table" in output


def test_standalone_run_without_a_kit_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(RULE), draw(tmp_path, ptap(0, 0, 1, 1))],
                            capture_output=True, text=True, env=env, timeout=120)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


# the drawn cells

@pytest.mark.slow
def test_drawn_cells_pass(tmp_path):
    cells = []
    for cell, sizes_path in (("ota", ota.SIZES), ("ota_lg", ROOT / "cells" / "ota_lg_sizes.toml")):
        ota.build(sizes_path, tmp_path / f"{cell}.gds", cell=cell)
        cells.append(f"{cell}={tmp_path / cell}.gds")
    comparator.build(comparator.SIZES, tmp_path / "comparator.gds")
    cells.append(f"comparator={tmp_path / 'comparator.gds'}")
    for name in ("hg", "lg"):
        modulator.build(name, out=tmp_path / f"modulator_{name}.gds")
        cells.append(f"modulator_{name}={tmp_path / f'modulator_{name}.gds'}")
    code, output = run(*cells)
    assert code == 0, output
    assert output.splitlines()[-1] == "latch-up rules: 5 of 5 cells pass", output


def test_make_target_judges_every_drawn_cell_with_transistors():
    result = subprocess.run(["make", "-n", "latchup"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    command = next(line for line in result.stdout.splitlines() if RULE.name in line).split()
    database = subprocess.run(["make", "-pRrq", ":"], cwd=ROOT, capture_output=True, text=True, timeout=120).stdout
    listed = re.search(r"^layout:(.*)$", database, re.MULTILINE).group(1).split()
    judged = {item.split("=", 1)[1] for item in command if "=" in item}
    assert judged == {gds for gds in listed if "cap_array" not in gds}
    assert {"build/gds/ota.gds", "build/gds/modulator_hg.gds"} <= judged
