import math
import subprocess
import tomllib

import pytest

from menos import ROOT, cmp_offset

CLEAN = "No. of Data Rows : 121\nvdecided            =  1.650080e+00\nvabove              =  6.280439e-02\n"


def write_runs(folder, bench, values):
    runs = folder / "spec" / bench
    for sample, value in enumerate(values, start=1):
        run = runs / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(CLEAN + f"offset_mv = {value}\n")
    return folder


def write_view(folder, bench, values, nominal):
    write_runs(folder, bench, values)
    run = folder.with_name(folder.name + "_nominal") / "spec" / bench / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(CLEAN + f"offset_mv = {nominal}\n")


def test_mean_and_sigma_by_hand():
    mean, sigma = cmp_offset.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_one_sample_has_no_sigma():
    with pytest.raises(cmp_offset.OffsetError, match="at least two"):
        cmp_offset.mean_sigma([1.0])


def test_means_just_inside_pass():
    result = cmp_offset.judge([4.0, 6.99], [2.0, 3.0], limit_mv=3.0)
    assert result["difference"] == pytest.approx(2.995)
    assert result["pass"]


def test_means_just_past_fail_in_both_orders():
    assert not cmp_offset.judge([4.0, 7.02], [2.0, 3.0], limit_mv=3.0)["pass"]
    assert not cmp_offset.judge([2.0, 3.0], [4.0, 7.02], limit_mv=3.0)["pass"]


def test_unequal_counts_fail():
    with pytest.raises(cmp_offset.OffsetError, match="against"):
        cmp_offset.judge([1.0, 2.0, 3.0], [1.0, 2.0])


def test_runs_read_in_sample_order(tmp_path):
    write_runs(tmp_path, "modulator_offset", [1.5, -2.25, 3.0])
    assert cmp_offset.read_runs(tmp_path, "modulator_offset", samples=3) == [1.5, -2.25, 3.0]


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, "modulator_offset", [1.5, -2.25])
    with pytest.raises(cmp_offset.OffsetError, match="tt_sample_3.*missing"):
        cmp_offset.read_runs(tmp_path, "modulator_offset", samples=3)


@pytest.mark.parametrize("text, message", [
    (CLEAN, "0 lines"),
    (CLEAN + "offset_mv = 1.0\noffset_mv = 2.0\n", "2 lines"),
    (CLEAN + "offset_mv = 1.0e\n", "not a number"),
    (CLEAN + "offset_mv = nan\n", "is nan"),
    (CLEAN + "offset_mv = inf\n", "is inf"),
    ("doAnalyses: TRAN:  Timestep too small; time = 3.4e-09\n" + CLEAN + "offset_mv = 19.9\n", "too small"),
    (CLEAN + "Error: measure  vdecided  find(AT) : out of interval\noffset_mv = 19.9\n", "out of interval"),
])
def test_garbled_or_void_log_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(cmp_offset.OffsetError, match=message):
        cmp_offset.read_log(log)


def test_main_reads_earlier_runs_and_passes(tmp_path, capsys):
    write_view(tmp_path / "modulator_hg" / "extracted", "modulator_offset", [1.0, 3.0, 5.0], 2.5)
    write_view(tmp_path / "modulator_hg" / "schematic", "modulator_offset", [0.0, 2.0, 4.5], 3.0)
    assert cmp_offset.main(["--read", "--out", str(tmp_path), "--samples", "3"]) == 0
    out = capsys.readouterr().out
    assert "extracted: mean +3.00 mV, sigma 2.00 mV over 3 samples" in out
    assert "means differ by +0.83 mV, limit 3 mV: pass" in out
    assert "  none      +2.50      +3.00       -0.50" in out


def test_main_fails_past_the_limit(tmp_path, capsys):
    write_view(tmp_path / "modulator_hg" / "extracted", "modulator_offset", [1.0, 3.0, 5.0], 2.5)
    write_view(tmp_path / "modulator_hg" / "schematic", "modulator_offset", [-2.0, 0.0, 1.9], 3.0)
    assert cmp_offset.main(["--read", "--out", str(tmp_path), "--samples", "3"]) == 1
    assert "means differ by +3.03 mV, limit 3 mV: FAIL" in capsys.readouterr().out


def test_main_fails_on_a_missing_view(tmp_path, capsys):
    write_view(tmp_path / "modulator_hg" / "extracted", "modulator_offset", [1.0, 3.0, 5.0], 2.5)
    assert cmp_offset.main(["--read", "--out", str(tmp_path), "--samples", "3"]) == 1
    assert "could not be judged" in capsys.readouterr().out


def test_main_fails_on_a_missing_nominal_run(tmp_path, capsys):
    write_view(tmp_path / "modulator_hg" / "extracted", "modulator_offset", [1.0, 3.0, 5.0], 2.5)
    write_runs(tmp_path / "modulator_hg" / "schematic", "modulator_offset", [0.0, 2.0, 4.5])
    assert cmp_offset.main(["--read", "--out", str(tmp_path), "--samples", "3"]) == 1
    assert "schematic_nominal" in capsys.readouterr().out


def test_signoff_failing_fails(tmp_path, monkeypatch):
    def failing(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, "", "SIGNOFF ERROR\n")

    monkeypatch.setattr(cmp_offset.subprocess, "run", failing)
    assert cmp_offset.main(["--out", str(tmp_path), "--samples", "3"]) == 1


def test_signoff_missing_fails(tmp_path, monkeypatch):
    def missing(*args, **kwargs):
        raise FileNotFoundError("signoff")

    monkeypatch.setattr(cmp_offset.subprocess, "run", missing)
    assert cmp_offset.main(["--out", str(tmp_path), "--samples", "3"]) == 1


def test_command_line():
    line = cmp_offset.command("modulator_lg", "schematic", "build/x", samples=30, jobs=3)
    assert line == ["signoff", "sim", "signoff/channel.toml", "modulator_lg_offset", "--corner", "tt",
                    "--samples", "30", "-j", "3", "--out", "build/x", "--schematic"]


def deck_lines(path):
    """Deck lines with continuations joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@pytest.mark.parametrize("cell", sorted(cmp_offset.BENCHES))
def test_deck_instantiates_the_cell_with_its_ports(cell):
    config = tomllib.loads((ROOT / cmp_offset.CONFIG).read_text())
    deck = next(bench["deck"] for bench in config["bench"] if bench["name"] == cmp_offset.BENCHES[cell])
    ports = next(entry["ports"] for entry in config["cell"] if entry["name"] == cell).split()
    xdut = [line.split() for line in deck_lines(ROOT / deck) if line.startswith("xdut ")]
    assert xdut == [["xdut"] + ports + [cell]]


def test_lg_deck_is_the_hg_deck_but_title_trim_and_cell():
    hg = deck_lines(ROOT / "benches/modulator_offset.sp")
    lg = deck_lines(ROOT / "benches/modulator_lg_offset.sp")
    only_hg = [line for line in hg if line not in lg]
    only_lg = [line for line in lg if line not in hg]
    assert [line.split()[0] for line in only_hg] == ["comparator", "*", "vtrim0", "vtrim1", "vtrim2",
                                                     "vtrim3", "xdut"]
    assert [line.split()[0] for line in only_lg] == ["comparator", "*", "xdut"]



def test_main_runs_nominal_and_samples_of_both_views(tmp_path, monkeypatch):
    lines = []

    def passing(line, **kwargs):
        lines.append(line)
        return subprocess.CompletedProcess(line, 0, "", "")

    monkeypatch.setattr(cmp_offset.subprocess, "run", passing)
    assert cmp_offset.main(["--out", str(tmp_path), "--samples", "3"]) == 1
    assert [(line[line.index("--out") + 1], line[line.index("--samples") + 1], "--schematic" in line)
            for line in lines] == [
        (str(tmp_path / "modulator_hg/extracted_nominal"), "0", False),
        (str(tmp_path / "modulator_hg/extracted"), "3", False),
    ]
