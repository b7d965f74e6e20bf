"""Cycle model, reconstruction, and the VASE paper's derivation recomputed cycle by cycle.

Conventions the tests hold the paper to:
- V_o is measured from V_cm inside the derivation. The "+ V_cm" printed in (9) to (11) is added
  once, to the final residue, not in every cycle.
- D counts the DAC codes applied in each cycle, the code preset by rst in cycle 0 included, before
  the INV mapping at the DAC. In the inverting half a code of 1 still means "the output was high".
- The printed equations take g = C_s/C_f = G/2 and k = C_dac/C_f = 1/2 (equal input capacitors).
"""

import math
import random

import pytest

from menos.modulator import model, reconstruction as rec

M = 4
DV = 0.5
PAPER = dict(gain=0.5, dac=0.5, delta_vref=DV, vcm=1.65)


def paper(**options):
    return model.Modulator(**{**PAPER, **options})


# derivation, (9) to (13)

def test_each_cycle_follows_10():
    modulator = paper()
    conversion = modulator.convert("noninverting", 1.65 + 0.3, cycles=8)
    previous = 0.0
    for cycle in conversion.trace:
        expected = previous + 0.3 / 2 - (2 * cycle.code - 1) / 2 * DV
        assert cycle.state == pytest.approx(expected)
        previous = cycle.state


def test_first_half_follows_11_with_the_mean_decision():
    # (11) writes M(2D - 1)/2 with D the mean decision, that is M/2 - D_R
    conversion = paper().convert("cms", 1.65 + 0.3, 1.65, cycles=M)
    state = conversion.trace[M - 1].state
    mean = conversion.d_r / M
    assert state == pytest.approx(M * 0.3 / 2 - M * (2 * mean - 1) / 2 * DV)


def test_printed_12_misses_and_the_recomputed_form_holds():
    conversion = paper().convert("cms", 1.65 + 0.3, 1.65 - 0.2, cycles=M)
    v_r, v_s = 0.3, -0.2
    final = conversion.residue - 1.65
    recomputed = 0.5 * (M * v_r + (M - 2 * conversion.d_r) * DV) - 0.5 * (M * v_s - (M - 2 * conversion.d_s) * DV)
    assert final == pytest.approx(recomputed)
    printed = 0.5 * (M * v_r + (M - conversion.d_r) * DV) - 0.5 * (M * v_s + (M - conversion.d_s) * DV)
    assert final != pytest.approx(printed)


@pytest.mark.parametrize("v_r,v_s", [(0.3, -0.2), (-0.4, 0.1), (0.0, 0.0), (0.45, 0.45)])
def test_13_holds(v_r, v_s):
    conversion = paper().convert("cms", 1.65 + v_r, 1.65 + v_s, cycles=M)
    expected = M / 2 * (v_r - v_s) + (M - conversion.d_f) * DV
    assert conversion.residue - 1.65 == pytest.approx(expected)


# equations (1) to (7) against the model, inputs from a fixed seed

def inputs(count, low, high, seed=20261219):
    generator = random.Random(seed)
    return [generator.uniform(low, high) for _ in range(count)]


@pytest.mark.parametrize("gain_ratio", [1.0, 2.0])
def test_2_and_3_against_the_model(gain_ratio):
    modulator = paper(gain=gain_ratio / 2)
    for v_r, v_s in zip(inputs(200, -0.4, 0.4), inputs(200, -0.4, 0.4, seed=7)):
        v_r, v_s = v_r / gain_ratio, v_s / gain_ratio
        conversion = modulator.convert("cms", 1.65 + v_r, 1.65 + v_s, cycles=M)
        assert conversion.residue == pytest.approx(
            rec.residue("cms", v_r - v_s, conversion.d_f, M, modulator.gain, 0.5, DV, 1.65))
        assert rec.printed_eq3(conversion.residue, conversion.d_f, gain_ratio, M, DV, 1.65) == pytest.approx(v_r - v_s)
        assert rec.reconstruct("cms", conversion.residue, conversion.d_f, M, modulator.gain, 0.5, DV, 1.65) \
            == pytest.approx(v_r - v_s)


def test_4_to_7_against_the_model():
    modulator = paper()
    for value in inputs(200, -0.45, 0.45):
        for mode, printed in (("inverting", rec.printed_eq5), ("noninverting", rec.printed_eq7)):
            conversion = modulator.convert(mode, 1.65 + value, cycles=8)
            count = conversion.d_r
            assert printed(conversion.residue, count, 8, DV, 1.65) == pytest.approx(value)
            assert rec.reconstruct(mode, conversion.residue, count, 8, 0.5, 0.5, DV, 1.65) == pytest.approx(value)
            assert rec.residue(mode, value, count, 8, 0.5, 0.5, DV, 1.65) == pytest.approx(conversion.residue)


def test_recomputed_msbs_within_one_count():
    # (1) recomputed: D_F is M + g M (v_r - v_s) / (2 k dV), within one count
    modulator = paper()
    for v_r in inputs(200, -0.45, 0.45):
        conversion = modulator.convert("cms", 1.65 + v_r, 1.65, cycles=M)
        estimate = M + 0.5 * M * v_r / (2 * 0.5 * DV)
        assert abs(conversion.d_f - estimate) <= 1.0


@pytest.mark.xfail(reason="listed miss: printed (1) gives D_F two counts above the model at dV = 0.5 V "
                          "with N = 3; no reading of its symbols was found that matches", strict=True)
def test_printed_1_against_the_model():
    modulator = paper()
    for v_r in inputs(50, -0.45, 0.45):
        conversion = modulator.convert("cms", 1.65 + v_r, 1.65, cycles=M)
        assert rec.printed_eq1(v_r, DV, 3) == conversion.d_f


# our capacitor ratios, both modulators

def channel(**options):
    return model.Channel.from_units(6, 6, 3, 4, delta_vref=0.4, **options)


def test_our_ratios_reconstruct_exactly():
    chan = channel()
    for v_r, v_s in zip(inputs(100, -0.3, 0.3), inputs(100, -0.3, 0.3, seed=3)):
        hg, lg = chan.convert(1.65 + v_r, 1.65 + v_s)
        for modulator, conversion in ((chan.hg, hg), (chan.lg, lg)):
            value = rec.reconstruct("cms", conversion.residue, conversion.d_f, M, modulator.gain,
                                    modulator.dac, 0.4, 1.65)
            assert value == pytest.approx(v_r - v_s)


# design review R1 to R3

def test_r1_pixel_does_not_depend_on_the_one_before():
    chan = channel()
    after_low = chan.hg.convert("cms", 1.65 - 0.3, 1.65 + 0.3)
    after_high = chan.hg.convert("cms", 1.65 + 0.3, 1.65 - 0.3)
    assert after_low.trace[-1].decision != after_high.trace[-1].decision
    first = chan.hg.convert("cms", 1.65 + 0.15, 1.65)
    second = chan.hg.convert("cms", 1.65 + 0.15, 1.65)
    assert (first.d_r, first.d_s, first.residue) == (second.d_r, second.d_s, second.residue)


def test_r1_latched_decisions_are_the_wrong_count():
    # HG, x = 0.15 V, previous pixel ending on 0: the latched count is one DAC step off
    chan = channel()
    conversion = chan.hg.convert("cms", 1.65 + 0.15, 1.65, carry=0)
    applied = rec.reconstruct("cms", conversion.residue, conversion.d_f, M, 1.0, 4 / 6, 0.4, 1.65)
    latched = rec.reconstruct("cms", conversion.residue, conversion.latched, M, 1.0, 4 / 6, 0.4, 1.65)
    assert applied == pytest.approx(0.15)
    assert conversion.latched != conversion.d_f
    assert abs(latched - applied) == pytest.approx(2 * (4 / 6) * 0.4 / M)


def test_r1_ramp_both_ways_gives_equal_results():
    chan = channel()
    ramp = [-0.3 + 0.04 * i for i in range(16)]
    up = [chan.hg.convert("cms", 1.65 + v, 1.65) for v in ramp]
    down = [chan.hg.convert("cms", 1.65 + v, 1.65) for v in reversed(ramp)]
    assert [(c.d_f, c.residue) for c in up] == [(c.d_f, c.residue) for c in reversed(down)]


def test_r2_equal_levels_give_zero_and_the_sign_holds():
    chan = channel()
    conversion = chan.hg.convert("cms", 1.65 + 0.2, 1.65 + 0.2)
    assert rec.reconstruct("cms", conversion.residue, conversion.d_f, M, 1.0, 4 / 6, 0.4, 1.65) \
        == pytest.approx(0.0, abs=1e-12)
    assert max(abs(c.state) for c in conversion.trace[M:]) <= chan.hg.dac * 0.4 * 2 + chan.hg.gain * 0.2
    conversion = chan.hg.convert("cms", 1.65 + 0.2, 1.65 + 0.2 - 0.3)
    assert rec.reconstruct("cms", conversion.residue, conversion.d_f, M, 1.0, 4 / 6, 0.4, 1.65) \
        == pytest.approx(0.3)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_r3_offset_gain_of_each_modulator(offset):
    clean = channel()
    shifted = channel(ota_offset=offset)
    for modulator, expected in ((("hg"), 2 * M * (1 + 4 / 6)), (("lg"), 2 * M * (0.5 + 4 / 6))):
        a = getattr(clean, modulator).convert("cms", 1.65 + 0.1, 1.65)
        b = getattr(shifted, modulator).convert("cms", 1.65 + 0.1, 1.65)
        assert a.d_f == b.d_f
        assert (b.residue - a.residue) / offset == pytest.approx(expected)
    # about 13 and 9, as the plan states
    assert round(2 * M * (1 + 4 / 6)) == 13 and round(2 * M * (0.5 + 4 / 6)) == 9


def test_finite_gain_leaks():
    ideal = channel().hg.convert("cms", 1.65 + 0.2, 1.65)
    leaky = channel(ota_gain=1e3).hg.convert("cms", 1.65 + 0.2, 1.65)
    assert ideal.residue != leaky.residue
    assert abs(leaky.residue - ideal.residue) < 0.01


# second review case 1: HG clips in the reset half

def test_clipped_hg_is_caught_by_the_disagreement():
    chan = model.Channel.from_units(2, 2, 1, 1, delta_vref=0.8, hg_swing=1.2, lg_swing=1.2)
    hg, lg = chan.convert(1.65 + 0.8, 1.65 + 0.1)
    hg_value = rec.reconstruct("cms", hg.residue, hg.d_f, M, 1.0, 0.5, 0.8, 1.65)
    lg_value = rec.reconstruct("cms", lg.residue, lg.d_f, M, 0.5, 0.5, 0.8, 1.65)
    assert not hg.extreme
    assert hg_value != pytest.approx(0.7, abs=0.01)
    assert lg_value == pytest.approx(0.7)
    residue = hg.residue - 1.65
    assert abs(residue) < 1.2
    assert rec.select(hg_value, lg_value, hg.extreme, residue, 0.02, 1.2) == ("lg", lg_value)


def test_select_in_both_orders_and_at_the_limit():
    assert rec.select(0.100, 0.110, False, 0.3, 0.02, 0.7) == ("hg", 0.100)
    assert rec.select(0.110, 0.100, False, 0.3, 0.02, 0.7) == ("hg", 0.110)
    assert rec.select(0.100, 0.121, False, 0.3, 0.02, 0.7)[0] == "lg"
    assert rec.select(0.121, 0.100, False, 0.3, 0.02, 0.7)[0] == "lg"
    assert rec.select(0.100, 0.100, True, 0.3, 0.02, 0.7)[0] == "lg"


# garbled input

@pytest.mark.parametrize("call,message", [
    (lambda: rec.reconstruct("sigma", 1.65, 4, 4, 1, 0.5, 0.5, 1.65), "unknown mode"),
    (lambda: rec.reconstruct("cms", 1.65, 4, 0, 1, 0.5, 0.5, 1.65), "M must be"),
    (lambda: rec.reconstruct("cms", 1.65, 4, -4, 1, 0.5, 0.5, 1.65), "M must be"),
    (lambda: rec.reconstruct("cms", 1.65, 9, 4, 1, 0.5, 0.5, 1.65), "from 0 to 8"),
    (lambda: rec.reconstruct("cms", 1.65, -1, 4, 1, 0.5, 0.5, 1.65), "from 0 to 8"),
    (lambda: rec.reconstruct("inverting", 1.65, 5, 4, 1, 0.5, 0.5, 1.65), "from 0 to 4"),
    (lambda: rec.reconstruct("cms", math.nan, 4, 4, 1, 0.5, 0.5, 1.65), "residue must be a number"),
    (lambda: rec.reconstruct("cms", "1.65", 4, 4, 1, 0.5, 0.5, 1.65), "residue must be a number"),
    (lambda: rec.reconstruct("cms", 1.65, 4.5, 4, 1, 0.5, 0.5, 1.65), "whole number"),
    (lambda: paper().convert("sigma", 1.65), "unknown mode"),
    (lambda: paper().convert("cms", 1.65, 1.65, cycles=0), "positive whole number"),
    (lambda: paper().convert("cms", 1.65, None), "second input"),
    (lambda: paper(preset=2), "preset"),
    (lambda: paper().convert("cms", 1.65, 1.65, carry=2), "carry"),
    (lambda: rec.select(0.1, 0.1, False, 0.3, 0, 0.7), "agreement"),
])
def test_garbled_input_fails(call, message):
    with pytest.raises(model.ModelError, match=message):
        call()


def test_worked_example_of_the_design_notes():
    chan = channel()
    conversion = chan.hg.convert("cms", 1.65 + 0.15, 1.65)
    assert [c.code for c in conversion.trace] == [1, 0, 1, 1, 1, 0, 1, 0]
    assert conversion.d_f == 5
    assert conversion.residue - 1.65 == pytest.approx(0.0667, abs=1e-4)
    assert rec.reconstruct("cms", conversion.residue, 5, M, 1.0, 4 / 6, 0.4, 1.65) == pytest.approx(0.15)
