"""Cycle model of one pixel conversion of the two modulators of a channel (Design, section The modulator)."""

import math
from dataclasses import dataclass, field

MODES = ("cms", "inverting", "noninverting")


class ModelError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ModelError(f"{name} must be a number, got {value!r}")
    return float(value)


@dataclass
class Modulator:
    """One first-order switched-capacitor modulator, capacitors given relative to C_f."""

    gain: float                       # C_s / C_f
    dac: float                        # C_dac / C_f
    delta_vref: float
    vcm: float = 1.65
    ota_gain: float = math.inf
    ota_offset: float = 0.0
    comparator_offset: float = 0.0
    swing: float = math.inf           # the OTA output clips at vcm +/- swing
    preset: int = 1

    def __post_init__(self):
        for name in ("gain", "dac", "delta_vref", "swing"):
            if _number(name, getattr(self, name)) <= 0:
                raise ModelError(f"{name} must be positive")
        for name in ("vcm", "ota_offset", "comparator_offset"):
            _number(name, getattr(self, name))
        if _number("ota_gain", self.ota_gain) <= 0:
            raise ModelError("ota_gain must be positive")
        if self.preset not in (0, 1):
            raise ModelError(f"preset must be 0 or 1, got {self.preset!r}")

    def keep(self):
        """Share of the held charge and of each new charge that finite gain leaves (1 for ideal)."""
        if math.isinf(self.ota_gain):
            return 1.0, 1.0
        load = 1.0 + self.gain + self.dac
        denominator = 1.0 + load / self.ota_gain
        return (1.0 + 1.0 / self.ota_gain) / denominator, 1.0 / denominator

    def convert(self, mode, first, second=None, cycles=4, carry=None, held=False):
        """One pixel. In CMS mode first is v_r and second v_s, each integrated for cycles; in the
        other modes first is v_i, integrated for cycles.

        carry, when given, is the previous pixel's last decision driving cycle 0 in place of the
        preset, as it would without rst on the flops (design review R1). held keeps the first code
        in every cycle, as when the decision flops are not clocked (the trim search).
        """
        if mode not in MODES:
            raise ModelError(f"unknown mode {mode!r}; choose from {', '.join(MODES)}")
        if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
            raise ModelError(f"cycles must be a positive whole number, got {cycles!r}")
        _number("first input", first)
        if mode == "cms":
            _number("second input", second)
            inputs = [first] * cycles + [second] * cycles
            inverted = [False] * cycles + [True] * cycles
        else:
            inputs = [first] * cycles
            inverted = [mode == "inverting"] * cycles
        hold, new = self.keep()
        state = 0.0
        code = self.preset if carry is None else carry
        if code not in (0, 1):
            raise ModelError(f"carry must be 0 or 1, got {carry!r}")
        trace = []
        for value, inv in zip(inputs, inverted):
            sign = -1.0 if inv else 1.0
            charge = (sign * self.gain * (value - self.vcm)
                      - self.dac * (2 * code - 1) * self.delta_vref
                      + (self.gain + self.dac) * self.ota_offset)
            state = hold * state + new * charge
            state = min(max(state, -self.swing), self.swing)
            decision = 1 if state > self.comparator_offset else 0
            trace.append(Cycle(inv, code, state, decision))
            if not held:
                code = decision
        return Conversion(mode, cycles, trace, self.vcm + state, self.preset)


@dataclass
class Cycle:
    inverted: bool
    code: int          # DAC code applied in this cycle, before the INV mapping at the DAC
    state: float       # integrator output from V_cm at the end of the cycle
    decision: int      # latched at the end of the cycle, applied in the next


@dataclass
class Conversion:
    mode: str
    cycles: int
    trace: list = field(repr=False)
    residue: float
    preset: int = 1

    @property
    def d_r(self):
        return sum(c.code for c in self.trace[:self.cycles])

    @property
    def d_s(self):
        return sum(c.code for c in self.trace[self.cycles:])

    @property
    def d_f(self):
        return self.d_r + self.d_s

    @property
    def latched(self):
        """Sum of the decisions latched in the pixel, which R1 shows is the wrong count."""
        return sum(c.decision for c in self.trace)

    @property
    def extreme(self):
        """Whether the count lies at the end of the range that it can show. Cycle 0 applies the
        preset and is counted, so with a preset of 1 the count never falls below 1, and 1 is also
        the count of inputs well inside the range; only a count of 2M marks the end. A clip at the
        other end shows in the residue alone."""
        return self.d_f == (len(self.trace) if self.preset else 0)


@dataclass
class Channel:
    """The HG and LG modulators of one channel, sharing the input, V_cm and the references."""

    hg: Modulator
    lg: Modulator

    @classmethod
    def from_units(cls, feedback, sample_hg, sample_lg, dac, delta_vref, vcm=1.65, **options):
        hg_options = {k[3:]: v for k, v in options.items() if k.startswith("hg_")}
        lg_options = {k[3:]: v for k, v in options.items() if k.startswith("lg_")}
        common = {k: v for k, v in options.items() if not k.startswith(("hg_", "lg_"))}
        return cls(Modulator(sample_hg / feedback, dac / feedback, delta_vref, vcm, **common, **hg_options),
                   Modulator(sample_lg / feedback, dac / feedback, delta_vref, vcm, **common, **lg_options))

    def convert(self, v_r, v_s, cycles=4, held=False):
        return (self.hg.convert("cms", v_r, v_s, cycles, held=held),
                self.lg.convert("cms", v_r, v_s, cycles, held=held))
