import math

import pytest

from menos import ROOT, corners, gmid, netlist, sizes, spice
from menos.sizing import check, ota
from menos.spec import Spec, SpecError

SPEC = ROOT / "specs/channel.toml"


@pytest.fixture(scope="module")
def tables():
    return {corner: gmid.load(corner) for corner in ota.CORNERS}


@pytest.fixture(scope="module")
def designs(tables):
    spec = Spec.read(SPEC)
    return {modulator: ota.OtaSizer(spec, tables, modulator=modulator).size() for modulator in ("hg", "lg")}


@pytest.fixture(scope="module")
def design(designs):
    return designs["hg"]


def test_worst_in_both_orders():
    assert ota.worst({"tt": 5.0, "ss_hot": 6.0}, "max") == ("ss_hot", 6.0)
    assert ota.worst({"ss_hot": 6.0, "tt": 5.0}, "max") == ("ss_hot", 6.0)
    assert ota.worst({"tt": 80.0, "ss_hot": 79.0}, "min") == ("ss_hot", 79.0)
    assert ota.worst({"ss_hot": 79.0, "tt": 80.0}, "min") == ("ss_hot", 79.0)


@pytest.mark.parametrize("values,sense", [({}, "max"), ({"tt": math.nan}, "max"),
                                          ({"tt": "5.8"}, "max"), ({"tt": 1.0}, "worst")])
def test_worst_refuses_garbled_input(values, sense):
    with pytest.raises(ValueError):
        ota.worst(values, sense)


@pytest.mark.parametrize("modulator", ["hg", "lg"])
def test_goals_met_at_their_worst_corners(designs, modulator):
    rows = {row[0]: row for row in designs[modulator].goals()}
    assert rows["tau_ns"][1] == "ss_hot" and rows["tau_ns"][4]
    assert rows["dc_gain_db"][4] and rows["current_ua"][4]


def test_lg_tail_set_by_settling(designs, tables):
    # one unit less still meets tau with the margin but settles too slowly for LG's goal
    limit = 48.0
    sizer = ota.OtaSizer(Spec.read(SPEC), tables, modulator="lg")
    lower = sizer._design(designs["lg"].units - 1)
    assert max(lower.figures(c)["tau_ns"] for c in ota.CORNERS) <= 5.8 / 1.1
    assert max(lower.figures(c)["settle_ns"] for c in ota.CORNERS) > limit
    assert max(designs["lg"].figures(c)["settle_ns"] for c in ota.CORNERS) <= limit


@pytest.mark.parametrize("modulator", ["hg", "lg"])
def test_settling_goal_met(designs, modulator):
    rows = {row[0]: row for row in designs[modulator].goals()}
    assert rows["settle_ns"][3] == {"hg": 50.0, "lg": 48.0}[modulator] and rows["settle_ns"][4]


def test_each_modulator_within_its_own_current(designs):
    hg, lg = ({row[0]: row for row in designs[m].goals()}["current_ua"] for m in ("hg", "lg"))
    assert hg[3] == 150 and lg[3] == 135
    assert lg[2] < hg[2]


@pytest.mark.parametrize("modulator", ["hg", "lg"])
def test_committed_sizes_are_the_sizers(designs, tmp_path, modulator):
    design = designs[modulator]
    out = tmp_path / "sizes.toml"
    sizes.write(out, design.devices, design.ibias_ua, generator="menos.sizing.ota (make sizes)")
    assert out.read_text() == (ROOT / "cells" / ota.SIZES_FILES[modulator]).read_text()


def test_lg_feedback_factor_by_hand(designs):
    # C_f / (C_f + C_s + C_dac + C_in + C_p) with the LG sampling capacitor of 3 units
    for modulator, c_s in (("hg", 0.9e-12), ("lg", 0.45e-12)):
        design = designs[modulator]
        c_in = 2.0 / 3.0 * design.operating_point("tt")["min"]["cgg"]
        expected = 0.9e-12 / (0.9e-12 + c_s + 0.6e-12 + c_in + 0.15e-12)
        assert design.figures("tt")["beta"] == pytest.approx(expected, rel=1e-9)
        assert design.spec.beta_and_load(c_in, modulator)[0] == pytest.approx(expected, rel=1e-9)


def test_unknown_modulator_fails(tables):
    with pytest.raises(SpecError, match="modulator"):
        ota.OtaSizer(Spec.read(SPEC), tables, modulator="mg")


@pytest.mark.parametrize("modulator", ["hg", "lg"])
def test_fingers_within_the_budget(designs, modulator):
    devices = designs[modulator].devices
    assert ota.finger_count(devices) <= ota.FINGER_BUDGET == 40
    assert set(ota.PAIRED) | {"mpc", "mnc"} <= set(ota.EVEN)
    for name in ota.EVEN:
        assert devices[name].ng % 2 == 0
    for dev in devices.values():
        assert dev.w / dev.ng <= ota.FINGER_MAX_UM + 1e-9


def test_finger_budget_just_past_the_limit():
    at_limit = {"min": ota.Device("nmos", 40.0, 0.6, 4), "mtail": ota.Device("nmos", 32.0, 2.0, 32)}
    assert ota.check_finger_budget(at_limit) == 40
    over = dict(at_limit, mtail=ota.Device("nmos", 33.0, 2.0, 33))
    with pytest.raises(ota.FingerBudgetError, match="41 fingers"):
        ota.check_finger_budget(over)


def test_sizer_over_the_budget_names_the_count(tables, monkeypatch):
    # the earlier 20 um fingers take more than 40
    monkeypatch.setattr(ota, "FINGER_MAX_UM", 20.0)
    with pytest.raises(ota.FingerBudgetError, match=r"the OTA has \d+ fingers, more than its budget of 40"):
        ota.OtaSizer(Spec.read(SPEC), tables).size()


@pytest.mark.parametrize("width,paired,count", [(35.0, False, 1), (35.05, False, 2), (35.0, True, 2),
                                                (70.05, True, 4), (105.0, False, 3)])
def test_fewest_fingers_at_the_width_limit(width, paired, count):
    assert ota.fingers(width, paired)[0] == count


@pytest.mark.parametrize("modulator", ["hg", "lg"])
def test_narrow_finger_gain_against_op(tmp_path, modulator):
    # the committed source finger and the mpb1 finger of sg13_hv_pmos at L = 1 um, gate and drain as a source's
    devices, _ = sizes.read(ROOT / "cells" / ota.SIZES_FILES[modulator])
    source, reference = devices["mps"], devices["mpb1"]
    wide, narrow = source["w"] / source["ng"], reference["w"]
    for corner_name in ota.CORNERS:
        corner = corners.get(corner_name)
        deck = "\n".join([
            "narrow and wide pmos fingers", f".lib cornerMOShv.lib {corner.mos_lib}", f".temp {corner.temp}",
            "vg g 0 -0.85", "vd d 0 -0.5",
            f"x1 d g 0 0 sg13_hv_pmos w={narrow}u l=1u ng=1", f"x2 d g 0 0 sg13_hv_pmos w={wide:g}u l=1u ng=1",
            ".control", "op", "print @n.x1.nsg13_hv_pmos[ids] @n.x2.nsg13_hv_pmos[ids]", ".endc", ".end"])
        figures = spice.parse_figures(spice.ngspice(deck, tmp_path / corner_name))
        simulated = (figures["@n.x2.nsg13_hv_pmos[ids]"] / wide) / (figures["@n.x1.nsg13_hv_pmos[ids]"] / narrow)
        sized = {"mps": ota.Device("pmos", source["w"], 1.0, source["ng"]),
                 "mpb1": ota.Device("pmos", narrow, 1.0, 1)}
        predicted = ota.Design(sized, 5.0, Spec.read(SPEC), None).narrow_gain(corner_name)
        assert predicted == pytest.approx(simulated, rel=0.003)
        assert abs(simulated - 1) > 0.015


@pytest.mark.parametrize("modulator", ["hg", "lg"])
def test_nmos_fingers_copy_by_width_against_op(tmp_path, modulator):
    # the tail and mnb1 fingers against a copy of the reference diode's finger, on the diode's gate
    devices, ibias_ua = sizes.read(ROOT / "cells" / ota.SIZES_FILES[modulator])
    widths = {name: devices[name]["w"] / devices[name]["ng"] for name in ("mnb0", "mtail", "mnb1")}
    for corner_name in ota.CORNERS:
        corner = corners.get(corner_name)
        deck = ["wide and narrow nmos fingers at l = 2 um", f".lib cornerMOShv.lib {corner.mos_lib}",
                f".temp {corner.temp}", f"iref 0 g {ibias_ua / devices['mnb0']['ng']:g}u",
                "vd d 0 0.9", f"xd g g 0 0 sg13_hv_nmos w={widths['mnb0']:g}u l=2u ng=1"]
        deck += [f"x{name} d g 0 0 sg13_hv_nmos w={width:g}u l=2u ng=1" for name, width in widths.items()]
        deck += [".control", "op", "print " + " ".join(f"@n.x{name}.nsg13_hv_nmos[ids]" for name in widths),
                 ".endc", ".end"]
        figures = spice.parse_figures(spice.ngspice("\n".join(deck), tmp_path / corner_name))
        density = {name: figures[f"@n.x{name}.nsg13_hv_nmos[ids]"] / width for name, width in widths.items()}
        for name in ("mtail", "mnb1"):
            assert density[name] / density["mnb0"] == pytest.approx(1.0, abs=0.012), f"{name} at {corner_name}"


def test_sources_keep_up_with_the_tail(design):
    current = design.currents("tt")
    assert current["mps"] >= ota.SOURCE_TO_TAIL * current["mtail"]


def test_halved_tail_predicted_to_fail_settling(design):
    limit = 62.5
    for corner in ota.CORNERS:
        assert design.figures(corner, tail_scale=0.5)["settle_ns"] > limit


def test_settling_verdict_just_past_the_limit():
    assert ota.settling_verdict(62.6, 62.5) == "fails"
    assert ota.settling_verdict(62.4, 62.5) == "passes"
    with pytest.raises(ValueError):
        ota.settling_verdict(math.nan, 62.5)


def test_missing_corner_table_fails(tables):
    with pytest.raises(KeyError, match="ff_cold"):
        ota.OtaSizer(Spec.read(SPEC), {c: tables[c] for c in ("tt", "ss_hot")})


def test_diode_carries_its_current(tables):
    table = tables["tt"]
    device = ota.diode_for(table, "nmos", 1.3, 1.2e-6)
    density = table.lookup("nmos", "ID_W", l=device.l, vds=1.3, vgs=1.3)
    assert density * device.w == pytest.approx(1.2e-6, rel=0.05)
    with pytest.raises(ValueError, match="no nmos diode"):
        ota.diode_for(table, "nmos", 1.3, 1e-3)


def test_within_just_past_the_tolerance():
    assert check.within(1.29, 1.0, "rel", 0.30)
    assert not check.within(1.31, 1.0, "rel", 0.30)
    assert check.within(82.9, 80.0, "abs", 3.0)
    assert not check.within(83.1, 80.0, "abs", 3.0)
    with pytest.raises(ValueError):
        check.within(math.nan, 1.0, "rel", 0.3)
    with pytest.raises(ValueError):
        check.within(1.0, 0.0, "rel", 0.3)
    with pytest.raises(ValueError):
        check.within(1.0, 1.0, "ratio", 0.3)


@pytest.mark.parametrize("modulator", ["hg", "lg"])
def test_predictions_against_simulation_at_tt(designs, tmp_path, modulator):
    # the tolerances are far inside a factor of 2, so a halved gm or a doubled load shows
    cells = tmp_path / "ota.spice"
    netlist.render_ota(ROOT / "cells" / ota.SIZES_FILES[modulator], cells)
    rows = check.compare(designs[modulator], ["tt"], tmp_path, cells)
    misses = [row for row in rows if not row[6]]
    assert len(rows) == len(check.COMPARISONS)
    assert {row[1] for row in rows} == {f"{modulator.upper()} tt"}
    assert not misses, misses


def farads(text):
    scale = {"p": 1e-12, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]]


def test_benches_hold_the_hg_capacitors_of_the_specification():
    values = check.integrator_parameters(Spec.read(SPEC), "hg")
    for deck in check.BENCHES.values():
        _, held = check.parameters(deck)
        for key, text in held.items():
            if key in values:
                assert farads(text) == pytest.approx(values[key], rel=1e-9), (deck.name, key)


def test_lg_bench_copies_take_the_lg_sampling_capacitor(tmp_path):
    decks = check.benches(Spec.read(SPEC), "lg", tmp_path)
    assert check.parameters(decks["step"])[1]["cs"] == "4.5e-13"
    assert check.parameters(decks["noise"])[1]["cs"] == "4.5e-13"
    assert check.parameters(decks["ac"])[1]["csum"] == "1.2e-12"
    assert check.parameters(decks["ac"])[1]["cf"] == "9e-13"
    assert "vdrv drv 0 pwl(0 1.65 10n 1.65 10.05n -0.35)" in decks["step"].read_text()
    assert check.benches(Spec.read(SPEC), "hg", tmp_path) == check.BENCHES


def test_hg_drive_is_the_bench_drive():
    spec = Spec.read(SPEC)
    assert check.drive_level(spec, "hg") == pytest.approx(0.65)
    assert "10.05n 0.65)" in check.BENCHES["step"].read_text()
    assert check.drive_level(spec, "lg") == pytest.approx(-0.35)


def test_drive_needs_its_line(tmp_path):
    deck = tmp_path / "step.sp"
    deck.write_text("step\n.param cs=1p\nvdrv drv 0 dc 1.65\n.end\n")
    with pytest.raises(spice.SpiceError, match="vdrv"):
        check.with_drive(deck, -0.35)


def test_bench_copy_refuses_a_missing_parameter(tmp_path):
    with pytest.raises(spice.SpiceError, match="sets no parameter cs"):
        check.with_parameters(check.BENCHES["ac"], {"cs": 0.45e-12}, tmp_path / "ac.sp")
    deck = tmp_path / "bare.sp"
    deck.write_text("bare deck\nr1 a 0 1k\n.end\n")
    with pytest.raises(spice.SpiceError, match="no .param line"):
        check.with_parameters(deck, {"cs": 0.45e-12}, tmp_path / "out.sp")


@pytest.mark.parametrize("ratio", [0.5, 0.4, 2.01, "0.9", True])
def test_source_to_tail_outside_its_range_fails(tables, ratio):
    with pytest.raises(ValueError, match="source_to_tail"):
        ota.OtaSizer(Spec.read(SPEC), tables, source_to_tail=ratio)


def test_lower_source_ratio_settles_slower(tables, tmp_path):
    # the study behind SOURCE_TO_TAIL, in both orders of the ratios
    rows = check.source_study([0.9, 0.75], tables, tmp_path)
    assert rows[0][3] < rows[1][3]
    assert [row[0] for row in check.source_study([0.75, 0.9], tables, tmp_path)] == [0.75, 0.9]
