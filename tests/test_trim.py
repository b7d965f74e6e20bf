import math
import re
import subprocess
import tomllib

import pytest

import trim_model
from menos import ROOT, calibration, conversion, corners, netlist, trim_check
from menos.sizing import trim as sizer
from menos.spec import Spec
from menos.spice import kit_dir

SIZES = ROOT / "cells" / "channel_sizes.toml"
FULL_SCALE = 4 * (4 / 6) * 0.4 / 0.5
SEARCH = conversion.SEARCH
DAC_STEP = 2 * (4 / 6) * 0.4


def spec():
    return Spec.read(ROOT / "specs" / "channel.toml")


def nominal():
    return conversion.Nominal.from_spec(spec(), corners.row_limit("reconstruction_error"))


def kit():
    return sizer.Kit(1.14, 1.3, 0.01)


# the sizer

def test_smallest_cap_meets_width_and_area():
    assert sizer.smallest_side(sizer.Kit(1.14, 1.3, 0.01)) == pytest.approx(1.145)
    assert sizer.smallest_side(sizer.Kit(1.2, 1.3, 0.01)) == pytest.approx(1.2)
    assert sizer.smallest_side(sizer.Kit(1.0, 1.69, 0.01)) == pytest.approx(1.3)


def test_bank_against_a_hand_calculation():
    bank = sizer.size(spec(), kit())
    # 1.5 fF/um2 on 1.145^2 um2 and 0.04 fF/um on 4.58 um
    assert bank.lsb_ff == pytest.approx(1.5 * 1.311025 + 0.04 * 4.58, rel=1e-6)
    # one 150 fF unit is 98.9 um2, so 0.1006% each; G holds 6 + 6 + 3 + 6 of them
    unit = 0.01 / 9.945
    sigma = 100 * unit * math.sqrt(1 / 6 + 1 / 6 + 1 / 3 + 1 / 6)
    assert bank.sigma_pct == pytest.approx(sigma, rel=0.02)
    # 1/(A beta): beta is 900/2450 in HG and 900/2000 in LG, A is 70 dB, and HG falls shorter
    assert bank.systematic_pct == pytest.approx(-100 * (2450 - 2000) / 900 / 10 ** 3.5, rel=1e-3)
    assert bank.needed_pct == pytest.approx(4.5 * bank.sigma_pct - bank.systematic_pct)
    # the select's 5.33 mV over the 0.533 V that HG spans on each side
    assert bank.budget_pct == pytest.approx(1.0, rel=1e-3)
    assert bank.lsb_gain_ratio == pytest.approx(bank.lsb_ff / 450, rel=2e-3)
    assert bank.bits == 4 and bank.nominal_code == 8
    assert bank.range_pct[0] == pytest.approx(-8 * bank.lsb_ff / 900 * 100, rel=2e-3)
    assert bank.range_pct[1] == pytest.approx(7 * bank.lsb_ff / 900 * 100, rel=2e-3)
    assert min(-bank.range_pct[0], bank.range_pct[1]) > bank.needed_pct


def test_a_bit_is_added_when_the_bank_falls_short():
    three = spec()
    three.trim["bits"] = 3
    assert sizer.size(three, kit()).bits == 3
    # a spread four times wider needs 2.1% on each side: 3 bits reach -0.96%, 4 bits -1.9%
    assert sizer.size(three, sizer.Kit(1.14, 1.3, 0.04)).bits == 4


def test_more_bits_than_pins_are_refused():
    wide = spec()
    wide.trim["range_sigmas"] = 100
    with pytest.raises(sizer.TrimError, match="4 trim pins"):
        sizer.size(wide, kit())


def test_kit_is_read_from_the_kit():
    found = sizer.Kit.read(kit_dir())
    assert (found.min_width_um, found.min_area_um2, found.mismatch) == (1.14, 1.3, 0.01)


def test_a_kit_without_its_files_fails(tmp_path):
    with pytest.raises(sizer.TrimError, match="is missing"):
        sizer.Kit.read(tmp_path)


def test_a_kit_without_the_rules_fails(tmp_path):
    rules = tmp_path / "libs.tech/klayout/tech/drc/rule_decks"
    models = tmp_path / "libs.tech/ngspice/models"
    rules.mkdir(parents=True)
    models.mkdir(parents=True)
    (rules / "sg13g2_maximal.drc").write_text("MIM_Mim_a = MIM.ext_width(1.14.um)\n")
    (models / "capacitors_mod_mismatch.lib").write_text("* no cap_cmim here\n")
    with pytest.raises(sizer.TrimError, match="MIM width or area"):
        sizer.Kit.read(tmp_path)


def test_committed_table_is_the_sizers():
    bank = sizer.size(spec(), sizer.Kit.read(kit_dir()))
    text = SIZES.read_text()
    assert sizer.table(bank) in text


def test_table_is_replaced_and_the_rest_kept(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("ibias_ua = 5\n")
    bank = sizer.size(spec(), kit())
    sizer.write(path, bank)
    sizer.write(path, bank)
    text = path.read_text()
    assert text.count("\n[trim]\n") == 1 and text.startswith("ibias_ua = 5\n")
    assert tomllib.loads(text)["trim"]["bits"] == 4


def test_broken_markers_are_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(sizer.BEGIN + "\n[trim]\n")
    with pytest.raises(sizer.TrimError, match="markers"):
        sizer.write(path, sizer.size(spec(), kit()))
    with pytest.raises(sizer.TrimError, match="is missing"):
        sizer.write(tmp_path / "none.toml", sizer.size(spec(), kit()))


# the netlist

def caps_of(text, name):
    """Capacitance of each cap_cmim line in one subcircuit, by instance name."""
    body = text.split(f".subckt {name} ", 1)[1].split(".ends", 1)[0]
    found = {}
    for words in (line.split() for line in body.splitlines()):
        if len(words) > 3 and words[3] == "cap_cmim":
            side = float(re.search(r"w=([\d.]+)u", " ".join(words)).group(1))
            found[words[0]] = (words[1], words[2], sizer.capacitance_ff(side))
    return found


def test_netlist_bank_gives_the_sized_g():
    """G and its LSB from the capacitors of the array netlists, against the [trim] table."""
    text = (ROOT / "cells" / "modulator_hg.spice").read_text()
    table = tomllib.loads(SIZES.read_text())["trim"]
    hg = caps_of((ROOT / "cells" / "cap_array_hg.spice").read_text(), "cap_array_hg")
    lg = caps_of((ROOT / "cells" / "cap_array_lg.spice").read_text(), "cap_array_lg")
    sample_hg = sum(c for name, (_, _, c) in hg.items() if name.startswith("XCs"))
    sample_lg = sum(c for name, (_, _, c) in lg.items() if name.startswith("XCs"))
    bank = {bit: [c for name, (_, _, c) in hg.items() if name.startswith(f"XCt{bit}_")] for bit in range(4)}
    assert [len(units) for units in bank.values()] == [1, 2, 4, 8]
    feedback = [sum(c for name, (_, _, c) in mod.items() if name.startswith("XCf")) for mod in (hg, lg)]
    assert feedback[0] == pytest.approx(feedback[1])
    ratio = (sample_hg + sum(bank[3])) / sample_lg
    assert ratio == pytest.approx(table["nominal_gain_ratio"], abs=1e-5)
    assert sum(bank[0]) / sample_lg == pytest.approx(table["lsb_gain_ratio"], rel=1e-3)
    # every unit sits between its switch and the bottom plate of C_s
    assert {(plus, minus) for name, (plus, minus, _) in hg.items() if name.startswith("XCt3_")} == {("t3", "bs")}
    assert "XMtrim3 t3 trim3 top vss" in text


def test_trim_switches_fit_the_device_budget():
    text = (ROOT / "cells" / "channel.spice").read_text()
    count = netlist.transistor_count("channel", text, *netlist.cell_netlists()[:-1])
    assert count == 158 <= netlist.DEVICE_BUDGET


def test_netlist_refuses_a_sizes_file_without_its_bank(tmp_path):
    path = tmp_path / "sizes.toml"
    text = SIZES.read_text()
    path.write_text(text[:text.index(sizer.BEGIN)])
    with pytest.raises(netlist.NetlistError, match="no \\[trim\\] table"):
        netlist.render_channel(path, ROOT / "specs/channel.toml")
    path.write_text(text.replace("bits = 4", "bits = 5"))
    with pytest.raises(netlist.NetlistError, match="4 trim pins"):
        netlist.render_channel(path, ROOT / "specs/channel.toml")


# the search and the code choice on the cycle model

def searched(gain_error=0.0, weights=trim_model.WEIGHTS, **options):
    values = nominal()
    return calibration.search(trim_model.search_points(gain_error, weights, **options),
                              trim_model.trim().search_codes(), trim_model.trim(), values.gain["lg"],
                              values.gain_ratio, DAC_STEP)


def test_search_weighs_each_bit():
    found = searched()
    lsb = trim_model.trim().lsb
    assert [w / lsb for w in found.weights] == pytest.approx([1, 2, 4, 8], rel=1e-6)
    assert found.gain_zero == pytest.approx(2 * (1 - 8 * trim_model.LSB_UNITS / 6), rel=1e-6)
    assert calibration.choose(found, 2.0) == 8
    calibration.check_steps(found, trim_model.trim())


@pytest.mark.parametrize("sign", [1, -1])
def test_a_sample_at_4_5_sigma_is_trimmed(sign):
    """4.5 sigma of the mismatch and the systematic error, each way."""
    table = tomllib.loads(SIZES.read_text())["trim"]
    error = sign * table["needed_pct"] / 100
    found = searched(error)
    code = calibration.choose(found, 2.0)
    assert code == (8 - round(error / (trim_model.LSB_UNITS / 6)))
    left = trim_model.channel(code, error).hg.gain / 1.0 * 2 - 2
    assert abs(left) < trim_model.trim().lsb * 0.51
    calibration.check_residual(2 + left, 2.0, trim_model.trim())


def test_the_code_nearest_nominal_in_both_orders():
    lsb = trim_model.trim().lsb
    weights = [lsb, 2 * lsb, 4 * lsb, 8 * lsb]
    below = calibration.Search(2 - 8.4 * lsb, weights)
    above = calibration.Search(2 - 7.6 * lsb, weights)
    assert calibration.choose(below, 2.0) == 8
    assert calibration.choose(above, 2.0) == 8
    tie = calibration.Search(2 - 7.5 * lsb, weights)
    assert calibration.choose(tie, 2.0) == 7
    far = calibration.Search(2 - 2.2 * lsb, weights)
    assert calibration.choose(far, 2.0) == 2


def bank_edge(end):
    """G error at the nominal code that leaves exactly the budget at one end code of the bank."""
    budget = trim_model.trim().budget_pct / 100
    step = trim_model.LSB_UNITS / 6
    # code 0 adds -8 LSB, code 15 +7 LSB, relative to the HG C_s at the nominal code
    if end == 0:
        return (1 + budget) / (1 - 8 * step) - 1
    return (1 - budget) / (1 + 7 * step) - 1


@pytest.mark.parametrize("end", [0, 15])
def test_just_inside_the_range_is_calibrated_and_just_past_is_refused(end):
    """G far enough off that the end code leaves the budget, 0.02% either side of it."""
    edge = bank_edge(end)
    trim = trim_model.trim()
    for margin, ok in ((-0.0002, True), (0.0002, False)):
        error = edge + (margin if edge > 0 else -margin)
        found = searched(error)
        code = calibration.choose(found, 2.0)
        assert code == end
        gain_ratio = 2 * trim_model.channel(code, error).hg.gain
        if ok:
            calibration.check_residual(gain_ratio, 2.0, trim)
        else:
            with pytest.raises(calibration.CalibrationError, match="past the 1.00% the reconstruction allows"):
                calibration.check_residual(gain_ratio, 2.0, trim)


@pytest.mark.parametrize("weights, where", [((1, 2, 4, 16), "code 7 to 8 is 9"),
                                            ((1, 2, 4, 0), "code 7 to 8 is -7"),
                                            ((1.3, 2, 4, 8), "code 0 to 1 is 1.3"),
                                            ((0.7, 2, 4, 8), "code 0 to 1 is 0.7")])
def test_uneven_banks_fail_the_step_check(weights, where):
    """The MSB doubled and removed (design review R8), and an LSB 30% off either way."""
    found = searched(weights=weights)
    with pytest.raises(calibration.CalibrationError, match=where):
        calibration.check_steps(found, trim_model.trim())


def test_steps_just_inside_the_tolerance_pass():
    for weights in ((1.24, 2, 4, 8), (0.76, 2, 4, 8)):
        calibration.check_steps(searched(weights=weights), trim_model.trim())
    for weights in ((1.26, 2, 4, 8), (0.74, 2, 4, 8)):
        with pytest.raises(calibration.CalibrationError, match="more than 25% from one LSB"):
            calibration.check_steps(searched(weights=weights), trim_model.trim())


def test_a_search_with_the_wrong_codes_or_too_few_pixels_fails():
    values = nominal()
    args = (trim_model.trim(), values.gain["lg"], 2.0, DAC_STEP)
    points = trim_model.search_points()
    with pytest.raises(calibration.CalibrationError, match="hold the codes"):
        calibration.search(points, [0, 0, 0, 1, 2, 4, 4], *args)
    with pytest.raises(calibration.CalibrationError, match="needs 7 pixels"):
        calibration.search(points[:6], trim_model.trim().search_codes(), *args)


def test_equal_search_points_are_singular():
    points = trim_model.search_points()
    points[0] = points[1]
    with pytest.raises(calibration.CalibrationError, match="singular"):
        calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, 2.0, DAC_STEP)


def test_a_count_that_changes_in_the_search_is_refused():
    """Decisions that were not held: a count change would need the DAC step of HG itself."""
    points = trim_model.search_points()
    points[3].count["hg"] -= 1
    with pytest.raises(calibration.CalibrationError, match="count changed during the trim search"):
        calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, 2.0, DAC_STEP)


def test_a_bit_pixel_at_another_input_is_refused():
    points = trim_model.search_points()
    points[4].difference += 0.01
    with pytest.raises(calibration.CalibrationError, match="not at the held reference"):
        calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, 2.0, DAC_STEP)


def test_g_at_code_0_by_hand():
    """Two free pixels 0.5 V apart. LG's count rises by 2 and its residue falls by 0.1 V, so the DAC
    step is (0.5 x 4 x 0.5 + 0.1) / 2 = 0.55 V. HG's count rises by 4 and its residue by 0.05 V,
    so G = (0.05 + 4 x 0.55) / (0.5 x 4 x 0.5) = 2.25. The held pixels add nothing."""
    points = trim_model.search_points()
    points[0] = calibration.Point(-0.25, {"hg": 0.0, "lg": 0.05}, {"hg": 2, "lg": 3})
    points[1] = calibration.Point(0.25, {"hg": 0.05, "lg": -0.05}, {"hg": 6, "lg": 5})
    for point in points[2:]:
        point.residue["hg"] = 0.3
    found = calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, 2.0, DAC_STEP)
    assert found.gain_zero == pytest.approx(2.25)
    assert found.weights == pytest.approx([0, 0, 0, 0], abs=1e-12)


def test_free_pixels_that_leave_a_count_unchanged_are_singular():
    for modulator in ("hg", "lg"):
        points = trim_model.search_points()
        points[1].count[modulator] = points[0].count[modulator]
        with pytest.raises(calibration.CalibrationError, match="search at code 0: the calibration points are singular"):
            calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, 2.0, DAC_STEP)


def test_a_held_reference_off_by_a_count_is_refused():
    """The held pixel at code 0 and the bit pixels must share the HG count, whichever one moved."""
    for index in (2, 6):
        points = trim_model.search_points()
        points[index].count["hg"] -= 1
        with pytest.raises(calibration.CalibrationError, match="count changed during the trim search"):
            calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, 2.0, DAC_STEP)


def test_the_bench_must_apply_the_chosen_code():
    found = searched()
    trim = trim_model.trim()
    assert calibration.check_applied(found, 8, 2.0, trim) == 8
    with pytest.raises(calibration.CalibrationError, match="applied trim code 9, the calibration chooses 8"):
        calibration.check_applied(found, 9, 2.0, trim)
    with pytest.raises(calibration.CalibrationError, match="no trim code"):
        calibration.check_applied(found, 16, 2.0, trim)


@pytest.mark.parametrize("key, value, message", [
    ("lsb_gain_ratio", "x", "must be a number"),
    ("lsb_gain_ratio", -0.004, "must be positive"),
    ("bits", 2.5, "whole number"),
    ("nominal_code", 16, "code of the bank"),
    ("step_tolerance", 1.5, "below 1"),
    ("budget_pct", None, "must be a number"),
])
def test_a_garbled_trim_table_fails(key, value, message):
    with pytest.raises(calibration.CalibrationError, match=message):
        trim_model.trim(**{key: value})


def test_a_trim_table_without_a_key_fails():
    table = tomllib.loads(SIZES.read_text())["trim"]
    del table["budget_pct"]
    with pytest.raises(calibration.CalibrationError, match="budget_pct is missing"):
        calibration.Trim.from_table(table)


# the whole calibration on the cycle model, through the post script's data

@pytest.mark.parametrize("offsets", [(0.002, -0.002), (-0.002, 0.002)])
def test_opposite_offsets_are_trimmed_and_calibrated_out(tmp_path, offsets):
    options = {"hg_ota_offset": offsets[0], "lg_ota_offset": offsets[1]}
    found = searched(0.003, **options)
    code = calibration.choose(found, 2.0)
    chan = trim_model.channel(code, 0.003, **options)
    points = []
    for v_r, v_s in conversion.CALIBRATION:
        hg, lg = chan.convert(v_r, v_s)
        points.append(calibration.Point(v_r - v_s, {"hg": hg.residue, "lg": lg.residue}, {"hg": hg.d_f, "lg": lg.d_f}))
    fit = calibration.fit(points, 0.5, 2 * (4 / 6) * 0.4, 2.0)
    worst = 0.0
    for step in range(41):
        difference = -0.5 + step * 0.025
        hg, lg = chan.convert(difference / 2, -difference / 2)
        for mod, result in (("hg", hg), ("lg", lg)):
            value = calibration.reconstruct(mod, result.residue, result.d_f, fit, 0.5)
            worst = max(worst, abs(value - difference) / FULL_SCALE * 100)
    assert worst < 0.05


def write_data(path, gain_error=0.0, weights=trim_model.WEIGHTS, applied=None, search=True, **options):
    lines = ["supply -2.5e-4 -1e-6 0 -3e-6 3e-6"]
    if search:
        lines += trim_model.search_lines(gain_error, weights, **options)
    values = nominal()
    if applied is None:
        applied = calibration.choose(searched(gain_error, weights, **options), values.gain_ratio) if search else 8
    lines.append(f"trim {applied}")
    chan = trim_model.channel(applied, gain_error, weights, hg_swing=0.8, lg_swing=0.8, **options)
    for index, (v_r, v_s) in enumerate(conversion.PIXELS):
        hg, lg = chan.convert(v_r, v_s)
        lines.append(trim_model.pixel_line("pixel", index, v_r, v_s, hg, lg))
        for cycle, (a, b) in enumerate(zip(hg.trace, lg.trace)):
            lines.append(f"code {index} {cycle} {a.code} {b.code}")
    path.write_text("\n".join(lines) + "\n")


def test_post_script_trims_and_calibrates(tmp_path):
    write_data(tmp_path / "conversion.dat", 0.004, hg_ota_offset=0.002, lg_ota_offset=-0.002)
    result, figures = trim_model.post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["trim_code"] == "6"
    assert float(figures["cal_ok"]) == 1
    assert float(figures["error_pct_fs"]) < 0.05
    # a code step also moves the integrated OTA offset a little, so the steps are 1% off here
    assert float(figures["trim_step_min_lsb"]) == pytest.approx(1, abs=0.02)
    assert abs(float(figures["gain_error_pct"])) < 0.12
    # the OTA offsets move V_cm,HG a little with the code and the input, so the two measures
    # of G differ by a tenth of an LSB here
    assert float(figures["gain_ratio_search"]) == pytest.approx(float(figures["gain_ratio"]), abs=5e-4)


def test_a_step_30_percent_off_prints_100(tmp_path):
    write_data(tmp_path / "conversion.dat", weights=(1.3, 2, 4, 8))
    result, figures = trim_model.post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures["error_pct_fs"]) == 100
    assert float(figures["cal_ok"]) == 0
    assert re.search(r"calibration failed: the trim step from code 0 to 1 is 1\.(29|30)\d LSB", result.stdout)


def test_g_past_the_range_prints_100(tmp_path):
    write_data(tmp_path / "conversion.dat", bank_edge(15) - 0.001)
    result, figures = trim_model.post(tmp_path)
    assert float(figures["error_pct_fs"]) == 100 and float(figures["cal_ok"]) == 0
    assert "the reconstruction allows" in result.stdout


def test_another_applied_code_prints_100(tmp_path):
    write_data(tmp_path / "conversion.dat", applied=9)
    result, figures = trim_model.post(tmp_path)
    assert float(figures["error_pct_fs"]) == 100 and float(figures["cal_ok"]) == 0
    assert "applied trim code 9" in result.stdout


def test_data_without_the_search_fails(tmp_path):
    write_data(tmp_path / "conversion.dat", search=False)
    result, figures = trim_model.post(tmp_path)
    assert result.returncode == 1
    assert "search pixels [0, 1, 2, 3, 4, 5, 6] are missing" in result.stderr
    assert "error_pct_fs" not in figures


def test_data_without_the_trim_line_fails(tmp_path):
    write_data(tmp_path / "conversion.dat")
    path = tmp_path / "conversion.dat"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("trim")))
    result, _ = trim_model.post(tmp_path)
    assert result.returncode == 1 and "no trim line" in result.stderr


def test_a_garbled_search_line_fails(tmp_path):
    write_data(tmp_path / "conversion.dat")
    path = tmp_path / "conversion.dat"
    path.write_text(path.read_text().replace("search 4 2 ", "search 4 2.5 ", 1))
    result, _ = trim_model.post(tmp_path)
    assert result.returncode == 1 and "trim code must be a whole number" in result.stderr


def test_search_alone_is_read():
    data = conversion.read(ROOT / "tests/cases/conversion/search_only.dat", search=7, converted=False)
    assert [code for code, _ in data.search] == [0, 0, 0, 1, 2, 4, 8] and data.trim_code == 8
    with pytest.raises(conversion.ConversionError, match="has no supply line"):
        conversion.read(ROOT / "tests/cases/conversion/search_only.dat", search=7)


def test_the_fault_patch_unbalances_the_msb(tmp_path):
    """The g_trim_out_of_range patch on a copy of the netlist, weighed from its capacitors."""
    copy = tmp_path / "cells"
    copy.mkdir()
    (copy / "cap_array_hg.spice").write_text((ROOT / "cells" / "cap_array_hg.spice").read_text())
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/g_trim_out_of_range.patch")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    hg = caps_of((copy / "cap_array_hg.spice").read_text(), "cap_array_hg")
    bits = [sum(c for name, (_, _, c) in hg.items() if name.startswith(f"XCt{bit}_")) for bit in range(4)]
    lsb = bits[0]
    assert (bits[3] - bits[2] - bits[1] - bits[0]) / lsb == pytest.approx(7.38, abs=0.01)
    assert (bits[3] - 8 * lsb) / 900 * 100 > 1.5


def test_trim_check_deck_is_the_search_alone():
    text = trim_check.deck()
    assert "let search_pixels = 7" in text and "alterparam search = 0" in text
    assert "let pixels = 18" in text and text.count("tran 0.1n") == 1
    assert text.endswith(".endc\n.end\n")
    with pytest.raises(ValueError, match="conversion at the chosen code"):
        trim_check.deck(text)


def test_search_of_a_bench_run_by_hand():
    """The search lines of tests/cases. From the free pixels 0.5333 V apart, LG's count rises by 2
    and HG's by 4, so the DAC step is (0.5 x 4 x 0.5333 - (26.642 - 26.751) mV) / 2 and G at code 0
    is ((43.048 - 83.658) mV + 4 DAC steps) / (0.5 x 4 x 0.5333). Each weight is the HG residue a
    bit adds to the held pixel at 0.60 V over 0.5 x 4 x 0.6."""
    data = conversion.read(ROOT / "tests/cases/conversion/search_only.dat", search=7, converted=False)
    found, code = conversion.trim_search(data, nominal(), trim_model.trim(lsb_gain_ratio=0.004779))
    span = 0.5 * 4 * (0.2852 + 0.2481)
    step = (span - (0.026642 - 0.026751)) / 2
    assert found.gain_zero == pytest.approx((0.043048 - 0.083658 + 4 * step) / span, rel=1e-5)
    assert found.gain_zero == pytest.approx(1.9621, abs=1e-4)
    assert found.weights[0] == pytest.approx((0.217548 - 0.211831) / (0.5 * 4 * 0.6), rel=1e-4)
    assert found.weights[3] == pytest.approx((0.257721 - 0.211831) / (0.5 * 4 * 0.6), rel=1e-4)
    assert code == 8


def test_a_search_file_with_a_conversion_is_refused(tmp_path):
    write_data(tmp_path / "conversion.dat")
    with pytest.raises(conversion.ConversionError, match="holds a conversion after the search alone"):
        conversion.read(tmp_path / "conversion.dat", search=7, converted=False)


def test_a_residue_gain_error_leaves_the_code_nearest_the_fitted_g():
    """A 1% gain error on the HG residues, as HG's incomplete settling gives at ss_hot, which the
    calibration's fit does not see: the code chosen should still bring the fitted G nearest 2."""
    values = nominal()
    found = calibration.search(trim_model.search_points(hg_scale=0.99), trim_model.trim().search_codes(),
                               trim_model.trim(), values.gain["lg"], values.gain_ratio, DAC_STEP)
    fitted = min(range(16), key=lambda code: abs(2 * trim_model.channel(code).hg.gain - 2))
    assert calibration.choose(found, 2.0) == fitted


def test_applied_code_within_a_hundredth_of_an_lsb_and_just_past():
    """Two codes about equally near 2: the bench's code is taken within 0.01 LSB, and refused past it."""
    trim = trim_model.trim()
    lsb = trim.lsb
    weights = [lsb, 2 * lsb, 4 * lsb, 8 * lsb]
    for offset, ok in ((0.004, True), (0.006, False)):
        # code 7 lies offset LSB nearer 2 than code 8 does
        found = calibration.Search(2 - (7.5 + offset) * lsb, weights)
        assert calibration.choose(found, 2.0) == 8
        found = calibration.Search(2 - (7.5 - offset) * lsb, weights)
        assert calibration.choose(found, 2.0) == 7
        if ok:
            assert calibration.check_applied(found, 8, 2.0, trim) == 7
        else:
            with pytest.raises(calibration.CalibrationError, match="applied trim code 8, the calibration chooses 7"):
                calibration.check_applied(found, 8, 2.0, trim)


def test_search_points_just_inside_and_past_their_spacing():
    points = trim_model.search_points()
    for span, ok in ((0.051, True), (0.049, False)):
        difference = points[1].difference - span
        hg, lg = trim_model.channel(0).convert(difference / 2, -difference / 2, held=True)
        points[0] = calibration.Point(difference, {"hg": hg.residue, "lg": lg.residue},
                                      {"hg": hg.d_f, "lg": lg.d_f})
        if ok:
            calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, 2.0, DAC_STEP)
        else:
            with pytest.raises(calibration.CalibrationError, match="singular"):
                calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, 2.0, DAC_STEP)


def test_bit_pixel_input_just_inside_and_past_a_millivolt():
    for shift, ok in ((0.0009, True), (0.0011, False)):
        points = trim_model.search_points()
        points[5].difference += shift
        if ok:
            calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, 2.0, DAC_STEP)
        else:
            with pytest.raises(calibration.CalibrationError, match="not at the held reference"):
                calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, 2.0, DAC_STEP)


@pytest.mark.parametrize("nominal_ratio, ok", [(2.6, True), (2.7, False), (1.57, True), (1.56, False)])
def test_g_at_code_0_within_its_bounds(nominal_ratio, ok):
    """G at code 0 is 1.9618; the bounds are 0.75 to 1.25 of the nominal G, both sides."""
    points = trim_model.search_points()
    if ok:
        calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, nominal_ratio, DAC_STEP)
    else:
        with pytest.raises(calibration.CalibrationError, match="search at code 0: the fit puts G at"):
            calibration.search(points, trim_model.trim().search_codes(), trim_model.trim(), 0.5, nominal_ratio, DAC_STEP)


def test_a_residue_gain_error_the_other_way_leaves_the_code_nearest_the_fitted_g():
    values = nominal()
    found = calibration.search(trim_model.search_points(hg_scale=1.01), trim_model.trim().search_codes(),
                               trim_model.trim(), values.gain["lg"], values.gain_ratio, DAC_STEP)
    fitted = min(range(16), key=lambda code: abs(2 * trim_model.channel(code).hg.gain - 2))
    assert calibration.choose(found, 2.0) == fitted
