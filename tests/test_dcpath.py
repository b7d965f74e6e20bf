import re

import pytest

from menos import ROOT, cli, dcpath, netlist
from menos.dcpath import DcPathError

CONVERSION = ROOT / "benches/conversion.sp"
MODULATOR = ROOT / "cells/modulator_hg.spice"
STATES = dcpath.states()


def planted(cases, name, **overrides):
    return dcpath.check(cases / "dcpath" / name, cells=(), overrides=overrides)


def deck(tmp_path, text, name="deck.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("state", STATES, ids=[state.name for state in STATES])
def test_committed_benches_list_no_node(state):
    assert state.check(3.3) == []


def test_every_bench_deck_is_checked():
    decks = {state.deck.name for state in STATES}
    assert decks == {path.name for path in (ROOT / "benches").glob("*.sp")}
    names = [state.name for state in STATES]
    assert "conversion.sp, trim search" in names and "conversion.sp, committed code" in names
    assert {f"conversion.sp, code {code}" for code in range(16)} <= set(names)
    assert {"menos.logic_check deck", "menos.trim_check deck"} <= set(names)


def test_conversion_levels_as_ngspice_starts_them():
    # labelled from ngspice's initial transient solution of the conversion bench at tt
    expected = {"phia": 3.3, "phib": 0, "dac_hg": 3.3, "dac_lg": 3.3, "code_hg": 3.3,
                "xdut.phiab": 0, "xdut.holdb": 0, "dr_hg0": 0, "sat_hg": 0, "trim3": 0,
                "xdut.xmod_hg.xcmp.latchb": 3.3}
    read = dcpath.read(CONVERSION)
    levels, _ = dcpath.state(dcpath.flatten(read), 3.3, read.parameters)
    assert {node: levels.get(node) for node in expected} == pytest.approx(expected)


@pytest.mark.parametrize("bit", range(4))
def test_trim_node_without_its_pmos_is_listed(tmp_path, bit):
    text = MODULATOR.read_text()
    line = re.compile(rf"^XMtrim{bit}_cm .*\n", re.MULTILINE)
    assert len(line.findall(text)) == 1
    modulator = deck(tmp_path, line.sub("", text), MODULATOR.name)
    cells = tuple(modulator if path.name == modulator.name else path for path in netlist.cell_netlists())
    assert dcpath.check(CONVERSION, cells=cells) == [f"xdut.xmod_hg.t{bit}"]

    # at code 8 the bit 3 switch joins t3 to the top plate
    committed = dcpath.check(CONVERSION, cells=cells, overrides={"search": 0})
    assert committed == ([] if bit == 3 else [f"xdut.xmod_hg.t{bit}"])


def test_trim_pmos_missing_before_the_fix(tmp_path):
    text = re.sub(r"^XMtrim\d_cm .*\n", "", MODULATOR.read_text(), flags=re.MULTILINE)
    modulator = deck(tmp_path, text, MODULATOR.name)
    cells = tuple(modulator if path.name == modulator.name else path for path in netlist.cell_netlists())
    assert dcpath.check(CONVERSION, cells=cells) == [f"xdut.xmod_hg.t{bit}" for bit in range(4)]
    assert dcpath.check(CONVERSION, cells=cells, overrides={"search": 0, "code3": 0, "code0": 1}) \
        == ["xdut.xmod_hg.t1", "xdut.xmod_hg.t2", "xdut.xmod_hg.t3"]


def test_hold_started_open_lists_the_residues(tmp_path):
    text = CONVERSION.read_text()
    closed = "vhold hold 0 pwl(0 {vdd} 59.5n {vdd} 60n 0"
    assert text.count(closed) == 1
    path = deck(tmp_path, text.replace(closed, "vhold hold 0 pwl(0 0 59.5n 0 60n 0"))
    assert dcpath.check(path) == ["vo_hg", "vo_lg"]
    assert dcpath.check(path, overrides={"search": 0}) == ["vo_hg", "vo_lg"]


@pytest.mark.parametrize("on_n, on_p, listed", [
    (0, 0, ["a", "b"]),
    (1, 1, []),
    (1, 0, ["b"]),
    (0, 1, ["a"]),
])
def test_switch_open_and_closed(cases, on_n, on_p, listed):
    assert planted(cases, "switches.sp", on_n=on_n, on_p=on_p) == listed


@pytest.mark.parametrize("on_n, on_p, listed", [
    (0.5, 1, []),         # NMOS gate at vcm: biased, not switched
    (2e-6, 1, []),        # just past a logic low
    (0.5e-6, 1, ["a"]),   # within it
    (1, 0.5, []),         # PMOS gate at vcm
    (1, 2e-6, []),        # just past a logic high
    (1, 0.5e-6, ["b"]),   # within it
])
def test_gate_levels_near_the_rails(cases, on_n, on_p, listed):
    assert planted(cases, "switches.sp", on_n=on_n, on_p=on_p) == listed


@pytest.mark.parametrize("level, listed", [(1, ["a"]), (0, []), (0.5, [])])
def test_switch_behind_an_inverter(cases, level, listed):
    assert planted(cases, "inverter.sp", level=level) == listed


def test_inverter_found_in_either_order(tmp_path, cases):
    lines = (cases / "dcpath/inverter.sp").read_text().splitlines()
    pmos = next(n for n, line in enumerate(lines) if line.startswith("XMip"))
    lines[pmos], lines[pmos + 1] = lines[pmos + 1], lines[pmos]
    lines[pmos] = "XMin vss in out vss sg13_hv_nmos w=1u l=0.45u ng=1"
    path = deck(tmp_path, "\n".join(lines) + "\n")
    assert dcpath.check(path, cells=(), overrides={"level": 1}) == ["a"]
    assert dcpath.check(path, cells=(), overrides={"level": 0}) == []


@pytest.mark.parametrize("level, listed", [
    (0.551, ["a"]),  # just above in_high: 1, inverted to a low gate
    (0.549, []),     # between the thresholds: unknown, both switches biased
    (0.451, []),
    (0.449, ["b"]),  # just below in_low: 0, inverted to a high gate
])
def test_switches_behind_bridges(cases, level, listed):
    assert planted(cases, "bridges.sp", level=level) == listed


@pytest.mark.parametrize("set_, reset, listed", [
    (0, 0, ["a"]),  # initial state 0
    (1, 0, ["b"]),
    (0, 1, ["a"]),
    (1, 1, []),     # both asserted: unknown
])
def test_flop_set_and_reset(cases, set_, reset, listed):
    assert dcpath.check(cases / "dcpath/flop.sp", cells=(), overrides={"set": set_, "reset": reset}) \
        == listed


@pytest.mark.parametrize("kind, values, result", [
    ("d_and", [1, 0], 0), ("d_and", [0, 1], 0), ("d_and", [1, None], None), ("d_and", [None, 0], 0),
    ("d_or", [1, 0], 1), ("d_or", [0, 1], 1), ("d_or", [0, None], None), ("d_or", [None, 1], 1),
    ("d_xor", [1, 0], 1), ("d_xor", [0, 1], 1), ("d_xor", [1, 1], 0), ("d_xor", [1, None], None),
    ("d_nand", [1, 1], 0), ("d_nor", [0, 0], 1), ("d_xnor", [0, 1], 0),
])
def test_gates_at_three_levels(kind, values, result):
    assert dcpath._gate(kind, values) == result


def test_behavioural_source_drives_a_switch(tmp_path):
    text = """behavioural gate
vdd vdd 0 {vdd}
vcm vcm 0 1.65
vp p 0 pulse({vdd} 0 10n 1n 1n 10n 40n)
vinv inv 0 pulse(0 1 20n 1n 1n 20n 40n)
bg g 0 v = v(p)*(1 - v(inv))
bh h 0 v = v(p)*v(inv)
XMg vcm g a 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMh vcm h b 0 sg13_hv_nmos w=1u l=0.45u ng=1
ca a 0 1p
cb b 0 1p
.end
"""
    assert dcpath.check(deck(tmp_path, text), cells=()) == ["b"]


def test_source_values_at_zero(tmp_path):
    text = """sources
.param high=2
vdd vdd 0 {vdd}
va a 0 dc 1 ac 1
vb b 0 pwl(0 {high} 1n 0) r=0
vc c 0 pulse({vdd} 0 1n 1n 1n 1n 4n)
vd d 0 sin(1 0.5 1meg)
ve e a 0.5
.end
"""
    read = dcpath.read(deck(tmp_path, text), cells=())
    levels, _ = dcpath.state(dcpath.flatten(read), 3.3, read.parameters)
    assert {node: levels[node] for node in "abcde"} == pytest.approx(
        {"a": 1, "b": 2, "c": 3.3, "d": 1, "e": 1.5})


def test_missing_deck(tmp_path):
    with pytest.raises(DcPathError, match="missing"):
        dcpath.check(tmp_path / "nothing.sp", cells=())


def test_missing_cell(tmp_path):
    with pytest.raises(DcPathError, match="missing"):
        dcpath.check(CONVERSION, cells=(tmp_path / "channel.spice",))


def test_missing_include(tmp_path):
    text = CONVERSION.read_text().replace("$ROOT/benches/channel_logic.spice",
                                          "$ROOT/benches/no_logic.spice")
    with pytest.raises(DcPathError, match="no_logic.spice is missing"):
        dcpath.check(deck(tmp_path, text))


@pytest.mark.parametrize("line", [
    "vbad a",
    "vbad a 0 pulse(0 1 1n",
    "vbad a 0 pwl(0 1 1n)",
    "vbad a 0 trnoise(0 1n 0 0)",
    "vbad a 0 1 2",
    "rbad a 0 {1+}",
    "rbad a 0",
    "cbad a 0 {undefined_parameter}",
    "bbad a 0 1 + v(x)",
    "xbad a 0 sg13_hv_nmos w=1u",
    "xbad a 0 vdd sg13_hv_nmos w=",
    "xbad a",
    "abad [a b 0 logic",
    ".param broken",
    ".ic v(a)=0",
])
def test_garbled_line_fails(tmp_path, line):
    text = f"garbled\nvdd vdd 0 {{vdd}}\n{line}\nca a 0 1p\n.end\n"
    with pytest.raises(DcPathError):
        dcpath.check(deck(tmp_path, text), cells=())


@pytest.mark.parametrize("line", ["d1 a 0 diode", "q1 a b 0 npn", "m1 a a 0 0 nmos", "k1 l1 l2 0.9"])
def test_unknown_element_letter_fails(tmp_path, line):
    text = f"unknown\nvdd vdd 0 {{vdd}}\n{line}\n.end\n"
    with pytest.raises(DcPathError, match="element letter"):
        dcpath.check(deck(tmp_path, text), cells=())


def test_unknown_subcircuit_and_pin_count_fail(tmp_path):
    with pytest.raises(DcPathError, match="neither a kit device"):
        dcpath.check(deck(tmp_path, "unknown\nx1 a 0 nothing\n.end\n"), cells=())
    with pytest.raises(DcPathError, match="has 7 pins"):
        dcpath.check(deck(tmp_path, "pins\nxdut a 0 comparator\n.end\n"))


def test_unknown_xspice_model_fails(tmp_path):
    text = "xspice\natri a b c buffer\n.model buffer d_tristate(delay=1n)\n.end\n"
    with pytest.raises(DcPathError, match="d_tristate is not handled"):
        dcpath.check(deck(tmp_path, text), cells=())


def test_override_of_an_unknown_parameter_fails():
    with pytest.raises(DcPathError, match="not in the deck"):
        dcpath.check(CONVERSION, overrides={"serach": 0})


def test_command_passes_on_the_benches(capsys):
    assert cli.main(["dcpath"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(STATES) + 1
    assert lines[-1] == f"dcpath: {len(STATES)} states at tt, 0 with a node without a DC path, 0 not checked"


def test_command_fails_on_a_floating_node(cases, capsys):
    assert cli.main(["dcpath", str(cases / "dcpath/switches.sp"), "--cells", "--param", "on_p=1"]) == 1
    out = capsys.readouterr().out
    assert "1 nodes without a DC path: a" in out


def test_command_fails_on_a_missing_deck(tmp_path, capsys):
    assert cli.main(["dcpath", str(tmp_path / "nothing.sp")]) == 1
    assert "could not check" in capsys.readouterr().out
