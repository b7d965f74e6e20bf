import math
import subprocess
import sys

import pytest

from menos import ROOT, corners, netlist, opcheck, settle, spice

# The HG integrator at tt by hand, from the sizer's report of the OTA (build/sizing/ota.txt) and the
# switches (build/sizing/switches.txt) for the committed sizes
TAU_NS = 3.674           # closed-loop tau, C_eff / (beta gm) with beta 0.360 and C_eff 0.836 pF
PHASE_MARGIN_DEG = 72.9
SWITCH_TAU_NS = 0.576    # slowest switch path, the back step
SLEW_V_US = 73.7
GM_ID = 18.5             # input pair, so its linear range is 2 / (gm/ID)
BETA = 0.360
KICK_V = 0.31            # first move of the output the wrong way, as the bench shows it
DEAD_NS = 2.5            # half period start to phase 2


def hand_settle_ns():
    """Slewing until the pair's input is within its linear range, then a linear tail whose OTA part
    decays with the envelope of the two-pole loop: the non-dominant pole sits tan(PM) times the
    crossover above it, so the closed-loop poles decay at half that pole, 2 tau / tan(PM)."""
    linear_v = 2 / GM_ID / BETA
    slewing = (1.0 + KICK_V - linear_v) / SLEW_V_US * 1e3
    envelope = 2 * TAU_NS / math.tan(math.radians(PHASE_MARGIN_DEG))
    linear = (envelope + SWITCH_TAU_NS) * math.log(linear_v / 1e-3)
    return DEAD_NS + slewing + linear


def test_the_hand_figure():
    # 2.5 + 13.7 ns of slewing + (2.26 + 0.58) ns x ln(300)
    assert hand_settle_ns() == pytest.approx(32.4, abs=0.2)


@pytest.mark.slow
def test_settle_at_tt_against_the_hand_calculation(tmp_path, needs_ngspice):
    lines = settle.DECK.read_text().splitlines()
    deck = lines[0] + "\n" + opcheck.header(corners.get("tt"), netlist.cell_netlists()) + "\n".join(lines[1:]) + "\n"
    spice.ngspice(deck, tmp_path, name="settle", timeout=1800)
    result = subprocess.run([sys.executable, str(ROOT / "benches/settle.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = spice.parse_figures(result.stdout)
    # within 25% either way, so that a halved slew rate or a doubled tau shows
    assert figures["settle_hg_ns"] == pytest.approx(hand_settle_ns(), rel=0.25)
