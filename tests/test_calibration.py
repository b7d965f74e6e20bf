import math
import re

import numpy as np
import pytest
import trim_model

from menos import ROOT, conversion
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


# the fit's condition number, at 1e6

def made_up_points(first, second, gain_ratio=2.0, dac_step=DAC_STEP, counts=((4, 4), (5, 5))):
    """Two points at the inputs given, with both counts moving by one and the residues that
    gain_ratio, dac_step and no offset give; the inputs need not be ones the channel would count so."""
    points = []
    for difference, (count_hg, count_lg) in zip((first, second), counts):
        span = GAIN_LG * 4 * difference
        residue = {"hg": gain_ratio * span + dac_step * (4 - count_hg),
                   "lg": span + dac_step * (4 - count_lg)}
        points.append(cal.Point(difference, residue, {"hg": count_hg, "lg": count_lg}))
    return points


def condition(points):
    """Rank and condition number of the fit's four equations, as the fit's docstring gives them."""
    rows = []
    for point in points:
        rows.append([GAIN_LG * 4 * point.difference, 4 - point.count["hg"], 1, 0])
        rows.append([0, 4 - point.count["lg"], 0, 1])
    return np.linalg.matrix_rank(np.array(rows)), np.linalg.cond(np.array(rows))


# Inputs 1.857 uV apart give a condition number of about 1.02e6 and 1.933 uV about 0.98e6. A rank
# below 4 always comes with a condition number past 1e15, since numpy counts a singular value as zero
# only below 4 eps times the largest, so no case breaks the rank alone.

@pytest.mark.parametrize("reverse", [False, True])
def test_a_condition_number_just_past_1e6_is_refused(reverse):
    points = made_up_points(0.1, 0.1 + 1.857e-6)[::-1 if reverse else 1]
    rank, number = condition(points)
    assert rank == 4 and 1e6 < number < 1.05e6
    with pytest.raises(cal.CalibrationError, match="singular: the two inputs must differ"):
        cal.fit(points, GAIN_LG, DAC_STEP, 2.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_condition_number_just_inside_1e6_is_fitted(reverse):
    points = made_up_points(0.1, 0.1 + 1.933e-6)[::-1 if reverse else 1]
    rank, number = condition(points)
    assert rank == 4 and 0.95e6 < number < 1e6
    result = cal.fit(points, GAIN_LG, DAC_STEP, 2.0)
    assert result.gain_ratio == pytest.approx(2.0, rel=1e-6)
    assert result.dac_step == pytest.approx(DAC_STEP, rel=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_inputs_with_moving_counts_are_singular(reverse):
    points = made_up_points(0.1, 0.1)[::-1 if reverse else 1]
    rank, number = condition(points)
    assert rank == 3 and number > 1e15
    with pytest.raises(cal.CalibrationError, match="singular: the two inputs must differ"):
        cal.fit(points, GAIN_LG, DAC_STEP, 2.0)


# G and the DAC step at their bounds. With a nominal DAC step of 1.25 V the bounds are 1.0 and 1.5 V,
# and with short binary fractions for every value the fit's arithmetic is exact, so it lands on each
# bound exactly.

BOUNDS = [("gain_ratio", 1.5, -1), ("gain_ratio", 2.5, 1), ("dac_step", 1.0, -1), ("dac_step", 1.5, 1)]
NOMINAL = {"gain_ratio": 2.0, "dac_step": 1.25}


def exact_fit(name, value):
    values = {**NOMINAL, name: value}
    points = made_up_points(-0.25, 0.25, values["gain_ratio"], values["dac_step"], counts=((2, 3), (6, 5)))
    return cal.fit(points, GAIN_LG, NOMINAL["dac_step"], NOMINAL["gain_ratio"])


@pytest.mark.parametrize("name,bound,outward", BOUNDS)
def test_exactly_at_a_bound_is_fitted(name, bound, outward):
    factors = cal.GAIN_RATIO_BOUNDS if name == "gain_ratio" else cal.DAC_STEP_BOUNDS
    low, high = (factor * NOMINAL[name] for factor in factors)
    assert bound == (high if outward > 0 else low)
    assert getattr(exact_fit(name, bound), name) == bound
    inside = bound - outward * 2 ** -30
    assert getattr(exact_fit(name, inside), name) == inside


@pytest.mark.parametrize("name,bound,outward", BOUNDS)
def test_just_past_a_bound_is_refused(name, bound, outward):
    message = "G at" if name == "gain_ratio" else "DAC step at"
    with pytest.raises(cal.CalibrationError, match=message):
        exact_fit(name, bound + outward * 2 ** -30)


# the search's held inputs, at most 1 mV from the reference

def search_pixels(reference, moved):
    """The search pixels on the cycle model, held ones at the reference and the first bit's at moved."""
    trim = trim_model.trim()
    inputs = list(conversion.SEARCH[:cal.FREE_PIXELS]) + [reference, moved] + [reference] * 3
    points = []
    for index, (value, code) in enumerate(zip(inputs, trim.search_codes())):
        v_r, v_s = value if index < cal.FREE_PIXELS else (value / 2, -value / 2)
        hg, lg = trim_model.channel(code).convert(v_r, v_s, held=index >= cal.FREE_PIXELS)
        points.append(cal.Point(v_r - v_s, {"hg": hg.residue, "lg": lg.residue},
                                {"hg": hg.d_f, "lg": lg.d_f}))
    return cal.search(points, trim.search_codes(), trim, GAIN_LG, 2.0, DAC_STEP)


# Held pixels at -0.5 and +0.5 mV are exactly 1 mV apart in floating point, which pixels near the
# 0.6 V of the search cannot be. Two steps of the floating-point grid of 0.5 mV make one of 1 mV.

@pytest.mark.parametrize("sign", [1, -1])
def test_a_bit_pixel_exactly_1_mv_from_the_reference_is_weighed(sign):
    reference, moved = -sign * 5e-4, sign * 5e-4
    assert abs(moved - reference) == 1e-3
    found = search_pixels(reference, moved)
    lsb = trim_model.trim().lsb
    assert [weight / lsb for weight in found.weights] == pytest.approx([1, 2, 4, 8], rel=1e-6)
    inside = math.nextafter(math.nextafter(moved, -sign), -sign)
    assert abs(inside - reference) == math.nextafter(1e-3, 0)
    search_pixels(reference, inside)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_bit_pixel_just_past_1_mv_from_the_reference_is_refused(sign):
    reference = -sign * 5e-4
    moved = math.nextafter(math.nextafter(sign * 5e-4, sign), sign)
    assert abs(moved - reference) == math.nextafter(1e-3, 1)
    with pytest.raises(cal.CalibrationError, match="not at the held reference"):
        search_pixels(reference, moved)
