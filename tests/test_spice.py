import pytest

from menos import spice


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.ngspice("title\n.end\n", tmp_path, kit="nokit")


def test_figures_parsed_and_junk_skipped():
    text = "\n".join([
        "dc_gain_db          =  8.2e+01",
        "gbw_mhz = 85.5",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "pm_deg = nan-ish",
        "  tau_ns = 4.2 ns",
    ])
    assert spice.parse_figures(text) == {"dc_gain_db": 82.0, "gbw_mhz": 85.5, "tau_ns": 4.2}


def test_failing_deck_raises(tmp_path, needs_ngspice):
    deck = "bad deck\nx1 a b nosuchsubckt\n.op\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.ngspice(deck, tmp_path)


def test_good_deck_prints(tmp_path, needs_ngspice):
    deck = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert spice.parse_figures(spice.ngspice(deck, tmp_path))["v(b)"] == pytest.approx(1.0)
