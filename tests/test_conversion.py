import math
import subprocess
import sys

import pytest

import trim_model
from menos import ROOT, conversion, corners, logic_check
from menos.modulator import model
from menos.modulator import reconstruction as rec
from menos.spec import Spec

CASES = "conversion"


def nominal():
    return conversion.Nominal.from_spec(Spec.read(ROOT / "specs/channel.toml"),
                                        corners.row_limit("reconstruction_error"))


def channel(**options):
    return model.Channel.from_units(6, 6, 3, 4, 0.4, vcm=0.0, **options)


def lines_for(index, v_r, v_s, hg, lg, flag=None):
    """Data lines of one pixel as the bench writes them, from two model conversions."""
    flag = hg.extreme if flag is None else flag
    out = [f"pixel {index} {v_r * 1e3:.6g} {v_s * 1e3:.6g} {hg.residue * 1e3:.6g} "
           f"{lg.residue * 1e3:.6g} {hg.d_r} {hg.d_s} {lg.d_r} {lg.d_s} {int(flag)}"]
    for cycle, (a, b) in enumerate(zip(hg.trace, lg.trace)):
        out.append(f"code {index} {cycle} {a.code} {b.code}")
    return out


def write(path, pixels, supply="supply -2.5e-4 -1e-6 0 -3e-6 3e-6"):
    """A data file with a clean trim search at code 0 and the conversion at code 8."""
    lines = trim_model.search_lines() + ["trim 8", supply]
    for index, (v_r, v_s, hg, lg) in enumerate(pixels):
        lines += lines_for(index, v_r, v_s, hg, lg)
    path.write_text("\n".join(lines) + "\n")
    return path


def model_pixels(points, **options):
    chan = channel(**options)
    return [(v_r, v_s, *chan.convert(v_r, v_s)) for v_r, v_s in points]


# reading the bench's data

def test_committed_case_reads(cases):
    data = conversion.read(cases / CASES / "two_pixels.dat", pixels=2)
    assert [p.index for p in data.pixels] == [0, 1]
    assert data.pixels[0].v_r == pytest.approx(0.15)
    assert data.pixels[0].codes["hg"] == [1, 0, 1, 1, 1, 0, 1, 0]
    assert data.pixels[0].d_r == {"hg": 3, "lg": 2}


@pytest.mark.parametrize("case,message", [
    ("none.dat", "is missing"),
    ("garbled_number.dat", "could not convert"),
    ("missing_code.dat", "cycle 7 is missing"),
    ("count_too_large.dat", "from 0 to 4"),
    ("duplicate_pixel.dat", "given twice"),
    ("no_supply.dat", "no supply line"),
    ("unknown_line.dat", "unknown line"),
    ("short_pixel.dat", "expected 10 values"),
    ("nan_residue.dat", "not finite"),
])
def test_bad_data_fails(cases, case, message):
    with pytest.raises(conversion.ConversionError, match=message):
        conversion.read(cases / CASES / case, pixels=2)


def test_missing_pixel_fails(cases):
    with pytest.raises(conversion.ConversionError, match=r"pixels \[2\]"):
        conversion.read(cases / CASES / "two_pixels.dat", pixels=3)


# supply current: the magnitudes of the average currents, hand-summed

def test_supply_current_against_a_hand_sum(cases):
    data = conversion.read(cases / CASES / "two_pixels.dat", pixels=2)
    assert conversion.supply_current_ua(data) == pytest.approx(250 + 1 + 0 + 3 + 3)


# reconstruction at one point: a hand calculation and the cycle model

def test_full_scale_and_threshold_by_hand():
    values = nominal()
    assert values.full_scale == pytest.approx(4 * (4 / 6) * 0.4 / 0.5)
    assert values.threshold == pytest.approx((0.5 - 0.25) / 100 * 2.1333, rel=1e-4)


def test_reconstruction_against_a_hand_calculation(cases):
    data = conversion.read(cases / CASES / "two_pixels.dat", pixels=2)
    values, choice, kept = conversion.reconstruct(data.pixels[0], nominal())
    # HG: (66.667 mV + 2 (2/3) 0.4 V) / 4 with D_F = 5
    assert values["hg"] == pytest.approx((0.066667 + 2 * (2 / 3) * 0.4) / 4, abs=1e-6)
    assert values["hg"] == pytest.approx(0.15, abs=1e-5)
    assert choice == "hg" and kept == values["hg"]


@pytest.mark.parametrize("v_r,v_s", [(0.15, 0.0), (-0.2, 0.1), (0.45, -0.5), (0.0, 0.0)])
def test_reconstruction_against_the_cycle_model(tmp_path, v_r, v_s):
    path = write(tmp_path / "c.dat", model_pixels([(v_r, v_s)]))
    pixel = conversion.read(path, pixels=1).pixels[0]
    values, _, _ = conversion.reconstruct(pixel, nominal())
    assert values["lg"] == pytest.approx(v_r - v_s, abs=2e-6)
    if abs(v_r) < 0.26 and abs(v_s) < 0.26:
        assert values["hg"] == pytest.approx(v_r - v_s, abs=2e-6)


def test_swapped_sign_is_far_off(tmp_path):
    path = write(tmp_path / "c.dat", model_pixels([(-0.15, 0.15)]))
    pixel = conversion.read(path, pixels=1).pixels[0]
    values, _, _ = conversion.reconstruct(pixel, nominal())
    assert values["hg"] == pytest.approx(-0.3, abs=1e-5)
    assert abs(values["hg"] - 0.3) > 0.5


# the select threshold, at the limit and just past it, with HG clipped by a few millivolts

def clipped(depth):
    """An HG pixel clipped by depth in its reset half, beside an unclipped LG one."""
    v_r, v_s = 0.35, 0.25
    free = channel().hg.convert("cms", v_r, v_s)
    peak = max(abs(c.state) for c in free.trace)
    hg = channel(hg_swing=peak - depth).hg.convert("cms", v_r, v_s)
    lg = channel().lg.convert("cms", v_r, v_s)
    return v_r, v_s, hg, lg


def test_a_small_clip_keeps_hg_and_a_larger_one_takes_lg(tmp_path):
    values = nominal()
    # a clip of d leaves d/(g M) = d/4 on HG's result
    small = write(tmp_path / "s.dat", [clipped(4 * values.threshold - 0.002)])
    large = write(tmp_path / "l.dat", [clipped(4 * values.threshold + 0.002)])
    pixel = conversion.read(small, pixels=1).pixels[0]
    assert not pixel.saturated
    assert conversion.reconstruct(pixel, values)[1] == "hg"
    assert conversion.reconstruct(conversion.read(large, pixels=1).pixels[0], values)[1] == "lg"


@pytest.mark.parametrize("sign", [1, -1])
def test_select_at_the_threshold_and_just_past_it(sign):
    threshold = nominal().threshold
    kept = 0.1 + sign * threshold
    assert rec.select(kept, 0.1, False, 0.2, threshold, 0.7) == ("hg", kept)
    assert rec.select(0.1 + sign * (threshold + 1e-6), 0.1, False, 0.2, threshold, 0.7)[0] == "lg"


def test_select_takes_lg_for_a_flag_or_a_residue_out_of_range():
    assert rec.select(0.1, 0.1, True, 0.2, 0.005, 0.7)[0] == "lg"
    assert rec.select(0.1, 0.1, False, 0.7, 0.005, 0.7)[0] == "hg"
    assert rec.select(0.1, 0.1, False, 0.7001, 0.005, 0.7)[0] == "lg"
    assert rec.select(0.1, 0.1, False, -0.7001, 0.005, 0.7)[0] == "lg"


@pytest.mark.parametrize("limit,lg_error,full_scale,message", [
    (0.5, 0.5, 2.0, "leaves nothing"),
    (0.5, 0.6, 2.0, "leaves nothing"),
    (0.5, 0.25, 0.0, "full scale"),
    (math.nan, 0.25, 2.0, "limit"),
    (0.5, "0.25", 2.0, "LG error"),
])
def test_threshold_refuses_bad_values(limit, lg_error, full_scale, message):
    with pytest.raises(model.ModelError, match=message):
        rec.agreement_threshold(limit, lg_error, full_scale)


def test_select_refuses_garbled_values():
    with pytest.raises(model.ModelError, match="HG flag"):
        rec.select(0.1, 0.1, 1, 0.2, 0.005, 0.7)
    with pytest.raises(model.ModelError, match="HG value"):
        rec.select(math.nan, 0.1, False, 0.2, 0.005, 0.7)
    with pytest.raises(model.ModelError, match="agreement threshold"):
        rec.select(0.1, 0.1, False, 0.2, 0.0, 0.7)


# the worst pixel, in both orders

def test_error_picks_the_worst_pixel_in_both_orders(tmp_path):
    values = nominal()
    good = model_pixels([(0.1, 0.0)])[0]
    off = list(model_pixels([(0.2, 0.0)])[0])
    off[0] += 0.004                        # v_r read 4 mV high, so both results are 4 mV low
    for order, worst in (([good, off], 1), ([off, good], 0)):
        data = conversion.read(write(tmp_path / f"e{worst}.dat", order), pixels=2)
        error, where, kept_lg = conversion.error_pct_fs(data.pixels, values)
        assert where == worst
        assert error == pytest.approx(0.004 / values.full_scale * 100, rel=1e-3)
        assert kept_lg == 0
    with pytest.raises(conversion.ConversionError, match="no pixel"):
        conversion.error_pct_fs([], values)


# the logic's own consistency

def test_counts_that_disagree_with_the_codes_are_reported(tmp_path):
    pixel = conversion.read(write(tmp_path / "c.dat", model_pixels([(0.1, 0.0)])), pixels=1).pixels[0]
    assert conversion.check_counts(pixel) == []
    pixel.d_s["lg"] += 1
    assert "lg: counts" in conversion.check_counts(pixel)[0]
    pixel.d_s["lg"] -= 1
    pixel.saturated = True
    assert "HG flag" in conversion.check_counts(pixel)[0]


def test_a_saturated_pixel_is_flagged_by_its_counts(tmp_path):
    pixel = conversion.read(write(tmp_path / "c.dat", model_pixels([(0.5, -0.5)], hg_swing=0.8)),
                            pixels=1).pixels[0]
    assert pixel.d_r["hg"] + pixel.d_s["hg"] in (0, 8)
    assert conversion.check_counts(pixel) == []


# the channel's codes held to the model

def test_model_codes_follow_the_model(tmp_path):
    values = nominal()
    for v_r, v_s, hg, lg in model_pixels(logic_check.POINTS):
        pixel = conversion.read(write(tmp_path / "c.dat", [(v_r, v_s, hg, lg)]), pixels=1).pixels[0]
        for mod in ("hg", "lg"):
            faults, state = conversion.follow_model(pixel, conversion.model_for(values, mod), mod, 0.05)
            assert faults == []
            assert state == pytest.approx(pixel.residue[mod], abs=1e-6)


def test_a_code_flipped_far_from_the_threshold_is_a_mismatch(tmp_path):
    values = nominal()
    pixel = conversion.read(write(tmp_path / "c.dat", model_pixels([(0.15, -0.15)])), pixels=1).pixels[0]
    pixel.codes["hg"][3] ^= 1
    faults, _ = conversion.follow_model(pixel, conversion.model_for(values, "hg"), "hg", 0.05)
    assert faults and "cycle 3" in faults[0]


def test_inverted_inv_is_a_mismatch(tmp_path):
    """With INV inverted the loop integrates v_r inverting and v_s non-inverting."""
    values = nominal()
    pixels = []
    for v_r, v_s in logic_check.POINTS:
        hg, lg = channel().convert(-v_r, -v_s)
        pixels.append((v_r, v_s, hg, lg))
    data = conversion.read(write(tmp_path / "c.dat", pixels), pixels=len(pixels))
    assert len(logic_check.compare(data, values, logic_check.POINTS)) > len(pixels)


def test_a_clean_model_run_passes_the_logic_check(tmp_path):
    data = conversion.read(write(tmp_path / "c.dat", model_pixels(logic_check.POINTS)),
                           pixels=len(logic_check.POINTS))
    assert logic_check.compare(data, nominal(), logic_check.POINTS) == []


@pytest.mark.parametrize("hg_offset,lg_offset", [(0.004, -0.006), (-0.006, 0.004)])
def test_fixed_offsets_are_taken_out_of_the_logic_check(tmp_path, hg_offset, lg_offset):
    # a fixed charge every cycle, as the top plate switches leave it, read from the v_r = v_s pixels
    pixels = model_pixels(logic_check.POINTS, hg_ota_offset=hg_offset, lg_ota_offset=lg_offset)
    data = conversion.read(write(tmp_path / "c.dat", pixels), pixels=len(pixels))
    found = logic_check.offsets(data, nominal(), logic_check.POINTS)
    assert found["hg"] != pytest.approx(0, abs=0.01) and found["lg"] != pytest.approx(0, abs=0.01)
    assert (found["hg"] > found["lg"]) == (hg_offset > lg_offset)
    assert logic_check.compare(data, nominal(), logic_check.POINTS) == []


def test_offsets_need_a_pixel_with_equal_levels(tmp_path):
    points = [(0.15, -0.15), (-0.2, 0.1)]
    data = conversion.read(write(tmp_path / "c.dat", model_pixels(points)), pixels=len(points))
    with pytest.raises(ValueError, match="v_r = v_s"):
        logic_check.offsets(data, nominal(), points)


def test_band_must_be_positive(tmp_path):
    pixel = conversion.read(write(tmp_path / "c.dat", model_pixels([(0.1, 0.0)])), pixels=1).pixels[0]
    with pytest.raises(conversion.ConversionError, match="band"):
        conversion.follow_model(pixel, conversion.model_for(nominal(), "hg"), "hg", 0)


# the deck and its post script

def deck_pwl(text, search):
    """Breakpoints of the deck's vin source, its expressions taken with search = 0 or 1."""
    lines = text.splitlines()
    first = lines.index("vin vin 0 pwl(")
    words = []
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].replace(")", " ").split()
    values = []
    for word in words:
        if word.startswith("{"):
            word = str(eval(word.strip("{}"), {"search": search}))
        values.append(float(word[:-1]) if word.endswith("n") else float(word))
    return list(zip(values[0::2], values[1::2]))


def test_committed_ramp_is_the_one_the_tools_use():
    text = (ROOT / "benches/conversion.sp").read_text()
    for search, points in ((0, conversion.PIXELS), (1, conversion.SEARCH)):
        wanted = [value for pair in logic_check.pwl(points, 1.65) for value in pair]
        found = [value for pair in deck_pwl(text, search) for value in pair]
        assert found[:len(wanted)] == pytest.approx(wanted, abs=2e-5)
    assert "let pixels = 18" in text and "let search_pixels = 7" in text
    xs = [v_r - v_s for v_r, v_s in conversion.RAMP]
    assert min(xs) == pytest.approx(-0.98) and max(xs) == pytest.approx(0.98)
    assert any(abs(v_r) > 0.267 for v_r, _ in conversion.RAMP)


def test_deck_for_a_few_points():
    text = logic_check.deck(logic_check.POINTS, 1.65)
    assert "let pixels = 6" in text and "let search_pixels = 0" in text
    assert "5500n 1.85" in text
    with pytest.raises(ValueError, match="let pixels"):
        logic_check.deck(logic_check.POINTS, 1.65, text.replace("let pixels = 6", "let count = 6"))
    with pytest.raises(ValueError, match="let pixels"):
        logic_check.deck(logic_check.POINTS, 1.65, text + "let pixels = 6\n")


def test_post_script_prints_every_figure(tmp_path):
    write(tmp_path / "conversion.dat", model_pixels(conversion.PIXELS, hg_swing=0.8, lg_swing=0.8))
    result, figures = trim_model.post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures["error_pct_fs"]) < 1e-3
    assert float(figures["cal_ok"]) == 1
    assert float(figures["gain_ratio"]) == pytest.approx(2.0, abs=1e-4)
    assert float(figures["error_nominal_pct_fs"]) < 1e-3
    assert float(figures["idd_ua"]) == pytest.approx(257)
    assert int(figures["lg_pixels"]) >= 4


def test_post_script_calibrates_offsets_out(tmp_path):
    pixels = model_pixels(conversion.PIXELS, hg_swing=0.8, lg_swing=0.8, hg_ota_offset=0.002,
                          lg_ota_offset=-0.002)
    write(tmp_path / "conversion.dat", pixels)
    result, figures = trim_model.post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures["error_nominal_pct_fs"]) > 0.25
    assert float(figures["error_pct_fs"]) < 0.05
    assert float(figures["cal_ok"]) == 1


def test_a_failed_calibration_prints_100_with_its_reason(tmp_path):
    # both calibration pixels at the same input: no count changes between them
    points = [conversion.CALIBRATION[0]] * 2 + conversion.RAMP
    write(tmp_path / "conversion.dat", model_pixels(points, hg_swing=0.8, lg_swing=0.8))
    result, figures = trim_model.post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures["error_pct_fs"]) == 100
    assert float(figures["cal_ok"]) == 0
    assert "calibration failed" in result.stdout and "singular" in result.stdout
    assert "error_nominal_pct_fs" in figures


def test_post_script_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/conversion.py"), str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "is missing" in result.stderr
    assert "error_pct_fs" not in result.stdout


# the XSPICE logic on the schematic channel, against the model, on the whole ramp at tt

def test_ramp_codes_follow_the_model_at_tt(tmp_path, needs_ngspice):
    """One 16 us conversion of the bench's ramp (a few CPU minutes)."""
    values = nominal()
    data, _ = logic_check.run(tmp_path, "tt", points=conversion.RAMP)
    assert len(data.pixels) == 16
    mismatches = []
    for pixel in data.pixels:
        mismatches += conversion.check_counts(pixel)
        for mod in ("hg", "lg"):
            faults, _ = conversion.follow_model(pixel, conversion.model_for(values, mod), mod,
                                                logic_check.BAND_V)
            mismatches += faults
    assert mismatches == []
    # the kept results, nominal reconstruction less each modulator's mean error over the ramp, the
    # fixed charge of the top plate switches that calibration removes with V_cm
    for mod in ("hg", "lg"):
        errors = [conversion.reconstruct(pixel, values)[0][mod] - (pixel.v_r - pixel.v_s) for pixel in data.pixels
                  if abs(pixel.v_r - pixel.v_s) < 0.5]
        mean = sum(errors) / len(errors)
        assert max(abs(error - mean) for error in errors) / values.full_scale * 100 < 0.5, mod
