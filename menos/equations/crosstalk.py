"""Crosstalk between channels, after section II.G of the VASE paper."""

import math

EPSILON_0 = 8.8541878128e-12
MIL = 25.4e-6


def input_capacitance(c_feedback, open_loop_gain):
    """Effective input capacitance of a charge-sensitive amplifier: C_F (1 + A)."""
    if not c_feedback > 0 or not open_loop_gain > 0:
        raise ValueError("feedback capacitance and gain must be positive")
    return c_feedback * (1.0 + open_loop_gain)


def crosstalk(c_coupling, c_input):
    """Share of a channel's charge that reaches its neighbour: C_c / C_in."""
    if not c_coupling >= 0 or not c_input > 0:
        raise ValueError("coupling must not be negative and input capacitance must be positive")
    return c_coupling / c_input


def bondwire_per_length(distance, thickness, relative_permittivity=1.0):
    """Equation (8) per unit length (F/m): pi eps / ln(d/2a + sqrt(d^2/4a^2 - 1)).

    In the two-wire formula a is the radius. The paper enters its wire thickness of 0.8 mil as a,
    and its 64.7 and 19.6 fF/mm follow only that way, so thickness goes in as a. It holds for d > 2a.
    """
    if not distance > 2 * thickness > 0:
        raise ValueError("the wires must be further apart than their thickness allows (d > 2a > 0)")
    ratio = distance / (2 * thickness)
    return math.pi * EPSILON_0 * relative_permittivity / math.log(ratio + math.sqrt(ratio ** 2 - 1))
