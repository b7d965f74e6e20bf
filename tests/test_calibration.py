import re

import pytest

from menos import ROOT
from menos import calibration as cal
from menos.modulator import model

GAIN_LG = 0.5
DAC_STEP = 2 * (4 / 6) * 0.4
FULL_SCALE = 4 * (4 / 6) * 0.4 / GAIN_LG


def channel(feedback=6, sample_hg=6, sample_lg=3, **options):
    return model.Channel.from_units(feedback, sample_hg, sample_lg, 4, 0.4, vcm=0.0, **options)


def point(chan, difference):
    hg, lg = chan.convert(difference / 2, -difference / 2)
    return cal.Point(difference, {"hg": hg.residue, "lg": lg.residue}, {"hg": hg.d_f, "lg": lg.d_f})


def fitted(chan, first=-0.3, second=0.31):
    return cal.fit([point(chan, first), point(chan, second)], GAIN_LG, DAC_STEP, 2.0)


def worst_error_pct(chan, result):
    worst = 0.0
    for step in range(41):
        difference = -0.5 + step * 0.025
        found = point(chan, difference)
        for modulator in cal.MODULATORS:
            value = cal.reconstruct(modulator, found.residue[modulator], found.count[modulator], result,
                                    GAIN_LG)
            worst = max(worst, abs(value - difference) / FULL_SCALE * 100)
    return worst


# design review R3: one V_cm per modulator

@pytest.mark.parametrize("offsets", [(0.002, -0.002), (-0.002, 0.002)])
def test_opposite_offsets_are_calibrated_out(offsets):
    chan = channel(hg_ota_offset=offsets[0], lg_ota_offset=offsets[1])
    result = fitted(chan)
    assert worst_error_pct(chan, result) < 0.05
    # 2M (g + k) V_os of each modulator, by hand
    assert result.vcm["hg"] == pytest.approx(8 * (1 + 4 / 6) * offsets[0], abs=1e-9)
    assert result.vcm["lg"] == pytest.approx(8 * (0.5 + 4 / 6) * offsets[1], abs=1e-9)


def test_a_shared_vcm_would_not_do():
    chan = channel(hg_ota_offset=0.002, lg_ota_offset=-0.002)
    shared = cal.Fit(2.0, DAC_STEP, {"hg": 0.004, "lg": 0.004})
    assert worst_error_pct(chan, shared) > 0.5


def test_fitted_values_by_hand_at_one_point():
    # the worked example of the design notes: HG residue 66.667 mV with D_F = 5 is 0.15 V
    ideal = cal.Fit(2.0, DAC_STEP, {"hg": 0.0, "lg": 0.0})
    assert cal.reconstruct("hg", 0.0666667, 5, ideal, GAIN_LG) == pytest.approx(0.15, abs=1e-6)
    assert cal.reconstruct("lg", 0.0666667, 4, ideal, GAIN_LG) == pytest.approx(0.0666667 / 2, abs=1e-6)


def test_fitted_g_against_the_netlist():
    units = {}
    for modulator in cal.MODULATORS:
        body = (ROOT / f"cells/cap_array_{modulator}.spice").read_text()
        units[modulator] = {kind: len(re.findall(rf"^XC{kind}\d+ ", body, re.MULTILINE)) for kind in ("s", "f")}
    ratio = (units["hg"]["s"] / units["hg"]["f"]) / (units["lg"]["s"] / units["lg"]["f"])
    assert ratio == 2.0
    result = fitted(channel(units["hg"]["f"], units["hg"]["s"], units["lg"]["s"]))
    assert result.gain_ratio == pytest.approx(ratio, rel=1e-9)


def test_swapped_modulators_are_refused():
    chan = channel()
    points = []
    for difference in (-0.3, 0.31):
        found = point(chan, difference)
        points.append(cal.Point(difference, {"hg": found.residue["lg"], "lg": found.residue["hg"]},
                                {"hg": found.count["lg"], "lg": found.count["hg"]}))
    with pytest.raises(cal.CalibrationError, match="G at 0.5000"):
        cal.fit(points, GAIN_LG, DAC_STEP, 2.0)


def test_a_mismatched_g_is_found():
    chan = channel(sample_hg=6.03)
    result = fitted(chan)
    assert result.gain_ratio == pytest.approx(2.01, rel=1e-9)
    assert worst_error_pct(chan, result) < 1e-9


# refusals

def test_points_that_leave_d_f_unchanged_are_singular():
    chan = channel()
    with pytest.raises(cal.CalibrationError, match="singular"):
        fitted(chan, -0.005, 0.005)


def test_equal_points_are_singular():
    chan = channel()
    with pytest.raises(cal.CalibrationError, match="singular"):
        fitted(chan, 0.2, 0.2)


def test_g_just_inside_and_past_its_bounds():
    assert fitted(channel(sample_hg=6 * 1.249)).gain_ratio == pytest.approx(2 * 1.249)
    with pytest.raises(cal.CalibrationError, match="outside 1.5 to 2.5"):
        fitted(channel(sample_hg=6 * 1.251))


def test_dac_step_past_its_bounds():
    chan = model.Channel.from_units(6, 6, 3, 4, 0.4 * 1.25, vcm=0.0)
    with pytest.raises(cal.CalibrationError, match="DAC step"):
        cal.fit([point(chan, -0.3), point(chan, 0.31)], GAIN_LG, DAC_STEP, 2.0)


def test_offset_past_its_bound():
    chan = channel(hg_ota_offset=0.025)
    with pytest.raises(cal.CalibrationError, match="hg offset"):
        fitted(chan)


@pytest.mark.parametrize("points,message", [
    ([], "exactly two"),
    ([cal.Point(0.1, {"hg": 0.0, "lg": 0.0}, {"hg": 4, "lg": 4})] * 3, "exactly two"),
    ([cal.Point(0.1, {"hg": 0.0}, {"hg": 4, "lg": 4})] * 2, "hg and lg"),
    ([cal.Point("0.1", {"hg": 0.0, "lg": 0.0}, {"hg": 4, "lg": 4})] * 2, "must be a number"),
    ([cal.Point(0.1, {"hg": float("nan"), "lg": 0.0}, {"hg": 4, "lg": 4})] * 2, "hg residue"),
    ([cal.Point(0.1, {"hg": 0.0, "lg": 0.0}, {"hg": 9, "lg": 4})] * 2, "from 0 to 8"),
    ([cal.Point(0.1, {"hg": 0.0, "lg": 0.0}, {"hg": 4.0, "lg": 4})] * 2, "whole number"),
])
def test_garbled_points_fail(points, message):
    with pytest.raises(cal.CalibrationError, match=message):
        cal.fit(points, GAIN_LG, DAC_STEP, 2.0)


def test_reconstruct_refuses_garbled_input():
    ideal = cal.Fit(2.0, DAC_STEP, {"hg": 0.0, "lg": 0.0})
    with pytest.raises(cal.CalibrationError, match="unknown modulator"):
        cal.reconstruct("mg", 0.0, 4, ideal, GAIN_LG)
    with pytest.raises(cal.CalibrationError, match="count"):
        cal.reconstruct("hg", 0.0, -1, ideal, GAIN_LG)
