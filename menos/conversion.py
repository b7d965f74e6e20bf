"""Figures of the conversion bench: supply current and the reconstruction error of a pixel ramp."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import calibration
from .modulator import reconstruction
from .modulator.model import ModelError, Modulator
from .spec import Spec

CYCLES = 4
PIXEL_CYCLES = 2 * CYCLES

# The bench's ramp: (v_r - v_s) = -0.98 + 1.96 i/15 V in pixel i, split evenly about vcm. It spans
# 92% of the LG full scale of +/-1.067 V, its ends put v_r outside the HG range, and its step is no
# multiple of a DAC step, so the residues differ from pixel to pixel.
RAMP = [(x / 2, -x / 2) for x in (-0.98 + 1.96 * i / 15 for i in range(16))]

# Two calibration pixels ahead of the ramp, (v_r - v_s) = -0.30 and +0.31 V inside the HG range,
# two and four counts apart in LG and HG, so that both modulators change D_F between them
CALIBRATION = [(-0.15, 0.15), (0.155, -0.155)]
PIXELS = CALIBRATION + RAMP

# The trim search converts two free pixels at code 0, 0.5333 V apart so that HG changes D_F by
# four and LG by two and both residues land about where they started, and G is fitted from them
# as the calibration fits it. Then it holds the preset code in every cycle and converts +0.60 V at
# code 0 and with each bit alone. The DAC then takes about what the input gives each cycle, so the
# HG residue stays within 0.4 V of V_cm.
SEARCH = [(-0.12405, 0.12405), (0.1426, -0.1426)] + [(0.3, -0.3)] * 5


class ConversionError(ValueError):
    pass


@dataclass
class Pixel:
    index: int
    v_r: float          # sampled levels and residues, in V from vcm
    v_s: float
    residue: dict       # {"hg": V, "lg": V}
    d_r: dict
    d_s: dict
    saturated: bool     # the logic's HG flag
    codes: dict = field(default_factory=lambda: {"hg": [], "lg": []})

    @property
    def difference(self):
        return self.v_r - self.v_s


@dataclass
class Data:
    supply_a: dict      # average current into each source's positive node
    pixels: list
    search: list = field(default_factory=list)     # (trim code, pixel) of the trim search
    trim_code: int = None                          # the code the bench converted at


def _numbers(words, count, where):
    if len(words) != count:
        raise ConversionError(f"{where}: expected {count} values, got {len(words)}")
    try:
        values = [float(w) for w in words]
    except ValueError as err:
        raise ConversionError(f"{where}: {err}") from err
    if not all(math.isfinite(v) for v in values):
        raise ConversionError(f"{where}: a value is not finite")
    return values


def _whole(value, low, high, what, where):
    if value != int(value) or not low <= value <= high:
        raise ConversionError(f"{where}: {what} must be a whole number from {low} to {high}, got {value:g}")
    return int(value)


SOURCES = ("vdd", "vcm", "vcmo", "vrefp", "vrefn")


def _pixel(values, where):
    counts = [_whole(v, 0, CYCLES, "a count", where) for v in values[5:9]]
    return Pixel(_whole(values[0], 0, 10_000, "the pixel", where), values[1] / 1e3, values[2] / 1e3,
                 {"hg": values[3] / 1e3, "lg": values[4] / 1e3},
                 {"hg": counts[0], "lg": counts[2]}, {"hg": counts[1], "lg": counts[3]},
                 bool(_whole(values[9], 0, 1, "the HG flag", where)))


def read(path, pixels=None, search=None, converted=True):
    """The bench's data file; every pixel must have its counts and all 8 codes, and the search,
    when search pixels are expected, its pixels and the code chosen. A file of the search alone
    (converted False) holds no supply line and no pixel."""
    path = Path(path)
    if not path.is_file():
        raise ConversionError(f"data file {path} is missing")
    supply, found, codes, searched, trim = None, {}, {}, {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path.name} line {number}"
        if not words or words[0].startswith("#"):
            continue
        kind = words[0]
        if kind == "supply":
            if supply is not None:
                raise ConversionError(f"{where}: a second supply line")
            supply = dict(zip(SOURCES, _numbers(words[1:], len(SOURCES), where)))
        elif kind == "pixel":
            pixel = _pixel(_numbers(words[1:], 10, where), where)
            if pixel.index in found:
                raise ConversionError(f"{where}: pixel {pixel.index} is given twice")
            found[pixel.index] = pixel
        elif kind == "search":
            values = _numbers(words[1:], 11, where)
            pixel = _pixel(values[:1] + values[2:], where)
            if pixel.index in searched:
                raise ConversionError(f"{where}: search pixel {pixel.index} is given twice")
            searched[pixel.index] = (_whole(values[1], 0, 255, "a trim code", where), pixel)
        elif kind == "trim":
            if trim is not None:
                raise ConversionError(f"{where}: a second trim line")
            trim = _whole(_numbers(words[1:], 1, where)[0], 0, 255, "the trim code", where)
        elif kind == "code":
            values = _numbers(words[1:], 4, where)
            index = _whole(values[0], 0, 10_000, "the pixel", where)
            cycle = _whole(values[1], 0, PIXEL_CYCLES - 1, "the cycle", where)
            if (index, cycle) in codes:
                raise ConversionError(f"{where}: code of pixel {index} cycle {cycle} is given twice")
            codes[(index, cycle)] = [_whole(v, 0, 1, "a code", where) for v in values[2:4]]
        else:
            raise ConversionError(f"{where}: unknown line {kind!r}")
    if not converted:
        if supply is not None or found or codes:
            raise ConversionError(f"{path.name} holds a conversion after the search alone")
    elif supply is None:
        raise ConversionError(f"{path.name} has no supply line")
    elif not found:
        raise ConversionError(f"{path.name} has no pixel")
    expected = set(range(pixels if pixels is not None else max(found, default=-1) + 1))
    if set(found) != expected:
        raise ConversionError(f"{path.name}: pixels {sorted(expected ^ set(found))} are missing or extra")
    for index, pixel in sorted(found.items()):
        for cycle in range(PIXEL_CYCLES):
            if (index, cycle) not in codes:
                raise ConversionError(f"{path.name}: code of pixel {index} cycle {cycle} is missing")
            pixel.codes["hg"].append(codes[(index, cycle)][0])
            pixel.codes["lg"].append(codes[(index, cycle)][1])
    if len(codes) != len(found) * PIXEL_CYCLES:
        raise ConversionError(f"{path.name}: codes given for pixels without a pixel line")
    if trim is None:
        raise ConversionError(f"{path.name} has no trim line")
    if search is not None and set(searched) != set(range(search)):
        raise ConversionError(f"{path.name}: search pixels {sorted(set(range(search)) ^ set(searched))} "
                              "are missing or extra")
    return Data(supply, [found[i] for i in sorted(found)], [searched[i] for i in sorted(searched)], trim)


def check_counts(pixel):
    """The logic's counters against the codes it applied, and its HG flag against the counts."""
    faults = []
    for mod in ("hg", "lg"):
        codes = pixel.codes[mod]
        if pixel.d_r[mod] != sum(codes[:CYCLES]) or pixel.d_s[mod] != sum(codes[CYCLES:]):
            faults.append(f"pixel {pixel.index} {mod}: counts {pixel.d_r[mod]}, {pixel.d_s[mod]} "
                          f"for codes {codes}")
    extreme = pixel.d_r["hg"] + pixel.d_s["hg"] == PIXEL_CYCLES
    if pixel.saturated != extreme:
        faults.append(f"pixel {pixel.index}: HG flag {int(pixel.saturated)} for D_F "
                      f"{pixel.d_r['hg'] + pixel.d_s['hg']}")
    return faults


def supply_current_ua(data):
    """Everything the channel takes: the magnitudes of the average currents of all its sources."""
    return sum(abs(current) for current in data.supply_a.values()) * 1e6


@dataclass
class Nominal:
    """The ratios and references the reconstruction assumes without calibration."""

    gain: dict          # C_s/C_f of each modulator
    dac: float          # C_dac/C_f
    delta_vref: float
    full_scale: float   # span of (v_r - v_s) that LG converts, in V
    threshold: float    # largest HG and LG disagreement that keeps HG, in V
    residue_range: float

    @property
    def gain_ratio(self):
        return self.gain["hg"] / self.gain["lg"]

    @classmethod
    def from_spec(cls, spec: Spec, limit_pct):
        caps = spec.capacitors
        feedback = caps["feedback_units"]
        gain = {"hg": caps["sample_units_hg"] / feedback, "lg": caps["sample_units_lg"] / feedback}
        dac = caps["dac_units"] / feedback
        delta_vref = spec.supply["delta_vref"]
        full_scale = 4 * dac * delta_vref / gain["lg"]
        threshold = reconstruction.agreement_threshold(limit_pct, spec.reconstruction["lg_error_pct_fs"],
                                                       full_scale)
        return cls(gain, dac, delta_vref, full_scale, threshold, spec.reconstruction["hg_residue_range_v"])


def reconstruct(pixel, nominal):
    """(v_r - v_s) of each modulator, and the one the select keeps."""
    values = {}
    for mod in ("hg", "lg"):
        values[mod] = reconstruction.reconstruct(
            "cms", pixel.residue[mod], pixel.d_r[mod] + pixel.d_s[mod], CYCLES, nominal.gain[mod],
            nominal.dac, nominal.delta_vref, 0.0)
    choice, value = reconstruction.select(values["hg"], values["lg"], pixel.saturated,
                                          pixel.residue["hg"], nominal.threshold, nominal.residue_range)
    return values, choice, value


def error_pct_fs(pixels, nominal, fit=None):
    """Largest error of the kept (v_r - v_s) in % of full scale, the pixel where it is, and how many
    pixels kept LG; with the nominal values, or with a calibration's fit."""
    if not pixels:
        raise ConversionError("no pixel to judge")
    worst, where, kept_lg = -1.0, None, 0
    for pixel in pixels:
        choice, value = (reconstruct(pixel, nominal) if fit is None else calibrated(pixel, nominal, fit))[1:]
        kept_lg += choice == "lg"
        error = abs(value - pixel.difference) / nominal.full_scale * 100
        if error > worst:
            worst, where = error, pixel.index
    return worst, where, kept_lg


def _point(pixel):
    return calibration.Point(pixel.difference, dict(pixel.residue),
                             {mod: pixel.d_r[mod] + pixel.d_s[mod] for mod in ("hg", "lg")})


def calibrate(pixels, nominal):
    """The fit of G, the DAC step and both V_cm from the two calibration pixels."""
    return calibration.fit([_point(pixel) for pixel in pixels], nominal.gain["lg"],
                           2 * nominal.dac * nominal.delta_vref, nominal.gain_ratio, CYCLES)


@dataclass
class Trimmed:
    search: calibration.Search
    code: int               # the code chosen from the search
    fit: calibration.Fit    # at the code the bench converted at
    error_pct: float        # G left after trim, from nominal


def trim_search(data, nominal, trim):
    """The bank's weights and the code choice from the search pixels."""
    found = calibration.search([_point(pixel) for _, pixel in data.search], [code for code, _ in data.search],
                               trim, nominal.gain["lg"], nominal.gain_ratio, 2 * nominal.dac * nominal.delta_vref,
                               CYCLES)
    calibration.check_steps(found, trim)
    return found, calibration.check_applied(found, data.trim_code, nominal.gain_ratio, trim)


def trim_and_calibrate(data, nominal, trim):
    """Trim search, then the fit on the calibration pixels at the code applied, and the G left."""
    found, code = trim_search(data, nominal, trim)
    fit = calibrate(data.pixels[:len(CALIBRATION)], nominal)
    error = calibration.check_residual(fit.gain_ratio, nominal.gain_ratio, trim)
    return Trimmed(found, code, fit, error)


def calibrated(pixel, nominal, fit):
    """(v_r - v_s) of each modulator with the fitted values, and the one the select keeps."""
    values = {mod: calibration.reconstruct(mod, pixel.residue[mod], pixel.d_r[mod] + pixel.d_s[mod], fit,
                                           nominal.gain["lg"], CYCLES)
              for mod in ("hg", "lg")}
    choice, value = reconstruction.select(values["hg"], values["lg"], pixel.saturated,
                                          pixel.residue["hg"] - fit.vcm["hg"], nominal.threshold,
                                          nominal.residue_range)
    return values, choice, value


def follow_model(pixel, modulator: Modulator, mod, band):
    """Hold the codes of one modulator to the cycle model fed the same v_r and v_s.

    Where the model's state ends a cycle within band of its threshold, either decision is taken
    and the model goes on from the code the channel applied. Returns the mismatches and the model's
    count.
    """
    if not band > 0:
        raise ConversionError(f"the band must be positive, got {band!r}")
    codes = pixel.codes[mod]
    faults = []
    if codes[0] != modulator.preset:
        faults.append(f"pixel {pixel.index} {mod} cycle 0: code {codes[0]}, preset {modulator.preset}")
    hold, new = modulator.keep()
    state, code = 0.0, modulator.preset
    for cycle in range(PIXEL_CYCLES):
        inverted = cycle >= CYCLES
        value = pixel.v_s if inverted else pixel.v_r
        charge = ((-1.0 if inverted else 1.0) * modulator.gain * value
                  - modulator.dac * (2 * code - 1) * modulator.delta_vref
                  + (modulator.gain + modulator.dac) * modulator.ota_offset)
        state = min(max(hold * state + new * charge, -modulator.swing), modulator.swing)
        if cycle + 1 == PIXEL_CYCLES:
            break
        decision = 1 if state > modulator.comparator_offset else 0
        applied = codes[cycle + 1]
        if applied != decision and abs(state - modulator.comparator_offset) > band:
            faults.append(f"pixel {pixel.index} {mod} cycle {cycle + 1}: code {applied}, model "
                          f"{decision} from a state {state * 1e3:+.1f} mV")
        code = applied
    return faults, state


def model_for(nominal, mod, swing=math.inf):
    try:
        return Modulator(nominal.gain[mod], nominal.dac, nominal.delta_vref, 0.0, swing=swing)
    except ModelError as err:
        raise ConversionError(str(err)) from err
