"""Circuit equations of the folded-cascode OTA and the switched-capacitor integrator.

Units are SI throughout: A, V, F, s, Hz and K.
"""

import math

K_BOLTZMANN = 1.380649e-23


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")


def parallel(*resistances):
    _positive(**{f"r{i}": r for i, r in enumerate(resistances)})
    return 1.0 / sum(1.0 / r for r in resistances)


# folded-cascode OTA

def fc_output_resistance(gm_pc, gds_pc, gds_ps, gds_in, gm_nc, gds_nc, gds_nm):
    """Cascoded halves seen from the output: PMOS cascode over the folding node, NMOS mirror below."""
    _positive(gm_pc=gm_pc, gds_pc=gds_pc, gm_nc=gm_nc, gds_nc=gds_nc, gds_nm=gds_nm)
    fold = 1.0 / (gds_ps + gds_in)
    up = gm_pc / gds_pc * fold
    down = gm_nc / gds_nc / gds_nm
    return parallel(up, down)


def dc_gain_db(gm_in, r_out):
    _positive(gm_in=gm_in, r_out=r_out)
    return 20 * math.log10(gm_in * r_out)


def gbw_hz(gm_in, c_load):
    _positive(gm_in=gm_in, c_load=c_load)
    return gm_in / (2 * math.pi * c_load)


def unity_gain_hz(gm_in, c_load, mirror_pole_hz):
    """Open-loop unity-gain frequency with the mirror doublet.

    Half of the signal current passes the mirror, so the gain is gm/(2 pi f C) times
    |(1 + 1/(1 + j f/f_m))/2|, which falls to 0.83 of gm/(2 pi C) when the mirror pole lies there.
    """
    _positive(gm_in=gm_in, c_load=c_load, mirror_pole_hz=mirror_pole_hz)

    def excess(frequency):
        doublet = abs((1 + 1 / complex(1, frequency / mirror_pole_hz)) / 2)
        return gm_in / (2 * math.pi * frequency * c_load) * doublet - 1

    low, high = gbw_hz(gm_in, c_load) / 2, gbw_hz(gm_in, c_load)
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return low


def pole_hz(gm, capacitance):
    _positive(gm=gm, capacitance=capacitance)
    return gm / (2 * math.pi * capacitance)


def phase_margin_deg(crossover_hz, fold_pole_hz, mirror_pole_hz):
    """Phase margin of the feedback loop with the folding pole and half the mirror doublet."""
    _positive(crossover_hz=crossover_hz, fold_pole_hz=fold_pole_hz, mirror_pole_hz=mirror_pole_hz)
    fold = math.degrees(math.atan(crossover_hz / fold_pole_hz))
    mirror = 0.5 * math.degrees(math.atan(crossover_hz / mirror_pole_hz))
    return 90.0 - fold - mirror


def slew_rate(i_out_max, c_load):
    _positive(i_out_max=i_out_max, c_load=c_load)
    return i_out_max / c_load


def output_swing(vdd, vdsat_nm, vdsat_nc, vdsat_ps, vdsat_pc, margin=0.0):
    """Lowest and highest output that keep both cascoded halves in saturation."""
    low = vdsat_nm + vdsat_nc + margin
    high = vdd - vdsat_ps - vdsat_pc - margin
    if high <= low:
        raise ValueError("the output has no swing left")
    return low, high


def thermal_noise_density(sid_in, gm_in, extra=()):
    """Input-referred white noise (V^2/Hz) of the OTA.

    sid_in is the drain current noise density of one input device. Each item of extra is
    (sid, gm) of a device whose drain noise reaches the output as the input pair's does
    (folding sources and mirror devices), so it refers to the input as sid / gm_in^2.
    Both halves count, hence the factor of 2.
    """
    _positive(sid_in=sid_in, gm_in=gm_in)
    total = sid_in + sum(sid for sid, _ in extra)
    return 2.0 * total / gm_in ** 2


def flicker_noise_density(sfl_in, gm_in, frequency, extra=()):
    """Input-referred 1/f density (V^2/Hz) at frequency, from 1 Hz densities of the drain current."""
    _positive(gm_in=gm_in, frequency=frequency)
    total = sfl_in + sum(sfl for sfl, _ in extra)
    return 2.0 * total / gm_in ** 2 / frequency


def flicker_rms(density_1hz, f_low, f_high):
    """rms of a 1/f density (V^2/Hz at 1 Hz) between two frequencies."""
    _positive(f_low=f_low, f_high=f_high)
    if f_high <= f_low:
        raise ValueError("f_high must exceed f_low")
    return math.sqrt(density_1hz * math.log(f_high / f_low))


# switched-capacitor integrator

def feedback_factor(c_f, c_s, c_dac, c_in, c_p):
    _positive(c_f=c_f, c_s=c_s)
    if min(c_dac, c_in, c_p) < 0:
        raise ValueError("capacitances cannot be negative")
    return c_f / (c_f + c_s + c_dac + c_in + c_p)


def effective_load(c_out, c_f, beta):
    """Load seen by the OTA in the integration phase: outside load plus Cf in series with the rest."""
    if not 0 < beta < 1:
        raise ValueError(f"beta must lie between 0 and 1, got {beta}")
    return c_out + c_f * (1.0 - beta)


def closed_loop_tau(c_load_eff, beta, gm_in):
    _positive(c_load_eff=c_load_eff, beta=beta, gm_in=gm_in)
    return c_load_eff / (beta * gm_in)


def feedthrough_kick(step, c_f, c_s, c_rest, c_load):
    """Output jump, against the step, when the charge behind C_s arrives before the OTA responds.

    The summing node (C_s, c_rest to ground, C_f to the output) and the output (c_load) share the
    charge of a -step/(C_s/C_f) edge on C_s; the output first moves away from its target by this.
    """
    _positive(step=step, c_f=c_f, c_s=c_s, c_load=c_load)
    if c_rest < 0:
        raise ValueError("c_rest cannot be negative")
    edge = step * c_f / c_s
    summing = c_s + c_rest + c_f - c_f ** 2 / (c_f + c_load)
    return c_f / (c_f + c_load) * c_s * edge / summing


def settling_time(step, error, tau, slew, linear_range, beta, dead_time=0.0, kick=0.0):
    """Slewing until the input error is within the pair's linear range, then linear settling.

    step is the output step (V), error the relative error to settle to, linear_range the
    differential input (V) below which the pair is linear, and kick the initial move of the
    output away from its target.
    """
    _positive(step=step, error=error, tau=tau, slew=slew, linear_range=linear_range, beta=beta)
    if kick < 0:
        raise ValueError("kick cannot be negative")
    distance = step + kick
    linear_output = linear_range / beta
    slewing = max(0.0, distance - linear_output) / slew
    start = min(distance, linear_output)
    linear = tau * math.log(start / (error * step)) if start > error * step else 0.0
    return dead_time + slewing + linear


def tau_for_error(time, error):
    """Largest time constant that settles to error within time."""
    _positive(time=time, error=error)
    return time / math.log(1.0 / error)


def ktc_sample_variance(temperature, c_s, c_dac):
    """Input-referred variance of one sample: 2kT(C_s + C_dac)/C_s^2 (sampling and integration phases)."""
    _positive(temperature=temperature, c_s=c_s, c_dac=c_dac)
    return 2.0 * K_BOLTZMANN * temperature * (c_s + c_dac) / c_s ** 2


def ota_sample_variance(density, tau, c_s, c_dac, c_p):
    """OTA white noise left on C_f by one integration phase, referred to the input.

    The summing node follows the OTA input noise over the closed-loop noise bandwidth 1/(4 tau).
    When the phase ends, C_s, C_dac and the summing-node capacitance C_p hold that voltage, so
    their charge error reaches C_f; the input moves C_f by C_s per volt.
    """
    _positive(density=density, tau=tau, c_s=c_s)
    if min(c_dac, c_p) < 0:
        raise ValueError("capacitances cannot be negative")
    return ((c_s + c_dac + c_p) / c_s) ** 2 * density / (4.0 * tau)


def cms_rms(sample_variance, cycles):
    """rms of the CMS result: each half averages M samples, the difference adds two halves."""
    if cycles <= 0 or cycles != int(cycles):
        raise ValueError(f"cycles must be a positive whole number, got {cycles}")
    if sample_variance < 0:
        raise ValueError("variance cannot be negative")
    return math.sqrt(2.0 * sample_variance / cycles)


def leakage_error(dc_gain, beta):
    """Relative charge lost per integration from finite OTA gain: 1/(A beta)."""
    _positive(dc_gain=dc_gain, beta=beta)
    return 1.0 / (dc_gain * beta)
