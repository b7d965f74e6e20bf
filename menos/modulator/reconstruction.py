"""Reconstruction of the input from the residue and the counts, after equations (1) to (7) of the
VASE paper (section II.F), in the general form that the cycle model gives.

With g = C_s/C_f, k = C_dac/C_f and D counting the DAC codes applied before the INV mapping:

    CMS            v_o = V_cm + g M (v_r - v_s) + 2 k (M - D_F) dV        (2), (3)
    inverting      v_o = V_cm - g M v_i + k (M - 2D) dV                   (4), (5)
    non-inverting  v_o = V_cm + g M v_i + k (M - 2D) dV                   (6), (7)

The inputs v_i are measured from V_cm. The printed equations are these with g = G/2 and k = 1/2.
"""

import math

from .model import MODES, ModelError


def _check(mode, residue, count, cycles, gain, dac, delta_vref):
    if mode not in MODES:
        raise ModelError(f"unknown mode {mode!r}; choose from {', '.join(MODES)}")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise ModelError(f"M must be a positive whole number, got {cycles!r}")
    if isinstance(residue, bool) or not isinstance(residue, (int, float)) or not math.isfinite(residue):
        raise ModelError(f"the residue must be a number, got {residue!r}")
    most = 2 * cycles if mode == "cms" else cycles
    if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= most:
        raise ModelError(f"the count must be a whole number from 0 to {most}, got {count!r}")
    for name, value in (("gain", gain), ("dac", dac), ("delta_vref", delta_vref)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ModelError(f"{name} must be a positive number, got {value!r}")


def residue(mode, value, count, cycles, gain, dac, delta_vref, vcm):
    """Forward form: the residue that equations (2), (4) and (6) give."""
    _check(mode, 0.0, count, cycles, gain, dac, delta_vref)
    if mode == "cms":
        return vcm + gain * cycles * value + 2 * dac * (cycles - count) * delta_vref
    sign = -1.0 if mode == "inverting" else 1.0
    return vcm + sign * gain * cycles * value + dac * (cycles - 2 * count) * delta_vref


def reconstruct(mode, v_o, count, cycles, gain, dac, delta_vref, vcm):
    """The input from the residue and the count: (v_r - v_s) in CMS mode, else v_i from V_cm."""
    _check(mode, v_o, count, cycles, gain, dac, delta_vref)
    if mode == "cms":
        return (v_o - vcm - 2 * dac * (cycles - count) * delta_vref) / (gain * cycles)
    sign = -1.0 if mode == "inverting" else 1.0
    return sign * (v_o - vcm - dac * (cycles - 2 * count) * delta_vref) / (gain * cycles)


def agreement_threshold(limit_pct, lg_error_pct, full_scale):
    """Largest HG and LG disagreement, in V, that keeps HG: the row's limit less the worst LG error.

    A kept HG result then lies within the limit of the input whenever LG does within its own error
    (design review T4).
    """
    for name, value in (("limit", limit_pct), ("LG error", lg_error_pct), ("full scale", full_scale)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ModelError(f"the {name} must be a positive number, got {value!r}")
    if lg_error_pct >= limit_pct:
        raise ModelError(f"the LG error of {lg_error_pct}% leaves nothing of the {limit_pct}% limit")
    return (limit_pct - lg_error_pct) / 100 * full_scale


def select(hg, lg, saturated, hg_residue, threshold, residue_range):
    """HG unless the logic flagged it, its residue (from V_cm) lies outside residue_range, or it
    differs from LG by more than threshold. Returns ("hg" or "lg", value).

    The last test catches an HG modulator that clipped in the reset half and recovered with
    ordinary counts (second review case 1).
    """
    for name, value in (("HG value", hg), ("LG value", lg), ("HG residue", hg_residue)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"the {name} must be a number, got {value!r}")
    for name, value in (("agreement threshold", threshold), ("residue range", residue_range)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ModelError(f"the {name} must be a positive number, got {value!r}")
    if not isinstance(saturated, bool):
        raise ModelError(f"the HG flag must be True or False, got {saturated!r}")
    if saturated or abs(hg_residue) > residue_range or abs(hg - lg) > threshold:
        return "lg", lg
    return "hg", hg


# The printed equations, kept apart so the tests can hold them against the model

def printed_eq1(v_diff, delta_vref, bits):
    """(1) as printed: TRUNC{((v_r - v_s) + 2 dV) / 2^-(N-1)} + 2^(N-2)."""
    return math.trunc((v_diff + 2 * delta_vref) / 2.0 ** -(bits - 1)) + 2 ** (bits - 2)


def printed_eq3(v_o, d_f, gain_ratio, cycles, delta_vref, vcm):
    return 2 * (v_o - vcm - (cycles - d_f) * delta_vref) / (gain_ratio * cycles)


def printed_eq5(v_o, count, cycles, delta_vref, vcm):
    return (-2 * (v_o - vcm) + (cycles - 2 * count) * delta_vref) / cycles


def printed_eq7(v_o, count, cycles, delta_vref, vcm):
    return (2 * (v_o - vcm) - (cycles - 2 * count) * delta_vref) / cycles
