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
    return [_checked_point(point, f"calibration point {index}", cycles) for index, point in enumerate(points)]


def _checked_point(point, where, cycles):
    for table in (point.residue, point.count):
        if not isinstance(table, dict) or set(table) != set(MODULATORS):
            raise CalibrationError(f"{where} must give hg and lg")
    return Point(_number(f"{where}: (v_r - v_s)", point.difference),
                 {m: _number(f"{where}: {m} residue", point.residue[m]) for m in MODULATORS},
                 {m: _count(f"{where}: {m} count", point.count[m], cycles) for m in MODULATORS})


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


# G trim: the search, the code choice and the checks of the bank

@dataclass
class Trim:
    """The bank as menos.sizing.trim sized it (the [trim] table of the channel's sizes file)."""

    bits: int
    nominal_code: int
    lsb: float              # G moved by one LSB
    step_tolerance: float   # a code step may differ from one LSB by this share
    budget_pct: float       # G error the reconstruction allows after trim

    @classmethod
    def from_table(cls, table):
        if not isinstance(table, dict):
            raise CalibrationError("the sizes file has no [trim] table")
        values = {}
        for key in ("bits", "nominal_code", "lsb_gain_ratio", "step_tolerance", "budget_pct"):
            if key not in table:
                raise CalibrationError(f"[trim] {key} is missing")
            values[key] = _number(f"[trim] {key}", table[key])
            if values[key] <= 0:
                raise CalibrationError(f"[trim] {key} must be positive, got {table[key]!r}")
        bits = values["bits"]
        if bits != int(bits) or not 1 <= bits <= 8:
            raise CalibrationError(f"[trim] bits must be a whole number from 1 to 8, got {table['bits']!r}")
        code = values["nominal_code"]
        if code != int(code) or not 0 <= code < 2 ** bits:
            raise CalibrationError(f"[trim] nominal_code must be a code of the bank, got {table['nominal_code']!r}")
        if values["step_tolerance"] >= 1:
            raise CalibrationError(f"[trim] step_tolerance must be below 1, got {table['step_tolerance']!r}")
        return cls(int(bits), int(code), values["lsb_gain_ratio"], values["step_tolerance"],
                   values["budget_pct"])

    def search_codes(self):
        """Trim code of each search pixel: two free pixels and a held one at code 0, then each bit alone."""
        return [0, 0, 0] + [2 ** bit for bit in range(self.bits)]


@dataclass
class Search:
    gain_zero: float    # G at code 0
    weights: list       # G added by each bit, LSB first

    def gain_ratio(self, code):
        return self.gain_zero + sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)

    def steps(self):
        """G moved by each code step, from code c to c + 1."""
        return [self.gain_ratio(code + 1) - self.gain_ratio(code) for code in range(2 ** len(self.weights) - 1)]


FREE_PIXELS = 2


def search(points, codes, trim, gain_lg, gain_ratio_nominal, dac_step_nominal, cycles=CYCLES):
    """G at code 0, fitted as the calibration fits it, and the weight of each bit.

    The first two pixels convert freely at code 0, so G comes from the same four equations as the
    calibration's and is measured against LG through the shared DAC step. The pixels after them
    run with the decision flops not clocked, so every cycle applies the preset code and each bit's
    weight follows from the HG residue it adds at one input.
    """
    expected = trim.search_codes()
    if list(codes) != expected:
        raise CalibrationError(f"the search pixels hold the codes {list(codes)}, not {expected}")
    if len(points) != len(expected):
        raise CalibrationError(f"the search needs {len(expected)} pixels, got {len(points)}")
    if _number("gain_lg", gain_lg) <= 0:
        raise CalibrationError(f"gain_lg must be positive, got {gain_lg!r}")
    checked = [_checked_point(point, f"search pixel {index}", cycles) for index, point in enumerate(points)]
    free, held = checked[:FREE_PIXELS], checked[FREE_PIXELS:]

    # G at code 0
    if abs(free[1].difference - free[0].difference) < 0.05:
        raise CalibrationError("the search points are singular: their inputs must differ by 50 mV or more")
    try:
        gain_zero = fit(free, gain_lg, dac_step_nominal, gain_ratio_nominal, cycles).gain_ratio
    except CalibrationError as err:
        raise CalibrationError(f"the search at code 0: {err}") from err

    # bit weights from the held pixels
    counts = sorted({point.count["hg"] for point in held})
    if len(counts) != 1:
        raise CalibrationError(f"the HG count changed during the trim search ({', '.join(map(str, counts))}) "
                               "in the pixels it holds, so its decisions were not held")
    reference = held[0]
    weights = []
    for point in held[1:]:
        if abs(point.difference - reference.difference) > 1e-3:
            raise CalibrationError(f"a search pixel of {point.difference:+.4f} V is not at the held "
                                   f"reference's {reference.difference:+.4f} V")
        gain = (point.residue["hg"] - reference.residue["hg"]
                + gain_zero * gain_lg * cycles * reference.difference) / (gain_lg * cycles * point.difference)
        weights.append(gain - gain_zero)
    return Search(gain_zero, weights)


def check_steps(found, trim):
    """Every code step must be one LSB within the tolerance (design review R8)."""
    for code, step in enumerate(found.steps()):
        ratio = step / trim.lsb
        if abs(ratio - 1) > trim.step_tolerance:
            raise CalibrationError(f"the trim step from code {code} to {code + 1} is {ratio:.3f} LSB, more "
                                   f"than {trim.step_tolerance:.0%} from one LSB")


def choose(found, target):
    """The code that brings G nearest target, the lower one of a tie."""
    return min(range(2 ** len(found.weights)), key=lambda code: (abs(found.gain_ratio(code) - target), code))


def check_applied(found, applied, target, trim):
    """The bench applies the code of its own arithmetic, which must be the one chosen here."""
    best = choose(found, target)
    if not isinstance(applied, int) or not 0 <= applied < 2 ** len(found.weights):
        raise CalibrationError(f"the bench applied no trim code of the bank ({applied!r})")
    # equally near within a hundredth of an LSB is the same choice
    if abs(found.gain_ratio(applied) - target) > abs(found.gain_ratio(best) - target) + trim.lsb / 100:
        raise CalibrationError(f"the bench applied trim code {applied}, the calibration chooses {best}")
    return best


def check_residual(gain_ratio, target, trim):
    """G after trim within what the reconstruction allows (design review T5)."""
    error = (gain_ratio / target - 1) * 100
    if abs(error) > trim.budget_pct:
        raise CalibrationError(f"G is {gain_ratio:.5f} after trim, {error:+.3f}% from {target:g}, past the "
                               f"{trim.budget_pct:.2f}% the reconstruction allows")
    return error
