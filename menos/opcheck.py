"""The OTA's DC gain and GBW from its simulated operating point, and bench runs on the schematic."""

import math
from pathlib import Path

from . import ROOT, corners, equations, spice

PARAMETERS = ("gm", "gds", "ids", "cgg")
DEVICES = {"xmin2": "nmos", "xmps2": "pmos", "xmpc2": "pmos", "xmnc2": "nmos", "xmnm1": "nmos",
           "xmnm2": "nmos"}


def header(corner, cells=ROOT / "cells" / "ota.spice", seed=None):
    """Model, temperature and supply lines for a bench deck, as signoff would put them.

    cells is one netlist or a list of them. With a seed the MOS models carry the kit's mismatch,
    drawn from that seed.
    """
    mos = corner.mos_lib if seed is None else f"{corner.mos_lib}_mismatch"
    cells = [cells] if isinstance(cells, (str, Path)) else list(cells)
    return "\n".join([
        f"* run at {corner.name}" + ("" if seed is None else f", mismatch seed {seed}"),
        f".lib cornerMOShv.lib {mos}",
        *([] if seed is None else [f".option seed={seed}"]),
        f".lib cornerCAP.lib {corner.cap_lib}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        *[f".include {Path(cell).resolve()}" for cell in cells],
        "",
    ])


def run_bench(deck_path, corner_name, workdir, cells=ROOT / "cells" / "ota.spice", seed=None):
    """Run a signoff-style bench deck on the schematic at one corner and return its figures."""
    corner = corners.get(corner_name)
    lines = Path(deck_path).read_text().splitlines()
    if not lines:
        raise spice.SpiceError(f"{deck_path} is empty")
    text = lines[0] + "\n" + header(corner, cells, seed) + "\n".join(lines[1:]) + "\n"
    return spice.parse_figures(spice.ngspice(text, workdir, name="bench"))


def operating_point(corner_name, workdir, cells=ROOT / "cells" / "ota.spice"):
    """Small-signal parameters of the signal-path devices in the ota_ac network."""
    corner = corners.get(corner_name)
    prints = []
    for device, kind in DEVICES.items():
        for parameter in PARAMETERS:
            prints.append(f"print @n.xdut.{device}.nsg13_hv_{kind}[{parameter}]")
    deck = "\n".join([
        "ota operating point",
        header(corner, cells),
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vcm inp 0 1.65",
        "iref vdd ibias 5u",
        "xdut vdd vss inp inn out ibias ota",
        "lfb out inn 1e9",
        ".control",
        "op",
        *prints,
        ".endc",
        ".end",
    ])
    figures = spice.parse_figures(spice.ngspice(deck, workdir, name="op"))
    op = {}
    for device, kind in DEVICES.items():
        op[device] = {}
        for parameter in PARAMETERS:
            key = f"@n.xdut.{device}.nsg13_hv_{kind}[{parameter}]"
            if key not in figures:
                raise spice.SpiceError(f"operating point lacks {key}")
            op[device][parameter] = abs(figures[key])
    return op


def dc_gain_db(op):
    """gm of the input device times the cascoded output resistance, both halves in parallel."""
    for device in DEVICES:
        if device not in op:
            raise KeyError(f"operating point lacks {device}")
    r_out = equations.fc_output_resistance(
        op["xmpc2"]["gm"], op["xmpc2"]["gds"], op["xmps2"]["gds"], op["xmin2"]["gds"],
        op["xmnc2"]["gm"], op["xmnc2"]["gds"], op["xmnm2"]["gds"])
    return equations.dc_gain_db(op["xmin2"]["gm"], r_out)


def gbw_mhz(op, c_feedback, c_sum, c_load):
    """Open-loop unity-gain frequency with the feedback network seen from the output.

    Half of the signal current passes the mirror, whose pole at gm/(2 pi Cgg) of the two mirror
    devices pulls the crossing down, so the crossing is solved with that doublet included.
    """
    if min(c_feedback, c_sum, c_load) <= 0:
        raise ValueError("capacitances must be positive")
    c_out = c_load + c_feedback * c_sum / (c_feedback + c_sum)
    mirror = op["xmnm1"]["gm"] / (2 * math.pi * (op["xmnm1"]["cgg"] + op["xmnm2"]["cgg"]))
    gm = op["xmin2"]["gm"]

    def magnitude(f):
        doublet = abs((1 + 1 / complex(1, f / mirror)) / 2)
        return gm / (2 * math.pi * f * c_out) * doublet

    low, high = 1e3, 1e11
    if magnitude(low) < 1 or magnitude(high) > 1:
        raise ValueError("no unity-gain crossing between 1 kHz and 100 GHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return low / 1e6
