import pytest

from menos import corners


def test_locked_corners_read():
    table = corners.load()
    assert list(table) == ["tt", "ss_hot", "ff_cold"]
    assert table["ss_hot"].mos_lib == "mos_ss" and table["ss_hot"].cap_lib == "cap_wcs"
    assert table["ff_cold"].vdd == 3.465 and table["ff_cold"].temp == -40


def test_missing_corner_fails(cases):
    with pytest.raises(KeyError, match="ss_hot"):
        corners.get("ss_hot", cases / "limits/no_ss_hot.toml")


def test_garbled_limits_fail(cases):
    with pytest.raises(Exception, match="Expected|Invalid|table"):
        corners.load(cases / "limits/garbled.toml")


def test_unknown_process_fails(cases):
    with pytest.raises(ValueError, match="unknown process"):
        corners.load(cases / "limits/unknown_process.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners.load(tmp_path / "none.toml")


def test_row_limit_follows_the_file(cases):
    assert corners.row_limit("integrator_settling") == 62.5
    assert corners.row_limit("integrator_settling", path=cases / "limits/settle_at_40.toml") == 40
    with pytest.raises(KeyError):
        corners.row_limit("no_such_row")
    with pytest.raises(KeyError):
        corners.row_limit("channel_width", bound="min")
