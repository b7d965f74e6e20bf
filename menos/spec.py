"""Channel specification (specs/channel.toml)."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

OTA_KEYS = ["max_current_ua", "dc_gain_goal_db", "max_tau_ns", "gm_margin", "step_v", "settle_error",
            "slew_budget_ns", "settle_goal_ns"]
MODULATORS = ("hg", "lg")
SECTIONS = {
    "clock": ["f_clk_mhz", "osr", "cms_cycles", "gap_ns"],
    "supply": ["vdd", "vcm", "delta_vref"],
    "capacitors": ["unit_ff", "feedback_units", "sample_units_hg", "sample_units_lg", "dac_units",
                   "summing_parasitic_ff"],
    "load": ["residue_hold_ff", "comparator_ff", "output_wiring_ff"],
    "ota_hg": OTA_KEYS,
    "ota_lg": OTA_KEYS,
    "comparator": ["max_decision_ns", "decision_margin", "overdrive_mv", "large_overdrive_v",
                   "max_current_ua", "output_load_ff", "latch_edge_ns", "offset_sigmas"],
    "reconstruction": ["lg_error_pct_fs", "hg_residue_range_v"],
    "trim": ["bits", "range_sigmas", "step_tolerance"],
    "switches": ["tau_share", "edge_goal_ns", "injection_goal_mv"],
}


class SpecError(ValueError):
    pass


@dataclass
class Spec:
    clock: dict
    supply: dict
    capacitors: dict
    load: dict
    ota_hg: dict
    ota_lg: dict
    comparator: dict
    reconstruction: dict
    trim: dict
    switches: dict

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise SpecError(f"specification {path} is missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as err:
            raise SpecError(f"{path}: {err}") from err
        parts = {}
        for section, keys in SECTIONS.items():
            table = data.get(section)
            if not isinstance(table, dict):
                raise SpecError(f"{path}: section [{section}] is missing")
            for key in keys:
                value = table.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise SpecError(f"{path}: [{section}] {key} must be a number, got {value!r}")
                if value <= 0:
                    raise SpecError(f"{path}: [{section}] {key} must be positive, got {value}")
            parts[section] = {key: float(table[key]) for key in keys}
        return cls(**parts)

    def farads(self, units):
        return units * self.capacitors["unit_ff"] * 1e-15

    @property
    def c_feedback(self):
        return self.farads(self.capacitors["feedback_units"])

    @property
    def c_sample_hg(self):
        return self.farads(self.capacitors["sample_units_hg"])

    @property
    def c_sample_lg(self):
        return self.farads(self.capacitors["sample_units_lg"])

    def ota(self, modulator):
        """The OTA section of one modulator, "hg" or "lg"."""
        return getattr(self, f"ota_{_modulator(modulator)}")

    def c_sample(self, modulator):
        return self.farads(self.capacitors[f"sample_units_{_modulator(modulator)}"])

    @property
    def c_dac(self):
        return self.farads(self.capacitors["dac_units"])

    @property
    def c_output(self):
        load = self.load
        return (load["residue_hold_ff"] + load["comparator_ff"] + load["output_wiring_ff"]) * 1e-15

    def beta_and_load(self, c_in, modulator="hg"):
        """Feedback factor and effective load of one integrator in its integration phase."""
        c_f = self.c_feedback
        c_sum = self.c_sample(modulator) + self.c_dac + c_in + self.capacitors["summing_parasitic_ff"] * 1e-15
        beta = c_f / (c_f + c_sum)
        return beta, self.c_output + c_f * (1.0 - beta)


def _modulator(modulator):
    if modulator not in MODULATORS:
        raise SpecError(f"modulator must be one of {', '.join(MODULATORS)}, got {modulator!r}")
    return modulator
