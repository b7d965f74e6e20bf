"""Sizing of the double-tail latched comparator from the gm/ID tables."""

import math
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from .. import corners, gmid
from ..equations import comparator as cmp
from ..spec import Spec
from .ota import CORNERS, Device, report_lines, worst

# kind and length of each role, one finger each; the tail's length is the sizer's choice
LENGTHS = {
    "mclkn": ("nmos", 0.45), "mclkp": ("pmos", 0.4),
    "mtail": ("nmos", 0.45), "min": ("nmos", 0.45), "mreset": ("pmos", 0.4),
    "mtop": ("pmos", 0.4), "mlatp": ("pmos", 0.4), "mlatn": ("nmos", 0.45), "mdrive": ("nmos", 0.45),
}

# Width of each role in um. The tables are of a 10 um device, and below about 1 um the
# narrow-channel effect moves the threshold, so 1 um is the least.
WIDTHS = {"mclkn": 1.0, "mclkp": 2.0, "mtail": 1.0, "min": 1.0, "mreset": 1.0, "mtop": 3.0, "mlatp": 1.0,
          "mlatn": 1.0, "mdrive": 1.0}

# The tail length sets how fast the preamplifier integrates: the longer, the more gain it hands
# the latch, and the less offset and kickback, but the later the decision. Past 2 um the latch
# edge lifts the floating tail node above vdd at ff_cold.
TAIL_LENGTHS = (2.0, 1.5, 1.0, 0.8, 0.6, 0.45)

# The bench calls a decision made when the outputs differ by this share of vdd
FINAL_SHARE = 0.8

# mean drain voltage of the latch devices while they regenerate, as a share of vdd
MID = 0.5


@dataclass
class Source:
    """What drives the comparator input: the HG integrator after its integration phase."""

    resistance: float
    capacitance: float
    tau: float


class ComparatorSizer:
    def __init__(self, spec: Spec, tables, ota_design):
        self.spec = spec
        self.tables = tables
        self.ota = ota_design
        missing = [c for c in CORNERS if c not in tables]
        if missing:
            raise KeyError(f"no gm/ID table for the corners {', '.join(missing)}")

    def size(self):
        """The longest tail whose worst-corner decision time meets the goal with the margin."""
        spec = self.spec.comparator
        goal = spec["max_decision_ns"] / spec["decision_margin"]
        for length in TAIL_LENGTHS:
            design = self.design(length)
            corner, slowest = worst({c: design.figures(c)["decision_small_ns"] for c in CORNERS}, "max")
            if slowest <= goal:
                return design
        raise RuntimeError(f"no tail length decides within {goal:.2f} ns at {corner}")

    def design(self, tail_length):
        devices = {}
        for name, (kind, length) in LENGTHS.items():
            devices[name] = Device(kind, WIDTHS[name], tail_length if name == "mtail" else length, 1)
        return Design(devices, self.spec, self.tables, self.ota)


class Design:
    """Sized comparator with its figures predicted from the tables at each corner."""

    def __init__(self, devices, spec, tables, ota_design):
        self.devices = devices
        self.spec = spec
        self.tables = tables
        self.ota = ota_design

    def _lookup(self, corner, name, out, **where):
        dev = self.devices[name]
        return self.tables[corner].lookup(dev.kind, out, l=dev.l, **where)

    def preamp(self, corner):
        """Current, gm/ID and source voltage of one input device while the preamplifier integrates.

        The tail (gate at vdd) and the pair (gates at vcm) share the source node; the drains are
        taken halfway down their swing. The tables hold VSB = 0, so the pair's threshold is raised
        by its body effect, gmb/gm times the source voltage.
        """
        vdd = corners.get(corner).vdd
        vcm = self.spec.supply["vcm"]
        d = self.devices
        drain = (vdd + self.release_voltage(corner)) / 2

        def pair(source):
            vds = drain - source
            body = self._lookup(corner, "min", "GMB_GM", vds=vds, vgs=vcm - source) * source
            return dict(vds=vds, vgs=max(vcm - source - body, 0.0))

        def mismatch(source):
            tail = self._lookup(corner, "mtail", "ID_W", vds=max(source, 0.05), vgs=vdd) * d["mtail"].w
            return math.log(tail / (2 * self._lookup(corner, "min", "ID_W", **pair(source)) * d["min"].w))

        source = brentq(mismatch, 0.05, vcm - 0.5, xtol=1e-5)
        bias = pair(source)
        return {"current": self._lookup(corner, "min", "ID_W", **bias) * d["min"].w,
                "gm_id": self._lookup(corner, "min", "GM_ID", **bias), "source": source,
                "vth": self._lookup(corner, "min", "VTH", **bias) + vcm - source - bias["vgs"]}

    def release_voltage(self, corner):
        """Preamplifier node voltage at which a drive device turns off and lets its output rise."""
        vdd = corners.get(corner).vdd
        return self._lookup(corner, "mdrive", "VTH", vds=MID * vdd, vgs=MID * vdd)

    def node_capacitance(self, corner):
        """Each preamplifier node: drain overlap and junction of its input and reset devices, and
        the gate of its drive device."""
        vdd = corners.get(corner).vdd
        d = self.devices
        bias = dict(vds=MID * vdd, vgs=MID * vdd)
        return (d["min"].w * (self._lookup(corner, "min", "CGDO_W", **bias)
                              + self._lookup(corner, "min", "CJD_W", **bias))
                + d["mreset"].w * (self._lookup(corner, "mreset", "CGDO_W", **bias)
                                   + self._lookup(corner, "mreset", "CJD_W", **bias))
                + d["mdrive"].w * self._lookup(corner, "mdrive", "CGG_W", vds=0.05, vgs=vdd))

    def latch(self, corner):
        """The cross-coupled pair at its trip point, where the outputs regenerate.

        Both outputs first rise together to the trip point of the two inverters, whose upper rail
        is the node top under the latch tail; the pair then regenerates around that point.
        """
        vdd = corners.get(corner).vdd
        d = self.devices

        def current(name, vgs, vds):
            return self._lookup(corner, name, "ID_W", vds=max(vds, 0.05), vgs=vgs) * d[name].w

        def trip(top):
            return brentq(lambda v: math.log(current("mlatn", v, v) / current("mlatp", top - v, top - v)),
                          0.3, top - 0.3, xtol=1e-5)

        top = vdd
        for _ in range(20):
            middle = trip(top)
            drawn = 2 * current("mlatn", middle, middle)
            top = vdd - brentq(lambda drop: math.log(current("mtop", vdd, drop) / drawn), 1e-3, vdd / 2,
                               xtol=1e-6)
        n = dict(vds=middle, vgs=middle)
        p = dict(vds=top - middle, vgs=top - middle)
        c_out = self.spec.comparator["output_load_ff"] * 1e-15
        for name, bias in (("mlatp", p), ("mlatn", n), ("mdrive", n)):
            c_out += d[name].w * self._lookup(corner, name, "CJD_W", **bias)
        for name, bias in (("mlatp", p), ("mlatn", n)):
            c_out += d[name].w * self._lookup(corner, name, "CGG_W", **bias)
        # the gate-drain overlaps of the pair bridge the outputs, so they count twice for a difference
        for name, bias in (("mlatp", p), ("mlatn", n)):
            c_out += 2 * d[name].w * self._lookup(corner, name, "CGDO_W", **bias)
        c_out += d["mdrive"].w * self._lookup(corner, "mdrive", "CGDO_W", **n)
        gm = gds = 0.0
        for name, bias in (("mlatp", p), ("mlatn", n)):
            i = current(name, bias["vgs"], bias["vds"])
            gm += self._lookup(corner, name, "GM_ID", **bias) * i
            gds += self._lookup(corner, name, "GDS_ID", **bias) * i
        rise = current("mlatp", top - middle / 2, top - middle / 2)
        return {"c_out": c_out, "gm": gm - gds, "trip": middle, "top": top, "rise_current": rise}

    def clock_delay(self, corner):
        """From the middle of the latch edge until latchb has fallen halfway and the latch tail is on."""
        vdd = corners.get(corner).vdd
        d = self.devices
        load = (d["mtop"].w * self._lookup(corner, "mtop", "CGG_W", vds=0.05, vgs=vdd)
                + d["mclkn"].w * self._lookup(corner, "mclkn", "CJD_W", vds=vdd / 2, vgs=vdd)
                + d["mclkp"].w * self._lookup(corner, "mclkp", "CJD_W", vds=vdd / 2, vgs=0.05))
        pull = self._lookup(corner, "mclkn", "ID_W", vds=vdd / 2, vgs=vdd) * d["mclkn"].w
        return self.spec.comparator["latch_edge_ns"] * 1e-9 / 2 + load * vdd / 2 / pull

    def source(self, corner):
        """The HG integrator output once its integration phase has ended.

        C_f then closes the loop around the summing node alone, so the feedback factor is near 1
        and the output resistance is 1/(beta gm); the load is the output's own plus C_f in series
        with the summing node.
        """
        spec = self.spec
        figures = self.ota.figures(corner)
        c_f = spec.c_feedback
        c_sum = spec.capacitors["summing_parasitic_ff"] * 1e-15 + self.ota_input_capacitance(corner)
        beta = c_f / (c_f + c_sum)
        load = spec.c_output - spec.load["comparator_ff"] * 1e-15 + c_f * (1 - beta)
        resistance = 1.0 / (beta * figures["gm_us"] * 1e-6)
        return Source(resistance, load, resistance * load)

    def ota_input_capacitance(self, corner):
        op = self.ota.operating_point(corner)
        return 2.0 / 3.0 * op["min"]["cgg"]

    def input_capacitance(self, corner):
        """Gate capacitance of one input device in reset, at its threshold with the drain at vdd."""
        vdd = corners.get(corner).vdd
        vcm = self.spec.supply["vcm"]
        dev = self.devices["min"]
        pre = self.preamp(corner)
        vth = pre["vth"]
        return dev.w * self._lookup(corner, "min", "CGG_W", vds=vdd - (vcm - vth), vgs=vth)

    def kickback(self, corner):
        """Charge drawn from the input at the latch edge, and the step it leaves on the source."""
        vdd = corners.get(corner).vdd
        vcm = self.spec.supply["vcm"]
        dev = self.devices["min"]
        pre = self.preamp(corner)
        overlap = dev.w * self._lookup(corner, "min", "CGDO_W", vds=0.05, vgs=vcm)
        gate_on = dev.w * self._lookup(corner, "min", "CGG_W", vds=0.05, vgs=vcm)
        channel = gate_on - 2 * overlap
        grounded = self._lookup(corner, "min", "VTH", vds=0.05, vgs=vcm)
        charge = cmp.kickback_charge(channel, vcm - grounded, overlap, vcm - pre["vth"], overlap, vdd)
        source = self.source(corner)
        kick = cmp.kick_voltage(charge, source.capacitance + gate_on)
        return charge, kick, source

    def offset_allowance(self, corner):
        """Comparator offset the HG loop takes without leaving the OTA's swing at this corner."""
        spec = self.spec
        figures = self.ota.figures(corner)
        dac_step = spec.c_dac / spec.c_feedback * spec.supply["delta_vref"]
        # within its range an input moves the state by at most the DAC step in a cycle
        return cmp.offset_allowance(figures["swing_low_v"], figures["swing_high_v"], spec.supply["vcm"],
                                    dac_step, dac_step)

    def figures(self, corner):
        spec = self.spec.comparator
        vdd = corners.get(corner).vdd
        temperature = corners.get(corner).temp + 273.15
        d = self.devices
        pre = self.preamp(corner)
        release = self.release_voltage(corner)
        swing = vdd - release
        c_node = self.node_capacitance(corner)
        t_integrate = cmp.integration_time(c_node, swing, pre["current"])
        gain = cmp.preamp_gain(pre["gm_id"], swing)
        latch = self.latch(corner)
        tau = cmp.regeneration_tau(latch["c_out"], latch["gm"])
        t_rise = latch["c_out"] * latch["trip"] / latch["rise_current"]
        t_start = max(t_integrate, self.clock_delay(corner))
        v_final = FINAL_SHARE * vdd

        def decision(overdrive):
            return 1e9 * cmp.decision_time(overdrive, t_start + t_rise, gain, tau, v_final)

        mismatch = gmid.mismatch()
        avt_n, abeta_n = mismatch["nmos"]
        offset = cmp.offset_sigma(avt_n, d["min"].w * d["min"].l, abeta_n, pre["gm_id"],
                                  avt_n, d["mdrive"].w * d["mdrive"].l, gain)
        noise = cmp.noise_sigma(temperature, pre["gm_id"], c_node, swing)
        charge, kick, source = self.kickback(corner)
        allowance = self.offset_allowance(corner)
        return {
            "preamp_ua": pre["current"] * 1e6,
            "preamp_gm_id": pre["gm_id"],
            "node_ff": c_node * 1e15,
            "integrate_ns": t_integrate * 1e9,
            "preamp_gain": gain,
            "out_ff": latch["c_out"] * 1e15,
            "trip_v": latch["trip"],
            "clock_ns": self.clock_delay(corner) * 1e9,
            "rise_ns": t_rise * 1e9,
            "tau_ns": tau * 1e9,
            "decision_small_ns": decision(spec["overdrive_mv"] * 1e-3),
            "decision_large_ns": decision(spec["large_overdrive_v"]),
            "offset_sigma_mv": offset * 1e3,
            "offset_allowance_mv": allowance * 1e3,
            "noise_uv": noise * 1e6,
            "cin_ff": self.input_capacitance(corner) * 1e15,
            "kick_fc": charge * 1e15,
            "kick_mv": kick * 1e3,
            "source_kohm": source.resistance / 1e3,
            "source_pf": source.capacitance * 1e12,
            "recovery_ns": 1e9 * cmp.recovery_time(kick, source.tau, self.spec.ota_hg["settle_error"]
                                                   * self.spec.ota_hg["step_v"]),
        }

    def goals(self):
        """Each goal against its worst corner: (figure, corner, value, goal, met)."""
        spec = self.spec
        table = {c: self.figures(c) for c in CORNERS}
        rows = []
        for figure, sense, goal in (
                ("decision_small_ns", "max", spec.comparator["max_decision_ns"]
                 / spec.comparator["decision_margin"]),
                ("decision_large_ns", "max", spec.comparator["max_decision_ns"]
                 / spec.comparator["decision_margin"]),
                ("cin_ff", "max", spec.load["comparator_ff"])):
            corner, value = worst({c: table[c][figure] for c in CORNERS}, sense)
            rows.append((figure, corner, value, goal, value <= goal))
        spread = {c: spec.comparator["offset_sigmas"] * table[c]["offset_sigma_mv"]
                  - table[c]["offset_allowance_mv"] for c in CORNERS}
        corner, excess = worst(spread, "max")
        rows.append(("offset_sigmas_mv", corner,
                     spec.comparator["offset_sigmas"] * table[corner]["offset_sigma_mv"],
                     table[corner]["offset_allowance_mv"], excess <= 0))
        return rows

    def report(self):
        return "\n".join(report_lines(self.devices, {c: self.figures(c) for c in CORNERS}, self.goals(), 19))


def main(spec_path=None, out=None, rebuild=False, reports=None):
    from .. import ROOT, sizes
    from . import ota

    spec = Spec.read(spec_path or ROOT / "specs" / "channel.toml")
    tables = {corner: gmid.load(corner, rebuild=rebuild) for corner in CORNERS}
    design = ComparatorSizer(spec, tables, ota.OtaSizer(spec, tables).size()).size()
    text = design.report()
    print(text)
    report = Path(reports or ROOT / "build" / "sizing") / "comparator.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text + "\n")
    sizes.write(out or ROOT / "cells" / "comparator_sizes.toml", design.devices, None,
                generator="menos.sizing.comparator (make sizes)")
    unmet = [row for row in design.goals() if not row[4]]
    if unmet:
        raise SystemExit("sizing leaves goals unmet: " + ", ".join(f"{r[0]} at {r[1]}" for r in unmet))
    return design
