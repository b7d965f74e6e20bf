import pytest

from menos import sizes

REJECTED = {
    "garbled.toml": "not valid TOML",
    "missing_tail.toml": "device mtail is missing",
    "width_text.toml": "w must be a number",
    "negative_length.toml": "l must be positive",
    "short_length.toml": "below the kit's 0.45 um",
    "narrow_finger.toml": "below 0.3 um",
    "off_grid.toml": "off the 0.01 um grid",
    "fractional_fingers.toml": "whole number",
    "wrong_model.toml": "is not one of",
    "no_ibias.toml": "ibias_ua must be a positive number",
}


def test_good_file_reads(cases):
    devices, ibias = sizes.read(cases / "sizes/good.toml", required=sizes.OTA_DEVICES)
    assert ibias == 5.0
    assert devices["mtail"] == {"model": "sg13_hv_nmos", "w": 93.6, "l": 2.0, "ng": 24}


@pytest.mark.parametrize("name", ["finger_at_limit.toml", "length_at_limit.toml"])
def test_values_at_the_limit_pass(cases, name):
    sizes.read(cases / "sizes" / name, required=sizes.OTA_DEVICES)


@pytest.mark.parametrize("name,message", sorted(REJECTED.items()))
def test_bad_file_fails_clearly(cases, name, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes.read(cases / "sizes" / name, required=sizes.OTA_DEVICES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="missing"):
        sizes.read(tmp_path / "none.toml")


def test_committed_sizes_are_valid():
    sizes.read(sizes.Path(__file__).parent.parent / "cells/ota_sizes.toml", required=sizes.OTA_DEVICES)
