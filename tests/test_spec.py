import pytest

from menos.spec import Spec, SpecError


def test_good_specification_reads(cases):
    spec = Spec.read(cases / "spec/good.toml")
    assert spec.supply["delta_vref"] == 0.4
    assert spec.comparator["max_decision_ns"] == 5.0
    assert spec.c_feedback == pytest.approx(0.9e-12)
    assert spec.reconstruction["lg_error_pct_fs"] == 0.25


@pytest.mark.parametrize("case,message", [
    ("spec/garbled.toml", "garbled.toml"),
    ("spec/no_load.toml", r"section \[load\] is missing"),
    ("spec/tau_text.toml", "max_tau_ns must be a number"),
    ("spec/zero_unit.toml", "unit_ff must be positive"),
    ("spec/no_comparator.toml", r"section \[comparator\] is missing"),
    ("spec/no_reconstruction.toml", r"section \[reconstruction\] is missing"),
    ("spec/none.toml", "is missing"),
])
def test_bad_specification_fails_clearly(cases, case, message):
    with pytest.raises(SpecError, match=message):
        Spec.read(cases / case)
