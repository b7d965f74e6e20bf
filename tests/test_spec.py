import pytest

from menos.spec import Spec, SpecError


def test_good_specification_reads(cases):
    spec = Spec.read(cases / "spec/good.toml")
    assert spec.supply["delta_vref"] == 0.4
    assert spec.comparator["max_decision_ns"] == 5.0
    assert spec.c_feedback == pytest.approx(0.9e-12)
    assert spec.reconstruction["lg_error_pct_fs"] == 0.25
    assert spec.ota("lg")["max_current_ua"] == 90.0
    assert spec.ota("hg")["max_current_ua"] == 110.0
    assert spec.c_sample("lg") == spec.c_sample_lg == pytest.approx(0.45e-12)
    assert spec.c_sample("hg") == spec.c_sample_hg == pytest.approx(0.9e-12)


def test_beta_and_load_by_hand(cases):
    spec = Spec.read(cases / "spec/good.toml")
    c_in = 80e-15
    for modulator, c_s in (("hg", 0.9e-12), ("lg", 0.45e-12)):
        beta = 0.9e-12 / (0.9e-12 + c_s + 0.6e-12 + c_in + 50e-15)
        assert spec.beta_and_load(c_in, modulator) == pytest.approx((beta, 0.26e-12 + 0.9e-12 * (1 - beta)))
    assert spec.beta_and_load(c_in) == spec.beta_and_load(c_in, "hg")


@pytest.mark.parametrize("modulator", ["mg", "HG", None])
def test_unknown_modulator_fails(cases, modulator):
    spec = Spec.read(cases / "spec/good.toml")
    with pytest.raises(SpecError, match="modulator"):
        spec.ota(modulator)
    with pytest.raises(SpecError, match="modulator"):
        spec.c_sample(modulator)


@pytest.mark.parametrize("case,message", [
    ("spec/garbled.toml", "garbled.toml"),
    ("spec/no_load.toml", r"section \[load\] is missing"),
    ("spec/tau_text.toml", "max_tau_ns must be a number"),
    ("spec/zero_unit.toml", "unit_ff must be positive"),
    ("spec/no_comparator.toml", r"section \[comparator\] is missing"),
    ("spec/no_reconstruction.toml", r"section \[reconstruction\] is missing"),
    ("spec/no_ota_lg.toml", r"section \[ota_lg\] is missing"),
    ("spec/none.toml", "is missing"),
])
def test_bad_specification_fails_clearly(cases, case, message):
    with pytest.raises(SpecError, match=message):
        Spec.read(cases / case)
