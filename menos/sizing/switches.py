"""Sizing of the modulators' switches and clock inverter from the switch tables."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import corners, equations
from ..spec import Spec
from . import ota as ota_sizing

CORNERS = ota_sizing.CORNERS
MODULATORS = ("hg", "lg")
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS = {"nmos": 0.45, "pmos": 0.4}

# Transmission gates keep their PMOS twice as wide as their NMOS
PMOS_RATIO = 2.0

# Widths: the NMOS of a group, from the smallest finger up in steps of STEP, at most MOST_UM a
# finger and FINGERS fingers, since every finger is one extracted transistor
SMALLEST_UM = 1.0
STEP = 1.1
MOST_UM = 12.0
FINGERS = 2
GRID_UM = 0.05

# The switch groups and the devices of each; a group is widened as one
GROUPS = {
    "input": {"input_n": "nmos", "input_p": "pmos"},
    "plate": {"plate_cm": "nmos"},
    "ref": {"ref_n": "nmos", "ref_p": "pmos"},
    "dac": {"dac_n": "nmos", "dac_p": "pmos"},
    "top_cm": {"top_cm": "nmos"},
    "top_sum": {"top_sum": "nmos"},
}

# Clock inverter of phiab, whose load is every PMOS of the input and DAC gates
INVERTER = {"invn": "nmos", "invp": "pmos"}
BEGIN = "# BEGIN switches: written by menos.sizing.switches (make sizes), do not edit by hand"
END = "# END switches"


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    """One phase of one modulator: the node voltages that its switches see, from vcm."""
    name: str
    modulator: str
    phase: str           # "integration" or "sampling"
    inverted: bool
    vin: float           # input on the C_s bottom plate
    dac: float           # reference on the C_dac bottom plate


def cases(spec, gains):
    """The steps of the settle bench (1 V in cycle 7 either way) and the phases of the normal
    cycles at the same input."""
    d = spec.supply["delta_vref"]
    out = []
    for modulator in MODULATORS:
        g = gains[modulator]
        for direction, sign in (("up", 1.0), ("back", -1.0)):
            # in cycle 7 the DAC gives a step of the step's sign and the input the rest
            dac_step = gains["dac"]
            u = -sign * (1.0 - dac_step) / g
            ref = -sign * d
            out.append(Case(f"{modulator}_{direction}_step", modulator, "integration", True, u, ref))
            out.append(Case(f"{modulator}_{direction}_normal", modulator, "integration", False, u, ref))
            out.append(Case(f"{modulator}_{direction}_sampling", modulator, "sampling", False, u, ref))
    return out


@dataclass
class Sizes:
    """NMOS width of every group; the PMOS of a gate takes PMOS_RATIO times it."""
    groups: dict
    inverter: float = SMALLEST_UM

    def devices(self):
        out = {}
        for group, members in GROUPS.items():
            for name, kind in members.items():
                out[name] = device(kind, self.groups[group] * (PMOS_RATIO if kind == "pmos" else 1.0))
        for name, kind in INVERTER.items():
            out[name] = device(kind, self.inverter * (PMOS_RATIO if kind == "pmos" else 1.0))
        return out


def device(kind, width):
    fingers = max(1, math.ceil(width / MOST_UM - 1e-9))
    finger = GRID_UM * math.ceil(width / fingers / GRID_UM - 1e-9)
    return ota_sizing.Device(kind, round(finger * fingers, 4), LENGTHS[kind], fingers)


class Network:
    """Resistances and time constants of the switch paths at one corner."""

    def __init__(self, spec, table, corner, devices, modulator):
        self.spec = spec
        self.table = table
        self.vdd = corners.get(corner).vdd
        self.vcm = spec.supply["vcm"]
        self.devices = devices
        self.c_f = spec.c_feedback
        self.c_s = spec.c_sample(modulator)
        self.c_dac = spec.c_dac

    def resistance(self, names, volts):
        """Parallel on-resistance of devices at a node voltage (V, absolute)."""
        volts = min(max(volts, 0.0), self.vdd - 0.02)
        conductance = sum(self.table.lookup(self.devices[n].kind, "g_on", volts) * self.devices[n].w
                          for n in names)
        if conductance <= 0:
            raise SwitchError(f"{', '.join(names)} do not conduct at {volts:.3f} V")
        return 1.0 / conductance

    def branches(self, case):
        """(resistance on C_s, on C_dac, of the top plate switch) in the phase of case."""
        vin, ref = self.vcm + case.vin, self.vcm + case.dac
        source = self.resistance(["input_n", "input_p"], vin)
        plate = self.resistance(["plate_cm"], self.vcm)
        reference = self.resistance(["ref_p"] if case.dac > 0 else ["ref_n"], ref)
        dac = reference + self.resistance(["dac_n", "dac_p"], ref)
        if case.phase == "sampling":
            return source, dac, self.resistance(["top_cm"], self.vcm)
        top = self.resistance(["top_sum"], self.vcm)
        if case.inverted:
            return source, dac, top
        return plate, plate, top

    def tau(self, case):
        """Charge-weighted time constant of the two branches of a phase."""
        r_s, r_dac, r_top = self.branches(case)
        q_s = self.c_s * abs(case.vin)
        q_dac = self.c_dac * abs(case.dac)
        tau_s = (r_s + r_top) * self.c_s
        tau_dac = (r_dac + r_top) * self.c_dac
        return (q_s * tau_s + q_dac * tau_dac) / (q_s + q_dac)


def inverter_edge(table, corner, devices, load):
    """10 to 90% edge of the phiab inverter into its load, at its weaker device's mid-rail resistance."""
    vdd = corners.get(corner).vdd
    resistance = max(1.0 / (table.lookup(devices[n].kind, "g_on", vdd / 2) * devices[n].w) for n in INVERTER)
    return 2.2 * resistance * load


def phiab_load(table, corner, devices):
    """Gate capacitance on phiab: the PMOS of the input and DAC gates of both modulators, and the
    inverter's own drains."""
    vcm = 1.65
    gates = 2 * sum(table.lookup("pmos", "c_gate", vcm) * devices[n].w for n in ("input_p", "dac_p"))
    own = sum(table.lookup(devices[n].kind, "c_junction", vcm) * devices[n].w for n in INVERTER)
    return gates + own


# Each phase's charge passes a bottom plate switch and the top plate switch in series with its
# capacitor; the phase's time constant is the charge-weighted mean of its two branches, and it adds
# to the OTA's closed-loop tau. The sizer widens the group that buys the most per um2 of gate until
# every path at every corner is within tau_share of that tau.
class SwitchSizer:
    def __init__(self, spec: Spec, switch_tables, ota_taus, gains):
        """ota_taus holds the closed-loop tau of each OTA at each corner, {modulator: {corner: s}}."""
        missing = [c for c in CORNERS if c not in switch_tables]
        if missing:
            raise SwitchError(f"no switch table for the corners {', '.join(missing)}")
        for modulator in MODULATORS:
            for corner in CORNERS:
                tau = ota_taus.get(modulator, {}).get(corner)
                if not isinstance(tau, float) or not math.isfinite(tau) or tau <= 0:
                    raise SwitchError(f"no OTA tau for {modulator} at {corner}")
        self.spec = spec
        self.tables = switch_tables
        self.ota_taus = ota_taus
        self.cases = cases(spec, gains)
        self.share = spec.switches["tau_share"]

    def taus(self, sizes):
        """{(case, corner): (switch tau, allowed)} for every case at every corner."""
        devices = sizes.devices()
        out = {}
        for corner in CORNERS:
            networks = {m: Network(self.spec, self.tables[corner], corner, devices, m) for m in MODULATORS}
            for case in self.cases:
                out[(case.name, corner)] = (networks[case.modulator].tau(case),
                                            self.share * self.ota_taus[case.modulator][corner])
        return out

    def excess(self, sizes):
        return sum(max(0.0, tau / allowed - 1.0) for tau, allowed in self.taus(sizes).values())

    def injection_ok(self, sizes):
        goal = self.spec.switches["injection_goal_mv"]
        return all(costs(self.spec, self.tables[c], c, sizes)["injection_mv"] <= goal for c in CORNERS)

    @staticmethod
    def gate_area(sizes):
        return sum(dev.w * dev.l for name, dev in sizes.devices().items() if name not in INVERTER)

    def size(self, most_steps=400):
        sizes = Sizes({group: SMALLEST_UM for group in GROUPS})
        steps = 0
        while (excess := self.excess(sizes)) > 0:
            if steps == most_steps:
                raise SwitchError(f"the switches do not meet their share of tau in {most_steps} steps")
            best = None
            for group in GROUPS:
                wider = Sizes(dict(sizes.groups, **{group: sizes.groups[group] * STEP}))
                if wider.groups[group] > FINGERS * MOST_UM or not self.injection_ok(wider):
                    continue
                gain = (excess - self.excess(wider)) / (self.gate_area(wider) - self.gate_area(sizes))
                if gain > 0 and (best is None or gain > best[0]):
                    best = (gain, wider)
            if best is None:
                raise SwitchError("no switch can be widened further, and a path is still too slow")
            sizes = best[1]
            steps += 1
        sizes.groups = {g: device("nmos", w).w for g, w in sizes.groups.items()}
        sizes.inverter = self.inverter(sizes)
        return sizes

    def inverter(self, sizes):
        """The narrowest inverter whose phiab edge meets the goal at every corner."""
        goal = self.spec.switches["edge_goal_ns"] * 1e-9
        width = SMALLEST_UM
        while width <= FINGERS * MOST_UM:
            trial = Sizes(sizes.groups, width).devices()
            if all(inverter_edge(self.tables[c], c, trial, phiab_load(self.tables[c], c, trial)) <= goal
                   for c in CORNERS):
                return device("nmos", width).w
            width *= STEP
        raise SwitchError("no inverter of two fingers drives phiab within the edge goal")


def table(sizes):
    """The switches' block of the channel's sizes file, between its marker lines."""
    lines = [BEGIN]
    for name, dev in sizes.devices().items():
        lines += [f"[device.{name}]", f'model = "{MODELS[dev.kind]}"', f"w = {dev.w:g}", f"l = {dev.l:g}",
                  f"ng = {dev.ng}", ""]
    lines[-1] = END
    return "\n".join(lines) + "\n"


def edited(text, sizes):
    start, end = text.find(BEGIN), text.find(END)
    if start < 0 or end < start:
        raise SwitchError("the sizes file has no switches block between its marker lines")
    return text[:start] + table(sizes) + text[end + len(END) + 1:]


def ota_taus(designs):
    """The closed-loop tau of each sized OTA at each corner, {modulator: {corner: s}}."""
    return {m: {c: designs[m].figures(c)["tau_ns"] * 1e-9 for c in CORNERS} for m in MODULATORS}


def design_gains(spec, trim):
    """Input and DAC gains of each integrator per cycle, relative to C_f, at the nominal trim code."""
    caps = spec.capacitors
    feedback = caps["feedback_units"] * caps["unit_ff"]
    hg = caps["sample_units_hg"] * trim["sample_ff"] + trim["nominal_code"] * trim["lsb_ff"]
    return {"hg": hg / feedback, "lg": caps["sample_units_lg"] * caps["unit_ff"] / feedback,
            "dac": caps["dac_units"] * caps["unit_ff"] * spec.supply["delta_vref"] / feedback}


def worst_taus(sizer, sizes):
    """The slowest switch path of each modulator at each corner, {modulator: {corner: s}}."""
    taus = sizer.taus(sizes)
    by_case = {case.name: case.modulator for case in sizer.cases}
    out = {m: {c: 0.0 for c in CORNERS} for m in MODULATORS}
    for (name, corner), (tau, _) in taus.items():
        modulator = by_case[name]
        out[modulator][corner] = max(out[modulator][corner], tau)
    return out


def costs(spec, table, corner, sizes):
    """What width costs at one corner. The top plate switches open on nodes at vcm, and half of
    their channel charge (gate capacitance times overdrive) stays on the top plates or reaches the
    summing node, so each adds a fixed charge to every cycle. The loop takes it as an input offset
    of that charge over C_s, largest in LG, which calibration removes but which moves the input
    range. The estimate leaves out the clock's feedthrough through the overlaps, which the settle
    bench shows adding about half as much again. The bottom plate switches open after them and
    leave no charge in the integrator. The PMOS of the input and DAC gates load the phiab
    inverter."""
    devices = sizes.devices()
    vdd = corners.get(corner).vdd
    vcm = spec.supply["vcm"]
    gate = {name: table.lookup(dev.kind, "c_gate", vcm) * dev.w for name, dev in devices.items()}
    overdrive = max(0.0, vdd - vcm - table.lookup("nmos", "vth", vcm))
    offset = {name: gate[name] * overdrive / 2 / spec.c_feedback for name in ("top_cm", "top_sum")}
    charge = sum(gate[name] * overdrive / 2 for name in ("top_cm", "top_sum"))
    smallest = min(spec.c_sample(m) for m in MODULATORS)
    load = phiab_load(table, corner, devices)
    return {"gate_ff": {n: c * 1e15 for n, c in gate.items()},
            "offset_mv": {n: v * 1e3 for n, v in offset.items()},
            "injection_mv": charge / smallest * 1e3,
            "phiab_load_ff": load * 1e15,
            "phiab_edge_ns": inverter_edge(table, corner, devices, load) * 1e9}


def report(spec, sizer, sizes, designs):
    """Sizes, the slowest path and its share of the OTA's tau, the settling prediction with the
    switches, the halved-tail prediction and the costs, at each corner."""
    lines = ["device     model          w/um     l/um  ng"]
    for name, dev in sizes.devices().items():
        lines.append(f"{name:10s} {MODELS[dev.kind]:13s} {dev.w:8.2f} {dev.l:6.2f} {dev.ng:3d}")
    taus = sizer.taus(sizes)
    worst = worst_taus(sizer, sizes)
    lines += ["", "slowest path                 " + "".join(f"{c:>10s}" for c in CORNERS)]
    for modulator in MODULATORS:
        names = [case.name for case in sizer.cases if case.modulator == modulator]
        slowest = [max(names, key=lambda n: taus[(n, c)][0]) for c in CORNERS]
        lines.append(f"{modulator} switch tau_ns              " + "".join(f"{worst[modulator][c] * 1e9:10.3f}" for c in CORNERS))
        lines.append(f"{modulator} share of OTA tau           " + "".join(
            f"{worst[modulator][c] / sizer.ota_taus[modulator][c]:10.3f}" for c in CORNERS))
        lines.append(f"{modulator} slowest                    " + "".join(f"{n[len(modulator) + 1:]:>10.10s}" for n in slowest))
    lines += ["", "settling of a 1 V step (ns)  " + "".join(f"{c:>10s}" for c in CORNERS)]
    for modulator in MODULATORS:
        design = designs[modulator]
        design.switch_tau = worst[modulator]
        lines.append(f"{modulator} OTA and switches           " + "".join(
            f"{design.figures(c)['settle_ns']:10.3f}" for c in CORNERS))
        lines.append(f"{modulator} halved tail                " + "".join(
            f"{design.figures(c, tail_scale=0.5)['settle_ns']:10.3f}" for c in CORNERS))
    lines += ["", "cost                         " + "".join(f"{c:>10s}" for c in CORNERS)]
    table_costs = {c: costs(spec, sizer.tables[c], c, sizes) for c in CORNERS}
    for name in ("top_cm", "top_sum"):
        lines.append(f"{name} offset_mv per cycle      "[:29] + "".join(
            f"{table_costs[c]['offset_mv'][name]:10.3f}" for c in CORNERS))
    lines.append("input offset_mv per cycle   " + "".join(f"{table_costs[c]['injection_mv']:10.3f}" for c in CORNERS))
    lines.append("phiab load_ff               " + "".join(f"{table_costs[c]['phiab_load_ff']:10.1f}" for c in CORNERS))
    lines.append("phiab edge_ns               " + "".join(f"{table_costs[c]['phiab_edge_ns']:10.3f}" for c in CORNERS))
    return "\n".join(lines)


def size_channel(spec, designs, trim, switch_tables=None):
    """Sized switches for the OTA designs {modulator: Design}, with their sizer."""
    from .. import gmid

    tables = switch_tables or {c: gmid.load_switch(c) for c in CORNERS}
    sizer = SwitchSizer(spec, tables, ota_taus(designs), design_gains(spec, trim))
    return sizer, sizer.size()


def main(spec_path, designs, trim, channel_text, reports=None):
    """The channel sizes file's text with the switches sized for designs, and their report."""
    from .. import ROOT

    spec = Spec.read(spec_path)
    sizer, sizes = size_channel(spec, designs, trim)
    text = report(spec, sizer, sizes, designs)
    print(f"Switches\n{text}\n")
    path = Path(reports or ROOT / "build" / "sizing") / "switches.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    return edited(channel_text, sizes)
