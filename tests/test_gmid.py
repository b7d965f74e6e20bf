import pickle
import threading

import numpy as np
import pandas as pd
import pytest

from menos import corners, gmid


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return gmid.Table(gmid.build("tt", tmp_path_factory.mktemp("gmid")))


@pytest.mark.parametrize("kind,l,vds,gm_id", [("nmos", 0.6, 1.5, 16.0), ("pmos", 1.0, 0.5, 8.0)])
def test_lookup_against_op(table, tmp_path, kind, l, vds, gm_id):
    # on grid lines of L and VDS, so only the VGS interpolation is tested
    vgs = table.lookup(kind, "VGS", l=l, vds=vds, gm_id=gm_id)
    op = gmid.op_point(kind, l, vgs, vds, tmp_path)
    assert op["gm"] / op["ids"] == pytest.approx(gm_id, rel=0.02)
    assert op["ids"] / gmid.WIDTH_UM == pytest.approx(
        table.lookup(kind, "ID_W", l=l, vds=vds, gm_id=gm_id), rel=0.03)
    assert op["gm"] / op["gds"] == pytest.approx(
        table.lookup(kind, "GM_GDS", l=l, vds=vds, gm_id=gm_id), rel=0.05)


# Midway between two table lengths; a straight line in L reads ID/W 5 to 9% high here
@pytest.mark.parametrize("kind,l,below,above,gm_id", [("nmos", 4.0, 3.0, 5.0, 8.0),
                                                      ("pmos", 4.0, 3.0, 5.0, 16.0)])
def test_lookup_between_lengths_against_op(table, tmp_path, kind, l, below, above, gm_id):
    vds = 1.0
    vgs = table.lookup(kind, "VGS", l=l, vds=vds, gm_id=gm_id)
    op = gmid.op_point(kind, l, vgs, vds, tmp_path)
    density = op["ids"] / gmid.WIDTH_UM
    assert table.lookup(kind, "ID_W", l=l, vds=vds, gm_id=gm_id) == pytest.approx(density, rel=0.02)
    assert table.lookup(kind, "GM_GDS", l=l, vds=vds, gm_id=gm_id) == pytest.approx(
        op["gm"] / op["gds"], rel=0.03)

    # the tolerance is one that a straight line in L between the two lengths does not meet
    t = (l - below) / (above - below)
    straight = ((1 - t) * table.lookup(kind, "ID_W", l=below, vds=vds, vgs=vgs)
                + t * table.lookup(kind, "ID_W", l=above, vds=vds, vgs=vgs))
    assert straight > 1.03 * density


def test_current_density_round_trip(table):
    density = table.lookup("nmos", "ID_W", l=1.0, vds=1.2, gm_id=12.0)
    assert table.lookup("nmos", "GM_ID", l=1.0, vds=1.2, id_w=density) == pytest.approx(12.0, rel=0.01)


@pytest.mark.parametrize("point,message", [
    (dict(l=10.01, vds=1.2, gm_id=10.0), "L = 10.01 is outside"),
    (dict(l=0.44, vds=1.2, gm_id=10.0), "L = 0.44 is outside"),
    (dict(l=1.0, vds=3.31, gm_id=10.0), "VDS = 3.31 is outside"),
    (dict(l=1.0, vds=1.2, gm_id=40.0), "gm/ID = 40.0 is outside"),
    (dict(l=1.0, vds=1.2, vgs=3.51), "VGS = 3.51 is outside"),
    (dict(l=1.0, vds=1.2, id_w=1.0), "outside the table"),
])
def test_lookup_just_outside_fails(table, point, message):
    with pytest.raises(gmid.TableError, match=message):
        table.lookup("nmos", "ID_W", **point)


def test_lookup_edges_pass(table):
    table.lookup("nmos", "ID_W", l=10.0, vds=3.3, gm_id=10.0)
    table.lookup("nmos", "ID_W", l=0.45, vds=0.05, vgs=3.5)


def test_unknown_figure_device_and_arguments_fail(table):
    with pytest.raises(gmid.TableError, match="unknown figure"):
        table.lookup("nmos", "GAIN", l=1.0, vds=1.2, gm_id=10.0)
    with pytest.raises(gmid.TableError, match="no device"):
        table.lookup("nokit_nmos", "ID_W", l=1.0, vds=1.2, gm_id=10.0)
    with pytest.raises(gmid.TableError, match="exactly one"):
        table.lookup("nmos", "ID_W", l=1.0, vds=1.2, gm_id=10.0, vgs=0.8)


def test_corner_missing_from_limits_fails(cases, tmp_path):
    with pytest.raises(KeyError, match="ss_hot"):
        corners.get("ss_hot", cases / "limits/no_ss_hot.toml")
    with pytest.raises(KeyError, match="nokit_corner"):
        gmid.build("nokit_corner", tmp_path)


def test_garbled_tables_fail(table, tmp_path):
    frame = table.frame
    cases = {
        "no_gm.pkl": frame.drop(columns=["gm"]),
        "nan.pkl": frame.assign(gds=np.where(frame.index == 5, np.nan, frame["gds"])),
        "holed.pkl": frame.drop(index=[7]),
    }
    for name, bad in cases.items():
        bad.to_pickle(tmp_path / name)
        with pytest.raises(gmid.TableError):
            gmid.read(tmp_path / name)
    (tmp_path / "text.pkl").write_text("not a table\n")
    with pytest.raises(gmid.TableError):
        gmid.read(tmp_path / "text.pkl")
    with open(tmp_path / "list.pkl", "wb") as handle:
        pickle.dump([1, 2, 3], handle)
    with pytest.raises(gmid.TableError, match="not a table"):
        gmid.read(tmp_path / "list.pkl")
    with pytest.raises(gmid.TableError, match="missing"):
        gmid.read(tmp_path / "none.pkl")


def test_bumped_gm_id_curve_fails(table):
    frame = table.frame.copy()
    rows = frame.index[(frame["device"] == "nmos") & (frame["l"] == 1.0) & (frame["vds"] == 1.2)
                       & (frame["vgs"] == 1.5)]
    frame.loc[rows, "gm"] *= 3.0
    with pytest.raises(gmid.TableError, match="does not fall steadily"):
        gmid.Table(frame).lookup("nmos", "ID_W", l=1.0, vds=1.2, gm_id=10.0)


def test_outdated_cache_is_swept_again(table, tmp_path, monkeypatch):
    swept = []

    def build(corner_name, workdir=None):
        swept.append(corner_name)
        return table.frame

    monkeypatch.setattr(gmid, "TABLES", tmp_path)
    monkeypatch.setattr(gmid, "build", build)
    table.frame.drop(columns=["cgdol"]).to_pickle(tmp_path / "tt.pkl")
    gmid.load("tt")
    table.frame[table.frame["l"] != 0.5].to_pickle(tmp_path / "tt.pkl")
    gmid.load("tt")
    assert swept == ["tt", "tt"]
    gmid.load("tt")
    assert swept == ["tt", "tt"]


def test_a_second_load_waits_for_the_sweep_under_way(table, tmp_path, monkeypatch):
    swept = []
    sweeping = threading.Event()
    release = threading.Event()

    def build(corner_name, workdir=None):
        swept.append(corner_name)
        if len(swept) == 1:
            sweeping.set()
            release.wait()
        return table.frame

    monkeypatch.setattr(gmid, "TABLES", tmp_path)
    monkeypatch.setattr(gmid, "build", build)
    loaded = []
    first = threading.Thread(target=lambda: loaded.append(gmid.load("tt")))
    second = threading.Thread(target=lambda: loaded.append(gmid.load("tt")))
    first.start()
    assert sweeping.wait(60)
    second.start()

    # Without the lock the second load sweeps at once and returns within the wait
    second.join(2)
    waited = second.is_alive()
    release.set()
    first.join()
    second.join()
    assert waited
    assert swept == ["tt"] and len(loaded) == 2
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sweep.lock", "tt.pkl"]
