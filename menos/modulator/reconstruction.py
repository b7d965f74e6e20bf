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


def select(hg, lg, agree):
    """Pick HG or LG: LG when HG saturated or when the two disagree by more than agree.

    hg and lg are (value, saturated). The second test catches an HG modulator that clipped and
    recovered without an extreme count (second review case 1).
    """
    (hg_value, hg_saturated), (lg_value, _) = hg, lg
    if not agree > 0:
        raise ModelError(f"the agreement limit must be positive, got {agree!r}")
    if hg_saturated or abs(hg_value - lg_value) > agree:
        return "lg", lg_value
    return "hg", hg_value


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
