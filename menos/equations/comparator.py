"""Equations of the double-tail latched comparator."""

import math

from . import K_BOLTZMANN, _positive


def integration_time(c_node, swing, current):
    """Time for the preamplifier nodes to fall from vdd by swing, when the latch devices let go."""
    _positive(c_node=c_node, swing=swing, current=current)
    return c_node * swing / current


def preamp_gain(gm_id, swing):
    """Differential gain of the integrating preamplifier at the end of its integration.

    Each node collects gm v_in for the time it takes the current I_D to move it by swing, so the
    gain is gm t / C = (gm/ID) swing, whatever the node capacitance.
    """
    _positive(gm_id=gm_id, swing=swing)
    return gm_id * swing


def regeneration_tau(c_out, gm_latch):
    """Time constant of the cross-coupled pair: output capacitance over its transconductance."""
    _positive(c_out=c_out, gm_latch=gm_latch)
    return c_out / gm_latch


def decision_time(overdrive, t_integrate, gain, tau, v_final, t_start=0.0):
    """Latch edge to a full output, for an input overdrive (V) of either sign.

    The preamplifier hands gain |overdrive| to the latch after t_integrate, which then grows it by
    e per tau until it reaches v_final.
    """
    _positive(t_integrate=t_integrate, gain=gain, tau=tau, v_final=v_final)
    if isinstance(overdrive, bool) or not isinstance(overdrive, (int, float)) or math.isnan(overdrive) \
            or overdrive == 0:
        raise ValueError(f"overdrive must be a non-zero number, got {overdrive!r}")
    if t_start < 0:
        raise ValueError("t_start cannot be negative")
    start = gain * abs(overdrive)
    return t_start + t_integrate + tau * max(0.0, math.log(v_final / start))


def offset_sigma(avt_in, area_in, abeta_in, gm_id_in, avt_latch, area_latch, gain):
    """Input-referred offset sigma (V) of the comparator.

    The input pair adds its threshold mismatch and its current-factor mismatch over gm/ID. The
    latch side (the devices the preamplifier drives) adds its threshold mismatch divided by the
    preamplifier gain. avt in V um, abeta relative per um, areas in um^2 per device.
    """
    _positive(avt_in=avt_in, area_in=area_in, gm_id_in=gm_id_in, avt_latch=avt_latch,
              area_latch=area_latch, gain=gain)
    if abeta_in < 0:
        raise ValueError("abeta_in cannot be negative")
    pair = 2.0 * (avt_in ** 2 + (abeta_in / gm_id_in) ** 2) / area_in
    latch = 2.0 * avt_latch ** 2 / area_latch / gain ** 2
    return math.sqrt(pair + latch)


def noise_sigma(temperature, gm_id, c_node, swing, gamma=1.0):
    """Input-referred rms noise of the integrating preamplifier: 4kT gamma / ((gm/ID) C swing).

    Each input device's white drain noise integrates on its node for the integration time, the
    signal integrates as gm v_in over the same time, and gm t = (gm/ID) C swing.
    """
    _positive(temperature=temperature, gm_id=gm_id, c_node=c_node, swing=swing, gamma=gamma)
    return math.sqrt(4.0 * K_BOLTZMANN * temperature * gamma / (gm_id * c_node * swing))


def kickback_charge(c_channel, v_overdrive, c_overlap_source, v_source, c_overlap_drain, v_drain):
    """Charge (C) that one input device's gate draws from its source at the latch edge.

    In reset the tail floats and the device sits at its threshold, its source at v_source and its
    drain at vdd. When the tail pulls the source to ground, the channel forms (c_channel times the
    gate overdrive v_overdrive at a grounded source) and the source overlap charges by v_source, and
    the drain then falls by v_drain through the drain overlap.
    """
    _positive(c_channel=c_channel, v_drain=v_drain)
    if min(c_overlap_source, c_overlap_drain) < 0:
        raise ValueError("capacitances cannot be negative")
    if min(v_overdrive, v_source) < 0:
        raise ValueError("v_overdrive and v_source cannot be negative")
    return c_channel * v_overdrive + c_overlap_source * v_source + c_overlap_drain * v_drain


def kick_voltage(charge, c_node):
    """Step at a node of capacitance c_node that gives up charge."""
    _positive(c_node=c_node)
    if charge < 0:
        raise ValueError("charge cannot be negative")
    return charge / c_node


def recovery_time(kick, tau, error):
    """Time for a kick to decay below error (both V) with the source's time constant."""
    _positive(tau=tau, error=error)
    if kick < 0:
        raise ValueError("kick cannot be negative")
    return tau * math.log(kick / error) if kick > error else 0.0


def offset_allowance(swing_low, swing_high, vcm, dac_step, input_step):
    """Largest comparator offset (V, either sign) that keeps the integrator inside its swing.

    A first-order loop keeps its state within dac_step + input_step of the comparator's threshold,
    where dac_step is k Delta V_ref and input_step the largest g |u| of a cycle. An offset moves
    that window, so what the swing leaves on its narrower side is the allowance.
    """
    _positive(dac_step=dac_step)
    if input_step < 0:
        raise ValueError("input_step cannot be negative")
    if not swing_low < vcm < swing_high:
        raise ValueError(f"vcm = {vcm} lies outside the swing {swing_low} to {swing_high}")
    room = min(swing_high - vcm, vcm - swing_low) - dac_step - input_step
    if room <= 0:
        raise ValueError(f"the swing leaves no room for any offset ({room * 1e3:.0f} mV)")
    return room
