import csv
import importlib.util
import math
import os
import subprocess
import sys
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
    return dict(GOOD, cpu_s=cpu, wall_s=cpu, timepoints=timepoints)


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
    text, pixels, solver = ci_cost.conversion_deck(CONVERSION.read_text(), header)
    lines = text.splitlines()
    assert lines[0] == CONVERSION.read_text().splitlines()[0]
    assert lines[1:3] == ["* run at tt", ".lib cornerMOShv.lib mos_tt"]
    assert f".include {ROOT}/benches/channel_logic.spice" in lines
    assert "$ROOT" not in text
    assert text.index("print timepoints") < text.index(".endc") < text.index(".end\n")
    assert (pixels, solver) == (18, "klu")
    assert "let search_pixels = 0" in lines and "let search_pixels = 7" not in lines


def test_conversion_deck_without_klu_option_is_sparse():
    text = edited(CONVERSION.read_text(), "vntol=1e-6 klu", "vntol=1e-6")
    assert ci_cost.conversion_deck(text, "")[2] == "sparse"


@pytest.mark.parametrize("old, new, match", [("let pixels = 18\n", "", "pixels"),
                                             ("let pixels = 18\n", "let pixels = 18\nlet pixels = 18\n", "pixels"),
                                             ("let search_pixels = 7\n", "", "search_pixels"),
                                             (".endc\n", "", "endc")])
def test_conversion_deck_refuses_a_changed_layout(old, new, match):
    with pytest.raises(ci_cost.CostError, match=match):
        ci_cost.conversion_deck(edited(CONVERSION.read_text(), old, new), "")


def test_good_conversion_run_passes(tmp_path):
    figures = ci_cost.judge_conversion(conversion_log(), data_file(tmp_path), "klu", 16)
    assert figures == {"sim_time_us": 16.0, "timepoints": 47841.0}
    assert ci_cost.judge_post((CASES / "post.txt").read_text()) == {"idd_ua": 261.967,
                                                                    "error_nominal_pct_fs": 0.2553}


@pytest.mark.parametrize("inside, outside", [("1.599000e+01", "1.598000e+01"), ("1.601000e+01", "1.602000e+01")])
def test_conversion_run_that_stops_elsewhere_fails(tmp_path, inside, outside):
    data = data_file(tmp_path)
    ci_cost.judge_conversion(conversion_log("sim_time_us = 1.600000e+01", f"sim_time_us = {inside}"), data, "klu", 16)
    with pytest.raises(ci_cost.CostError, match="stopped"):
        ci_cost.judge_conversion(conversion_log("sim_time_us = 1.600000e+01", f"sim_time_us = {outside}"),
                                 data, "klu", 16)


def test_conversion_run_without_time_points_fails(tmp_path):
    data = data_file(tmp_path)
    ci_cost.judge_conversion(conversion_log("timepoints = 4.784100e+04", "timepoints = 2"), data, "klu", 16)
    with pytest.raises(ci_cost.CostError, match="time points"):
        ci_cost.judge_conversion(conversion_log("timepoints = 4.784100e+04", "timepoints = 1"), data, "klu", 16)


@pytest.mark.parametrize("old, new, match", [
    ("Using KLU as Direct Linear Solver", "Using SPARSE 1.3 as Direct Linear Solver", "klu solver"),
    ("Using KLU as Direct Linear Solver\n", "", "klu solver"),
    ("Note: Transient op started", "Error: measure  vin_r  (FIND) : out of interval", "ngspice reported"),
    ("Note: Transient op started", "doAnalyses: TRAN:  Timestep too small", "ngspice reported"),
    ("sim_time_us = 1.600000e+01\n", "", "sim_time_us is missing"),
    ("timepoints = 4.784100e+04\n", "", "timepoints is missing"),
    ("sim_time_us = 1.600000e+01", "sim_time_us = nan", "not finite"),
    ("timepoints = 4.784100e+04", "timepoints = 4.78a", "not a number"),
])
def test_garbled_conversion_log_fails(tmp_path, old, new, match):
    with pytest.raises(ci_cost.CostError, match=match):
        ci_cost.judge_conversion(conversion_log(old, new), data_file(tmp_path), "klu", 16)


def test_empty_conversion_log_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.judge_conversion("", data_file(tmp_path), "klu", 16)


@pytest.mark.parametrize("solver, other, line", [("sparse", "klu", "Using SPARSE 1.3"), ("klu", "sparse", "Using KLU")])
def test_conversion_log_with_the_other_solver_fails(tmp_path, solver, other, line):
    log = conversion_log("Using KLU", line)
    ci_cost.judge_conversion(log, data_file(tmp_path), solver, 16)
    with pytest.raises(ci_cost.CostError, match=f"{other} solver"):
        ci_cost.judge_conversion(log, data_file(tmp_path), other, 16)


@pytest.mark.parametrize("drop, old, new", [
    (("pixel 15 ", "code 15 "), "", ""),
    (("pixel 15 ",), "", ""),
    (("code 15 7 ",), "", ""),
    (("supply ",), "", ""),
    ((), "pixel 3 ", "pixel 3 x"),
    ((), "pixel 3 ", "pixel 3 nan "),
    ((), "pixel 3 ", "pixel 16 "),
])
def test_data_file_without_every_pixel_fails(tmp_path, drop, old, new):
    with pytest.raises(ci_cost.CostError, match="data file"):
        ci_cost.judge_conversion(conversion_log(), data_file(tmp_path, drop, old, new), "klu", 16)


def test_data_file_with_a_pixel_too_many_fails(tmp_path):
    data = data_file(tmp_path)
    last = [line for line in data.read_text().splitlines(keepends=True) if line.startswith(("pixel 15 ", "code 15 "))]
    assert len(last) == 9
    data.write_text(data.read_text() + "".join(line.replace(" 15 ", " 16 ", 1) for line in last))
    with pytest.raises(ci_cost.CostError, match="data file"):
        ci_cost.judge_conversion(conversion_log(), data, "klu", 16)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(ci_cost.CostError, match="data file"):
        ci_cost.judge_conversion(conversion_log(), tmp_path / "conversion.dat", "klu", 16)


def post(old, new):
    return edited((CASES / "post.txt").read_text(), old, new)


def test_supply_current_of_the_channel_must_be_positive():
    ci_cost.judge_post(post("idd_ua = 261.967", "idd_ua = 0.001"))
    with pytest.raises(ci_cost.CostError, match="idd_ua"):
        ci_cost.judge_post(post("idd_ua = 261.967", "idd_ua = 0"))


def test_error_before_calibration_must_not_be_negative():
    ci_cost.judge_post(post("error_nominal_pct_fs = 0.2553", "error_nominal_pct_fs = 0"))
    with pytest.raises(ci_cost.CostError, match="error_nominal_pct_fs"):
        ci_cost.judge_post(post("error_nominal_pct_fs = 0.2553", "error_nominal_pct_fs = -0.0001"))


@pytest.mark.parametrize("old, new, match", [
    ("idd_ua = 261.967\n", "", "idd_ua is missing"),
    ("error_nominal_pct_fs = 0.2553\n", "", "error_nominal_pct_fs is missing"),
    ("error_nominal_pct_fs = 0.2553", "error_nominal_pct_fs = abc", "not a number"),
    ("error_nominal_pct_fs = 0.2553", "error_nominal_pct_fs = nan", "not finite"),
    ("idd_ua = 261.967", "idd_ua = inf", "not finite"),
])
def test_garbled_post_output_fails(old, new, match):
    with pytest.raises(ci_cost.CostError, match=match):
        ci_cost.judge_post(post(old, new))


def test_empty_post_output_fails():
    with pytest.raises(ci_cost.CostError, match="missing"):
        ci_cost.judge_post("")


# channel rate against the integrator's

def channel_run(cpu, timepoints=47841, solver="klu"):
    return {"sim_time_us": 16.0, "timepoints": timepoints, "cpu_s": cpu, "wall_s": cpu, "solver": solver,
            "idd_ua": 261.967, "error_nominal_pct_fs": 0.2553}


def integrator_run(cpu):
    return dict(GOOD, sim_time_us=4.0, cpu_s=cpu, wall_s=cpu)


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
    fake = SimpleNamespace(calls=[], fail=False)
    calls = fake.calls

    def measure(deck, variant, netlist, solver, tstop_us, out, timeout):
        calls.append(f"{variant} {solver}")
        return integrator_run({"sparse": 8.0, "klu": 7.0}[solver])

    def measure_channel(deck, out, timeout):
        calls.append("conversion")
        if calls.count("conversion") == 3 and fake.fail:
            raise ci_cost.CostError("conversion tt: data file: pixels [15] are missing or extra")
        return channel_run(44.0)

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
    fake_runs.fail = True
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
def test_conversion_deck_that_ngspice_rejects_reports_no_rate(tmp_path, needs_ngspice):
    deck = tmp_path / "conversion.sp"
    deck.write_text(edited(CONVERSION.read_text(), "+ channel_logic\n", "+ nokit_logic\n"))
    out = tmp_path / "out"
    result = run("--channel", "--conversion-deck", deck, "--solver", "klu", "--tstop-us", 1, "--repeat", 1,
                 "--out", out)
    assert_no_rate(result, out)
    assert "conversion" not in result.stdout
    assert "conversion tt" in result.stderr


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
