import math

import pytest

from menos import ROOT, corners, opcheck, spice

BENCH = ROOT / "benches/ota_ac.sp"
CAPS = dict(c_feedback=0.9e-12, c_sum=1.55e-12, c_load=0.26e-12)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    work = tmp_path_factory.mktemp("opcheck")
    op = opcheck.operating_point("tt", work / "op")
    bench = opcheck.run_bench(BENCH, "tt", work / "bench")
    return op, bench


def test_bench_capacitors_match_the_hand_calculation():
    text = BENCH.read_text()
    assert ".param cf=0.9p csum=1.65p cload=0.365p" in text


def test_dc_gain_hand_against_bench(measured):
    op, bench = measured
    # 3 dB catches a factor of 2 (6 dB) either way
    assert opcheck.dc_gain_db(op) == pytest.approx(bench["dc_gain_db"], abs=3.0)


def test_gbw_hand_against_bench(measured):
    op, bench = measured
    assert opcheck.gbw_mhz(op, **CAPS) == pytest.approx(bench["gbw_mhz"], rel=0.25)


def test_gain_from_unequal_halves_in_both_orders():
    base = {"xmin2": {"gm": 1e-3, "gds": 0.0}, "xmps2": {"gds": 1e-6},
            "xmpc2": {"gm": 1e-4, "gds": 1e-6}, "xmnc2": {"gm": 1e-4, "gds": 1e-6},
            "xmnm1": {"gm": 1e-4, "cgg": 1e-13}, "xmnm2": {"gds": 1e-6, "cgg": 1e-13}}
    # halves of 100 MOhm and 10 MOhm in parallel give 9.09 MOhm whichever is larger
    one = dict(base, xmps2={"gds": 1e-6}, xmnm2={"gds": 1e-5, "cgg": 1e-13})
    two = dict(base, xmps2={"gds": 1e-5}, xmnm2={"gds": 1e-6, "cgg": 1e-13})
    expected = 20 * math.log10(1e-3 * 1e8 * 1e7 / 1.1e8)
    assert opcheck.dc_gain_db(one) == pytest.approx(expected)
    assert opcheck.dc_gain_db(two) == pytest.approx(expected)


def test_missing_device_in_operating_point_fails():
    with pytest.raises(KeyError, match="xmpc2"):
        opcheck.dc_gain_db({"xmin2": {}, "xmps2": {}})


def test_no_crossing_fails():
    op = {"xmin2": {"gm": 1e-12}, "xmnm1": {"gm": 1e-4, "cgg": 1e-13}, "xmnm2": {"cgg": 1e-13}}
    with pytest.raises(ValueError, match="crossing"):
        opcheck.gbw_mhz(op, **CAPS)


def test_bench_on_missing_cells_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        opcheck.run_bench(BENCH, "tt", tmp_path, cells=tmp_path / "none.spice")


def test_bench_at_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError, match="nokit_corner"):
        opcheck.run_bench(BENCH, "nokit_corner", tmp_path)


def test_header_with_a_seed_draws_mismatch():
    corner = corners.get("ss_hot")
    plain = opcheck.header(corner)
    drawn = opcheck.header(corner, seed=7)
    assert ".lib cornerMOShv.lib mos_ss\n" in plain and "seed" not in plain
    assert ".lib cornerMOShv.lib mos_ss_mismatch\n" in drawn and ".option seed=7\n" in drawn
