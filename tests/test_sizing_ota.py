import math

import pytest

from menos import ROOT, gmid, sizes
from menos.sizing import check, ota
from menos.spec import Spec


@pytest.fixture(scope="module")
def tables():
    return {corner: gmid.load(corner) for corner in ota.CORNERS}


@pytest.fixture(scope="module")
def design(tables):
    return ota.OtaSizer(Spec.read(ROOT / "specs/channel.toml"), tables).size()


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


def test_goals_met_at_their_worst_corners(design):
    rows = {row[0]: row for row in design.goals()}
    assert rows["tau_ns"][1] == "ss_hot" and rows["tau_ns"][4]
    assert rows["dc_gain_db"][4] and rows["current_ua"][4]


def test_committed_sizes_are_the_sizers(design, tmp_path):
    out = tmp_path / "sizes.toml"
    sizes.write(out, design.devices, design.ibias_ua, generator="menos.sizing.ota (make sizes)")
    assert out.read_text() == (ROOT / "cells/ota_sizes.toml").read_text()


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
        ota.OtaSizer(Spec.read(ROOT / "specs/channel.toml"), {c: tables[c] for c in ("tt", "ss_hot")})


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


def test_predictions_against_simulation_at_tt(design, tmp_path):
    # the tolerances are far inside a factor of 2, so a halved gm or a doubled load shows
    rows = check.compare(design, ["tt"], tmp_path, ROOT / "cells/ota.spice")
    misses = [row for row in rows if not row[6]]
    assert len(rows) == len(check.COMPARISONS)
    assert not misses, misses


@pytest.mark.parametrize("ratio", [0.5, 0.4, 2.01, "0.9", True])
def test_source_to_tail_outside_its_range_fails(tables, ratio):
    with pytest.raises(ValueError, match="source_to_tail"):
        ota.OtaSizer(Spec.read(ROOT / "specs/channel.toml"), tables, source_to_tail=ratio)


def test_lower_source_ratio_settles_slower(tables, tmp_path):
    # the study behind SOURCE_TO_TAIL, in both orders of the ratios
    rows = check.source_study([0.9, 0.75], tables, tmp_path)
    assert rows[0][3] < rows[1][3]
    assert [row[0] for row in check.source_study([0.75, 0.9], tables, tmp_path)] == [0.75, 0.9]
