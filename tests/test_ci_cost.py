import csv
import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/ci_cost.py"
DECK = ROOT / "benches/integrator_cost.sp"

spec = importlib.util.spec_from_file_location("ci_cost", SCRIPT)
ci_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_cost)


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def assert_no_rate(result, out):
    assert result.returncode != 0
    assert "cpu_s_per_us" not in result.stdout
    assert not (out / "rates.csv").exists()


def patched_deck(tmp_path, old, new):
    text = DECK.read_text()
    assert old in text
    deck = tmp_path / "integrator_cost.sp"
    deck.write_text(text.replace(old, new))
    return deck


# whole runs

@pytest.mark.slow
def test_schematic_run_reports_positive_rates(tmp_path):
    result = run("--variant", "schematic", "--tstop-us", 1, "--repeat", 1, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "rates.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["variant"], row["solver"]) for row in rows] == [("schematic", "sparse"), ("schematic", "klu")]
    for row in rows:
        assert float(row["sim_us"]) == pytest.approx(1.0)
        assert float(row["cpu_s_per_us"]) > 0
        assert int(row["timepoints"]) > 100
    assert "KLU" in (tmp_path / "schematic_klu/run.log").read_text()
    assert "cpu_s_per_us" in result.stdout


def test_missing_deck_fails(tmp_path):
    result = run("--deck", tmp_path / "none.sp", "--variant", "schematic", "--out", tmp_path)
    assert_no_rate(result, tmp_path)
    assert "missing" in result.stderr


@pytest.mark.slow
def test_deck_that_ngspice_rejects_fails(tmp_path):
    deck = patched_deck(tmp_path, "xcl out vss cap_cmim", "xcl out vss cap_nokit")
    out = tmp_path / "out"
    result = run("--deck", deck, "--variant", "schematic", "--solver", "sparse", "--tstop-us", 1, "--repeat", 1,
                 "--out", out)
    assert_no_rate(result, out)


@pytest.mark.slow
def test_deck_missing_a_figure_fails(tmp_path):
    deck = patched_deck(tmp_path, "print residue_last_v\n", "")
    out = tmp_path / "out"
    result = run("--deck", deck, "--variant", "schematic", "--solver", "sparse", "--tstop-us", 1, "--repeat", 1,
                 "--out", out)
    assert_no_rate(result, out)
    assert "residue_last_v is missing" in result.stderr


def test_deck_without_ota_include_fails(tmp_path):
    deck = patched_deck(tmp_path, ".include ../cells/ota.spice\n", "")
    result = run("--deck", deck, "--variant", "schematic", "--out", tmp_path)
    assert_no_rate(result, tmp_path)


@pytest.mark.slow
def test_time_out_fails(tmp_path):
    result = run("--variant", "schematic", "--solver", "sparse", "--timeout", 0.5, "--repeat", 1, "--out", tmp_path)
    assert_no_rate(result, tmp_path)
    assert "ran past" in result.stderr


def test_missing_kit_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run("--variant", "schematic", "--tstop-us", 1, "--out", tmp_path / "out", env=env)
    assert_no_rate(result, tmp_path / "out")
    assert "ihp-sg13g2 not found" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = run("--variant", "schematic", "--tstop-us", 1, "--out", tmp_path / "out", env=env)
    assert_no_rate(result, tmp_path / "out")
    assert "ngspice is not on PATH" in result.stderr


def test_missing_extracted_netlist_fails(tmp_path):
    result = run("--variant", "c", "--netlist", f"c={tmp_path / 'ota.spice'}", "--out", tmp_path)
    assert_no_rate(result, tmp_path)


# extracted netlists against the layout

def test_extracted_netlist_older_than_layout_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    gds = tmp_path / "ota.gds"
    netlist.write_text("* netlist\n")
    gds.write_text("layout")
    os.utime(netlist, (1000, 1000))
    os.utime(gds, (2000, 2000))
    with pytest.raises(ci_cost.CostError, match="older"):
        ci_cost.check_netlist("c", netlist, gds)
    os.utime(netlist, (3000, 3000))
    ci_cost.check_netlist("c", netlist, gds)


def test_extracted_netlist_without_layout_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("* netlist\n")
    with pytest.raises(ci_cost.CostError, match="layout"):
        ci_cost.check_netlist("rc", netlist, tmp_path / "ota.gds")


# deck edits

def test_run_deck_sets_solver_and_stop():
    text = ci_cost.run_deck(DECK.read_text(), Path("/x/ota.spice"), "klu", 2.0)
    lines = text.splitlines()
    assert lines[0] == DECK.read_text().splitlines()[0]
    assert lines[1] == ".option klu"
    assert ".include /x/ota.spice" in lines
    assert "tran 0.1n 2u 0 1.25n" in lines
    assert ".option klu" not in ci_cost.run_deck(DECK.read_text(), Path("/x/ota.spice"), "sparse", 2.0).splitlines()


def test_run_deck_refuses_two_tran_lines():
    text = DECK.read_text().replace("tran 0.1n 4u 0 1.25n", "tran 0.1n 4u 0 1.25n\ntran 0.1n 2u")
    with pytest.raises(ci_cost.CostError, match="tran"):
        ci_cost.run_deck(text, Path("/x/ota.spice"), "sparse", 1.0)


# judging a log

GOOD = {
    "sim_time_us": 1.0,
    "timepoints": 1437,
    "step_v": ci_cost.STEP_IDEAL,
    "residue_v": ci_cost.RESIDUE_IDEAL,
    "residue_last_v": ci_cost.RESIDUE_IDEAL,
    "idd_ua": 113.9,
}


def log(solver="sparse", extra="", **changes):
    figures = dict(GOOD, **changes)
    lines = [ci_cost.SOLVER_LINE[solver], extra]
    lines += [f"{name} = {value}" for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_good_log_passes():
    figures = ci_cost.judge(log(), "sparse", 1.0)
    assert figures["timepoints"] == 1437


@pytest.mark.parametrize("name, ideal", [("step_v", ci_cost.STEP_IDEAL), ("residue_v", ci_cost.RESIDUE_IDEAL),
                                         ("residue_last_v", ci_cost.RESIDUE_IDEAL)])
@pytest.mark.parametrize("side", [-1, 1])
def test_figure_just_past_tolerance_fails(name, ideal, side):
    inside = ideal * (1 + side * (ci_cost.TOLERANCE - 0.001))
    outside = ideal * (1 + side * (ci_cost.TOLERANCE + 0.001))
    ci_cost.judge(log(**{name: inside}), "sparse", 1.0)
    with pytest.raises(ci_cost.CostError, match=name):
        ci_cost.judge(log(**{name: outside}), "sparse", 1.0)


def test_supply_current_must_be_positive():
    ci_cost.judge(log(idd_ua=0.001), "sparse", 1.0)
    with pytest.raises(ci_cost.CostError, match="idd_ua"):
        ci_cost.judge(log(idd_ua=0.0), "sparse", 1.0)


@pytest.mark.parametrize("inside, outside", [(0.9995, 0.998), (1.0005, 1.002)])
def test_run_that_stops_elsewhere_fails(inside, outside):
    ci_cost.judge(log(sim_time_us=inside), "sparse", 1.0)
    with pytest.raises(ci_cost.CostError, match="stopped"):
        ci_cost.judge(log(sim_time_us=outside), "sparse", 1.0)


def test_run_without_time_points_fails():
    ci_cost.judge(log(timepoints=2), "sparse", 1.0)
    with pytest.raises(ci_cost.CostError, match="time points"):
        ci_cost.judge(log(timepoints=1), "sparse", 1.0)


@pytest.mark.parametrize("name", ci_cost.FIGURES)
def test_missing_figure_fails(name):
    with pytest.raises(ci_cost.CostError, match=f"{name} is missing"):
        ci_cost.judge(log(**{name: None}), "sparse", 1.0)


@pytest.mark.parametrize("value", ["abc", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(ci_cost.CostError, match="residue_v"):
        ci_cost.judge(log(residue_v=value), "sparse", 1.0)


@pytest.mark.parametrize("solver, other", [("sparse", "klu"), ("klu", "sparse")])
def test_log_with_the_other_solver_fails(solver, other):
    ci_cost.judge(log(solver=solver), solver, 1.0)
    with pytest.raises(ci_cost.CostError, match="solver"):
        ci_cost.judge(log(solver=other), solver, 1.0)


@pytest.mark.parametrize("line", ["Error: unknown subckt: xcl", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_error_line_fails(line):
    with pytest.raises(ci_cost.CostError, match="ngspice reported"):
        ci_cost.judge(log(extra=line), "sparse", 1.0)


def test_ideal_values_follow_the_deck():
    assert math.isclose(ci_cost.STEP_IDEAL, -0.6 / 0.9 * 0.4)
    text = DECK.read_text()
    assert "vrefp=2.05" in text and "vcm=1.65" in text and "step=0.2" in text
    assert "xcs bs as cap_cmim w=24.44u l=24.44u" in text
    assert "xcd bd ad cap_cmim w=19.95u l=19.95u" in text
    assert "xcf sum out cap_cmim w=24.44u l=24.44u" in text


# repeated runs

def one_run(cpu, timepoints=1437):
    return dict(GOOD, cpu_s=cpu, wall_s=cpu, timepoints=timepoints, transistors=58, fingers=83)


@pytest.mark.parametrize("values, middle", [([3.0, 1.0, 2.0], 2.0), ([1.0, 2.0, 3.0], 2.0), ([2.0, 3.0, 1.0], 2.0),
                                            ([4.0, 1.0], 2.5), ([1.0, 4.0], 2.5), ([5.0], 5.0)])
def test_median(values, middle):
    assert ci_cost.median(values) == middle


@pytest.mark.parametrize("cpu", [[2.0, 1.0, 3.0], [3.0, 2.0, 1.0], [1.0, 3.0, 2.0]])
def test_summary_takes_median_least_and_greatest(cpu):
    row = ci_cost.summary("schematic", "klu", [one_run(value) for value in cpu], DECK, DECK)
    assert (row["cpu_s_per_us"], row["least_s_per_us"], row["greatest_s_per_us"]) == ("2.000", "1.000", "3.000")
    assert row["runs"] == "3"


@pytest.mark.parametrize("points", [[1437, 1438], [1438, 1437]])
def test_summary_refuses_runs_that_differ(points):
    with pytest.raises(ci_cost.CostError, match="different time points"):
        ci_cost.summary("schematic", "klu", [one_run(1.0, count) for count in points], DECK, DECK)


# conversion deck on the channel

CASES = ROOT / "tests/cases/ci_cost"
CONVERSION = ROOT / "benches/conversion.sp"


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


def conversion_log(old="", new=""):
    return edited((CASES / "conversion_log.txt").read_text(), old, new)


def data_file(tmp_path, drop=(), old="", new=""):
    lines = (CASES / "conversion.dat").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not any(line.startswith(prefix) for prefix in drop)]
    path = tmp_path / "conversion.dat"
    path.write_text(edited("".join(kept), old, new))
    return path


def test_conversion_deck_gets_models_cells_and_its_length_printed():
    header = "* run at tt\n.lib cornerMOShv.lib mos_tt\n"
    text, pixels, search, solver = ci_cost.conversion_deck(CONVERSION.read_text(), header)
    lines = text.splitlines()
    assert lines[0] == CONVERSION.read_text().splitlines()[0]
    assert lines[1:3] == ["* run at tt", ".lib cornerMOShv.lib mos_tt"]
    assert f".include {ROOT}/benches/channel_logic.spice" in lines
    assert "$ROOT" not in text
    assert text.index("print timepoints") < text.index(".endc") < text.index(".end\n")
    assert (pixels, search, solver) == (18, 7, "klu")
    assert "let search_pixels = 7" in lines


def test_search_length_is_printed_right_after_the_search():
    text = ci_cost.conversion_deck(CONVERSION.read_text(), "")[0]
    search = text.index("  tran 0.1n $&stop 0 1.25n\n")
    conversion = text.index("tran 0.1n $&stop 0 1.25n", search + 10)
    assert search < text.index("print search_timepoints") < text.index("meas tran vdd_now") < conversion
    assert text.index("print search_timepoints") == text.rindex("print search_timepoints")


def test_conversion_deck_without_klu_option_is_sparse():
    text = edited(CONVERSION.read_text(), "vntol=1e-6 klu", "vntol=1e-6")
    assert ci_cost.conversion_deck(text, "")[3] == "sparse"


@pytest.mark.parametrize("old, new, match", [("let pixels = 18\n", "", "pixels"),
                                             ("let pixels = 18\n", "let pixels = 18\nlet pixels = 18\n", "pixels"),
                                             ("let search_pixels = 7\n", "", "search_pixels"),
                                             ("let search_pixels = 7\n", "let search_pixels = 0\n", "no trim search"),
                                             ("  tran 0.1n $&stop 0 1.25n\n", "", "two 'tran' lines"),
                                             ("reset\n", "reset\ntran 0.1n 1u\n", "two 'tran' lines"),
                                             (".endc\n", "", "endc")])
def test_conversion_deck_refuses_a_changed_layout(old, new, match):
    with pytest.raises(ci_cost.CostError, match=match):
        ci_cost.conversion_deck(edited(CONVERSION.read_text(), old, new), "")


def test_good_conversion_run_passes(tmp_path):
    figures = ci_cost.judge_conversion(conversion_log(), data_file(tmp_path), "klu", 18, 7)
    assert figures == {"sim_time_us": 25.0, "timepoints": 20610.0 + 54010.0}
    assert ci_cost.judge_post((CASES / "post.txt").read_text()) == {
        "idd_ua": 239.782, "error_nominal_pct_fs": 0.248, "error_pct_fs": 0.0082, "trim_code": 8.0, "cal_ok": 1.0,
        "gain_error_pct": 0.0191}


@pytest.mark.parametrize("inside, outside", [("1.799000e+01", "1.798000e+01"), ("1.801000e+01", "1.802000e+01")])
def test_conversion_run_that_stops_elsewhere_fails(tmp_path, inside, outside):
    data = data_file(tmp_path)
    ci_cost.judge_conversion(conversion_log("sim_time_us = 1.800000e+01", f"sim_time_us = {inside}"), data, "klu",
                             18, 7)
    with pytest.raises(ci_cost.CostError, match="stopped"):
        ci_cost.judge_conversion(conversion_log("sim_time_us = 1.800000e+01", f"sim_time_us = {outside}"),
                                 data, "klu", 18, 7)


@pytest.mark.parametrize("inside, outside", [("6.995000e+00", "6.992000e+00"), ("7.005000e+00", "7.008000e+00")])
def test_search_that_stops_elsewhere_fails(tmp_path, inside, outside):
    data = data_file(tmp_path)
    ci_cost.judge_conversion(conversion_log("search_time_us = 7.000000e+00", f"search_time_us = {inside}"), data,
                             "klu", 18, 7)
    with pytest.raises(ci_cost.CostError, match="search stopped"):
        ci_cost.judge_conversion(conversion_log("search_time_us = 7.000000e+00", f"search_time_us = {outside}"),
                                 data, "klu", 18, 7)


@pytest.mark.parametrize("name, value, match", [("timepoints", "5.401000e+04", "run has no time points"),
                                                ("search_timepoints", "2.061000e+04", "search has no time points")])
def test_conversion_run_without_time_points_fails(tmp_path, name, value, match):
    data = data_file(tmp_path)
    ci_cost.judge_conversion(conversion_log(f"\n{name} = {value}", f"\n{name} = 2"), data, "klu", 18, 7)
    with pytest.raises(ci_cost.CostError, match=match):
        ci_cost.judge_conversion(conversion_log(f"\n{name} = {value}", f"\n{name} = 1"), data, "klu", 18, 7)


@pytest.mark.parametrize("old, new, match", [
    ("Using KLU as Direct Linear Solver", "Using SPARSE 1.3 as Direct Linear Solver", "klu solver"),
    ("Using KLU as Direct Linear Solver\n", "", "klu solver"),
    ("Note: Dynamic gmin stepping completed", "Error: measure  vin_r  (FIND) : out of interval", "ngspice reported"),
    ("Note: Dynamic gmin stepping completed", "doAnalyses: TRAN:  Timestep too small", "ngspice reported"),
    ("\nsim_time_us = 1.800000e+01\n", "\n", "sim_time_us is missing"),
    ("\ntimepoints = 5.401000e+04\n", "\n", "timepoints is missing"),
    ("search_time_us = 7.000000e+00\n", "", "search_time_us is missing"),
    ("search_timepoints = 2.061000e+04\n", "", "search_timepoints is missing"),
    ("\nsim_time_us = 1.800000e+01", "\nsim_time_us = nan", "not finite"),
    ("\ntimepoints = 5.401000e+04", "\ntimepoints = 5.40a", "not a number"),
    ("search_timepoints = 2.061000e+04", "search_timepoints = x", "not a number"),
])
def test_garbled_conversion_log_fails(tmp_path, old, new, match):
    with pytest.raises(ci_cost.CostError, match=match):
        ci_cost.judge_conversion(conversion_log(old, new), data_file(tmp_path), "klu", 18, 7)


def test_empty_conversion_log_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.judge_conversion("", data_file(tmp_path), "klu", 18, 7)


@pytest.mark.parametrize("solver, other, line", [("sparse", "klu", "Using SPARSE 1.3"), ("klu", "sparse", "Using KLU")])
def test_conversion_log_with_the_other_solver_fails(tmp_path, solver, other, line):
    log = conversion_log("Using KLU", line)
    ci_cost.judge_conversion(log, data_file(tmp_path), solver, 18, 7)
    with pytest.raises(ci_cost.CostError, match=f"{other} solver"):
        ci_cost.judge_conversion(log, data_file(tmp_path), other, 18, 7)


@pytest.mark.parametrize("drop, old, new", [
    (("pixel 17 ", "code 17 "), "", ""),
    (("pixel 17 ",), "", ""),
    (("code 17 7 ",), "", ""),
    (("supply ",), "", ""),
    (("search 6 ",), "", ""),
    (("trim ",), "", ""),
    ((), "pixel 3 ", "pixel 3 x"),
    ((), "pixel 3 ", "pixel 3 nan "),
    ((), "pixel 3 ", "pixel 18 "),
    ((), "search 3 ", "search 7 "),
])
def test_data_file_without_every_pixel_fails(tmp_path, drop, old, new):
    with pytest.raises(ci_cost.CostError, match="data file"):
        ci_cost.judge_conversion(conversion_log(), data_file(tmp_path, drop, old, new), "klu", 18, 7)


def test_data_file_with_a_pixel_too_many_fails(tmp_path):
    data = data_file(tmp_path)
    last = [line for line in data.read_text().splitlines(keepends=True) if line.startswith(("pixel 17 ", "code 17 "))]
    assert len(last) == 9
    data.write_text(data.read_text() + "".join(line.replace(" 17 ", " 18 ", 1) for line in last))
    with pytest.raises(ci_cost.CostError, match="data file"):
        ci_cost.judge_conversion(conversion_log(), data, "klu", 18, 7)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(ci_cost.CostError, match="data file"):
        ci_cost.judge_conversion(conversion_log(), tmp_path / "conversion.dat", "klu", 18, 7)


def post(old, new):
    return edited((CASES / "post.txt").read_text(), old, new)


def test_supply_current_of_the_channel_must_be_positive():
    ci_cost.judge_post(post("idd_ua = 239.782", "idd_ua = 0.001"))
    with pytest.raises(ci_cost.CostError, match="idd_ua"):
        ci_cost.judge_post(post("idd_ua = 239.782", "idd_ua = 0"))


@pytest.mark.parametrize("line", ["error_nominal_pct_fs = 0.2480", "error_pct_fs = 0.0082"])
def test_errors_must_not_be_negative(line):
    name = line.partition(" ")[0]
    ci_cost.judge_post(post(line, f"{name} = 0"))
    with pytest.raises(ci_cost.CostError, match=name):
        ci_cost.judge_post(post(line, f"{name} = -0.0001"))


@pytest.mark.parametrize("inside, outside", [("0", "-1"), ("15", "16"), ("8", "8.5")])
def test_trim_code_must_be_a_code_of_the_bank(inside, outside):
    ci_cost.judge_post(post("trim_code = 8", f"trim_code = {inside}"))
    with pytest.raises(ci_cost.CostError, match="trim_code"):
        ci_cost.judge_post(post("trim_code = 8", f"trim_code = {outside}"))


# The post script's output when the calibration fails
FAILED_CALIBRATION = """idd_ua = 239.782
error_nominal_pct_fs = 0.2480
trim_code = 8
calibration failed: the trim steps are uneven
error_pct_fs = 100
cal_ok = 0
"""


def test_failed_calibration_is_a_figure():
    figures = ci_cost.judge_post(FAILED_CALIBRATION)
    assert (figures["cal_ok"], figures["error_pct_fs"]) == (0, 100)
    assert "gain_error_pct" not in figures
    row = ci_cost.channel_summary([dict(channel_run(44.0, cal_ok=0.0), gain_error_pct=None)], CONVERSION,
                                  {"schematic klu": [integrator_run(7.0)]})[0]
    assert (row["cal_ok"], row["gain_error_pct"]) == ("0", "none")


@pytest.mark.parametrize("old, new, match", [("cal_ok = 0", "cal_ok = 2", "neither 0 nor 1"),
                                             ("cal_ok = 0", "cal_ok = 0.5", "neither 0 nor 1"),
                                             ("cal_ok = 0", "cal_ok = 0\ngain_error_pct = 0.01", "although")])
def test_garbled_calibration_outcome_fails(old, new, match):
    with pytest.raises(ci_cost.CostError, match=match):
        ci_cost.judge_post(edited(FAILED_CALIBRATION, old, new))


@pytest.mark.parametrize("old, new, match", [
    ("idd_ua = 239.782\n", "", "idd_ua is missing"),
    ("error_nominal_pct_fs = 0.2480\n", "", "error_nominal_pct_fs is missing"),
    ("\nerror_pct_fs = 0.0082\n", "\n", "error_pct_fs is missing"),
    ("trim_code = 8\n", "", "trim_code is missing"),
    ("cal_ok = 1\n", "", "cal_ok is missing"),
    ("gain_error_pct = 0.0191\n", "", "gain_error_pct is missing"),
    ("error_nominal_pct_fs = 0.2480", "error_nominal_pct_fs = abc", "not a number"),
    ("error_nominal_pct_fs = 0.2480", "error_nominal_pct_fs = nan", "not finite"),
    ("gain_error_pct = 0.0191", "gain_error_pct = 0.01x", "not a number"),
    ("idd_ua = 239.782", "idd_ua = inf", "not finite"),
])
def test_garbled_post_output_fails(old, new, match):
    with pytest.raises(ci_cost.CostError, match=match):
        ci_cost.judge_post(post(old, new))


def test_empty_post_output_fails():
    with pytest.raises(ci_cost.CostError, match="missing"):
        ci_cost.judge_post("")


# channel rate against the integrator's

def channel_run(cpu, timepoints=47841, solver="klu", cal_ok=1.0):
    return {"sim_time_us": 16.0, "timepoints": timepoints, "cpu_s": cpu, "wall_s": cpu, "solver": solver,
            "transistors": 111, "fingers": 156, "idd_ua": 261.967, "error_nominal_pct_fs": 0.2553,
            "error_pct_fs": 0.0082, "gain_error_pct": 0.0191, "trim_code": 8.0, "cal_ok": cal_ok}


def integrator_run(cpu):
    return dict(GOOD, sim_time_us=4.0, cpu_s=cpu, wall_s=cpu, transistors=58, fingers=83)


# By hand: 44 s / 16 us = 2.75 s/us against 7 s / 4 us = 1.75 s/us is 1.571, and 10 s / 16 us = 0.625 s/us
# against 12 s / 4 us = 3.0 s/us is 0.208.
@pytest.mark.parametrize("channel, integrator, expected", [
    ([44.0, 40.0, 48.0], [8.0, 6.0, 7.0], ("2.750", "1.750", "1.571")),
    ([48.0, 44.0, 40.0], [7.0, 8.0, 6.0], ("2.750", "1.750", "1.571")),
    ([10.0, 8.0, 12.0], [12.0, 14.0, 10.0], ("0.625", "3.000", "0.208")),
    ([12.0, 10.0, 8.0], [14.0, 10.0, 12.0], ("0.625", "3.000", "0.208")),
])
def test_ratio_is_median_over_median(channel, integrator, expected):
    rows = ci_cost.channel_summary([channel_run(cpu) for cpu in channel], CONVERSION,
                                   {"schematic klu": [integrator_run(cpu) for cpu in integrator]})
    assert [(row["cpu_s_per_us"], row["reference_s_per_us"], row["ratio"]) for row in rows] == [expected]
    assert (rows[0]["least_s_per_us"], rows[0]["greatest_s_per_us"]) == (
        f"{min(channel) / 16:.3f}", f"{max(channel) / 16:.3f}")


def test_each_reference_gets_its_own_ratio():
    rows = ci_cost.channel_summary([channel_run(44.0)], CONVERSION,
                                   {"schematic sparse": [integrator_run(7.0)], "schematic klu": [integrator_run(11.0)]})
    assert [(row["reference"], row["ratio"]) for row in rows] == [("schematic sparse", "1.571"),
                                                                  ("schematic klu", "1.000")]


def test_channel_runs_that_differ_are_refused():
    reference = {"schematic klu": [integrator_run(7.0)]}
    with pytest.raises(ci_cost.CostError, match="different time points"):
        ci_cost.channel_summary([channel_run(44.0), channel_run(44.0, 47842)], CONVERSION, reference)
    with pytest.raises(ci_cost.CostError, match="different solvers"):
        ci_cost.channel_summary([channel_run(44.0), channel_run(44.0, solver="sparse")], CONVERSION, reference)


# the command with the channel

@pytest.fixture
def fake_runs(monkeypatch):
    """measure and measure_channel replaced by fixed CPU times; the channel's third run fails if asked."""
    fake = SimpleNamespace(calls=[], fail=None, cells={})
    calls = fake.calls

    def measure(deck, variant, netlist, solver, tstop_us, out, timeout):
        calls.append(f"{variant} {solver}")
        return integrator_run({"sparse": 8.0, "klu": 7.0}[solver])

    def measure_channel(deck, out, timeout, modulators="schematic", cells=ci_cost.CELLS):
        name = "conversion" if modulators == "schematic" else f"conversion {modulators}"
        calls.append(name)
        fake.cells[modulators] = cells
        if calls.count(name) == 3 and fake.fail == modulators:
            raise ci_cost.CostError(f"{name} tt: data file: pixels [15] are missing or extra")
        return channel_run({"schematic": 44.0, "extracted": 110.0}[modulators])

    monkeypatch.setattr(ci_cost, "measure", measure)
    monkeypatch.setattr(ci_cost, "measure_channel", measure_channel)
    return fake


def test_channel_runs_interleave_and_write_their_ratio(tmp_path, fake_runs, capsys):
    assert ci_cost.main(["--channel", "--repeat", "3", "--out", str(tmp_path)]) == 0
    assert fake_runs.calls == ["schematic sparse", "schematic klu", "conversion"] * 3
    with open(tmp_path / "channel.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["reference"], row["cpu_s_per_us"], row["reference_s_per_us"], row["ratio"]) for row in rows] == [
        ("schematic sparse", "2.750", "2.000", "1.375"), ("schematic klu", "2.750", "1.750", "1.571")]
    assert rows[0]["corner"] == "tt" and rows[0]["solver"] == "klu" and rows[0]["runs"] == "3"
    assert (tmp_path / "rates.csv").exists()
    assert "1.571" in capsys.readouterr().out


def test_failed_channel_run_reports_no_rate(tmp_path, fake_runs, capsys):
    (tmp_path / "rates.csv").write_text("stale\n")
    (tmp_path / "channel.csv").write_text("stale\n")
    fake_runs.fail = "schematic"
    assert ci_cost.main(["--channel", "--repeat", "3", "--out", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "cpu_s_per_us" not in out and "ratio" not in out
    assert "run 3 of conversion" not in out
    assert "pixels [15]" in err
    assert not (tmp_path / "rates.csv").exists() and not (tmp_path / "channel.csv").exists()


def test_channel_needs_the_schematic_integrator(tmp_path):
    result = run("--channel", "--variant", "c", "--out", tmp_path)
    assert_no_rate(result, tmp_path)
    assert "schematic" in result.stderr


def test_missing_conversion_deck_fails(tmp_path):
    result = run("--channel", "--conversion-deck", tmp_path / "none.sp", "--out", tmp_path)
    assert_no_rate(result, tmp_path)
    assert "none.sp is missing" in result.stderr


@pytest.mark.slow
def test_conversion_deck_with_an_unknown_subcircuit_reports_no_rate(tmp_path, needs_ngspice):
    deck = tmp_path / "conversion.sp"
    deck.write_text(edited(CONVERSION.read_text(), "+ channel_logic\n", "+ nokit_logic\n"))
    out = tmp_path / "out"
    result = run("--channel", "--conversion-deck", deck, "--solver", "klu", "--tstop-us", 1, "--repeat", 1,
                 "--out", out)
    assert_no_rate(result, out)
    assert "conversion" not in result.stdout
    assert "conversion tt" in result.stderr and "nokit_logic" in result.stderr


# One pixel through the channel, which the post script refuses, since it wants 18; the run still
# shows that the models, cells and logic load and that the log and data file are judged.
@pytest.mark.slow
def test_one_pixel_conversion_is_refused_by_the_post_script(tmp_path, needs_ngspice):
    deck = tmp_path / "conversion.sp"
    deck.write_text(edited(CONVERSION.read_text(), "let pixels = 18", "let pixels = 1"))
    out = tmp_path / "out"
    result = run("--channel", "--conversion-deck", deck, "--solver", "klu", "--tstop-us", 1, "--repeat", 1,
                 "--out", out)
    assert_no_rate(result, out)
    assert "the post script exited with 1" in result.stderr
    assert "Using KLU" in (out / "conversion_tt/run.log").read_text()
    assert "sim_time_us = 1.0" in (out / "conversion_tt/run.log").read_text()
    assert sum(line.startswith("pixel ") for line in (out / "conversion_tt/conversion.dat").open()) == 1


# the extracted channel and the OTA before and after

def modulators(tmp_path, netlist_time=3000, layout_time=2000, drop=()):
    for name in ci_cost.MODULATORS:
        if name not in drop:
            (tmp_path / f"{name}.spice").write_text((CASES / f"{name}.spice").read_text())
            os.utime(tmp_path / f"{name}.spice", (netlist_time, netlist_time))
        (tmp_path / f"{name}.gds").write_text("layout")
        os.utime(tmp_path / f"{name}.gds", (layout_time, layout_time))


def test_extracted_channel_is_compared_with_both_references_and_the_schematic_channel(tmp_path, fake_runs, capsys):
    arguments = ["--extracted-channel", "--repeat", "3", "--out", str(tmp_path), "--extracted", str(tmp_path),
                 "--layouts", str(tmp_path)]
    modulators(tmp_path)
    assert ci_cost.main(arguments) == 0
    assert fake_runs.calls == ["schematic sparse", "schematic klu", "conversion", "conversion extracted"] * 3
    assert [Path(cell) for cell in fake_runs.cells["extracted"]][5:7] == [tmp_path / "modulator_hg.spice",
                                                                        tmp_path / "modulator_lg.spice"]
    with open(tmp_path / "channel.csv") as handle:
        rows = list(csv.DictReader(handle))
    # By hand: 110 s / 16 us = 6.875 s/us against 8 s / 4 us = 2.0, 7 s / 4 us = 1.75 and 44 s / 16 us = 2.75
    # s/us is 3.4375, 3.9286 and 2.5.
    assert [(row["modulators"], row["reference"], row["cpu_s_per_us"], row["ratio"]) for row in rows] == [
        ("schematic", "schematic sparse", "2.750", "1.375"), ("schematic", "schematic klu", "2.750", "1.571"),
        ("extracted", "schematic sparse", "6.875", "3.438"), ("extracted", "schematic klu", "6.875", "3.929"),
        ("extracted", "schematic channel", "6.875", "2.500")]
    assert {(row["trim_code"], row["cal_ok"], row["error_pct_fs"], row["gain_error_pct"]) for row in rows} == {
        ("8", "1", "0.0082", "0.0191")}
    assert "3.929" in capsys.readouterr().out


@pytest.mark.parametrize("lane", ["schematic", "extracted"])
def test_failed_lane_side_by_side_reports_no_rate(tmp_path, fake_runs, capsys, lane):
    modulators(tmp_path)
    (tmp_path / "channel.csv").write_text("stale\n")
    fake_runs.fail = lane
    arguments = ["--extracted-channel", "--side-by-side", "--repeat", "3", "--reference-repeat", "5",
                 "--out", str(tmp_path), "--extracted", str(tmp_path), "--layouts", str(tmp_path)]
    assert ci_cost.main(arguments) == 1
    out, err = capsys.readouterr()
    assert "ratio" not in out and "pixels [15]" in err
    assert not (tmp_path / "rates.csv").exists() and not (tmp_path / "channel.csv").exists()


def test_side_by_side_runs_each_lane_its_own_count(tmp_path, fake_runs):
    modulators(tmp_path)
    arguments = ["--extracted-channel", "--side-by-side", "--repeat", "1", "--reference-repeat", "5",
                 "--out", str(tmp_path), "--extracted", str(tmp_path), "--layouts", str(tmp_path)]
    assert ci_cost.main(arguments) == 0
    calls = fake_runs.calls
    assert (calls.count("schematic sparse"), calls.count("schematic klu")) == (5, 5)
    assert (calls.count("conversion"), calls.count("conversion extracted")) == (1, 1)
    with open(tmp_path / "rates.csv") as handle:
        assert [row["runs"] for row in csv.DictReader(handle)] == ["5", "5"]


def test_reference_repeat_needs_side_by_side(tmp_path):
    result = run("--channel", "--reference-repeat", 5, "--out", tmp_path)
    assert_no_rate(result, tmp_path)
    assert "--side-by-side" in result.stderr


def test_extracted_modulators_replace_the_schematic_ones(tmp_path):
    modulators(tmp_path)
    cells = ci_cost.modulator_cells(tmp_path, tmp_path)
    assert [Path(cell).name for cell in cells] == [Path(cell).name for cell in ci_cost.CELLS]
    assert [cell for cell in cells if Path(cell).parent == tmp_path] == [tmp_path / "modulator_hg.spice",
                                                                        tmp_path / "modulator_lg.spice"]
    assert [cell for cell in cells if Path(cell).parent != tmp_path] == [
        cell for cell in ci_cost.CELLS if Path(cell).stem not in ci_cost.MODULATORS]


@pytest.mark.parametrize("name", ci_cost.MODULATORS)
def test_missing_extracted_modulator_fails(tmp_path, name):
    modulators(tmp_path, drop=(name,))
    with pytest.raises(ci_cost.CostError, match=f"{name}.spice is missing"):
        ci_cost.modulator_cells(tmp_path, tmp_path)


@pytest.mark.parametrize("name", ci_cost.MODULATORS)
def test_extracted_modulator_older_than_its_layout_fails(tmp_path, name):
    modulators(tmp_path)
    ci_cost.modulator_cells(tmp_path, tmp_path)
    os.utime(tmp_path / f"{name}.spice", (1000, 1000))
    with pytest.raises(ci_cost.CostError, match="older"):
        ci_cost.modulator_cells(tmp_path, tmp_path)


def test_extracted_modulator_without_layout_fails(tmp_path):
    modulators(tmp_path)
    (tmp_path / "modulator_lg.gds").unlink()
    with pytest.raises(ci_cost.CostError, match="layout"):
        ci_cost.modulator_cells(tmp_path, tmp_path)


@pytest.mark.parametrize("old, new", [(" trim2 trim3", " trim3 trim2"), (".subckt modulator_hg", ".subckt modulator_x"),
                                      (" trim3\n", "\n"), (".subckt modulator_hg", "* .subckt modulator_hg")])
def test_extracted_modulator_with_other_ports_fails(tmp_path, old, new):
    modulators(tmp_path)
    path = tmp_path / "modulator_hg.spice"
    path.write_text(edited(path.read_text(), old, new))
    os.utime(path, (3000, 3000))
    with pytest.raises(ci_cost.CostError, match="modulator_hg"):
        ci_cost.modulator_cells(tmp_path, tmp_path)


def test_missing_extracted_modulator_reports_no_rate(tmp_path):
    result = run("--extracted-channel", "--extracted", tmp_path, "--out", tmp_path)
    assert_no_rate(result, tmp_path)
    assert "modulator_hg.spice is missing" in result.stderr


def test_ports_join_continuation_lines():
    assert ci_cost.ports(ROOT / "cells/modulator_lg.spice") == ci_cost.ports(CASES / "modulator_lg.spice")
    assert ci_cost.ports(ROOT / "cells/modulator_lg.spice")[:3] == ["modulator_lg", "vdd", "vss"]
    assert len(ci_cost.ports(ROOT / "cells/modulator_lg.spice")) == 21


# transistor counts

# By hand: a buffer of one NMOS of two fingers and one PMOS, placed twice, with m=2 on the second;
# the top adds a capacitor and an extracted device: 3 x 2 + 1 = 7 devices, 3 x 3 + 1 = 10 fingers.
SMALL = """* small deck
.subckt buffer a y vdd vss
XMn y a vss vss sg13_hv_nmos w=1u l=0.45u ng=2
XMp y a vdd vdd sg13_hv_pmos w=2u
+ l=0.45u ng=1
.ends buffer
x1 a b vdd vss buffer
x2 b c vdd vss buffer m=2
xc c 0 cap_cmim w=5u l=5u
X0 c d vss vss sg13_hv_nmos w=1u l=0.45u
.control
xoff 1 2 unknown
.endc
.end
"""


def test_transistors_by_hand(tmp_path):
    assert ci_cost.transistors(SMALL, tmp_path) == (7, 10)


def test_transistors_read_includes(tmp_path):
    head, _, tail = SMALL.partition("x1 a b")
    (tmp_path / "buffer.spice").write_text(head.partition("\n")[2])
    deck = "* deck\n.include buffer.spice\nx1 a b" + tail
    assert ci_cost.transistors(deck, tmp_path) == (7, 10)
    with pytest.raises(ci_cost.CostError, match="missing"):
        ci_cost.transistors(deck, tmp_path / "elsewhere")


@pytest.mark.parametrize("old, new, match", [("cap_cmim w=5u", "cap_nokit w=5u", "unknown subcircuit cap_nokit"),
                                             ("ng=2", "ng=two", "not a number"),
                                             ("XMn y a vss vss", "x3 y a vdd vss buffer\nXMn y a vss vss",
                                              "instantiates itself")])
def test_transistors_refuse_what_they_cannot_count(tmp_path, old, new, match):
    with pytest.raises(ci_cost.CostError, match=match):
        ci_cost.transistors(edited(SMALL, old, new), tmp_path)


def test_transistors_of_the_decks():
    # 10 transmission gates with their inverters, 40 single-finger devices, around the OTA cell
    ota = (ROOT / "cells/ota.spice").read_text()
    devices = ota.count(" sg13_hv_")
    fingers = sum(int(count) for count in re.findall(r" ng=(\d+)", ota))
    assert devices == 18 and fingers >= devices
    integrator = ci_cost.run_deck(DECK.read_text(), ROOT / "cells/ota.spice", "klu", 4.0)
    assert ci_cost.transistors(integrator, DECK.parent) == (40 + devices, 40 + fingers)
    channel = ci_cost.conversion_deck(CONVERSION.read_text(), ci_cost.opcheck.header(
        ci_cost.corners.get("tt"), ci_cost.CELLS))[0]
    assert ci_cost.transistors(channel, ROOT)[0] == 111


def test_transistors_of_the_extracted_modulators(tmp_path):
    modulators(tmp_path)
    cells = ci_cost.modulator_cells(tmp_path, tmp_path)
    channel = ci_cost.conversion_deck(CONVERSION.read_text(), ci_cost.opcheck.header(ci_cost.corners.get("tt"),
                                                                                     cells))[0]
    # 9 schematic devices of the channel, 3 and 2 extracted ones of the modulators
    assert ci_cost.transistors(channel, ROOT) == (14, 14)


# before and after

def test_before_after_runs_schematic_before_and_c(tmp_path, fake_runs):
    netlist = tmp_path / "ota_before_c.spice"
    gds = tmp_path / "ota_before.gds"
    netlist.write_text("* netlist\n")
    gds.write_text("layout")
    os.utime(gds, (1000, 1000))
    current = tmp_path / "ota.spice"
    current.write_text("* netlist\n")
    layout = tmp_path / "ota.gds"
    layout.write_text("layout")
    os.utime(layout, (1000, 1000))
    arguments = ["--before-after", "--solver", "klu", "--repeat", "1", "--out", str(tmp_path / "out"),
                 "--netlist", f"before={netlist}", "--before-gds", str(gds), "--netlist", f"c={current}",
                 "--gds", str(layout)]
    assert ci_cost.main(arguments) == 0
    assert fake_runs.calls == ["schematic klu", "before klu", "c klu"]
    os.utime(gds, (time.time() + 100, time.time() + 100))
    assert ci_cost.main(arguments) == 1


def test_before_after_sets_its_own_variants(tmp_path):
    result = run("--before-after", "--variant", "rc", "--out", tmp_path)
    assert_no_rate(result, tmp_path)
    assert "sets the variants" in result.stderr


# one child's own CPU time

BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3:\n    pass\nprint('done')\n"


def test_child_cpu_time_is_its_own(tmp_path):
    code, output, cpu, wall, timed_out = ci_cost.run_child([sys.executable, "-c", BUSY], tmp_path, None, 60)
    assert (code, output.strip(), timed_out) == (0, "done", False)
    assert 0.3 <= cpu < 2.0 and wall >= 0.3


def test_child_past_its_time_is_killed(tmp_path):
    code, _, _, wall, timed_out = ci_cost.run_child([sys.executable, "-c", "import time; time.sleep(30)"],
                                                    tmp_path, None, 0.5)
    assert timed_out and code != 0 and wall < 10


def test_child_output_is_stdout_then_stderr(tmp_path):
    script = "import sys\nprint('x = ', end='', flush=True)\nsys.stderr.write('Note: between\\n')\nprint('1.5')\n"
    _, output, _, _, _ = ci_cost.run_child([sys.executable, "-c", script], tmp_path, None, 60)
    assert output == "x = 1.5\nNote: between\n"
    assert list(tmp_path.iterdir()) == []
