import functools
import math
import tomllib
from types import SimpleNamespace

import pytest

from menos import ROOT, gmid
from menos.sizing import ota, switches, trim
from menos.spec import Spec, SpecError
from menos.spice import kit_dir

SPEC = ROOT / "specs/channel.toml"
SIZES = ROOT / "cells/channel_sizes.toml"
CORNERS = switches.CORNERS
OTA_TAUS = {m: {c: 5e-9 for c in CORNERS} for m in switches.MODULATORS}
GAINS = {"hg": 1.0, "lg": 0.5, "dac": 4 * 150 * 0.4 / 900}
EDGE_GOAL = 1e-9


def spec():
    return Spec.read(SPEC)


def committed():
    devices = tomllib.loads(SIZES.read_text())["device"]
    groups = {group: next(devices[name]["w"] for name, kind in members.items() if kind == "nmos")
              for group, members in switches.GROUPS.items()}
    return switches.Sizes(groups, devices["invn"]["w"])


def edges(tables, chosen):
    devices = chosen.devices()
    return {c: switches.inverter_edge(tables[c], c, devices, switches.phiab_load(tables[c], c, devices))
            for c in CORNERS}


class Remembered:
    """A switch table that keeps its lookups. The sizer repeats them at the same node voltages, and
    keeping them takes a sizing run from about 110 s to 30 s."""

    def __init__(self, table):
        self.lookup = functools.cache(table.lookup)


@pytest.fixture(scope="module")
def switch_tables():
    return {corner: gmid.load_switch(corner) for corner in CORNERS}


@pytest.fixture(scope="module")
def remembered(switch_tables):
    return {corner: Remembered(table) for corner, table in switch_tables.items()}


@pytest.fixture(scope="module")
def designs():
    tables = {corner: gmid.load(corner) for corner in ota.CORNERS}
    return {m: ota.OtaSizer(spec(), tables, modulator=m).size() for m in switches.MODULATORS}


@pytest.fixture(scope="module")
def gains():
    return switches.design_gains(spec(), vars(trim.size(spec(), trim.Kit.read(kit_dir()))))


@pytest.fixture(scope="module")
def sized(designs, remembered, gains):
    sizer = switches.SwitchSizer(spec(), remembered, switches.ota_taus(designs), gains)
    return sizer, sizer.size()


# the committed sizes

@pytest.mark.slow
def test_committed_block_is_the_sizers(sized):
    text = SIZES.read_text()
    block = text[text.index(switches.BEGIN):text.index(switches.END) + len(switches.END) + 1]
    assert switches.table(sized[1]) == block
    assert sized[1] == committed()


@pytest.mark.slow
def test_every_path_within_its_share_of_the_ota_tau(sized, designs):
    sizer, found = sized
    allowed = {(m, c): 0.2 * designs[m].figures(c)["tau_ns"] * 1e-9 for m in switches.MODULATORS for c in CORNERS}
    taus = sizer.taus(found)
    assert len(taus) == 12 * len(CORNERS)
    for (name, corner), (tau, _) in taus.items():
        assert tau <= allowed[(name[:2], corner)], (name, corner)


# HG at ss_hot is the slowest, on its sampling path (input, ref, dac and top_cm) and on the step
# of cycle 7 (top_sum in place of top_cm)
@pytest.mark.slow
@pytest.mark.parametrize("group", ["input", "ref", "dac", "top_cm", "top_sum"])
def test_one_step_narrower_misses_the_share(sized, group):
    sizer, found = sized
    taus = sizer.taus(found)
    slowest = max(taus, key=lambda key: taus[key][0] / taus[key][1])
    assert slowest[0].startswith("hg_") and slowest[1] == "ss_hot"
    narrower = switches.Sizes(dict(found.groups, **{group: found.groups[group] / switches.STEP}), found.inverter)
    taus = sizer.taus(narrower)
    worst = max(taus, key=lambda key: taus[key][0] / taus[key][1])
    assert worst[1] == "ss_hot" and taus[worst][0] > taus[worst][1]


# the paths' time constants

@pytest.mark.slow
def test_network_tau_by_hand(switch_tables):
    table = switch_tables["ss_hot"]
    chosen = switches.Sizes({"input": 4.0, "plate": 3.0, "ref": 2.0, "dac": 2.5, "top_cm": 5.0, "top_sum": 6.0})
    network = switches.Network(spec(), table, "ss_hot", chosen.devices(), "lg")

    def g(kind, volts):
        return table.lookup(kind, "g_on", volts)

    c_s, c_dac = 0.45e-12, 0.6e-12
    r_top_sum, r_top_cm = 1 / (6.0 * g("nmos", 1.65)), 1 / (5.0 * g("nmos", 1.65))
    r_plate = 1 / (3.0 * g("nmos", 1.65))

    # cycle 7: the input 0.5 V below vcm, the DAC on vrefp through ref_p
    r_s = 1 / (4.0 * g("nmos", 1.15) + 8.0 * g("pmos", 1.15))
    r_dac = 1 / (4.0 * g("pmos", 2.05)) + 1 / (2.5 * g("nmos", 2.05) + 5.0 * g("pmos", 2.05))
    q_s, q_dac = c_s * 0.5, c_dac * 0.4
    step = (q_s * (r_s + r_top_sum) * c_s + q_dac * (r_dac + r_top_sum) * c_dac) / (q_s + q_dac)
    assert network.tau(switches.Case("step", "lg", "integration", True, -0.5, 0.4)) == pytest.approx(step, rel=1e-9)

    # sampling: the input 0.3 V above vcm, the DAC on vrefn through ref_n, the top plate on top_cm
    r_s = 1 / (4.0 * g("nmos", 1.95) + 8.0 * g("pmos", 1.95))
    r_dac = 1 / (2.0 * g("nmos", 1.25)) + 1 / (2.5 * g("nmos", 1.25) + 5.0 * g("pmos", 1.25))
    q_s = c_s * 0.3
    sampling = (q_s * (r_s + r_top_cm) * c_s + q_dac * (r_dac + r_top_cm) * c_dac) / (q_s + q_dac)
    assert network.tau(switches.Case("sampling", "lg", "sampling", False, 0.3, -0.4)) == pytest.approx(
        sampling, rel=1e-9)

    # a normal integration: both bottom plates to vcm
    normal = (r_plate + r_top_sum) * (q_s * c_s + q_dac * c_dac) / (q_s + q_dac)
    assert network.tau(switches.Case("normal", "lg", "integration", False, 0.3, -0.4)) == pytest.approx(
        normal, rel=1e-9)


@pytest.mark.slow
def test_gate_resistance_is_its_devices_in_parallel(switch_tables):
    devices = switches.Sizes({group: 3.0 for group in switches.GROUPS}).devices()
    network = switches.Network(spec(), switch_tables["tt"], "tt", devices, "hg")
    for volts in (0.3, 1.65, 2.9):
        n, p = network.resistance(["input_n"], volts), network.resistance(["input_p"], volts)
        assert network.resistance(["input_n", "input_p"], volts) == pytest.approx(n * p / (n + p), rel=1e-12)


@pytest.mark.slow
def test_a_switch_that_does_not_conduct_fails(switch_tables):
    devices = switches.Sizes({group: 3.0 for group in switches.GROUPS}).devices()
    devices["input_n"] = ota.Device("nmos", 0.0, 0.45, 1)
    network = switches.Network(spec(), switch_tables["tt"], "tt", devices, "hg")
    with pytest.raises(switches.SwitchError, match="input_n do not conduct"):
        network.resistance(["input_n"], 1.65)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_taus_takes_the_largest_in_both_orders(order):
    taus = dict([(("hg_up_step", "tt"), 2e-9), (("hg_back_step", "tt"), 3e-9),
                 (("lg_up_step", "ss_hot"), 5e-9), (("lg_back_step", "ss_hot"), 4e-9)][::order])
    cases = [switches.Case(name, name[:2], "integration", True, 0.5, 0.4) for name, _ in taus]
    sizer = SimpleNamespace(cases=cases, taus=lambda sizes: {key: (tau, 1.0) for key, tau in taus.items()})
    worst = switches.worst_taus(sizer, None)
    assert worst["hg"]["tt"] == 3e-9 and worst["lg"]["ss_hot"] == 5e-9


# the phiab inverter

@pytest.mark.slow
def test_inverter_is_the_narrowest_on_its_steps(switch_tables, gains):
    sizer = switches.SwitchSizer(spec(), switch_tables, OTA_TAUS, gains)
    found = committed()
    assert sizer.inverter(found) == found.inverter
    assert max(edges(switch_tables, found).values()) <= EDGE_GOAL
    narrower = edges(switch_tables, switches.Sizes(found.groups, found.inverter / switches.STEP))
    assert max(narrower, key=narrower.get) == "ss_hot" and narrower["ss_hot"] > EDGE_GOAL


@pytest.mark.slow
@pytest.mark.xfail(reason="listed miss: inverter() widens in steps of STEP (10%), so the width it gives is not "
                          "the narrowest on the grid that switches phiab within the goal at ss_hot",
                   strict=True)
def test_one_grid_step_narrower_inverter_misses(switch_tables):
    found = committed()
    narrower = edges(switch_tables, switches.Sizes(found.groups, found.inverter - switches.GRID_UM))
    assert max(narrower, key=narrower.get) == "ss_hot"
    assert narrower["ss_hot"] > EDGE_GOAL


@pytest.mark.slow
def test_inverter_edge_by_hand(switch_tables):
    table = switch_tables["ss_hot"]
    load = 100e-15
    n, p = (table.lookup(kind, "g_on", 3.135 / 2) for kind in ("nmos", "pmos"))
    # the PMOS weaker, then the NMOS
    for n_width, p_width, weaker in ((4.0, 8.0, 1 / (p * 8.0)), (1.0, 20.0, 1 / (n * 1.0))):
        devices = {"invn": ota.Device("nmos", n_width, 0.45, 1), "invp": ota.Device("pmos", p_width, 0.4, 1)}
        assert switches.inverter_edge(table, "ss_hot", devices, load) == pytest.approx(2.2 * weaker * load,
                                                                                       rel=1e-12)


@pytest.mark.slow
def test_phiab_load_by_hand(switch_tables):
    table = switch_tables["tt"]
    devices = committed().devices()
    gate = table.lookup("pmos", "c_gate", 1.65)
    # both modulators' input and DAC gates, 23.9 and 13.5 um each, and the inverter's drains
    expected = (2 * gate * (23.9 + 13.5) + table.lookup("nmos", "c_junction", 1.65) * 4.2
                + table.lookup("pmos", "c_junction", 1.65) * 8.4)
    assert switches.phiab_load(table, "tt", devices) == pytest.approx(expected, rel=1e-12)


# charge injection of the top plate switches

@pytest.mark.slow
def test_injection_by_hand(switch_tables):
    table = switch_tables["ff_cold"]
    chosen = switches.Sizes(dict(committed().groups, top_cm=19.2, top_sum=10.0))
    overdrive = 3.465 - 1.65 - table.lookup("nmos", "vth", 1.65)
    # half the channel charge of both top switches, on the LG C_s of 0.45 pF
    charge = table.lookup("nmos", "c_gate", 1.65) * (19.2 + 10.0) * overdrive / 2
    assert switches.costs(spec(), table, "ff_cold", chosen)["injection_mv"] == pytest.approx(
        charge / 0.45e-12 * 1e3, rel=1e-12)
    # with HG the smaller at 2 units, on its 0.3 pF
    small_hg = spec()
    small_hg.capacitors["sample_units_hg"] = 2.0
    assert switches.costs(small_hg, table, "ff_cold", chosen)["injection_mv"] == pytest.approx(
        charge / 0.3e-12 * 1e3, rel=1e-12)


@pytest.mark.slow
def test_top_plate_width_at_the_injection_goal(switch_tables, gains):
    sizer = switches.SwitchSizer(spec(), switch_tables, OTA_TAUS, gains)
    table = switch_tables["ff_cold"]
    # top_sum width that brings ff_cold, the corner of the largest overdrive, to 80 mV beside 19.2 um of top_cm
    per_um = (table.lookup("nmos", "c_gate", 1.65) * (3.465 - 1.65 - table.lookup("nmos", "vth", 1.65)) / 2
              / 0.45e-12 * 1e3)
    limit = 80.0 / per_um - 19.2
    # two fingers on the 0.05 um grid step by 0.1 um
    inside = round(0.1 * math.floor(limit / 0.1), 2)
    assert 12 < inside < limit < inside + 0.1 < 24
    groups = dict(committed().groups, top_cm=19.2)
    assert sizer.injection_ok(switches.Sizes(dict(groups, top_sum=inside)))
    assert not sizer.injection_ok(switches.Sizes(dict(groups, top_sum=round(inside + 0.1, 2))))


# the sizer's inputs and limits

def test_missing_switch_table_is_refused():
    with pytest.raises(switches.SwitchError, match="no switch table for the corners ss_hot"):
        switches.SwitchSizer(spec(), {"tt": None, "ff_cold": None}, OTA_TAUS, GAINS)


@pytest.mark.parametrize("modulator,corner,tau", [
    ("lg", "ff_cold", None), ("hg", "ss_hot", 0.0), ("hg", "tt", -5e-9), ("lg", "tt", math.nan),
    ("lg", "ss_hot", math.inf), ("hg", "ff_cold", "5e-9")])
def test_garbled_ota_tau_is_refused(modulator, corner, tau):
    taus = {m: dict(values) for m, values in OTA_TAUS.items()}
    if tau is None:
        del taus[modulator][corner]
    else:
        taus[modulator][corner] = tau
    with pytest.raises(switches.SwitchError, match=f"no OTA tau for {modulator} at {corner}"):
        switches.SwitchSizer(spec(), {c: None for c in CORNERS}, taus, GAINS)


def test_missing_modulator_and_smallest_tau():
    with pytest.raises(switches.SwitchError, match="no OTA tau for lg at tt"):
        switches.SwitchSizer(spec(), {c: None for c in CORNERS}, {"hg": OTA_TAUS["hg"]}, GAINS)
    tiny = {m: {c: 1e-15 for c in CORNERS} for m in switches.MODULATORS}
    assert switches.SwitchSizer(spec(), {c: None for c in CORNERS}, tiny, GAINS).share == 0.2


@pytest.mark.slow
def test_an_unreachable_share_fails(remembered, gains):
    tight = spec()
    tight.switches["tau_share"] = 1e-3
    sizer = switches.SwitchSizer(tight, remembered, OTA_TAUS, gains)
    with pytest.raises(switches.SwitchError, match="no switch can be widened further"):
        sizer.size()


@pytest.mark.slow
def test_most_steps_just_at_and_past(remembered, gains):
    # a 50 ns OTA leaves the switches 10 ns, which six steps of widening reach
    sizer = switches.SwitchSizer(spec(), remembered, {m: {c: 50e-9 for c in CORNERS} for m in switches.MODULATORS},
                                 gains)
    found = sizer.size()
    steps = sum(round(math.log(w / switches.SMALLEST_UM) / math.log(switches.STEP)) for w in found.groups.values())
    assert steps == 6
    assert sizer.size(most_steps=6) == found
    with pytest.raises(switches.SwitchError, match="in 5 steps"):
        sizer.size(most_steps=5)


# devices and the sizes file

# 12.000000000000002 is 12 um with a rounding error, which must stay one finger
@pytest.mark.parametrize("kind,width,fingers,total", [
    ("nmos", 12.0, 1, 12.0), ("nmos", 12.000000000000002, 1, 12.0), ("nmos", 12.05, 2, 12.1),
    ("nmos", 24.0, 2, 24.0), ("nmos", 24.05, 3, 24.15),
    ("nmos", 3.01, 1, 3.05), ("pmos", 23.9, 2, 23.9), ("pmos", 1.0, 1, 1.0)])
def test_device_fingers_on_the_grid(kind, width, fingers, total):
    found = switches.device(kind, width)
    assert found.ng == fingers and found.w == pytest.approx(total, abs=1e-9)
    assert found.l == switches.LENGTHS[kind]
    finger = found.w / found.ng
    assert finger <= switches.MOST_UM + 1e-9
    assert finger / switches.GRID_UM == pytest.approx(round(finger / switches.GRID_UM), abs=1e-6)


def test_edited_replaces_exactly_the_block():
    found = committed()
    head, tail = "ibias_ua = 5\n\n", "\n[device.holdn]\nw = 2\n"
    text = head + switches.BEGIN + "\n[device.input_n]\nw = 1\n" + switches.END + "\n" + tail
    assert switches.edited(text, found) == head + switches.table(found) + tail
    assert switches.edited(SIZES.read_text(), found) == SIZES.read_text()


@pytest.mark.parametrize("text", [
    "ibias_ua = 5\n",
    switches.BEGIN + "\n[device.input_n]\n",
    "[device.input_n]\n" + switches.END + "\n",
    switches.END + "\n[device.input_n]\n" + switches.BEGIN + "\n"])
def test_edited_refuses_broken_markers(text):
    with pytest.raises(switches.SwitchError, match="marker lines"):
        switches.edited(text, committed())


# the specification's [switches]

def test_good_specification_has_the_switches(cases):
    assert Spec.read(cases / "spec/good.toml").switches == {"tau_share": 0.2, "edge_goal_ns": 1.0,
                                                           "injection_goal_mv": 80.0}


@pytest.mark.parametrize("case,message", [
    ("spec/no_switches.toml", r"section \[switches\] is missing"),
    ("spec/tau_share_text.toml", "tau_share must be a number"),
    ("spec/tau_share_zero.toml", "tau_share must be positive"),
    ("spec/tau_share_negative.toml", "tau_share must be positive"),
])
def test_bad_switches_section_fails(cases, case, message):
    with pytest.raises(SpecError, match=message):
        Spec.read(cases / case)
