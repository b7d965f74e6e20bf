import pytest

from menos.equations import crosstalk as x


def test_csa_input_capacitance_of_the_paper():
    # section II.G: 5 fF (1 + 700), printed as 3.5 pF
    assert x.input_capacitance(5e-15, 700) == pytest.approx(3.505e-12)


def test_adjacent_ratio_of_the_paper():
    # 40 fF over 3500 fF, printed as about 1%
    assert x.crosstalk(40e-15, 3.5e-12) == pytest.approx(0.011429, rel=1e-4)
    assert x.crosstalk(40e-15, x.input_capacitance(5e-15, 700)) == pytest.approx(0.0114, rel=1e-2)


def test_bondwire_coupling_of_equation_8():
    assert x.bondwire_per_length(1.75 * x.MIL, 0.8 * x.MIL) * 1e12 == pytest.approx(64.7, abs=0.05)
    assert x.bondwire_per_length(3.5 * x.MIL, 0.8 * x.MIL) * 1e12 == pytest.approx(19.6, abs=0.05)


def test_farther_wires_couple_less_in_both_orders():
    near, far = (x.bondwire_per_length(d * x.MIL, 0.8 * x.MIL) for d in (1.75, 3.5))
    assert max(near, far) == near and min(far, near) == far


@pytest.mark.parametrize("call", [
    lambda: x.bondwire_per_length(1.6 * x.MIL, 0.8 * x.MIL),
    lambda: x.bondwire_per_length(1.59 * x.MIL, 0.8 * x.MIL),
    lambda: x.bondwire_per_length(1.75 * x.MIL, 0.0),
    lambda: x.input_capacitance(0.0, 700),
    lambda: x.input_capacitance(5e-15, -1),
    lambda: x.crosstalk(40e-15, 0.0),
    lambda: x.crosstalk(float("nan"), 3.5e-12),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_just_past_touching_wires_passes():
    assert x.bondwire_per_length(1.61 * x.MIL, 0.8 * x.MIL) > x.bondwire_per_length(1.75 * x.MIL, 0.8 * x.MIL)
