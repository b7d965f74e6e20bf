"""Sized netlists rendered from Jinja2 templates."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, sizes
from .sizes import CHANNEL_DEVICES, COMPARATOR_DEVICES, OTA_DEVICES
from .spec import Spec

TEMPLATES = Path(__file__).with_name("templates")

# Pins of the channel in the order of the plan's pin table
CHANNEL_PORTS = ("vdd", "vss", "vin", "vcm", "vcmo", "vrefp", "vrefn", "ibias", "phi1e", "phi2e",
                 "phia", "phib", "rst", "hold", "latch", "dac_hg", "dac_lg", "cmp_hg", "cmp_lg",
                 "vo_hg", "vo_lg", "trim0", "trim1", "trim2", "trim3")

# Pins of the capacitor arrays, top plates first
ARRAY_PORTS = {
    "hg": ("top", "sum", "out", "bs", "bd", "t0", "t1", "t2", "t3", "vss"),
    "lg": ("top", "sum", "out", "bs", "bd", "vss"),
}

# Pins of the modulators, the HG one with the trim bits
MODULATOR_PORTS = {
    "hg": ("vdd", "vss", "vin", "vcm", "vcmo", "vrefp", "vrefn", "ibias", "phi1e", "phi2e", "phia", "phiab",
           "phib", "rst", "hold", "holdb", "latch", "dac", "cmp", "vo", "trim0", "trim1", "trim2", "trim3"),
    "lg": ("vdd", "vss", "vin", "vcm", "vcmo", "vrefp", "vrefn", "ibias", "phi1e", "phi2e", "phia", "phiab",
           "phib", "rst", "hold", "holdb", "latch", "dac", "cmp", "vo"),
}
MODULATOR_OTAS = {"hg": "ota", "lg": "ota_lg"}

# Cell netlists that a deck of the channel takes, each defined before the cells that use it
CELLS = ("ota", "ota_lg", "comparator", "cap_array_hg", "cap_array_lg", "modulator_hg", "modulator_lg", "channel")

# Transistors the extracted channel may hold, one per finger (design review T2)
DEVICE_BUDGET = 160

# Each modulator's share of that budget: 160 less the nine clock inverter and bias devices of the
# channel, split in proportion to the 80 and 67 that the modulators' netlists held when it was set
CHANNEL_DEVICES_COUNT = 9
MODULATOR_SHARES = {"hg": 82, "lg": 69}

# cap_cmim at typical: 1.5 fF/um2 of area and 0.04 fF/um of perimeter (the kit's cmim_core)
CMIM_AREA_FF = 1.5
CMIM_PERIMETER_FF = 0.04
CMIM_GRID_UM = 0.005


class NetlistError(ValueError):
    pass


def _environment():
    # Imported here so the layout, run by the kit's Python without Jinja2, can import this module
    import jinja2

    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def device_card(entry):
    return f"{entry['model']} w={entry['w']:g}u l={entry['l']:g}u ng={entry['ng']}"


def _shown(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path.name


def _render(template, sizes_path, out_path, required, bias, **values):
    devices, _ = sizes.read(sizes_path, required=required, bias=bias)
    text = _environment().get_template(template).render(
        sizes=_shown(sizes_path), dev=lambda name: device_card(devices[name]), **values)
    if out_path is not None:
        Path(out_path).write_text(text)
    return text


def render_ota(sizes_path, out_path=None, name="ota"):
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise ValueError(f"subcircuit name must be lower-case letters, digits and underscores, got {name!r}")
    return _render("ota.spice.j2", sizes_path, out_path, OTA_DEVICES, bias=True, name=name)


def render_comparator(sizes_path, out_path=None):
    return _render("comparator.spice.j2", sizes_path, out_path, COMPARATOR_DEVICES, bias=False)


def cmim_side(capacitance_ff):
    """Side of the square cap_cmim of the given capacitance, on the layout grid."""
    if isinstance(capacitance_ff, bool) or not isinstance(capacitance_ff, (int, float)) \
            or not capacitance_ff > 0:
        raise ValueError(f"capacitance must be a positive number of fF, got {capacitance_ff!r}")
    # area a^2 and perimeter 4a
    side = (-4 * CMIM_PERIMETER_FF + math.sqrt((4 * CMIM_PERIMETER_FF) ** 2
                                               + 4 * CMIM_AREA_FF * capacitance_ff)) / (2 * CMIM_AREA_FF)
    return round(side / CMIM_GRID_UM) * CMIM_GRID_UM


def cmim_card(capacitance_ff):
    return _square_card(cmim_side(capacitance_ff))


def _square_card(side):
    return f"cap_cmim w={side:g}u l={side:g}u mm_ok=1"


def _units(spec, key):
    value = spec.capacitors[key]
    if value != int(value):
        raise NetlistError(f"[capacitors] {key} must be a whole number of units, got {value:g}")
    return int(value)


TRIM_PINS = tuple(port for port in CHANNEL_PORTS if port.startswith("trim"))
TRIM_KEYS = ("bits", "nominal_code", "lsb_side_um", "sample_side_um")


def trim_table(sizes_path):
    """The [trim] table of the channel's sizes file, as menos.sizing.trim wrote it."""
    path = Path(sizes_path)
    if not path.is_file():
        raise NetlistError(f"sizes file {path} is missing")
    try:
        table = tomllib.loads(path.read_text()).get("trim")
    except tomllib.TOMLDecodeError as err:
        raise NetlistError(f"{path} is not valid TOML: {err}") from err
    if not isinstance(table, dict):
        raise NetlistError(f"{path} has no [trim] table (make trim-sizes)")
    for key in TRIM_KEYS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise NetlistError(f"{path}: [trim] {key} must be a positive number, got {value!r}")
    if table["bits"] != len(TRIM_PINS):
        raise NetlistError(f"{path}: [trim] bits is {table['bits']}, the channel has {len(TRIM_PINS)} trim pins")
    return table


def cell_netlists(folder=ROOT / "cells"):
    """The committed cell netlists that a channel deck places before itself."""
    return [Path(folder) / f"{name}.spice" for name in CELLS]


@dataclass(frozen=True)
class Unit:
    """One cap_cmim of an array: its instance, group, plate nets and square side in um."""
    name: str
    group: str
    top: str
    bottom: str
    side: float

    @property
    def card(self):
        return f"{self.name} {self.top} {self.bottom} {_square_card(self.side)}"


def array_units(modulator, sizes_path=ROOT / "cells" / "channel_sizes.toml",
                spec_path=ROOT / "specs" / "channel.toml"):
    """The capacitor units of one modulator's array, in netlist order. Groups are s (C_s),
    d (C_dac), f (C_f) and t0 to t3 (the G trim bank's bits, HG only)."""
    if modulator not in ARRAY_PORTS:
        raise NetlistError(f"no capacitor array for modulator {modulator!r}")
    spec = Spec.read(spec_path)
    trim = trim_table(sizes_path)
    unit_side = cmim_side(spec.capacitors["unit_ff"])
    sample_side = trim["sample_side_um"] if modulator == "hg" else unit_side
    units = [Unit(f"XCs{index}", "s", "top", "bs", sample_side)
             for index in range(_units(spec, f"sample_units_{modulator}"))]
    units += [Unit(f"XCd{index}", "d", "top", "bd", unit_side) for index in range(_units(spec, "dac_units"))]
    units += [Unit(f"XCf{index}", "f", "sum", "out", unit_side)
              for index in range(_units(spec, "feedback_units"))]
    if modulator == "hg":
        for bit in range(int(trim["bits"])):
            units += [Unit(f"XCt{bit}_{index}", f"t{bit}", f"t{bit}", "bs", trim["lsb_side_um"])
                      for index in range(2 ** bit)]
    return units


def render_cap_array(modulator, sizes_path=ROOT / "cells" / "channel_sizes.toml",
                     spec_path=ROOT / "specs" / "channel.toml", out_path=None):
    """The capacitor array of one modulator, the cell that its layout draws.

    The array holds no dummy unit: the layout's dummies have both plates on vss, and LVS drops
    shorted dummies, so the vss pin is kept for them and for the extracted wiring. The hold
    capacitor matches nothing in the array and stays in the modulator, beside it.
    """
    units = array_units(modulator, sizes_path, spec_path)
    name = f"cap_array_{modulator}"
    text = _environment().get_template("cap_array.spice.j2").render(
        sources=", ".join(str(_shown(p)) for p in (sizes_path, spec_path)),
        name=name, ports=" ".join(ARRAY_PORTS[modulator]), modulator=modulator.upper(),
        units=units)
    check_ports(text, name, ARRAY_PORTS[modulator])
    if out_path is not None:
        Path(out_path).write_text(text)
    return text


def render_modulator(modulator, sizes_path=ROOT / "cells" / "channel_sizes.toml",
                     spec_path=ROOT / "specs" / "channel.toml", out_path=None):
    """One modulator: its switches and hold capacitor around the array, OTA and comparator cells."""
    if modulator not in MODULATOR_PORTS:
        raise NetlistError(f"no modulator {modulator!r}")
    spec = Spec.read(spec_path)
    devices, _ = sizes.read(sizes_path, required=CHANNEL_DEVICES, bias=True)
    trim = trim_table(sizes_path)
    name = f"modulator_{modulator}"
    text = _environment().get_template("modulator.spice.j2").render(
        sources=", ".join(str(_shown(p)) for p in (sizes_path, spec_path)),
        name=modulator, trim=modulator == "hg", trim_bits=int(trim["bits"]), trim_pins=" ".join(TRIM_PINS),
        array=f"cap_array_{modulator}", array_ports=" ".join(ARRAY_PORTS[modulator]),
        ota=MODULATOR_OTAS[modulator], hold_cap=cmim_card(spec.load["residue_hold_ff"]),
        dev=lambda device: device_card(devices[device]))
    check_ports(text, name, MODULATOR_PORTS[modulator])
    if out_path is not None:
        Path(out_path).write_text(text)
    return text


def render_channel(sizes_path, spec_path, out_path=None, cells=ROOT / "cells"):
    """The channel: the two modulator cells, the shared clock inverters and the bias branch.
    cells holds the OTA and comparator netlists that the modulators instantiate, which count in its
    budget; the arrays and the modulators are rendered from the same inputs."""
    devices, _ = sizes.read(sizes_path, required=CHANNEL_DEVICES, bias=True)
    modulators = [{"name": "hg", "trim": True}, {"name": "lg", "trim": False}]
    text = _environment().get_template("channel.spice.j2").render(
        sources=", ".join(str(_shown(p)) for p in (sizes_path, spec_path)),
        modulators=modulators,
        ports=" ".join(CHANNEL_PORTS),
        trim_pins=" ".join(TRIM_PINS),
        dev=lambda name: device_card(devices[name]))
    check_ports(text, "channel", CHANNEL_PORTS)
    below = []
    for modulator in ARRAY_PORTS:
        below += [render_cap_array(modulator, sizes_path, spec_path),
                  render_modulator(modulator, sizes_path, spec_path)]
    used = [Path(cells) / f"{name}.spice" for name in ("ota", "ota_lg", "comparator")]
    count = transistor_count("channel", text, *used, *below)
    if count > DEVICE_BUDGET:
        raise NetlistError(f"the channel holds {count} transistors, over the budget of {DEVICE_BUDGET}")
    if out_path is not None:
        Path(out_path).write_text(text)
    return text


def check_ports(text, name, ports):
    """The subcircuit's pins must be exactly ports, in that order."""
    for line in _joined(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            missing = [port for port in ports if port not in words[2:]]
            if missing:
                raise NetlistError(f"subcircuit {name} lacks the pins {', '.join(missing)}")
            if tuple(words[2:]) != tuple(ports):
                raise NetlistError(f"subcircuit {name} has the pins {' '.join(words[2:])}, "
                                   f"not {' '.join(ports)}")
            return
    raise NetlistError(f"the netlist has no subcircuit {name}")


def transistor_count(top, *netlists):
    """Transistors that extraction will find in subcircuit top: one for each finger. netlists are
    texts or paths that define top and every subcircuit below it."""
    bodies = {}
    for netlist in netlists:
        if isinstance(netlist, Path):
            if not netlist.is_file():
                raise NetlistError(f"netlist {netlist} is missing")
            netlist = netlist.read_text()
        bodies.update(_subcircuits(netlist))
    if top not in bodies:
        raise NetlistError(f"no subcircuit {top} in the netlists given")
    return _fingers(bodies, top, [])


def _subcircuits(text):
    bodies, current = {}, None
    for line in _joined(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            bodies[current].append(words)
    if not bodies:
        raise NetlistError("a netlist holds no subcircuit")
    return bodies


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def _fingers(bodies, name, stack):
    if name in stack:
        raise NetlistError(f"subcircuit {name} instantiates itself")
    count = 0
    for words in bodies[name]:
        models = [w for w in words[1:] if "=" not in w]
        model = models[-1]
        if model in sizes.MODELS:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            if "ng" not in params:
                raise NetlistError(f"{words[0]} in {name} has no ng")
            count += int(params["ng"])
        elif model in bodies:
            count += _fingers(bodies, model, stack + [name])
        elif model != "cap_cmim":
            raise NetlistError(f"{words[0]} in {name} instantiates {model}, which is neither a kit "
                             f"device nor a subcircuit of the netlist")
    return count
