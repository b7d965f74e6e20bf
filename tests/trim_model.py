"""Cycle-model channels with a G trim bank, the bench's data lines they give, and its post script."""

import subprocess
import sys

from menos import ROOT, calibration, conversion
from menos.modulator import model

# The bank of cells/channel_sizes.toml in units of the 150 fF unit: an LSB of 2.1497 fF, nominal
# code 8, and the six HG units made smaller by the eight LSBs of that code
LSB_UNITS = 2.1497 / 150
NOMINAL_CODE = 8
WEIGHTS = (1.0, 2.0, 4.0, 8.0)


def trim(**overrides):
    table = {"bits": 4, "nominal_code": NOMINAL_CODE, "lsb_gain_ratio": LSB_UNITS / 3,
             "step_tolerance": 0.25, "budget_pct": 1.0}
    table.update(overrides)
    return calibration.Trim.from_table(table)


def channel(code, gain_error=0.0, weights=WEIGHTS, **options):
    """HG C_s at a trim code; gain_error is the G error at the nominal code, from mismatch."""
    added = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
    sample_hg = (6 + (added - NOMINAL_CODE) * LSB_UNITS) * (1 + gain_error)
    return model.Channel.from_units(6, sample_hg, 3, 4, 0.4, vcm=0.0, **options)


def pixel_line(kind, index, v_r, v_s, hg, lg, code=None):
    middle = f"{index}" if code is None else f"{index} {code}"
    return (f"{kind} {middle} {v_r * 1e3:.6g} {v_s * 1e3:.6g} {hg.residue * 1e3:.6g} {lg.residue * 1e3:.6g} "
            f"{hg.d_r} {hg.d_s} {lg.d_r} {lg.d_s} {int(hg.extreme)}")


def search_lines(gain_error=0.0, weights=WEIGHTS, points=None, **options):
    """The search pixels at codes 0, 0, 0, 1, 2, 4 and 8, the first two free and the rest held."""
    points = conversion.SEARCH if points is None else points
    lines = []
    for index, ((v_r, v_s), code) in enumerate(zip(points, trim().search_codes())):
        held = index >= calibration.FREE_PIXELS
        hg, lg = channel(code, gain_error, weights, **options).convert(v_r, v_s, held=held)
        lines.append(pixel_line("search", index, v_r, v_s, hg, lg, code))
    return lines


def search_points(gain_error=0.0, weights=WEIGHTS, hg_scale=1.0, **options):
    """The search pixels; hg_scale multiplies the HG residues as read, like a gain error of HG's
    integration that scales its input and DAC charge alike."""
    points = []
    for index, ((v_r, v_s), code) in enumerate(zip(conversion.SEARCH, trim().search_codes())):
        held = index >= calibration.FREE_PIXELS
        hg, lg = channel(code, gain_error, weights, **options).convert(v_r, v_s, held=held)
        points.append(calibration.Point(v_r - v_s, {"hg": hg_scale * hg.residue, "lg": lg.residue},
                                        {"hg": hg.d_f, "lg": lg.d_f}))
    return points


def post(folder):
    """benches/conversion.py on a run folder: its result and the figures it printed."""
    result = subprocess.run([sys.executable, str(ROOT / "benches/conversion.py"), str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, figures
