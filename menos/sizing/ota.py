"""Sizing of the integrator OTAs (HG and LG) from the gm/ID tables."""

import math
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from .. import corners, equations
from ..spec import Spec

KINDS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# length and gm/ID at tt of each role; the input pair's gm/ID is set at ss_hot
CHOICES = {
    "mtail": ("nmos", 2.0, 10.0),
    "min": ("nmos", 0.6, 16.0),
    "mps": ("pmos", 1.0, 8.0),
    "mpc": ("pmos", 0.6, 12.0),
    "mnc": ("nmos", 1.0, 12.0),
    "mnm": ("nmos", 2.0, 10.0),
}
IBIAS_UA = 5.0
UNIT_UA = 2.5
FINGER_MAX_UM = 35.0
FINGER_STEP_UM = 0.05
FINGER_BUDGET = 40

# Devices drawn twice in the netlist, and those of them interdigitated as pairs, which take an
# even finger count a side to keep a common centroid
HALVES = ("min", "mps", "mpc", "mnc", "mnm")
PAIRED = ("min", "mps", "mnm")

# The cascodes take an even count too, so that their drains on x1 and out are inner strips shared
# by two fingers. A single XMnc finger doubles its drain area on out and slowed tau by 0.6% at ss_hot.
EVEN = PAIRED + ("mpc", "mnc")

# Cascode gate diodes; their width and length come from the tables
BIAS_DIODES = {"mpb2": "pmos", "mnb3": "nmos"}
DIODE_WIDTHS = (1.0, 0.5, 0.3)

# The tables hold VSB = 0, but the cascodes sit V_SOURCE and V_MIRROR above their bulk. Their
# larger VGS is allowed for here, from the op point of the sized schematic at tt (the diodes
# designed without it left 0.32 V on the sources and 0.33 V on the mirror instead of 0.5 and 0.45).
BODY_ALLOWANCE = {"pmos": 0.18, "nmos": 0.12}

# The folding node collapses during slewing when the tail takes much more than a source gives,
# and its recovery then dominates settling (ota_step bench: 66 ns at a ratio of 0.78, 52 ns at 0.92).
SOURCE_TO_TAIL = 0.9

# A sg13_hv_pmos finger at L = 1 um carries 1 + a/w times the current per um of a wide one at the
# same bias (a in um, fitted to .op of single fingers 2 to 20 um wide within 0.1%). The sources copy
# the narrow mpb1 by width, so their current is scaled by that ratio.
PMOS_NARROW_UM = {"tt": 0.121, "ss_hot": 0.083, "ff_cold": 0.174}

# drain-source voltages of the bias that those diodes set, at the output's mid point
V_SOURCE = 0.5
V_MIRROR = 0.45
CORNERS = ("tt", "ss_hot", "ff_cold")


@dataclass
class Device:
    kind: str
    w: float
    l: float
    ng: int

    @property
    def model(self):
        return KINDS[self.kind]


class FingerBudgetError(ValueError):
    pass


def fingers(width, paired=False):
    """Fewest fingers of at most FINGER_MAX_UM, and the width they round to."""
    count = max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))
    if paired:
        count += count % 2
    finger = max(FINGER_STEP_UM * round(width / count / FINGER_STEP_UM), 0.5)
    return count, round(finger * count, 4)


def finger_count(devices):
    """Fingers of the whole OTA, both halves of each differential device counted."""
    return sum(dev.ng * (2 if name in HALVES else 1) for name, dev in devices.items())


def check_finger_budget(devices, budget=FINGER_BUDGET):
    count = finger_count(devices)
    if count > budget:
        raise FingerBudgetError(f"the OTA has {count} fingers, more than its budget of {budget}")
    return count


def worst(values, sense):
    """Corner and value of the worst entry of {corner: value}; sense 'max' means larger is worse."""
    if not values:
        raise ValueError("no values to pick the worst from")
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"value at {corner} is not a number: {value!r}")
    pick = max if sense == "max" else min
    corner = pick(values, key=values.get)
    return corner, values[corner]


class OtaSizer:
    def __init__(self, spec: Spec, tables, source_to_tail=SOURCE_TO_TAIL, modulator="hg"):
        spec.ota(modulator)
        if isinstance(source_to_tail, bool) or not isinstance(source_to_tail, (int, float)) \
                or not 0.5 < source_to_tail <= 2.0:
            raise ValueError(f"source_to_tail must lie above 0.5 and at most 2, got {source_to_tail!r}")
        self.spec = spec
        self.tables = tables
        self.source_to_tail = source_to_tail
        self.modulator = modulator
        missing = [c for c in CORNERS if c not in tables]
        if missing:
            raise KeyError(f"no gm/ID table for the corners {', '.join(missing)}")

    def size(self, most_units=60):
        """The least tail current whose worst-corner tau and settling meet their goals with the gm margin.

        The integrator_settling row judges the slower modulator, so each OTA settles with that margin.
        """
        section = self.spec.ota(self.modulator)
        margin = section["gm_margin"]
        goals = {"tau_ns": section["max_tau_ns"] / margin,
                 "settle_ns": min(corners.row_limit("integrator_settling") / margin,
                                  section["settle_goal_ns"])}
        for units in range(2, most_units + 1):
            design = self._design(units)
            table = {c: design.figures(c) for c in CORNERS}
            misses = [figure for figure, goal in goals.items()
                      if worst({c: table[c][figure] for c in CORNERS}, "max")[1] > goal]
            if not misses:
                return design
        raise RuntimeError(f"no tail current up to {most_units * UNIT_UA} uA meets {' and '.join(misses)}")

    def _design(self, units):
        table = self.tables["tt"]
        vdd = self.spec.supply["vdd"]
        vds = Design.drain_voltages(vdd, self.spec.supply["vcm"])
        i_d = units * UNIT_UA * 1e-6 / 2.0
        i_cascode = (self.source_to_tail * 2.0 - 1.0) * i_d
        devices = {}
        for name, current in (("min", i_d), ("mpc", i_cascode), ("mnc", i_cascode), ("mnm", i_cascode)):
            kind, length, gm_id = CHOICES[name]
            corner_table = self.tables["ss_hot"] if name == "min" else table
            density = corner_table.lookup(kind, "ID_W", l=length, vds=vds[name], gm_id=gm_id)
            count, width = fingers(current / density, paired=name in EVEN)
            devices[name] = Device(kind, width, length, count)

        # Bias mirrors from unit fingers of UNIT_UA, the reference diode one finger of two units'
        # width. The cascode bias branches run at half a unit, from devices twice as long.
        unit = {}
        for family in ("mtail", "mps"):
            kind, length, gm_id = CHOICES[family]
            density = table.lookup(kind, "ID_W", l=length, vds=vds[family], gm_id=gm_id)
            unit[family] = FINGER_STEP_UM * round(UNIT_UA * 1e-6 / density / FINGER_STEP_UM)
        nmos, pmos = CHOICES["mtail"][1], CHOICES["mps"][1]
        reference = int(round(IBIAS_UA / UNIT_UA))
        devices["mnb0"] = Device("nmos", round(unit["mtail"] * reference, 4), nmos, 1)
        devices["mnb1"] = Device("nmos", unit["mtail"], nmos, 1)
        devices["mnb2"] = Device("nmos", unit["mtail"], 2 * nmos, 1)

        # The tail and the sources copy their unit by width, in fingers several times wider. The
        # NMOS at L = 2 um changes its ID/W by at most 1.2% between fingers of 3.7 and 33 um, which
        # is left out. The PMOS changes by 2 to 5%, which Design.currents takes into account
        # (PMOS_NARROW_UM).
        count, width = fingers(units * unit["mtail"])
        devices["mtail"] = Device("nmos", width, nmos, count)
        devices["mpb1"] = Device("pmos", unit["mps"], pmos, 1)
        devices["mpb3"] = Device("pmos", unit["mps"], 2 * pmos, 1)
        count, width = fingers(self.source_to_tail * units * unit["mps"], paired=True)
        devices["mps"] = Device("pmos", width, pmos, count)

        # The sources' current is their width times a density that their gate sets, so the width
        # that carries source_to_tail of the tail follows by scaling, rounded up to the grid.
        design = Design(devices, IBIAS_UA, self.spec, self.tables, self.modulator)
        tried = []
        for _ in range(20):
            current = design.currents("tt", diodes=False)
            mps = devices["mps"]
            need = mps.w * self.source_to_tail * current["mtail"] / current["mps"]
            count, _ = fingers(need, paired=True)
            finger = FINGER_STEP_UM * math.ceil(need / count / FINGER_STEP_UM - 1e-6)
            if count == mps.ng and abs(finger * count - mps.w) < 1e-6:
                break
            # Near a change of finger count the narrow-finger gain can flip the width between two
            # counts; the wider of the two carries at least the current asked for.
            width = round(finger * count, 4)
            if (width, count) in tried:
                width, count = max(tried[tried.index((width, count)):])
                devices["mps"] = Device(mps.kind, width, mps.l, count)
                break
            tried.append((width, count))
            devices["mps"] = Device(mps.kind, width, mps.l, count)
        else:
            raise RuntimeError("the folding sources do not settle on a width")
        self._bias_diodes(design)
        check_finger_budget(devices)
        design.units = units
        return design

    def _bias_diodes(self, design):
        """Cascode gate diodes whose VGS at their branch current sets the design's drain voltages."""
        table = self.tables["tt"]
        vdd = self.spec.supply["vdd"]
        vcm = self.spec.supply["vcm"]
        devices = design.devices
        vds = Design.drain_voltages(vdd, vcm)
        current = design.currents("tt", diodes=False)
        targets = {}
        for cascode, branch in (("mpc", "vbpc"), ("mnc", "vbnc")):
            dev = devices[cascode]
            i = current[cascode]
            vgs = table.lookup(dev.kind, "VGS", l=dev.l, vds=vds[cascode], id_w=i / dev.w)
            margin = V_SOURCE if cascode == "mpc" else V_MIRROR
            targets[branch] = (vgs + margin + BODY_ALLOWANCE[dev.kind], current[branch])
        for name, branch in (("mpb2", "vbpc"), ("mnb3", "vbnc")):
            kind = BIAS_DIODES[name]
            devices[name] = diode_for(table, kind, *targets[branch])


def diode_for(table, kind, vgs, current):
    """Diode-connected device that carries current at vgs, widest first."""
    lengths = sorted(table.frame.loc[table.frame["device"] == kind, "l"].unique())

    def excess(length, width):
        return math.log(table.lookup(kind, "ID_W", l=length, vds=vgs, vgs=vgs) * width / current)

    for width in DIODE_WIDTHS:
        short, long = excess(lengths[0], width), excess(lengths[-1], width)
        if short >= 0 >= long:
            length = brentq(excess, lengths[0], lengths[-1], args=(width,), xtol=1e-4)
            return Device(kind, width, round(length / FINGER_STEP_UM) * FINGER_STEP_UM, 1)
    raise ValueError(f"no {kind} diode carries {current * 1e6:.2f} uA at {vgs:.3f} V")


class Design:
    """Sized OTA with its figures predicted from the tables at each corner."""

    def __init__(self, devices, ibias_ua, spec, tables, modulator="hg"):
        self.devices = devices
        self.ibias_ua = ibias_ua
        self.spec = spec
        self.tables = tables
        self.modulator = modulator
        self.units = None
        self.section = spec.ota(modulator)
        self.c_sample = spec.c_sample(modulator)
        # Closed-loop tau that the switches add at each corner. Until they are sized, they are
        # taken at the share of the OTA's own tau that the switch sizer holds them to.
        self.switch_tau = None

    @staticmethod
    def drain_voltages(vdd, vcm, vgs_in=0.75):
        """VDS of each role with the output at vcm, from the bias the cascode diodes set."""
        tail = vcm - vgs_in
        fold = vdd - V_SOURCE
        return {"mtail": tail, "min": fold - tail, "mps": V_SOURCE, "mpc": fold - vcm,
                "mnc": vcm - V_MIRROR, "mnm": V_MIRROR}

    def currents(self, corner, tail_scale=1.0, diodes=True):
        """Branch currents of the mirrors, each at its own drain voltage, from the tables.

        A halved tail keeps its finger count and halves its width. Without diodes, the cascode
        bias branches are taken at the drain voltages the design aims for.
        """
        table = self.tables[corner]
        d = self.devices
        vdd = corners.get(corner).vdd
        vds = self.drain_voltages(vdd, self.spec.supply["vcm"])

        def diode(dev, current):
            vgs = 0.8
            for _ in range(20):
                vgs = table.lookup(dev.kind, "VGS", l=dev.l, vds=vgs, id_w=current / dev.w)
            return vgs

        def copy(dev, vgs, drain, scale=1.0):
            return table.lookup(dev.kind, "ID_W", l=dev.l, vds=drain, vgs=vgs) * dev.w * scale

        i_ref = self.ibias_ua * 1e-6
        vgs_n = diode(d["mnb0"], i_ref)
        i_vbp = i_ref
        for _ in range(10):
            vsg_p = diode(d["mpb1"], i_vbp)
            i_vbp = copy(d["mnb1"], vgs_n, vdd - vsg_p)
        if diodes:
            i_vbpc = copy(d["mnb2"], vgs_n, 1.5)
            for _ in range(5):
                i_vbpc = copy(d["mnb2"], vgs_n, vdd - diode(d["mpb2"], i_vbpc))
            i_vbnc = copy(d["mpb3"], vsg_p, 1.3)
            for _ in range(5):
                i_vbnc = copy(d["mpb3"], vsg_p, vdd - diode(d["mnb3"], i_vbnc))
        else:
            i_vbpc = copy(d["mnb2"], vgs_n, 1.5)
            i_vbnc = copy(d["mpb3"], vsg_p, vdd - 1.3)
        i_tail = copy(d["mtail"], vgs_n, vds["mtail"], tail_scale)
        i_source = copy(d["mps"], vsg_p, vds["mps"]) * self.narrow_gain(corner)
        cascode = i_source - i_tail / 2.0
        return {"mtail": i_tail, "min": i_tail / 2.0, "mps": i_source, "mpc": cascode,
                "mnc": cascode, "mnm": cascode, "vbp": i_vbp, "vbpc": i_vbpc, "vbnc": i_vbnc,
                "bias": i_vbp + i_vbpc + i_vbnc}

    def narrow_gain(self, corner):
        """Current per um of a source finger over that of the mpb1 finger at the same bias."""
        a = PMOS_NARROW_UM[corner]
        source, reference = self.devices["mps"], self.devices["mpb1"]
        return (1 + a * source.ng / source.w) / (1 + a * reference.ng / reference.w)

    def operating_point(self, corner, tail_scale=1.0):
        """gm, gds, capacitances and noise of each signal-path role at one corner."""
        table = self.tables[corner]
        vdd = corners.get(corner).vdd
        current = self.currents(corner, tail_scale)
        vds = self.drain_voltages(vdd, self.spec.supply["vcm"])
        points = {}
        for name in ("mtail", "min", "mps", "mpc", "mnc", "mnm"):
            dev = self.devices[name]
            if name == "mtail":
                dev = Device(dev.kind, dev.w * tail_scale, dev.l, dev.ng)
            i = current[name]
            if i <= 0:
                raise ValueError(f"{name} carries no current at {corner}")
            where = dict(l=dev.l, vds=vds[name], id_w=i / dev.w)
            gm = table.lookup(dev.kind, "GM_ID", **where) * i
            points[name] = {
                "i": i, "gm": gm, "gds": table.lookup(dev.kind, "GDS_ID", **where) * i,
                "cgg": table.lookup(dev.kind, "CGG_W", **where) * dev.w,
                "vgs": table.lookup(dev.kind, "VGS", **where),
                "vdsat": table.lookup(dev.kind, "VDSAT", **where),
                "sid": table.lookup(dev.kind, "SID_W", **where) * dev.w,
                "sfl": table.lookup(dev.kind, "SFL_W", **where) * dev.w,
            }
        return points

    def figures(self, corner, tail_scale=1.0):
        spec = self.spec
        op = self.operating_point(corner, tail_scale)
        temperature = corners.get(corner).temp + 273.15
        gm_in = op["min"]["gm"]
        r_out = equations.fc_output_resistance(
            op["mpc"]["gm"], op["mpc"]["gds"], op["mps"]["gds"], op["min"]["gds"],
            op["mnc"]["gm"], op["mnc"]["gds"], op["mnm"]["gds"])
        c_in = 2.0 / 3.0 * op["min"]["cgg"]
        c_sum_parasitic = c_in + spec.capacitors["summing_parasitic_ff"] * 1e-15
        beta = equations.feedback_factor(spec.c_feedback, self.c_sample, spec.c_dac, c_in,
                                         spec.capacitors["summing_parasitic_ff"] * 1e-15)
        load = equations.effective_load(spec.c_output, spec.c_feedback, beta)
        tau = equations.closed_loop_tau(load, beta, gm_in)
        switches = self.switch_taus(corner)
        c_gbw = spec.c_output + spec.c_feedback * (1 - beta)
        gbw = equations.gbw_hz(gm_in, c_gbw)
        c_fold = 2.0 / 3.0 * op["mpc"]["cgg"] + 0.5 * (op["min"]["cgg"] + op["mps"]["cgg"]) / 3.0
        fold = equations.pole_hz(op["mpc"]["gm"], c_fold)
        mirror = equations.pole_hz(op["mnm"]["gm"], 2 * op["mnm"]["cgg"])
        phase = equations.phase_margin_deg(beta * gbw, fold, mirror)
        i = self.currents(corner, tail_scale)
        slew = equations.slew_rate(min(i["min"] + i["mpc"], i["mtail"]), load)
        step = self.section["step_v"]
        kick = equations.feedthrough_kick(step, spec.c_feedback, self.c_sample,
                                          spec.c_dac + c_sum_parasitic, spec.c_output)
        settle = equations.settling_time(step, self.section["settle_error"], tau + switches, slew,
                                         2.0 * i["min"] / gm_in, beta,
                                         dead_time=spec.clock["gap_ns"] * 1e-9, kick=kick)
        # the cascode diodes hold the mirror drains at V_MIRROR and the folding nodes V_SOURCE below vdd
        low, high = equations.output_swing(corners.get(corner).vdd, V_MIRROR, op["mnc"]["vdsat"],
                                           V_SOURCE, op["mpc"]["vdsat"])
        white = equations.thermal_noise_density(
            op["min"]["sid"], gm_in, extra=[(op["mps"]["sid"], None), (op["mnm"]["sid"], None)])
        flicker_1hz = equations.flicker_noise_density(
            op["min"]["sfl"], gm_in, 1.0, extra=[(op["mps"]["sfl"], None), (op["mnm"]["sfl"], None)])
        ktc = equations.ktc_sample_variance(temperature, self.c_sample, spec.c_dac)
        c_sum = c_in + spec.capacitors["summing_parasitic_ff"] * 1e-15
        ota = equations.ota_sample_variance(white, tau, self.c_sample, spec.c_dac, c_sum)
        cycles = spec.clock["cms_cycles"]
        f_clk = spec.clock["f_clk_mhz"] * 1e6
        # flicker below the clock adds like the offset: 2M(Cs + Cdac)/Cf at v_o over M Cs/Cf
        offset_gain = 2 * cycles * (self.c_sample + spec.c_dac) / self.c_sample / cycles
        flicker = offset_gain * equations.flicker_rms(flicker_1hz, 1.0 / (32 * 1e-6), f_clk / 2)
        return {
            "gm_us": gm_in * 1e6,
            "gm_id": gm_in / i["min"],
            "dc_gain_db": equations.dc_gain_db(gm_in, r_out),
            "beta": beta,
            "load_pf": load * 1e12,
            "tau_ns": tau * 1e9,
            "gbw_mhz": equations.unity_gain_hz(gm_in, c_gbw, mirror) / 1e6,
            "fold_pole_mhz": fold / 1e6,
            "mirror_pole_mhz": mirror / 1e6,
            "pm_deg": phase,
            "slew_v_us": slew / 1e6,
            "switch_tau_ns": switches * 1e9,
            "settle_ns": settle * 1e9,
            "swing_low_v": low,
            "swing_high_v": high,
            "white_nv_rthz": math.sqrt(white) * 1e9,
            "flicker_1k_nv_rthz": math.sqrt(flicker_1hz / 1e3) * 1e9,
            "out_white_uv": math.sqrt(white / beta ** 2 / (4 * tau)) * 1e6,
            "ktc_cms_uv": equations.cms_rms(ktc, cycles) * 1e6,
            "ota_cms_uv": equations.cms_rms(ota, cycles) * 1e6,
            "flicker_uv": flicker * 1e6,
            "leakage_pct": 100 * equations.leakage_error(10 ** (equations.dc_gain_db(gm_in, r_out) / 20),
                                                         beta),
            "current_ua": 1e6 * (2 * i["mps"] + i["bias"]),
        }

    def switch_taus(self, corner):
        """Time constant the switches add at a corner: the sized switches' worst path, or the share
        of the OTA's own tau that the switch sizer allows them (the tail as designed)."""
        if self.switch_tau is not None:
            return self.switch_tau[corner]
        op = self.operating_point(corner)
        c_in = 2.0 / 3.0 * op["min"]["cgg"]
        beta = equations.feedback_factor(self.spec.c_feedback, self.c_sample, self.spec.c_dac, c_in,
                                         self.spec.capacitors["summing_parasitic_ff"] * 1e-15)
        load = equations.effective_load(self.spec.c_output, self.spec.c_feedback, beta)
        return self.spec.switches["tau_share"] * equations.closed_loop_tau(load, beta, op["min"]["gm"])

    def goals(self):
        """Each goal of the specification against its worst corner: (figure, corner, value, goal, met)."""
        spec = self.section
        table = {c: self.figures(c) for c in CORNERS}
        rows = []
        for figure, sense, goal in (("tau_ns", "max", spec["max_tau_ns"]),
                                    ("settle_ns", "max", min(corners.row_limit("integrator_settling"),
                                                             spec["settle_goal_ns"])),
                                    ("dc_gain_db", "min", spec["dc_gain_goal_db"]),
                                    ("current_ua", "max", spec["max_current_ua"])):
            corner, value = worst({c: table[c][figure] for c in CORNERS}, sense)
            met = value <= goal if sense == "max" else value >= goal
            rows.append((figure, corner, value, goal, met))
        return rows

    def report(self):
        lines = report_lines(self.devices, {c: self.figures(c) for c in CORNERS}, self.goals(), 16)
        lines.insert(len(self.devices) + 1, f"fingers {finger_count(self.devices):38d} of {FINGER_BUDGET}")
        halved = {c: self.figures(c, tail_scale=0.5) for c in CORNERS}
        limit = corners.row_limit("integrator_settling")
        lines += ["", "halved tail      " + "".join(f"{c:>10s}" for c in CORNERS)]
        for key in ("tau_ns", "settle_ns"):
            lines.append(f"{key:16s} " + "".join(f"{halved[c][key]:10.3f}" for c in CORNERS))
        lines.append("settling row     " + "".join(
            f"{settling_verdict(halved[c]['settle_ns'], limit):>10s}" for c in CORNERS))
        return "\n".join(lines)


def report_lines(devices, table, goals, width):
    """Sizes, figures at each corner of {corner: {figure: value}} and goals, as text lines."""
    lines = ["device  model          w/um     l/um  ng"]
    for name, dev in devices.items():
        lines.append(f"{name:7s} {dev.model:13s} {dev.w:8.2f} {dev.l:6.2f} {dev.ng:3d}")
    lines += ["", "figure".ljust(width + 1) + "".join(f"{c:>10s}" for c in CORNERS)]
    for key in table["tt"]:
        lines.append(f"{key:{width}s} " + "".join(f"{table[c][key]:10.3f}" for c in CORNERS))
    lines += ["", "goal".ljust(width + 1) + "worst corner      value      goal"]
    for figure, corner, value, goal, met in goals:
        lines.append(f"{figure:{width}s} {corner:>12s} {value:10.3f} {goal:9.3f}  {'met' if met else 'UNMET'}")
    return lines


def settling_verdict(settle_ns, limit_ns):
    """Whether the settling row would catch a design that settles in settle_ns."""
    if math.isnan(settle_ns) or not math.isfinite(limit_ns):
        raise ValueError("settling time or limit is not a number")
    return "fails" if settle_ns > limit_ns else "passes"


SIZES_FILES = {"hg": "ota_sizes.toml", "lg": "ota_lg_sizes.toml"}


def main(spec_path=None, folder=None, rebuild=False, reports=None, designs=None):
    """Size the HG and the LG OTA into ota_sizes.toml and ota_lg_sizes.toml of cells/ or folder,
    with their reports in build/sizing or reports. designs, when given, receives each Design."""
    from .. import ROOT, gmid, sizes

    spec = Spec.read(spec_path or ROOT / "specs" / "channel.toml")
    tables = {corner: gmid.load(corner, rebuild=rebuild) for corner in CORNERS}
    designs = {} if designs is None else designs
    unmet = []
    for modulator, name in SIZES_FILES.items():
        design = OtaSizer(spec, tables, modulator=modulator).size()
        text = design.report()
        print(f"{modulator.upper()} OTA\n{text}\n")
        report = Path(reports or ROOT / "build" / "sizing") / name.replace("_sizes.toml", ".txt")
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(text + "\n")
        sizes.write(Path(folder or ROOT / "cells") / name, design.devices, design.ibias_ua,
                    generator="menos.sizing.ota (make sizes)")
        unmet += [f"{modulator.upper()} {r[0]} at {r[1]}" for r in design.goals() if not r[4]]
        designs[modulator] = design
    if unmet:
        raise SystemExit("sizing leaves goals unmet: " + ", ".join(unmet))
    return designs
