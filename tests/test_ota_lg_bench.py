import re
import tomllib

import pytest

from menos import ROOT, opcheck
from menos.sizing.check import integrator_parameters, parameters
from menos.spec import Spec

HG = ROOT / "benches/ota_ac.sp"
LG = ROOT / "benches/ota_lg_ac.sp"
CONFIG = ROOT / "signoff/channel.toml"
LIMITS = ROOT / "signoff/channel.limits.toml"


def rows(path):
    return {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}


def differing(first, second):
    """Line numbers where two decks differ; decks of other lengths differ everywhere."""
    one, two = first.read_text().splitlines(), second.read_text().splitlines()
    if len(one) != len(two):
        return list(range(max(len(one), len(two))))
    return [number for number, (left, right) in enumerate(zip(one, two)) if left != right]


def test_lg_deck_is_the_hg_deck_but_title_network_and_cell():
    lines = LG.read_text().splitlines()
    assert [lines[number].split()[0] for number in differing(HG, LG)] == ["ota_lg_ac", ".param", "xdut"]
    assert re.search(r"^xdut vdd vss inp inn out ibias ota_lg$", LG.read_text(), re.MULTILINE)


@pytest.mark.parametrize("deck, modulator", [(HG, "hg"), (LG, "lg")])
def test_deck_network_is_its_modulators(deck, modulator):
    spec = Spec.read(ROOT / "specs/channel.toml")
    _, held = parameters(deck)
    for key, value in integrator_parameters(spec, modulator).items():
        if key in held:
            assert float(held[key].removesuffix("p")) * 1e-12 == pytest.approx(value, rel=1e-6), key


def test_differing_decks_are_found(tmp_path):
    copy = tmp_path / "ota_lg_ac.sp"
    copy.write_text(LG.read_text().replace("ac dec 20 1k 10g", "ac dec 10 1k 10g"))
    assert len(differing(HG, copy)) == 4
    copy.write_text(LG.read_text() + "* one more line\n")
    assert len(differing(HG, copy)) > 3


def test_lg_rows_copy_the_locked_gain_rows():
    own, locked = rows(CONFIG), rows(LIMITS)
    for name in ("ota_dc_gain", "ota_dc_gain_mismatch"):
        lg = own[name.replace("ota_", "ota_lg_", 1)]
        assert lg["cell"] == "ota_lg"
        assert lg["figure"] == locked[name]["figure"].replace("ota_ac.", "ota_lg_ac.")
        for key in ("min", "unit", "samples", "corners"):
            assert lg.get(key) == locked[name].get(key), (name, key)
    benches = {bench["name"]: bench["deck"] for bench in tomllib.loads(CONFIG.read_text())["bench"]}
    assert benches["ota_lg_ac"] == "benches/ota_lg_ac.sp"


@pytest.mark.slow
def test_lg_deck_runs_on_the_schematic(tmp_path, needs_ngspice):
    figures = opcheck.run_bench(LG, "tt", tmp_path, cells=ROOT / "cells/ota_lg.spice")
    assert figures["dc_gain_db"] > 0
    assert figures["gbw_mhz"] > 0
