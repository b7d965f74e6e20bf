import math
import re

import pytest

from menos import ROOT, gmid, netlist, opcheck, sizes
from menos.equations import comparator as cmp
from menos.modulator.model import Modulator
from menos.sizing import check, comparator, ota
from menos.spec import Spec

BENCH = ROOT / "benches/comparator.sp"


@pytest.fixture(scope="module")
def tables():
    return {corner: gmid.load(corner) for corner in ota.CORNERS}


@pytest.fixture(scope="module")
def spec():
    return Spec.read(ROOT / "specs/channel.toml")


@pytest.fixture(scope="module")
def design(spec, tables):
    return comparator.ComparatorSizer(spec, tables, ota.OtaSizer(spec, tables).size()).size()


# equations

def test_decision_time_hand_numbers():
    # 0.3 ns of integration, gain 10, 1 mV in: the latch grows 10 mV to 2.5 V in ln(250) tau
    assert cmp.decision_time(1e-3, 0.3e-9, 10, 0.1e-9, 2.5) == pytest.approx(0.3e-9 + 0.1e-9 * math.log(250))
    assert cmp.decision_time(-1e-3, 0.3e-9, 10, 0.1e-9, 2.5) == cmp.decision_time(1e-3, 0.3e-9, 10, 0.1e-9, 2.5)
    # an input that the preamplifier already brings past v_final leaves only the integration
    assert cmp.decision_time(1.0, 0.3e-9, 10, 0.1e-9, 2.5) == pytest.approx(0.3e-9)


@pytest.mark.parametrize("overdrive", [0, 0.0, math.nan, "1m", True])
def test_decision_time_refuses_garbled_overdrive(overdrive):
    with pytest.raises(ValueError):
        cmp.decision_time(overdrive, 0.3e-9, 10, 0.1e-9, 2.5)


def test_preamp_and_latch_hand_numbers():
    assert cmp.integration_time(3e-15, 2.0, 20e-6) == pytest.approx(0.3e-9)
    assert cmp.preamp_gain(5.0, 2.0) == pytest.approx(10.0)
    assert cmp.regeneration_tau(15e-15, 150e-6) == pytest.approx(0.1e-9)


def test_offset_sigma_hand_numbers():
    # pair of 1 um x 0.5 um at 7 mV um: sqrt(2) 7 mV / sqrt(0.5) = 14 mV; the latch side adds 14/10 mV
    sigma = cmp.offset_sigma(7e-3, 0.5, 0.0, 5.0, 7e-3, 0.5, 10.0)
    assert sigma == pytest.approx(math.sqrt(14e-3 ** 2 + 1.4e-3 ** 2))
    # a current-factor mismatch of 1% per um adds 1%/(gm/ID) for each device
    with_beta = cmp.offset_sigma(7e-3, 0.5, 1e-2, 5.0, 7e-3, 0.5, 10.0)
    assert with_beta ** 2 - sigma ** 2 == pytest.approx(2 * (1e-2 / 5.0) ** 2 / 0.5)


def test_noise_hand_number():
    # 4kT / (gm/ID C swing) at 300 K, gm/ID = 10, 10 fF, 1 V
    expected = math.sqrt(4 * 1.380649e-23 * 300 / (10 * 10e-15 * 1.0))
    assert cmp.noise_sigma(300, 10, 10e-15, 1.0) == pytest.approx(expected)
    assert 400e-6 < expected < 410e-6


def test_kickback_hand_numbers():
    # 2 fF of channel at 1.0 V over its threshold, 0.4 fF of source overlap over 0.9 V, the drain
    # overlap over 3.3 V
    charge = cmp.kickback_charge(2e-15, 1.0, 0.4e-15, 0.9, 0.4e-15, 3.3)
    assert charge == pytest.approx(2e-15 * 1.0 + 0.4e-15 * 0.9 + 0.4e-15 * 3.3)
    assert cmp.kick_voltage(charge, 0.35e-12) == pytest.approx(charge / 0.35e-12)
    assert cmp.recovery_time(10e-3, 1e-9, 1e-3) == pytest.approx(1e-9 * math.log(10))
    assert cmp.recovery_time(0.5e-3, 1e-9, 1e-3) == 0.0


@pytest.mark.parametrize("call", [
    lambda: cmp.kickback_charge(2e-15, 1.0, -0.1e-15, 0.9, 0.4e-15, 3.3),
    lambda: cmp.kickback_charge(2e-15, 1.0, 0.4e-15, -0.1, 0.4e-15, 3.3),
    lambda: cmp.kickback_charge(2e-15, -1.0, 0.4e-15, 0.9, 0.4e-15, 3.3),
    lambda: cmp.kick_voltage(-1e-15, 1e-12),
    lambda: cmp.recovery_time(-1e-3, 1e-9, 1e-3),
    lambda: cmp.integration_time(0, 2.0, 20e-6),
    lambda: cmp.regeneration_tau(15e-15, math.nan),
    lambda: cmp.offset_sigma(7e-3, 0.5, -1e-2, 5.0, 7e-3, 0.5, 10.0),
])
def test_equations_refuse_bad_values(call):
    with pytest.raises(ValueError):
        call()


def test_offset_allowance_takes_the_narrower_side_in_both_orders():
    # swing 0.63 to 2.47 V about 1.65 V: 0.82 V above, 1.02 V below, less 2 x 0.267 V
    assert cmp.offset_allowance(0.63, 2.47, 1.65, 0.267, 0.267) == pytest.approx(0.82 - 0.534)
    assert cmp.offset_allowance(0.83, 2.67, 1.65, 0.267, 0.267) == pytest.approx(0.82 - 0.534)


def test_offset_allowance_just_past_its_limit_fails():
    assert cmp.offset_allowance(0.63, 2.47, 1.65, 0.41, 0.40) == pytest.approx(0.01)
    with pytest.raises(ValueError, match="no room"):
        cmp.offset_allowance(0.63, 2.47, 1.65, 0.41, 0.42)
    with pytest.raises(ValueError, match="outside the swing"):
        cmp.offset_allowance(1.7, 2.47, 1.65, 0.267, 0.267)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_allowance_against_the_cycle_model(sign):
    """The model's HG integrator stays within the swing at the allowance, and comes near its edge."""
    swing = 0.82
    dac_step = 2 / 3 * 0.4
    allowance = cmp.offset_allowance(1.65 - swing, 1.65 + swing, 1.65, dac_step, dac_step)
    inputs = [1.65 + dac_step * k / 10 for k in range(-10, 11)]

    def peak(offset):
        modulator = Modulator(1.0, 2 / 3, 0.4, comparator_offset=offset)
        return max(abs(cycle.state) for v_r in inputs for v_s in inputs
                   for cycle in modulator.convert("cms", v_r, v_s).trace)

    assert peak(sign * allowance) <= swing
    assert peak(sign * allowance) >= allowance + 0.85 * 2 * dac_step


# kit mismatch coefficients

def test_mismatch_from_the_kit():
    coefficients = gmid.mismatch()
    assert coefficients["nmos"] == (0.007, 0.005)
    assert coefficients["pmos"] == (0.0045, 0.004)


@pytest.mark.parametrize("case,message", [("kit/mismatch_no_pmos_factor.lib", "lacks sg13g2_hv_pmos_factuo_mm"),
                                          ("kit/mismatch_text_value.lib", "is not a number"),
                                          ("kit/none.lib", "is missing")])
def test_mismatch_refuses_a_bad_file(cases, case, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.mismatch(cases / case)


# sizer

def test_committed_sizes_are_the_sizers(design, tmp_path):
    out = tmp_path / "comparator_sizes.toml"
    sizes.write(out, design.devices, None, generator="menos.sizing.comparator (make sizes)")
    assert out.read_text() == (ROOT / "cells/comparator_sizes.toml").read_text()


def test_goals_met_at_their_worst_corners(design):
    rows = {row[0]: row for row in design.goals()}
    assert all(row[4] for row in rows.values())
    assert rows["decision_small_ns"][1] == "ss_hot"


def test_every_device_one_finger_within_the_budget(design):
    fingers = sum(dev.ng * (2 if name in ("min", "mreset", "mlatp", "mlatn", "mdrive") else 1)
                  for name, dev in design.devices.items())
    assert fingers == 14


def test_longest_tail_that_meets_the_goal(spec, tables, design):
    assert design.devices["mtail"].l == comparator.TAIL_LENGTHS[0]
    tight = Spec.read(ROOT / "specs/channel.toml")
    tight.comparator["max_decision_ns"] = 0.2
    sizer = comparator.ComparatorSizer(tight, tables, design.ota)
    with pytest.raises(RuntimeError, match="no tail length"):
        sizer.size()


def test_tail_steps_down_just_past_the_goal(tables, design):
    slowest = max(design.figures(c)["decision_small_ns"] for c in ota.CORNERS)
    for goal, length in ((slowest, 2.0), (slowest * 0.999, 1.5)):
        spec = Spec.read(ROOT / "specs/channel.toml")
        spec.comparator["max_decision_ns"] = goal * spec.comparator["decision_margin"]
        assert comparator.ComparatorSizer(spec, tables, design.ota).size().devices["mtail"].l == length


def test_sizer_refuses_missing_corner(spec, tables, design):
    with pytest.raises(KeyError, match="ff_cold"):
        comparator.ComparatorSizer(spec, {c: tables[c] for c in ("tt", "ss_hot")}, design.ota)


def test_bench_source_is_the_sizers(design):
    """The bench's source resistance and capacitance are the HG integrator's at ss_hot."""
    text = BENCH.read_text()
    params = dict(re.findall(r"(\w+)=([\d.]+[kp]?)", text.split(".param", 1)[1].splitlines()[0]))
    source = design.source("ss_hot")
    assert float(params["rsrc"].rstrip("k")) * 1e3 == pytest.approx(source.resistance, rel=0.05)
    assert float(params["csrc"].rstrip("p")) * 1e-12 == pytest.approx(source.capacitance, rel=0.05)
    assert float(params["cout"].rstrip("f")) == pytest.approx(design.spec.comparator["output_load_ff"])
    assert f"{comparator.FINAL_SHARE} * vdd_v" in text


# netlist

def test_comparator_rendered_with_its_sizes():
    text = netlist.render_comparator(ROOT / "cells/comparator_sizes.toml")
    devices, bias = sizes.read(ROOT / "cells/comparator_sizes.toml", bias=False)
    assert bias is None
    cards = re.findall(r"^X(\w+) (.*)$", text, re.MULTILINE)
    assert len(cards) == 14
    for name, line in cards:
        role = name.lower().rstrip("12")
        dev = devices[role]
        assert f"{dev['model']} w={dev['w']:g}u l={dev['l']:g}u ng={dev['ng']}" in line
    assert text.splitlines()[0].startswith("* Generated by menos.netlist from cells/comparator_sizes.toml")
    assert text == (ROOT / "cells/comparator.spice").read_text()


def test_comparator_sizes_with_a_bias_or_missing_pair_fail(cases):
    with pytest.raises(sizes.SizesError, match="without a bias input"):
        netlist.render_comparator(cases / "sizes/comparator_with_ibias.toml")
    with pytest.raises(sizes.SizesError, match="mlatn is missing"):
        netlist.render_comparator(cases / "sizes/comparator_missing_pair.toml")
    with pytest.raises(sizes.SizesError):
        netlist.render_comparator(cases / "sizes/garbled.toml")


# sizing check

def test_offset_comparison_in_both_orders():
    class Fixed:
        def figures(self, corner):
            return {"offset_sigma_mv": 10.0}

    spread = [-10.0, 10.0, -12.0, 12.0]
    forward = check.compare_offset(Fixed(), spread)
    backward = check.compare_offset(Fixed(), list(reversed(spread)))
    assert forward[0][3] == pytest.approx(backward[0][3])
    assert forward[0][6]


def test_offset_comparison_just_past_its_tolerance():
    class Fixed:
        def __init__(self, sigma):
            self.sigma = sigma

        def figures(self, corner):
            return {"offset_sigma_mv": self.sigma}

    spread = [-10.0, 10.0]
    simulated = math.sqrt(200.0)
    inside = check.compare_offset(Fixed(simulated * (1 + check.OFFSET_TOLERANCE - 0.01)), spread)
    outside = check.compare_offset(Fixed(simulated * (1 + check.OFFSET_TOLERANCE + 0.01)), spread)
    assert inside[0][6] and not outside[0][6]


@pytest.mark.parametrize("spread", [[], [3.0], [1.0, math.nan], [1.0, "2.0"]])
def test_offset_comparison_refuses_garbled_spread(spread):
    with pytest.raises(ValueError):
        check.compare_offset(None, spread)


# bench on the schematic

@pytest.mark.slow
def test_bench_figures_at_tt(tmp_path, needs_ngspice):
    figures = opcheck.run_bench(BENCH, "tt", tmp_path, ROOT / "cells/comparator.spice")
    for name in ("decision_small_pos_ns", "decision_small_neg_ns", "decision_large_pos_ns",
                 "decision_large_neg_ns"):
        assert 0.1 < figures[name] < 5.0, name
    assert abs(figures["offset_mv"]) < 20
    assert 0 < figures["kick_fc"] < 10 and 0 < figures["kick_mv"] < 30
    assert 0 < figures["cin_ff"] < 30 and 0 < figures["idd_ua"] < 10


@pytest.mark.slow
def test_bench_fails_swapped_outputs(cases, tmp_path, needs_ngspice):
    swapped = cases / "netlists/comparator_swapped_outputs.spice"
    figures = opcheck.run_bench(BENCH, "tt", tmp_path, swapped)
    # the bisection finds no threshold, so the offset lands at the end of its range
    assert abs(figures["offset_mv"]) > 280
    assert max(figures["decision_small_pos_ns"], figures["decision_small_neg_ns"]) == 99
    assert figures["decision_large_pos_ns"] == 99 and figures["decision_large_neg_ns"] == 99
