import os
import re
from pathlib import Path

import pytest

from menos import ROOT
from menos.layout import capcheck
from menos.layout.centroid import CentroidError
from test_centroid import make_cases

CASE_FOLDER = ROOT / "tests/cases/centroid"
UNIT = 1.5 * 5.0 * 5.0 + 0.04 * 4 * 5.0


@pytest.fixture
def trio(tmp_path):
    return make_cases.write("trio", tmp_path)


def run(capsys, extracted, gds, netlist):
    code = capcheck.main(["--extracted", str(extracted), "--gds", str(gds), "--netlist", str(netlist)])
    return code, capsys.readouterr().out.splitlines()


def resized(tmp_path, changes):
    text = (CASE_FOLDER / "trio_extracted.spice").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "changed.spice"
    path.write_text(text)
    return path


def test_unit_value_by_hand():
    assert UNIT == pytest.approx(38.3)
    assert capcheck.capacitance(5.0, 5.0) == pytest.approx(UNIT)


def test_kit_model_values():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models"
    card = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*)\)", (models / "capacitors_mod.lib").read_text(), re.M | re.I)
    assert card, "no cmim_core model"
    assert re.search(r"\bCJ=cap_carea\b", card.group(1))
    assert float(re.search(r"\bCJSW=([0-9.eE+-]+)", card.group(1)).group(1)) == pytest.approx(capcheck.FRINGE * 1e-15)
    corner = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", (models / "cornerCAP.lib").read_text(), re.M | re.S)
    area = float(re.search(r"cap_carea\s*=\s*([0-9.eE+-]+)", corner.group(1)).group(1))
    assert area == pytest.approx(capcheck.AREA * 1e-15)


def test_correct_extraction_passes(trio, capsys):
    code, lines = run(capsys, CASE_FOLDER / "trio_extracted.spice", *trio)
    assert code == 0
    assert lines[-1].startswith("capacitance check PASS: cap_array_hg")
    for name in ("C_s", "C_dac", "C_f"):
        row = next(line.split() for line in lines if line.startswith(name + " "))
        assert row[1:] == ["1", "1", f"{UNIT:.2f}", f"{UNIT:.2f}", "1.0000"]
    assert f"wiring on top = 3.60 fF, {100 * 3.6 / UNIT:.2f}% of C_s ({UNIT:.2f} fF)" in lines
    assert f"wiring on sum = 2.00 fF, {100 * 2.0 / UNIT:.2f}% of C_f ({UNIT:.2f} fF)" in lines
    assert "top to sum = 1.20 fF" in lines


def test_unit_at_twice_the_area_fails(trio, capsys):
    code, lines = run(capsys, CASE_FOLDER / "trio_double.spice", *trio)
    assert code == 1
    double = 1.5 * 50 + 0.04 * 30
    assert lines[-1] == (f"capacitance check FAIL: cap_array_hg: C_s extracted {double:.2f} fF against "
                         f"{UNIT:.2f} fF drawn, ratio {double / UNIT:.4f}, past 2%")


@pytest.mark.parametrize("width, passed", [("5.1u", True), ("5.105u", False), ("4.9u", True), ("4.895u", False)])
def test_tolerance_edges(trio, tmp_path, width, passed):
    extracted = resized(tmp_path, [("X14 sum out cap_cmim l=5u w=5u", f"X14 sum out cap_cmim l=5u w={width}")])
    _, failures, verdict, totals, hand = capcheck.check(extracted, *trio)
    assert (not failures) is passed, verdict
    assert abs(totals["C_f"] / hand["C_f"] - 1) == pytest.approx(0.02, abs=0.001)


@pytest.mark.parametrize("small, large, worst", [("C_s", "C_f", "C_s"), ("C_f", "C_s", "C_f")])
def test_worst_group_is_named(trio, tmp_path, small, large, worst):
    lines = {"C_s": "X12 top bs cap_cmim l=5u w=5u", "C_f": "X14 sum out cap_cmim l=5u w=5u"}
    extracted = resized(tmp_path, [(lines[small], lines[small].replace("w=5u", "w=4.92u")),
                                   (lines[large], lines[large].replace("w=5u", "w=5.05u"))])
    _, failures, verdict, _, _ = capcheck.check(extracted, *trio)
    assert not failures
    assert f"(worst {worst}, ratio 0.98" in verdict


def test_extracted_unit_on_other_nets_fails(trio, tmp_path):
    extracted = resized(tmp_path, [("X13 top bd", "X13 sum bd")])
    _, failures, _, _, _ = capcheck.check(extracted, *trio)
    assert failures[0] == "extracted X13 has its plates on sum and bd, which no group of the netlist has"


def test_garbled_extraction_fails(trio, capsys):
    code, lines = run(capsys, CASE_FOLDER / "trio_garbled.spice", *trio)
    assert code == 1
    assert lines == [f"capacitance check FAIL: {CASE_FOLDER / 'trio_garbled.spice'} line 20: "
                     "cannot read 'Cw2 sum vss 0.8e-15 0.1e-15'"]


@pytest.mark.parametrize("old, new, message", [
    ("X12 top bs cap_cmim l=5u w=5u", "X12 top bs cap_cmim l=5u w=5x", "cannot read w, l or m"),
    ("Cw4 bd bs 0.5e-15", "Cw4 bd bs 0.5e-15a", "cannot read 'Cw4"),
    ("Rsubstrate untied_substrate 0 1m", "M1 a b c d nmos", "cannot read 'M1"),
    (".ends cap_array_hg", "", "has no .ends"),
    (".subckt cap_array_hg", ".subckt cap_array_lg", "has no subcircuit cap_array_hg"),
    (".subckt cap_array_hg top sum out bs bd vss", ".subckt cap_array_hg top sum out bs vss bd", "differ from"),
])
def test_broken_extraction_fails(trio, tmp_path, old, new, message):
    with pytest.raises(CentroidError, match=message):
        capcheck.check(resized(tmp_path, [(old, new)]), *trio)


def test_extraction_without_parasitics_fails(trio, tmp_path):
    text = (CASE_FOLDER / "trio_extracted.spice").read_text()
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Cw")))
    with pytest.raises(CentroidError, match="holds no parasitic capacitor"):
        capcheck.check(path, *trio)


def test_missing_extraction_fails(trio, tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "absent.spice", *trio)
    assert code == 1
    assert lines == [f"capacitance check FAIL: extracted netlist {tmp_path / 'absent.spice'} is missing"]


@pytest.mark.parametrize("case, sample, feedback, hand", [("trio_between_sample.spice", 0.6, 0.3, 0.3 / 38.6),
                                                         ("trio_between_feedback.spice", 0.3, 0.6, -0.3 / 38.9)])
def test_wiring_between_plates_moves_the_ratio(trio, capsys, case, sample, feedback, hand):
    """One unit each of 38.3 fF: C_s/C_f = 38.9 / 38.6, and 38.6 / 38.9 the other way round."""
    code, lines = run(capsys, CASE_FOLDER / case, *trio)
    assert code == 0
    assert (f"wiring between the plates of C_s (top to bs) = {sample:.2f} fF, "
            f"{100 * sample / UNIT:.3f}% of C_s") in lines
    assert (f"wiring between the plates of C_f (sum to out) = {feedback:.2f} fF, "
            f"{100 * feedback / UNIT:.3f}% of C_f") in lines
    shift = 100 * ((UNIT + sample) / (UNIT + feedback) - 1)
    assert f"C_s/C_f with that wiring moves by {shift:+.3f}%" in lines
    assert shift == pytest.approx(100 * hand, abs=1e-3)
