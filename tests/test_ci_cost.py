import csv
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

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
