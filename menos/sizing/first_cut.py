"""First hand calculation of the HG integrator OTA.

A folded cascode with an NMOS input pair, PMOS folding sources and cascodes, and a wide-swing NMOS
cascode mirror as its load. Widths follow from a chosen gm/ID per device and the moderate-inversion
constants in hv_constants.toml. The gm/ID tables of menos.gmid replace this.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from .. import corners as corners_module
from ..spec import Spec

CONSTANTS = Path(__file__).with_name("hv_constants.toml")
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
MIN_L = {"nmos": 0.45, "pmos": 0.4}
K_BOLTZMANN = 1.380649e-23

# Design choices: device type, length and gm/ID at the typical corner
INPUT_GM_ID_SS = 16.0
CHOICES = {
    "mtail": ("nmos", 2.0, 10.0),
    "min": ("nmos", 0.6, None),
    "mps": ("pmos", 1.0, 8.0),
    "mpc": ("pmos", 0.6, 12.0),
    "mnc": ("nmos", 1.0, 12.0),
    "mnm": ("nmos", 2.0, 10.0),
}
IBIAS_UA = 5.0
UNIT_UA = 2.5
CASCODE_SHARE = 0.5
FINGER_MAX_UM = 6.0
FINGER_STEP_UM = 0.05
JUNCTION_FF_PER_UM = 1.0

# Cascode bias diodes, 1 um wide. Their lengths were set by an op-point sweep of the schematic so
# that the folding sources and the mirror devices keep about 0.25 V above VDSAT at tt.
BIAS_DIODES = {"mpb2": ("pmos", 1.0, 3.5), "mnb3": ("nmos", 1.0, 8.0)}


class Constants:
    """Moderate-inversion constants per corner, device and length, interpolated over L."""

    def __init__(self, path=CONSTANTS):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run python3 benches/device_probe.py")
        data = tomllib.loads(path.read_text())
        self.lengths = data["lengths"]
        self.data = data

    def get(self, corner, device, key, length):
        try:
            values = self.data[corner][device][key]
        except KeyError as err:
            raise KeyError(f"no constant {key} for {device} at corner {corner}") from err
        if not self.lengths[0] <= length <= self.lengths[-1]:
            raise ValueError(f"L = {length} um is outside the fitted lengths {self.lengths}")
        return float(_interp(length, self.lengths, values))


def _interp(x, xs, ys):
    for index in range(len(xs) - 1):
        if xs[index] <= x <= xs[index + 1]:
            t = (x - xs[index]) / (xs[index + 1] - xs[index])
            return ys[index] + t * (ys[index + 1] - ys[index])
    return ys[-1]


def inversion(gm_id, n_ut):
    """Inversion coefficient that gives gm/ID in the EKV interpolation."""
    ratio = 2.0 / (gm_id * n_ut)
    if ratio <= 2.0:
        raise ValueError(f"gm/ID = {gm_id} is beyond weak inversion (n*UT = {n_ut * 1e3:.1f} mV)")
    return ((ratio - 1.0) ** 2 - 1.0) / 4.0


def gm_over_id(level, n_ut):
    return 2.0 / (n_ut * (1.0 + math.sqrt(1.0 + 4.0 * level)))


@dataclass
class Device:
    kind: str
    w: float
    l: float
    ng: int

    @property
    def model(self):
        return MODELS[self.kind]


def fingers(width):
    count = max(2, math.ceil(width / FINGER_MAX_UM))
    count += count % 2
    finger = max(FINGER_STEP_UM * round(width / count / FINGER_STEP_UM), 0.5)
    return count, round(finger * count, 4)


def make_device(kind, length, current, density):
    """Device of length L carrying current at density (A per square)."""
    count, width = fingers(length * current / density)
    return Device(kind, width, length, count)


class FirstCut:
    def __init__(self, spec: Spec, constants: Constants | None = None):
        self.spec = spec
        self.k = constants or Constants()

    def density(self, corner, kind, length, gm_id):
        n_ut = self.k.get(corner, kind, "n_ut_mv", length) * 1e-3
        return inversion(gm_id, n_ut) * self.k.get(corner, kind, "i_square_ua", length) * 1e-6

    def size(self):
        spec = self.spec
        tau = spec.ota_hg["max_tau_ns"] * 1e-9
        margin = spec.ota_hg["gm_margin"]
        kind, l_in, _ = CHOICES["min"]
        density_in = self.density("ss_hot", kind, l_in, INPUT_GM_ID_SS)
        cgg_in = self.k.get("ss_hot", kind, "cgg_ff_um2", l_in) * 1e-15
        c_in = 0.0
        for _ in range(20):
            beta, load = spec.beta_and_load(c_in)
            gm = margin * load / (beta * tau)
            i_d = gm / INPUT_GM_ID_SS
            w_in = l_in * i_d / density_in
            c_in = w_in * l_in * cgg_in
        units = 2 * math.ceil(i_d / (UNIT_UA * 1e-6))
        i_d = units * UNIT_UA * 1e-6 / 2.0
        i_cascode = CASCODE_SHARE * i_d
        source_units = round((i_d + i_cascode) / (UNIT_UA * 1e-6))
        i_cascode = source_units * UNIT_UA * 1e-6 - i_d
        devices = {}
        for name, current in (("min", i_d), ("mpc", i_cascode), ("mnc", i_cascode), ("mnm", i_cascode)):
            kind, length, gm_id = CHOICES[name]
            gm_id = gm_id or INPUT_GM_ID_SS
            corner = "ss_hot" if name == "min" else "tt"
            devices[name] = make_device(kind, length, current, self.density(corner, kind, length, gm_id))
        # Mirrors share one unit finger per family, so their ratios hold whatever the finger width does
        for family, members in (("mtail", {"mnb0": IBIAS_UA / UNIT_UA, "mnb1": 2, "mnb2": 1,
                                           "mtail": units}),
                                ("mps", {"mpb1": 2, "mpb3": 1, "mps": source_units})):
            kind, length, gm_id = CHOICES[family]
            finger = FINGER_STEP_UM * round(UNIT_UA * 1e-6 * length
                                            / self.density("tt", kind, length, gm_id) / FINGER_STEP_UM)
            for name, count in members.items():
                count = int(round(count))
                devices[name] = Device(kind, round(finger * count, 4), length, count)
        for name, (kind, width, length) in BIAS_DIODES.items():
            devices[name] = Device(kind, width, length, 1)
        return Design(devices, IBIAS_UA, spec, self.k)


class Design:
    """Sized OTA with its predicted figures at each corner."""

    def __init__(self, devices, ibias_ua, spec, constants):
        self.devices = devices
        self.ibias_ua = ibias_ua
        self.spec = spec
        self.k = constants

    def branch_currents(self, tail_scale=1.0):
        """Mirror currents from the finger counts; the halved tail keeps its count and halves its width."""
        d = self.devices
        unit = self.ibias_ua * 1e-6 / d["mnb0"].ng
        i_tail = unit * d["mtail"].ng * tail_scale
        i_vbp = unit * d["mnb1"].ng
        p_unit = i_vbp / d["mpb1"].ng
        i_source = p_unit * d["mps"].ng
        bias = i_vbp + unit * d["mnb2"].ng + p_unit * d["mpb3"].ng
        return {"tail": i_tail, "input": i_tail / 2.0, "source": i_source,
                "cascode": i_source - i_tail / 2.0, "bias": bias}

    def figures(self, corner, tail_scale=1.0):
        d = self.devices
        k = self.k
        spec = self.spec
        i = self.branch_currents(tail_scale)
        if i["cascode"] <= 0:
            return {"tau_ns": math.inf, "settle_ns": math.inf, "current_ua": 2e6 * i["source"]}

        def gm(name, current):
            dev = d[name]
            n_ut = k.get(corner, dev.kind, "n_ut_mv", dev.l) * 1e-3
            level = current / (k.get(corner, dev.kind, "i_square_ua", dev.l) * 1e-6 * dev.w / dev.l)
            return gm_over_id(level, n_ut) * current

        def ro(name, current):
            return k.get(corner, d[name].kind, "early_v", d[name].l) / current

        def cgg(name):
            dev = d[name]
            return dev.w * dev.l * k.get(corner, dev.kind, "cgg_ff_um2", dev.l) * 1e-15

        gm_in = gm("min", i["input"])
        down = gm("mnc", i["cascode"]) * ro("mnc", i["cascode"]) * ro("mnm", i["cascode"])
        fold = 1.0 / (1.0 / ro("mps", i["source"]) + 1.0 / ro("min", i["input"]))
        up = gm("mpc", i["cascode"]) * ro("mpc", i["cascode"]) * fold
        r_out = up * down / (up + down)
        c_in = cgg("min") * 2.0 / 3.0
        beta, load = spec.beta_and_load(c_in)
        tau = load / (beta * gm_in)
        gbw = gm_in / (2 * math.pi * load)
        c_fold = (2.0 / 3.0 * cgg("mpc") + JUNCTION_FF_PER_UM * 1e-15
                  * (d["min"].w + d["mps"].w + d["mpc"].w) / 2.0)
        pole_fold = gm("mpc", i["cascode"]) / (2 * math.pi * c_fold)
        pole_mirror = gm("mnm", i["cascode"]) / (2 * math.pi * (cgg("mnm") * 2 + c_fold))
        crossover = beta * gbw
        phase = 90.0 - math.degrees(math.atan(crossover / pole_fold)) \
            - 0.5 * math.degrees(math.atan(crossover / pole_mirror))
        step = spec.ota_hg["step_v"]
        slew_rate = min(i["input"] + i["cascode"], i["tail"]) / load
        linear_range = 2.0 * i["input"] / gm_in / beta
        slewing = max(0.0, step - linear_range) / slew_rate
        linear = tau * math.log(min(step, linear_range) / (spec.ota_hg["settle_error"] * step))
        return {
            "gm_us": gm_in * 1e6,
            "gm_id": gm_in / i["input"],
            "dc_gain_db": 20 * math.log10(gm_in * r_out),
            "beta": beta,
            "load_pf": load * 1e12,
            "tau_ns": tau * 1e9,
            "gbw_mhz": gbw / 1e6,
            "pm_deg": phase,
            "slew_v_us": slew_rate / 1e6,
            "settle_ns": (spec.clock["gap_ns"] * 1e-9 + slewing + linear) * 1e9,
            "current_ua": 1e6 * (2 * i["source"] + i["bias"]),
        }

    def report(self, corners=("tt", "ss_hot", "ff_cold")):
        lines = ["device  model          w/um     l/um  ng"]
        for name, dev in self.devices.items():
            lines.append(f"{name:7s} {dev.model:13s} {dev.w:8.2f} {dev.l:6.2f} {dev.ng:3d}")
        keys = ["gm_us", "gm_id", "dc_gain_db", "beta", "load_pf", "tau_ns", "gbw_mhz", "pm_deg",
                "slew_v_us", "settle_ns", "current_ua"]
        lines.append("")
        lines.append("figure        " + "".join(f"{c:>12s}" for c in corners))
        table = {c: self.figures(c) for c in corners}
        for key in keys:
            lines.append(f"{key:13s} " + "".join(f"{table[c][key]:12.3f}" for c in corners))
        halved = {c: self.figures(c, tail_scale=0.5) for c in corners}
        lines.append("")
        lines.append("halved tail   " + "".join(f"{c:>12s}" for c in corners))
        for key in ("tau_ns", "settle_ns"):
            lines.append(f"{key:13s} " + "".join(f"{halved[c][key]:12.3f}" for c in corners))
        limit = corners_module.row_limit("integrator_settling")
        verdict = [settling_verdict(halved[c]["settle_ns"], limit) for c in corners]
        lines.append("settling row  " + "".join(f"{v:>12s}" for v in verdict))
        return "\n".join(lines)


def settling_verdict(settle_ns, limit_ns):
    """Whether the settling row would catch a design that settles in settle_ns."""
    if not math.isfinite(limit_ns) or math.isnan(settle_ns):
        raise ValueError("settling time or limit is not a number")
    return "fails" if settle_ns > limit_ns else "passes"


def main(spec_path=ROOT / "specs" / "channel.toml", out=ROOT / "cells" / "ota_sizes.toml"):
    from ..sizes import write

    design = FirstCut(Spec.read(spec_path)).size()
    print(design.report())
    write(out, design.devices, design.ibias_ua, generator="menos.sizing.first_cut (make sizes)")
    return design
