"""Two-point calibration of G, Delta V_ref and the V_cm of each modulator."""

import math
from dataclasses import dataclass

import numpy as np

CYCLES = 4
MODULATORS = ("hg", "lg")

# Physical bounds of the fit, as ratios to the nominal values (MENOS architecture, section
# Calibration and trim: G outside 1.5 to 2.5 of a nominal 2 is no channel)
GAIN_RATIO_BOUNDS = (0.75, 1.25)
DAC_STEP_BOUNDS = (0.8, 1.2)
# an offset of the residue beyond this is no offset the loop can hold
VCM_BOUND_V = 0.3


class CalibrationError(ValueError):
    pass


@dataclass
class Point:
    """One calibration pixel: the known (v_r - v_s), and each modulator's residue (V from the vcm
    pin) and count D_F."""

    difference: float
    residue: dict
    count: dict


@dataclass
class Fit:
    gain_ratio: float   # G, HG over LG sampling gain
    dac_step: float     # 2k Delta V_ref, the residue moved by one count, shared by both
    vcm: dict           # residue offset of each modulator, V from the vcm pin


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CalibrationError(f"{name} must be a number, got {value!r}")
    return float(value)


def _count(name, value, cycles):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 2 * cycles:
        raise CalibrationError(f"{name} must be a whole number from 0 to {2 * cycles}, got {value!r}")
    return value


def _checked(points, cycles):
    if len(points) != 2:
        raise CalibrationError(f"the calibration needs exactly two points, got {len(points)}")
    checked = []
    for index, point in enumerate(points):
        where = f"calibration point {index}"
        for table in (point.residue, point.count):
            if not isinstance(table, dict) or set(table) != set(MODULATORS):
                raise CalibrationError(f"{where} must give hg and lg")
        checked.append(Point(_number(f"{where}: (v_r - v_s)", point.difference),
                             {m: _number(f"{where}: {m} residue", point.residue[m]) for m in MODULATORS},
                             {m: _count(f"{where}: {m} count", point.count[m], cycles) for m in MODULATORS}))
    return checked


def fit(points, gain_lg, dac_step_nominal, gain_ratio_nominal, cycles=CYCLES):
    """G, the DAC step and both V_cm from two pixels of known input.

    Each modulator gives residue = V_cm + g M (v_r - v_s) + dac_step (M - D_F) for each point, with
    g = G gain_lg for HG and gain_lg for LG, so four linear equations in four unknowns. LG sets the
    DAC step only if its count changes between the points, and HG sets G only if the inputs differ.
    """
    for name, value in (("gain_lg", gain_lg), ("dac_step_nominal", dac_step_nominal),
                        ("gain_ratio_nominal", gain_ratio_nominal)):
        if _number(name, value) <= 0:
            raise CalibrationError(f"{name} must be positive, got {value!r}")
    first, second = _checked(points, cycles)
    if first.count["lg"] == second.count["lg"] or first.count["hg"] == second.count["hg"]:
        raise CalibrationError("the calibration points are singular: both modulators must change D_F "
                               f"between them (HG {first.count['hg']} and {second.count['hg']}, "
                               f"LG {first.count['lg']} and {second.count['lg']})")
    rows, values = [], []
    for point in (first, second):
        span = gain_lg * cycles * point.difference
        rows.append([span, cycles - point.count["hg"], 1.0, 0.0])
        values.append(point.residue["hg"])
        rows.append([0.0, cycles - point.count["lg"], 0.0, 1.0])
        values.append(point.residue["lg"] - span)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < 4 or np.linalg.cond(matrix) > 1e6:
        raise CalibrationError("the calibration points are singular: the two inputs must differ")
    gain_ratio, dac_step, vcm_hg, vcm_lg = np.linalg.solve(matrix, np.array(values))
    result = Fit(float(gain_ratio), float(dac_step), {"hg": float(vcm_hg), "lg": float(vcm_lg)})
    _bounded(result, gain_ratio_nominal, dac_step_nominal)
    return result


def _bounded(result, gain_ratio_nominal, dac_step_nominal):
    low, high = (bound * gain_ratio_nominal for bound in GAIN_RATIO_BOUNDS)
    if not low <= result.gain_ratio <= high:
        raise CalibrationError(f"the fit puts G at {result.gain_ratio:.4f}, outside {low:g} to {high:g}")
    low, high = (bound * dac_step_nominal for bound in DAC_STEP_BOUNDS)
    if not low <= result.dac_step <= high:
        raise CalibrationError(f"the fit puts the DAC step at {result.dac_step:.4f} V, outside "
                               f"{low:.4f} to {high:.4f} V")
    for modulator, value in result.vcm.items():
        if abs(value) > VCM_BOUND_V:
            raise CalibrationError(f"the fit puts the {modulator} offset at {value * 1e3:.1f} mV, beyond "
                                   f"{VCM_BOUND_V * 1e3:.0f} mV")


def reconstruct(modulator, residue, count, result, gain_lg, cycles=CYCLES):
    """(v_r - v_s) from one modulator's residue and count, with the fitted values (equation (3))."""
    if modulator not in MODULATORS:
        raise CalibrationError(f"unknown modulator {modulator!r}")
    residue = _number("the residue", residue)
    count = _count("the count", count, cycles)
    gain = gain_lg * (result.gain_ratio if modulator == "hg" else 1.0)
    return (residue - result.vcm[modulator] - result.dac_step * (cycles - count)) / (gain * cycles)
