import contextlib
import importlib.util
import io
import os
import re
import shutil
import subprocess
import sys

import pytest

from menos import ROOT, sizes
from menos.layout import comparator, ota

RULE = ROOT / "rules" / "guard_rings.py"
TABLE = ROOT / "rules" / "guard_rings.toml"
CASES = ROOT / "tests" / "cases" / "guard_rings"
SCHEMATIC = CASES / "case.spice"
CELLS = ("ota", "ota_lg", "comparator")

pytestmark = pytest.mark.slow


def load_rule():
    spec = importlib.util.spec_from_file_location("guard_rings", RULE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rule = load_rule()


def run(table, *cells):
    """The rule in this process, which saves a KLayout start per case."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = rule.main(["--table", str(table), *cells])
    return code, output.getvalue()


def run_standalone(table, *cells):
    result = subprocess.run([sys.executable, str(RULE), "--table", str(table), *cells],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def verdicts(output):
    """Last line of each group's block, by cell and group."""
    found, current = {}, None
    for line in output.splitlines():
        header = re.match(r"(\S+): (.+) \((?:ptap|ntap) ring to \S+\)$", line)
        if header:
            current = header.groups()
        elif current and line.startswith("  ") and (line.strip() == "pass" or line.strip().startswith("fail:")):
            found[current] = line.strip()
    return found


def table_of(cells, folder):
    """The committed table cut down to the rows of the cells given."""
    import tomllib

    rows = [row for row in tomllib.loads(TABLE.read_text())["groups"] if row["cell"] in cells]
    path = folder / "table.toml"
    path.write_text("".join(
        f'[[groups]]\ncell = "{row["cell"]}"\ngroup = "{row["group"]}"\n'
        f'devices = [{", ".join(chr(34) + name + chr(34) for name in row["devices"])}]\n'
        f'tap = "{row["tap"]}"\nsupply = "{row["supply"]}"\n\n' for row in rows))
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_rings")
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(folder)], check=True, timeout=300)
    return folder


def case(drawn, name, schematic=SCHEMATIC):
    return f"case={drawn / name}.gds:{schematic}"


# rings present, gapped, cut and misplaced

def test_rings_present_pass(drawn):
    code, output = run(CASES / "rings.toml", case(drawn, "present"))
    assert code == 0, output
    assert set(verdicts(output).values()) == {"pass"}
    assert "XMa sg13_hv_nmos at (0.00, 0.00)-(1.18, 2.00) um" in output
    assert "XMc sg13_hv_pmos at (13.00, 0.00)-(14.18, 2.00) um" in output


@pytest.mark.parametrize("gap", ["195", "200"])
def test_gap_up_to_tolerance_is_closed(drawn, gap):
    code, output = run(CASES / "rings.toml", case(drawn, f"gap_{gap}"))
    assert code == 0, output


@pytest.mark.parametrize("gap", ["205", "210"])
def test_gap_past_tolerance_is_open(drawn, gap):
    code, output = run(CASES / "rings.toml", case(drawn, f"gap_{gap}"))
    assert code == 1, output
    assert verdicts(output)[("case", "a")].startswith("fail: no closed ptap ring")


def test_diagonal_gap_under_tolerance_is_closed(drawn):
    code, output = run(CASES / "rings.toml", case(drawn, "diagonal_090"))
    assert code == 0, output


def test_diagonal_gap_that_drc_allows_is_open(drawn):
    code, output = run(CASES / "rings.toml", case(drawn, "diagonal_150"))
    assert code == 1, output
    assert verdicts(output)[("case", "a")].startswith("fail: no closed ptap ring")


def test_poly_across_the_ring_opens_it(drawn):
    code, output = run(CASES / "rings.toml", case(drawn, "poly_cut"))
    assert code == 1, output
    assert verdicts(output)[("case", "a")].startswith("fail: no closed ptap ring")


@pytest.mark.parametrize("table", ["rings.toml", "rings_reversed.toml"])
def test_failing_group_first_or_last_fails(drawn, table):
    code, output = run(CASES / table, case(drawn, "gap_210"))
    assert code == 1, output
    found = verdicts(output)
    assert found[("case", "a")].startswith("fail")
    assert found[("case", "b")] == found[("case", "c")] == "pass"
    assert "guard rings: 2 of 3 groups pass" in output


def test_contacts_cut_is_untied(drawn):
    code, output = run(CASES / "rings.toml", case(drawn, "contacts_cut"))
    assert code == 1, output
    assert "left 0/0, right 0/0, bottom 0/0, top 0/0" in output
    assert verdicts(output)[("case", "a")].startswith("fail: the ptap ring is on unlabelled")


def test_side_without_contacts_is_untied(drawn):
    code, output = run(CASES / "rings.toml", case(drawn, "side_cut"))
    assert code == 1, output
    assert verdicts(output)[("case", "a")] == "fail: the ptap ring has no contact to Metal1 on vss on its right side"


def test_ring_tied_only_through_diffusion_fails(drawn):
    code, output = run(CASES / "a.toml", case(drawn, "fed"))
    assert code == 1, output
    assert "net vss" in output
    assert verdicts(output)[("case", "a")] == ("fail: the ptap ring has no contact to Metal1 on vss on its "
                                               "left, right, top side")


def test_wrong_tap_type_fails(drawn):
    code, output = run(CASES / "rings.toml", case(drawn, "wrong_tap"))
    assert code == 1, output
    assert verdicts(output)[("case", "a")].startswith("fail: a closed ntap ring surrounds the group")


def test_wrong_supply_fails(drawn):
    code, output = run(CASES / "rings.toml", case(drawn, "wrong_supply"))
    assert code == 1, output
    assert verdicts(output)[("case", "a")] == "fail: the ptap ring is on vdd, not vss"


def test_ring_dropped_with_its_declaration_fails(drawn):
    assert (drawn / "dropped.declared").read_text().split() == ["b", "c"]
    code, output = run(CASES / "rings.toml", case(drawn, "dropped"))
    assert code == 1, output
    assert verdicts(output)[("case", "a")].startswith("fail: no closed ptap ring around any of XMa")


@pytest.mark.parametrize("name", ["tied_inner", "tied_outer"])
def test_one_tied_ring_of_two_nested_passes(drawn, name):
    code, output = run(CASES / "rings.toml", case(drawn, name))
    assert code == 0, output


@pytest.mark.parametrize("table", ["joined.toml", "rings.toml"])
def test_ring_with_a_hole_for_each_device_passes(drawn, table):
    code, output = run(CASES / table, case(drawn, "joined"))
    assert code == 0, output
    assert "ring ptap (-1.30, -1.30)-(8.58, 4.30) um, net vss" in output


def test_fingers_joined_in_metal_inside_the_ring_pass(drawn):
    code, output = run(CASES / "a.toml", case(drawn, "finger_inside"))
    assert code == 0, output
    assert "XMa sg13_hv_nmos at (0.00, 0.00)-(3.18, 1.00) um, 2 fingers" in output


def test_finger_outside_the_ring_fails(drawn):
    code, output = run(CASES / "a.toml", case(drawn, "finger_outside"))
    assert code == 1, output
    assert verdicts(output)[("case", "a")].startswith("fail: XMa only partly inside the closed ptap ring")


# devices the rule cannot find

def test_device_absent_from_layout_fails(drawn):
    code, output = run(CASES / "absent.toml", case(drawn, "present"))
    assert code == 1, output
    assert "fail: XMd was not found in the layout" in output


def test_device_absent_from_schematic_fails(drawn):
    code, output = run(CASES / "unknown_device.toml", case(drawn, "present"))
    assert code == 1, output
    assert "fail: XMz is not in" in output


def test_p_device_in_ptap_group_fails(drawn):
    code, output = run(CASES / "wrong_polarity.toml", case(drawn, "present"))
    assert code == 1, output
    assert "fail: XMc is a p-device" in output


# missing and garbled inputs

@pytest.mark.parametrize("table, message", [
    ("missing.toml", "No such file"),
    ("syntax.toml", "Unclosed array"),
    ("unknown_column.toml", "unknown column layer"),
    ("missing_column.toml", "missing column supply"),
    ("bad_tap.toml", "is neither ptap nor ntap"),
    ("empty_devices.toml", "row 1: devices must be a list of device names"),
    ("devices_not_a_list.toml", "row 1: devices must be a list of device names"),
    ("blank_device.toml", "row 1: devices must be a list of device names"),
])
def test_bad_table_fails(drawn, table, message):
    code, output = run(CASES / table, case(drawn, "present"))
    assert code == 2, output
    assert message in output


@pytest.mark.parametrize("schematic, message", [
    ("missing.spice", "is missing"),
    ("garbled.spice", "needs w and l"),
    ("truncated.spice", ".ends"),
    ("m_card.spice", "MMA: sg13_hv_nmos is a subcircuit of the kit and needs an X call"),
])
def test_bad_schematic_fails(drawn, schematic, message):
    code, output = run(CASES / "rings.toml", case(drawn, "present", CASES / schematic))
    assert code == 2, output
    assert message in output


# The rule reads the kit's high-voltage MOS and its cmim. Any other kit device is an X call of a
# subcircuit that no file defines, which is refused rather than skipped, since the rule cannot say
# where its devices lie.

@pytest.mark.parametrize("schematic, call", [("kit_resistor.spice", "R1 calls RHIGH"),
                                             ("lv_device.spice", "ML calls SG13_LV_NMOS")])
def test_an_x_call_of_another_kit_model_is_refused(drawn, schematic, call):
    code, output = run(CASES / "rings.toml", case(drawn, "present", CASES / schematic))
    assert code == 2, output
    assert call in output and "which holds no devices" in output


@pytest.mark.parametrize("gds, message", [
    ("missing", "is missing"),
    ("garbled", "garbled.gds: "),
    ("plain", "has no cell case"),
    ("no_cont", "layer Cont 6/0 is missing"),
])
def test_bad_gds_fails(drawn, gds, message):
    # A process that has loaded the kit's PCells rebuilds the stripped Cont from the GDS's PCell
    # context, so the rule reads these cases in a process of its own.
    code, output = run_standalone(CASES / "rings.toml", case(drawn, gds))
    assert code == 2, output
    assert message in output


def test_table_cell_without_gds_fails(drawn):
    code, output = run(CASES / "rings.toml", f"plain={drawn / 'plain.gds'}")
    assert code == 2, output
    assert "no GDS given for case" in output


def test_schematic_not_given_fails(drawn):
    code, output = run(CASES / "rings.toml", f"case={drawn / 'present.gds'}")
    assert code == 2, output
    assert "no schematic was given" in output


def test_cell_without_groups_passes(drawn):
    code, output = run(CASES / "rings.toml", case(drawn, "present"), f"plain={drawn / 'plain.gds'}")
    assert code == 0, output
    assert "plain: no guard ring groups in the table, pass" in output


# the committed cells

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("committed")
    ota.build(ota.SIZES, folder / "ota.gds")
    ota.build(ROOT / "cells/ota_lg_sizes.toml", folder / "ota_lg.gds", cell="ota_lg")
    comparator.build(comparator.SIZES, folder / "comparator.gds")
    code, output = run_standalone(table_of(CELLS, folder), *(f"{cell}={folder / cell}.gds:{ROOT / 'cells' / cell}.spice"
                                           for cell in CELLS))
    return code, output, verdicts(output), folder


def test_ota_input_pair_ring_passes(committed):
    _, output, found, _ = committed
    assert found[("ota", "input pair")] == "pass", output
    fingers = sizes.read(ROOT / "cells" / "ota_sizes.toml")[0]["min"]["ng"]
    for device in ("XMin1", "XMin2"):
        assert re.search(rf"{device} sg13_hv_nmos at .*, {fingers} fingers", output), output


def test_table_names_the_lg_ota_input_pair():
    groups = [group for group in rule.read_table(TABLE) if group.cell == "ota_lg"]
    assert [(group.name, group.devices, group.tap, group.supply) for group in groups] == \
        [("input pair", ["XMin1", "XMin2"], "ptap", "vss")]


def test_lg_ota_input_pair_ring_passes(committed):
    _, output, found, _ = committed
    assert found[("ota_lg", "input pair")] == "pass", output


def test_comparator_input_pair_ring_passes(committed):
    _, output, found, _ = committed
    assert found[("comparator", "input pair")] == "pass", output


def test_committed_rings_pass(committed):
    code, output, found, _ = committed
    assert set(found) == {("ota", "input pair"), ("ota_lg", "input pair"), ("comparator", "n devices"), ("comparator", "p devices"),
                          ("comparator", "input pair")}
    assert set(found.values()) == {"pass"}, output
    assert code == 0, output


FAULTS = [
    ("guard_ring_removed_ota.patch", "ota", ("ota", "input pair"),
     "fail: the closed ptap ring (0.70, 0.30)-(47.30, "),
    ("guard_ring_removed.patch", "comparator", ("comparator", "input pair"),
     "fail: the closed ptap ring (0.70, 0.30)-(47.30, "),
]


@pytest.mark.parametrize("patch, cell, group, verdict", FAULTS, ids=[fault[1] for fault in FAULTS])
def test_guard_ring_removed_fault_fails(tmp_path, committed, patch, cell, group, verdict):
    """A fault patch on a copy of a generator: the ring and all it declares go, the table stays."""
    folder = committed[3]
    copy = tmp_path / "menos"
    shutil.copytree(ROOT / "menos", copy / "menos", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "cells").mkdir()
    shutil.copy(ROOT / "cells" / f"{cell}_sizes.toml", copy / "cells")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    env = {**os.environ, "PYTHONPATH": str(copy)}
    built = subprocess.run([sys.executable, "-m", f"menos.layout.{cell}", "--out", str(tmp_path / f"{cell}.gds")],
                           cwd=copy, env=env, capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr

    gds = {name: folder / f"{name}.gds" for name in CELLS}
    gds[cell] = tmp_path / f"{cell}.gds"
    code, output = run(table_of(CELLS, tmp_path), *(f"{name}={gds[name]}:{ROOT / 'cells' / name}.spice" for name in CELLS))
    assert code == 1, output
    assert verdicts(output)[group].startswith(verdict), output
    assert sum(found.startswith("fail") for found in verdicts(output).values()) == 1, output


def test_make_target_checks_every_drawn_cell():
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    result = subprocess.run(["make", "-n", "guard-rings"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    command = next(line for line in result.stdout.replace("\\\n", " ").splitlines() if str(RULE.name) in line)
    database = subprocess.run(["make", "-pRrq", ":"], cwd=ROOT, capture_output=True, text=True, timeout=120).stdout
    listed = re.search(r"^layout:(.*)$", database, re.MULTILINE).group(1).split()
    assert {"build/gds/ota.gds", "build/gds/ota_lg.gds", "build/gds/comparator.gds"} <= set(listed)
    for gds in listed:
        cell = gds.rsplit("/", 1)[-1].removesuffix(".gds")
        schematic = ROOT / "cells" / f"{cell}.spice"
        expected = f"{cell}={gds}:cells/{cell}.spice" if schematic.is_file() else f"{cell}={gds}"
        assert expected in command.split(), command


# cells that place the OTA and the comparator as instances

@pytest.mark.parametrize("name, key", [("XMin1", "XMIN1"), ("Xota.XMin1", "OTA.XMIN1"),
                                       ("Xa.Xcmp.XMtail", "A.CMP.XMTAIL"), ("xcmp.xmtop", "CMP.XMTOP")])
def test_table_names_follow_the_flattened_schematic(name, key):
    assert rule.device_key(name) == key


def test_modulator_schematic_reads_with_its_library():
    from menos import netlist

    library = netlist.cell_netlists()
    _, circuit = rule.read_schematic(ROOT / "cells/modulator_hg.spice", "modulator_hg", library)
    names = {device.name for device in circuit.each_device()}
    assert {"OTA.XMIN1", "OTA.XMIN2", "CMP.XMCLKN", "CMP.XMLATP2", "XMTOP_SUM"} <= names
    with pytest.raises(rule.RuleError, match="calls"):
        rule.read_schematic(ROOT / "cells/modulator_hg.spice", "modulator_hg")


def test_committed_modulator_rings_pass(tmp_path):
    from menos.layout import modulator

    modulator.build("lg", out=tmp_path / "modulator_lg.gds")
    library = []
    for path in ("ota", "ota_lg", "comparator", "cap_array_lg"):
        library += ["--library", str(ROOT / "cells" / f"{path}.spice")]
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = rule.main(["--table", str(table_of(["modulator_lg"], tmp_path)), *library,
                          f"modulator_lg={tmp_path / 'modulator_lg.gds'}:{ROOT / 'cells/modulator_lg.spice'}"])
    found = verdicts(output.getvalue())
    assert set(found) == {("modulator_lg", group) for group in ("OTA input pair", "comparator n devices",
                                                                 "comparator p devices", "comparator input pair")}
    assert set(found.values()) == {"pass"}, output.getvalue()
    assert code == 0, output.getvalue()
