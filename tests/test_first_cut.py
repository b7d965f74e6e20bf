import math

import pytest

from menos.spec import Spec, SpecError
from menos.sizing import first_cut


@pytest.fixture(scope="module")
def design():
    from menos import ROOT

    return first_cut.FirstCut(Spec.read(ROOT / "specs/channel.toml")).size()


def test_spec_reads(cases):
    spec = Spec.read(cases / "spec/good.toml")
    beta, load = spec.beta_and_load(0.0)
    # hand: Cf = Cs = 0.9 pF, Cdac = 0.6 pF, 50 fF on the summing node
    assert beta == pytest.approx(0.9 / (0.9 + 0.9 + 0.6 + 0.05))
    assert load == pytest.approx((0.26 + 0.9 * (1 - beta)) * 1e-12)


@pytest.mark.parametrize("name,message", [("no_load.toml", r"\[load\] is missing"),
                                          ("tau_text.toml", "must be a number"),
                                          ("zero_unit.toml", "must be positive"),
                                          ("garbled.toml", "garbled|Invalid|Expected")])
def test_bad_spec_fails(cases, name, message):
    with pytest.raises(SpecError, match=message):
        Spec.read(cases / "spec" / name)


def test_inversion_round_trip():
    n_ut = 0.035
    for gm_id in (8.0, 12.0, 20.0):
        assert first_cut.gm_over_id(first_cut.inversion(gm_id, n_ut), n_ut) == pytest.approx(gm_id)
    with pytest.raises(ValueError, match="beyond weak inversion"):
        first_cut.inversion(1 / 0.035 * 1.001, n_ut)


def test_design_meets_its_goals_by_prediction(design):
    spec = design.spec
    worst_tau = max(design.figures(c)["tau_ns"] for c in ("tt", "ss_hot", "ff_cold"))
    assert worst_tau <= spec.ota_hg["max_tau_ns"]
    assert design.figures("tt")["current_ua"] <= spec.ota_hg["max_current_ua"]
    assert min(design.figures(c)["dc_gain_db"] for c in ("tt", "ss_hot", "ff_cold")) >= 70


def test_halved_tail_is_slower(design):
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert design.figures(corner, 0.5)["tau_ns"] > 1.3 * design.figures(corner)["tau_ns"]


def test_settling_verdict_just_past_the_limit():
    assert first_cut.settling_verdict(62.6, 62.5) == "fails"
    assert first_cut.settling_verdict(62.4, 62.5) == "passes"
    with pytest.raises(ValueError):
        first_cut.settling_verdict(math.nan, 62.5)


def test_constants_outside_the_fitted_lengths_fail():
    constants = first_cut.Constants()
    with pytest.raises(ValueError, match="outside"):
        constants.get("tt", "nmos", "early_v", 0.3)
    with pytest.raises(KeyError):
        constants.get("nokit_corner", "nmos", "early_v", 1.0)


def test_missing_constants_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="device_probe"):
        first_cut.Constants(tmp_path / "none.toml")
