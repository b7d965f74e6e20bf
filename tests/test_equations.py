import math

import pytest

from menos import equations as eq

K = 1.380649e-23


def test_output_resistance_of_unequal_halves_in_both_orders():
    # up: 100 uS / 1 uS times 1 MOhm = 100 MOhm; down: 100 uS / 1 uS times 0.1 MOhm = 10 MOhm
    one = eq.fc_output_resistance(1e-4, 1e-6, 0.5e-6, 0.5e-6, 1e-4, 1e-6, 1e-5)
    two = eq.fc_output_resistance(1e-4, 1e-6, 5e-6, 5e-6, 1e-4, 1e-6, 1e-6)
    assert one == pytest.approx(1e8 * 1e7 / 1.1e8)
    assert two == pytest.approx(one)


def test_gain_gbw_and_poles_by_hand():
    assert eq.dc_gain_db(500e-6, 20e6) == pytest.approx(80.0)
    assert eq.gbw_hz(500e-6, 0.8e-12) == pytest.approx(500e-6 / (2 * math.pi * 0.8e-12))
    assert eq.pole_hz(1e-3, 1e-12) == pytest.approx(159.15e6, rel=1e-4)
    assert eq.phase_margin_deg(1e6, 1e6, 1e12) == pytest.approx(45.0, abs=1e-3)
    assert eq.phase_margin_deg(1e6, 1e12, 1e6) == pytest.approx(67.5, abs=1e-3)


def test_unity_gain_with_the_mirror_doublet_by_hand():
    # with the mirror pole at gm/(2 pi C), x = f/f_m solves 4y^3 + 7y^2 - y - 4 = 0 for y = x^2
    gbw = eq.gbw_hz(500e-6, 0.8e-12)
    y = 0.693000
    assert 4 * y ** 3 + 7 * y ** 2 - y - 4 == pytest.approx(0.0, abs=1e-5)
    assert eq.unity_gain_hz(500e-6, 0.8e-12, gbw) == pytest.approx(math.sqrt(y) * gbw, rel=1e-4)
    assert eq.unity_gain_hz(500e-6, 0.8e-12, 1e15) == pytest.approx(gbw, rel=1e-6)
    with pytest.raises(ValueError):
        eq.unity_gain_hz(500e-6, 0.8e-12, 0.0)


def test_swing_and_its_end():
    assert eq.output_swing(3.3, 0.45, 0.2, 0.5, 0.25) == pytest.approx((0.65, 2.55))
    with pytest.raises(ValueError, match="no swing"):
        eq.output_swing(1.0, 0.3, 0.2, 0.3, 0.2)


def test_noise_densities_by_hand():
    assert eq.thermal_noise_density(1e-23, 1e-3) == pytest.approx(2e-17)
    assert eq.thermal_noise_density(1e-23, 1e-3, extra=[(1e-23, None)]) == pytest.approx(4e-17)
    assert eq.flicker_noise_density(1e-20, 1e-3, 100.0) == pytest.approx(2e-16)
    assert eq.flicker_rms(1e-12, 1.0, math.e ** 2) == pytest.approx(math.sqrt(2e-12))
    with pytest.raises(ValueError):
        eq.flicker_rms(1e-12, 10.0, 10.0)


def test_integrator_by_hand():
    beta = eq.feedback_factor(0.9e-12, 0.9e-12, 0.6e-12, 0.05e-12, 0.05e-12)
    assert beta == pytest.approx(0.9 / 2.5)
    load = eq.effective_load(0.26e-12, 0.9e-12, beta)
    assert load == pytest.approx(0.26e-12 + 0.9e-12 * 0.64)
    assert eq.closed_loop_tau(load, beta, 500e-6) == pytest.approx(load / (beta * 500e-6))
    with pytest.raises(ValueError):
        eq.effective_load(0.26e-12, 0.9e-12, 1.0)


def test_kick_of_the_step_bench():
    # bench caps: the output first moves 0.399 V the wrong way (hand, charge sharing)
    kick = eq.feedthrough_kick(1.0, 0.9e-12, 0.9e-12, 0.65e-12, 0.26e-12)
    assert kick == pytest.approx(0.399, abs=0.002)


def test_settling_parts():
    # no slewing when the step is inside the linear range: tau ln(1/error)
    assert eq.settling_time(0.1, 1e-3, 5e-9, 50e6, 0.2, 0.5) == pytest.approx(5e-9 * math.log(1e3))
    # 1.4 V to cover, 0.4 V linear: 1 V of slewing at 50 V/us, then tau ln(400)
    both = eq.settling_time(1.0, 1e-3, 5e-9, 50e6, 0.2, 0.5, dead_time=4e-9, kick=0.4)
    assert both == pytest.approx(4e-9 + 20e-9 + 5e-9 * math.log(400))
    assert eq.tau_for_error(43.5e-9, 1e-3) == pytest.approx(6.297e-9, rel=1e-3)


def test_sampled_noise_by_hand():
    variance = eq.ktc_sample_variance(300.0, 0.9e-12, 0.6e-12)
    assert variance == pytest.approx(2 * K * 300 * 1.5e-12 / 0.81e-24)
    assert eq.cms_rms(variance, 4) == pytest.approx(math.sqrt(variance / 2))
    ota = eq.ota_sample_variance(1e-16, 5e-9, 0.9e-12, 0.6e-12, 0.1e-12)
    assert ota == pytest.approx((1.6 / 0.9) ** 2 * 1e-16 / 20e-9)
    assert eq.leakage_error(1e4, 0.4) == pytest.approx(2.5e-4)


@pytest.mark.parametrize("call", [
    lambda: eq.dc_gain_db(-1e-3, 1e6),
    lambda: eq.gbw_hz(1e-3, 0.0),
    lambda: eq.closed_loop_tau(1e-12, float("nan"), 1e-3),
    lambda: eq.feedback_factor(1e-12, 1e-12, -1e-15, 0, 0),
    lambda: eq.cms_rms(1e-9, 0),
    lambda: eq.cms_rms(1e-9, 2.5),
    lambda: eq.ktc_sample_variance(300.0, "1p", 1e-12),
    lambda: eq.settling_time(1.0, 1e-3, 5e-9, 50e6, 0.2, 0.5, kick=-0.1),
])
def test_garbled_inputs_fail(call):
    with pytest.raises(ValueError):
        call()
