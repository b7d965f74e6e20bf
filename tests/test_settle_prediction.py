import hashlib
import math
import subprocess
import sys
import tomllib

import pytest

from menos import ROOT, corners, gmid, netlist, opcheck, settle, spice
from menos.sizing import ota, switches
from menos.spec import Spec

SPEC = ROOT / "specs" / "channel.toml"
RECORD = ROOT / "tests" / "cases" / "settle" / "extracted.toml"

# The sizer's settling prediction, OTA and switches together, against the bench at each corner
TOLERANCE = 0.15

# The HG integrator at tt by hand, from the sizer's report of the OTA (build/sizing/ota.txt) and the
# switches (build/sizing/switches.txt) for the committed sizes
TAU_NS = 3.933           # closed-loop tau, C_eff / (beta gm) with beta 0.345 and C_eff 0.954 pF
PHASE_MARGIN_DEG = 73.9
SWITCH_TAU_NS = 0.613    # slowest switch path, the back step
SLEW_V_US = 71.8
GM_ID = 18.5             # input pair, so its linear range is 2 / (gm/ID)
BETA = 0.345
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
    # 2.5 ns + 13.7 ns of slewing + (2.27 + 0.61) ns x ln(313)
    assert hand_settle_ns() == pytest.approx(33.0, abs=0.2)


@pytest.fixture(scope="module")
def predicted():
    """{corner: {modulator: ns}} from the OTA sizer with the sized switches' slowest paths."""
    spec = Spec.read(SPEC)
    tables = {c: gmid.load(c) for c in ota.CORNERS}
    designs = {m: ota.OtaSizer(spec, tables, modulator=m).size() for m in switches.MODULATORS}
    sizer, sized = switches.size_channel(spec, designs, netlist.trim_table(ROOT / "cells/channel_sizes.toml"))
    worst = switches.worst_taus(sizer, sized)
    out = {c: {} for c in ota.CORNERS}
    for modulator, design in designs.items():
        design.switch_tau = worst[modulator]
        for corner in ota.CORNERS:
            out[corner][modulator] = design.figures(corner)["settle_ns"]
    return out


def bench(corner, folder):
    lines = settle.DECK.read_text().splitlines()
    header = opcheck.header(corners.get(corner), netlist.cell_netlists())
    spice.ngspice(lines[0] + "\n" + header + "\n".join(lines[1:]) + "\n", folder, name="settle", timeout=1800)
    result = subprocess.run([sys.executable, str(ROOT / "benches/settle.py"), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return spice.parse_figures(result.stdout)


@pytest.mark.slow
def test_settle_at_tt_against_the_hand_calculation(tmp_path, needs_ngspice):
    figures = bench("tt", tmp_path)
    # within 25% either way, so that a halved slew rate or a doubled tau shows
    assert figures["settle_hg_ns"] == pytest.approx(hand_settle_ns(), rel=0.25)


def recorded():
    """The settle bench on the channel with its modulators extracted, as recorded with the digest
    of the sizes files it ran with; a record of other sizes must be run again."""
    record = tomllib.loads(RECORD.read_text())
    if record["sizes_digest"] != sizes_digest():
        pytest.fail(f"{RECORD.name} was run with other sizes; run "
                    "python3 -m menos.settle --run --extracted --corner tt,ss_hot,ff_cold again")
    return record["settle_ns"]


def sizes_digest():
    paths = [ROOT / "cells" / name for name in ("ota_sizes.toml", "ota_lg_sizes.toml", "channel_sizes.toml")]
    return hashlib.sha256(b"".join(path.read_bytes() for path in paths)).hexdigest()[:12]


@pytest.mark.slow
@pytest.mark.parametrize("corner,modulator", [
    ("tt", "hg"), ("tt", "lg"), ("ss_hot", "hg"), ("ss_hot", "lg"),
    # Listed miss: the loop is underdamped at ff_cold and approaches with an overshoot faster than
    # the first-order tail of the prediction
    pytest.param("ff_cold", "hg", marks=pytest.mark.xfail(strict=True, reason="the prediction reads 16% long at ff_cold")),
    pytest.param("ff_cold", "lg", marks=pytest.mark.xfail(strict=True, reason="the prediction reads 16% long at ff_cold")),
])
def test_prediction_against_the_extracted_bench(predicted, corner, modulator):
    assert predicted[corner][modulator] == pytest.approx(recorded()[corner][modulator], rel=TOLERANCE)


def test_a_record_of_other_sizes_is_refused(monkeypatch, tmp_path):
    stale = tmp_path / "extracted.toml"
    stale.write_text(RECORD.read_text().replace(sizes_digest(), "000000000000"))
    monkeypatch.setattr(sys.modules[__name__], "RECORD", stale)
    with pytest.raises(pytest.fail.Exception, match="other sizes"):
        recorded()
