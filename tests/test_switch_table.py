import tomllib

import numpy as np
import pytest

from menos import sizes, ROOT, corners, gmid, spice

SWITCHES = sizes.SWITCH_DEVICES + ("holdn", "holdp", "holddn", "holddp", "rstn")


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return gmid.SwitchTable(gmid.build_switch("tt", tmp_path_factory.mktemp("switch")))


def op_conductance(kind, v, workdir):
    """gds per um of a closed 10 um switch with both ends at v, from an ngspice .op at tt."""
    corner = corners.get("tt")
    model = gmid.MODELS[kind]
    gate, bulk = ("vdd", "0") if kind == "nmos" else ("0", "vdd")
    deck = "\n".join([
        f"closed {kind} switch", f".lib cornerMOShv.lib {corner.mos_lib}", f".temp {corner.temp}",
        f"vsupply vdd 0 {corner.vdd}", f"vnode a 0 {v}", "vshort b a 0",
        f"x1 b {gate} a {bulk} {model} w=10u l={gmid.SWITCH_LENGTHS[kind]}u ng=1",
        ".control", "op", f"print @n.x1.n{model}[gds]", ".endc", ".end"])
    figures = spice.parse_figures(spice.ngspice(deck, workdir))
    return abs(figures[f"@n.x1.n{model}[gds]"]) / 10


# Midway between two points of the sweep, where one step of 20 mV moves the NMOS by 3% and the
# PMOS by 5%. The table's 10 mV across the switch reads the NMOS 0.8% low and the PMOS 1.3% high.
@pytest.mark.slow
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_on_conductance_against_an_op(table, tmp_path, needs_ngspice, kind):
    assert table.lookup(kind, "g_on", 1.65) == pytest.approx(op_conductance(kind, 1.65, tmp_path), rel=0.02)


def test_the_lengths_are_those_of_the_channel_switches():
    devices = tomllib.loads((ROOT / "cells/channel_sizes.toml").read_text())["device"]
    for name in SWITCHES:
        kind = "nmos" if devices[name]["model"] == gmid.MODELS["nmos"] else "pmos"
        assert devices[name]["l"] == gmid.SWITCH_LENGTHS[kind], name


def test_a_voltage_outside_the_sweep_fails(table):
    for kind in ("nmos", "pmos"):
        table.lookup(kind, "g_on", 0.0)
        table.lookup(kind, "g_on", 3.28)
        for v in (-0.01, 3.29):
            with pytest.raises(gmid.TableError, match="outside the"):
                table.lookup(kind, "g_on", v)


def test_unknown_kind_and_quantity_fail(table):
    with pytest.raises(gmid.TableError, match="no switch of kind"):
        table.lookup("nokit_nmos", "g_on", 1.0)
    with pytest.raises(gmid.TableError, match="no switch quantity"):
        table.lookup("nmos", "ron", 1.0)


def test_garbled_frames_are_refused(table):
    frame = table.frame
    pmos = frame.index[frame["device"] == "pmos"]
    cases = [
        (frame.drop(columns=["g_on"]), "lacks the columns g_on"),
        (frame.drop(columns=["v"]), "lacks the columns v"),
        (frame.assign(c_gate=np.where(frame.index == 5, np.nan, frame["c_gate"])), "not finite"),
        (frame.drop(index=pmos), "no pmos sweep"),
        (frame.drop(index=pmos[1:]), "no pmos sweep"),
    ]
    for bad, message in cases:
        with pytest.raises(gmid.TableError, match=message):
            gmid.SwitchTable(bad)
    with pytest.raises(gmid.TableError, match="not a table"):
        gmid.SwitchTable(frame.to_dict())


def test_an_outdated_cache_is_swept_again(table, tmp_path, monkeypatch):
    swept = []

    def build_switch(corner_name, workdir=None):
        swept.append(corner_name)
        return table.frame

    monkeypatch.setattr(gmid, "TABLES", tmp_path)
    monkeypatch.setattr(gmid, "build_switch", build_switch)
    path = gmid.switch_path_for("tt")
    outdated = [table.frame.drop(columns=["l"]), table.frame.assign(l=0.5),
                table.frame.assign(corner="ss_hot"), table.frame[table.frame["v"] < 3.0]]
    for frame in outdated:
        frame.to_pickle(path)
        gmid.load_switch("tt")
    assert swept == ["tt"] * len(outdated)
    gmid.load_switch("tt")
    assert len(swept) == len(outdated)
