import copy

import pytest

import trim_model
from menos import ROOT, conversion, corners, xtrtol
from menos.spec import Spec
from test_trim import write_data

LIMITS = {"idd_ua": 400.0, "error_pct_fs": 0.5}


def nominal():
    return conversion.Nominal.from_spec(Spec.read(ROOT / "specs" / "channel.toml"),
                                        corners.row_limit("reconstruction_error"))


def bench_run(folder, gain_error=0.004):
    """A run folder as signoff leaves it: the data file and the post script's log."""
    folder.mkdir(parents=True, exist_ok=True)
    write_data(folder / "conversion.dat", gain_error, hg_ota_offset=0.002, lg_ota_offset=-0.002)
    result, _ = trim_model.post(folder)
    assert result.returncode == 0, result.stderr
    (folder / "post.log").write_text(result.stdout)
    return folder


@pytest.fixture
def reference(tmp_path):
    return xtrtol.read_run(bench_run(tmp_path / "trtol1"), nominal(), trim_model.trim())


def test_a_run_agrees_with_itself(reference):
    assert xtrtol.compare(reference, copy.deepcopy(reference), LIMITS, 0.25) == []


@pytest.mark.parametrize("name", ["error_pct_fs", "idd_ua"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_figure_within_a_tenth_of_its_margin_and_just_past(reference, name, sign):
    margin = LIMITS[name] - reference.figures[name]
    for share, ok in ((0.099, True), (0.101, False)):
        candidate = copy.deepcopy(reference)
        candidate.figures[name] += sign * share * margin
        faults = xtrtol.compare(reference, candidate, LIMITS, 0.25)
        assert (faults == []) == ok, faults
        if not ok:
            assert name in faults[0] and "a tenth of its margin" in faults[0]


def test_a_figure_at_its_limit_leaves_no_margin(reference):
    reference.figures["error_pct_fs"] = 0.5
    faults = xtrtol.compare(reference, copy.deepcopy(reference), LIMITS, 0.25)
    assert faults == ["error_pct_fs 0.5 at trtol 1 leaves no margin to 0.5"]


def test_another_trim_code_disagrees(reference):
    candidate = copy.deepcopy(reference)
    candidate.data.trim_code += 1
    assert any("trim code" in fault for fault in xtrtol.compare(reference, candidate, LIMITS, 0.25))
    assert any("trim code" in fault for fault in xtrtol.compare(candidate, reference, LIMITS, 0.25))


def test_a_count_in_a_ramp_pixel_or_a_search_pixel_disagrees(reference):
    candidate = copy.deepcopy(reference)
    candidate.data.pixels[5].d_s["lg"] += 1
    assert xtrtol.compare(reference, candidate, LIMITS, 0.25) == ["pixel 5: counts or codes differ"]
    candidate = copy.deepcopy(reference)
    candidate.data.search[0][1].d_r["hg"] -= 1
    assert xtrtol.compare(reference, candidate, LIMITS, 0.25)[0].startswith("search pixel 0: counts")


def test_a_code_in_one_cycle_disagrees(reference):
    candidate = copy.deepcopy(reference)
    candidate.data.pixels[3].codes["hg"][2] ^= 1
    assert xtrtol.compare(reference, candidate, LIMITS, 0.25) == ["pixel 3: counts or codes differ"]


def test_another_select_disagrees(reference):
    candidate = copy.deepcopy(reference)
    candidate.choices[0] = "hg" if reference.choices[0] == "lg" else "lg"
    faults = xtrtol.compare(reference, candidate, LIMITS, 0.25)
    assert len(faults) == 1 and faults[0].startswith("ramp pixel 0:")


@pytest.mark.parametrize("sign", [1, -1])
def test_a_step_within_a_tenth_of_its_margin_and_just_past(reference, sign):
    margin = 0.25 - abs(reference.steps[7] - 1)
    for share, ok in ((0.099, True), (0.101, False)):
        candidate = copy.deepcopy(reference)
        candidate.steps[7] += sign * share * margin
        faults = xtrtol.compare(reference, candidate, LIMITS, 0.25)
        assert (faults == []) == ok, faults
        if not ok:
            assert faults[0].startswith("the step from code 7 moved")


def test_a_step_that_fails_its_check_in_one_run_disagrees(reference):
    candidate = copy.deepcopy(reference)
    candidate.steps[3] = 1.26
    faults = xtrtol.compare(reference, candidate, LIMITS, 0.25)
    assert faults == ["the step from code 3 passes its check in one run only"]
    faults = xtrtol.compare(candidate, reference, LIMITS, 0.25)
    assert faults == ["the step from code 3 passes its check in one run only"]


def test_a_failed_calibration_in_one_run_disagrees(reference):
    candidate = copy.deepcopy(reference)
    candidate.figures["cal_ok"] = 0
    assert "the calibration succeeded in one run only" in xtrtol.compare(reference, candidate, LIMITS, 0.25)


def test_missing_or_garbled_run_folders_fail(tmp_path):
    folder = bench_run(tmp_path / "run")
    (folder / "post.log").unlink()
    with pytest.raises(xtrtol.CompareError, match="post log .* is missing"):
        xtrtol.read_run(folder, nominal(), trim_model.trim())
    folder = bench_run(tmp_path / "short")
    log = folder / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("error_pct_fs")))
    with pytest.raises(xtrtol.CompareError, match="has no error_pct_fs"):
        xtrtol.read_run(folder, nominal(), trim_model.trim())
    log.write_text(log.read_text() + "error_pct_fs = 0.0x1\n")
    with pytest.raises(xtrtol.CompareError, match="no figure"):
        xtrtol.read_run(folder, nominal(), trim_model.trim())
    folder = bench_run(tmp_path / "nodata")
    (folder / "conversion.dat").unlink()
    with pytest.raises(xtrtol.CompareError, match="is missing"):
        xtrtol.read_run(folder, nominal(), trim_model.trim())


def test_deck_gets_the_setting_first_in_its_control_block():
    text = (ROOT / "benches" / "conversion.sp").read_text()
    changed = xtrtol.deck(text, True)
    lines = changed.splitlines()
    assert lines[lines.index(".control") + 1] == "set xtrtol=7"
    assert xtrtol.deck(text, False) == text
    with pytest.raises(xtrtol.CompareError, match="sets xtrtol already"):
        xtrtol.deck(changed, True)
    with pytest.raises(xtrtol.CompareError, match="one .control line"):
        xtrtol.deck(text.replace(".control", "* control"), True)


def test_config_names_the_variant_deck():
    text = (ROOT / "signoff" / "channel.toml").read_text()
    changed = xtrtol.config(text, "build/xtrtol/conversion_xtrtol7.sp")
    assert 'deck = "build/xtrtol/conversion_xtrtol7.sp"' in changed
    assert 'deck = "benches/conversion.sp"' not in changed
    with pytest.raises(xtrtol.CompareError, match="exactly one line"):
        xtrtol.config(changed, "build/xtrtol/conversion_xtrtol7.sp")


def test_why_a_run_stopped_is_read_from_its_log(tmp_path):
    assert xtrtol.aborted(tmp_path) == "no run log"
    (tmp_path / "run.log").write_text("Circuit: x\ndoAnalyses: TRAN:  Timestep too small; time = 6.8737e-06\n"
                                      "tran simulation(s) aborted\n")
    assert xtrtol.aborted(tmp_path).startswith("doAnalyses: TRAN:  Timestep too small")
    (tmp_path / "run.log").write_text("Circuit: x\n")
    assert xtrtol.aborted(tmp_path) == "no post log and no error in the run log"


def test_runs_left_by_an_earlier_comparison_are_not_read(tmp_path, monkeypatch):
    """A sign-off that never ran must not let the folders of an earlier run pass as this one's."""
    stale = ROOT / "build" / "signoff" / "trtol1.sim.conversion" / "spec" / "conversion" / "tt"
    kept = stale.parent.parent.parent.exists()
    bench_run(stale)
    monkeypatch.setattr(xtrtol, "_sim", lambda path, corners: 0)
    try:
        with pytest.raises(xtrtol.CompareError, match="post log .* is missing|conversion.dat is missing"):
            xtrtol.run(["tt"], tmp_path / "xtrtol")
    finally:
        if not kept:
            import shutil
            shutil.rmtree(ROOT / "build" / "signoff" / "trtol1.sim.conversion", ignore_errors=True)
