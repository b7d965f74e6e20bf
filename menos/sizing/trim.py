"""Sizing of the G trim bank: binary-weighted cap_cmim units on the HG sampling capacitance."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import KIT, ROOT, corners
from ..conversion import Nominal
from ..netlist import CMIM_AREA_FF, CMIM_GRID_UM, CMIM_PERIMETER_FF, cmim_side
from ..spec import Spec

# Pins of the channel that carry the code
PINS = 4

BEGIN = "# [trim] is written by menos.sizing.trim (make trim-sizes) from specs/channel.toml and the kit"
END = "# end of [trim]"


class TrimError(ValueError):
    pass


@dataclass
class Kit:
    min_width_um: float     # MIM.a
    min_area_um2: float     # MIM.f
    mismatch: float         # relative sigma of a 1 um2 capacitor

    @classmethod
    def read(cls, root):
        """The MIM rules from the kit's DRC deck and the mismatch from its model library."""
        root = Path(root)
        rules = root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
        models = root / "libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
        for path in (rules, models):
            if not path.is_file():
                raise TrimError(f"kit file {path} is missing")
        text = rules.read_text()
        width = re.search(r"MIM\.ext_width\(([\d.]+)\.um", text)
        area = re.search(r'MIM\.ext_with_area\(\[\["<", ([\d.]+)\.um2\]\]\)', text)
        text = models.read_text()
        sigma = re.search(r"cap_carea_mm\s*=\s*'agauss\(1,\s*([\d.eE+-]+),\s*\(mm_ok", text)
        scale = "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'"
        if width is None or area is None:
            raise TrimError(f"{rules.name} gives no MIM width or area rule")
        if sigma is None or scale not in text:
            raise TrimError(f"{models.name} gives no cap_cmim mismatch in the form expected")
        return cls(float(width.group(1)), float(area.group(1)), float(sigma.group(1)))


def capacitance_ff(side_um):
    return CMIM_AREA_FF * side_um ** 2 + CMIM_PERIMETER_FF * 4 * side_um


def sigma_ff(side_um, kit):
    """Mismatch of one square cap_cmim, as the kit's model draws it."""
    return capacitance_ff(side_um) * kit.mismatch / side_um


def smallest_side(kit):
    side = max(kit.min_width_um, math.sqrt(kit.min_area_um2))
    return math.ceil(side / CMIM_GRID_UM - 1e-9) * CMIM_GRID_UM


def _spread(count, side, kit):
    """Relative sigma of count equal units in parallel."""
    return sigma_ff(side, kit) / (math.sqrt(count) * capacitance_ff(side))


@dataclass
class Bank:
    bits: int
    nominal_code: int
    lsb_side_um: float
    lsb_ff: float
    sample_side_um: float       # each HG C_s unit, made smaller by the bank at its nominal code
    sample_ff: float
    lsb_gain_ratio: float       # G moved by one LSB
    nominal_gain_ratio: float   # G at the nominal code, from the drawn sides
    sigma_pct: float            # of G, from the mismatch of every unit
    systematic_pct: float       # of G, from the OTAs' finite gain (signed)
    needed_pct: float           # range needed on each side
    range_pct: tuple            # reached below and above nominal
    budget_pct: float           # G error the reconstruction allows after trim
    step_tolerance: float


def size(spec: Spec, kit: Kit):
    caps = spec.capacitors
    trim = spec.trim
    unit = caps["unit_ff"]
    units_hg = int(caps["sample_units_hg"])
    gain_ratio = caps["sample_units_hg"] / caps["sample_units_lg"]

    lsb_side = smallest_side(kit)
    lsb = capacitance_ff(lsb_side)
    unit_side = cmim_side(unit)

    # Each modulator's charge gain falls short by 1/(A beta), and HG has the smaller beta.
    systematic = 0.0
    for mod, sign in (("hg", -1), ("lg", 1)):
        beta, _ = spec.beta_and_load(0.0, mod)
        systematic += sign / (10 ** (spec.ota(mod)["dc_gain_goal_db"] / 20) * beta)

    bits = int(trim["bits"])
    while True:
        nominal_code = 2 ** (bits - 1)
        sample_ff = unit - nominal_code * lsb / units_hg
        sample_side = cmim_side(sample_ff)
        drawn_hg = units_hg * capacitance_ff(sample_side) + nominal_code * lsb

        relative = [math.sqrt(units_hg * sigma_ff(sample_side, kit) ** 2
                              + nominal_code * sigma_ff(lsb_side, kit) ** 2) / drawn_hg,
                    _spread(int(caps["feedback_units"]), unit_side, kit),
                    _spread(int(caps["sample_units_lg"]), unit_side, kit),
                    _spread(int(caps["feedback_units"]), unit_side, kit)]
        sigma = math.sqrt(sum(r ** 2 for r in relative))
        needed = trim["range_sigmas"] * sigma + abs(systematic)
        below = nominal_code * lsb / drawn_hg
        above = (2 ** bits - 1 - nominal_code) * lsb / drawn_hg
        if min(below, above) >= needed:
            break
        bits += 1
        if bits > PINS:
            raise TrimError(f"the bank needs more than {PINS} bits to reach {needed * 100:.3f}% of G "
                            f"with an LSB of {lsb:.3f} fF, and the channel has {PINS} trim pins")

    nominal = Nominal.from_spec(spec, corners.row_limit("reconstruction_error"))
    hg_half_range = nominal.full_scale / 2 / gain_ratio
    drawn_lg = caps["sample_units_lg"] * capacitance_ff(unit_side)
    return Bank(bits=bits, nominal_code=nominal_code, lsb_side_um=lsb_side, lsb_ff=lsb,
                sample_side_um=sample_side, sample_ff=capacitance_ff(sample_side),
                lsb_gain_ratio=lsb / drawn_lg, nominal_gain_ratio=drawn_hg / drawn_lg,
                sigma_pct=sigma * 100, systematic_pct=systematic * 100, needed_pct=needed * 100,
                range_pct=(-below * 100, above * 100),
                budget_pct=nominal.threshold / hg_half_range * 100,
                step_tolerance=trim["step_tolerance"])


def table(bank: Bank):
    """The [trim] table of the channel's sizes file, between its marker lines."""
    lines = [
        BEGIN,
        "[trim]",
        f"bits = {bank.bits}",
        f"nominal_code = {bank.nominal_code}",
        f"lsb_side_um = {bank.lsb_side_um:.3f}",
        f"lsb_ff = {bank.lsb_ff:.4f}",
        f"sample_side_um = {bank.sample_side_um:.3f}",
        f"sample_ff = {bank.sample_ff:.4f}",
        f"lsb_gain_ratio = {bank.lsb_gain_ratio:.6f}",
        f"nominal_gain_ratio = {bank.nominal_gain_ratio:.6f}",
        f"sigma_pct = {bank.sigma_pct:.4f}",
        f"systematic_pct = {bank.systematic_pct:.4f}",
        f"needed_pct = {bank.needed_pct:.4f}",
        f"range_pct = [{bank.range_pct[0]:.4f}, {bank.range_pct[1]:.4f}]",
        f"budget_pct = {bank.budget_pct:.4f}",
        f"step_tolerance = {bank.step_tolerance:g}",
        END,
    ]
    return "\n".join(lines) + "\n"


def edited(sizes_path, bank, template=None):
    """The sizes file's text with a new [trim] table; a missing file is taken from template if given."""
    path = Path(sizes_path)
    source = path if path.is_file() or template is None else Path(template)
    if not source.is_file():
        raise TrimError(f"sizes file {source} is missing")
    text = source.read_text()
    start, end = text.find(BEGIN), text.find(END)
    if (start < 0) != (end < 0) or end < start:
        raise TrimError(f"{source}: the [trim] markers are broken")
    if start < 0:
        return text.rstrip("\n") + "\n\n" + table(bank)
    return text[:start] + table(bank) + text[end + len(END):].lstrip("\n")


def write(sizes_path, bank, template=None):
    """Replace the [trim] table of the sizes file, or append it; the rest stays as it is."""
    text = edited(sizes_path, bank, template)
    Path(sizes_path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menos.sizing.trim")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "channel.toml"))
    parser.add_argument("--sizes", default=str(ROOT / "cells" / "channel_sizes.toml"))
    args = parser.parse_args(argv)
    from ..spice import kit_dir

    bank = size(Spec.read(args.spec), Kit.read(kit_dir(KIT)))
    write(args.sizes, bank)
    print(f"trim bank: {bank.bits} bits, LSB {bank.lsb_ff:.3f} fF "
          f"({bank.lsb_gain_ratio / bank.nominal_gain_ratio * 100:.3f}% of G), range {bank.range_pct[0]:+.2f}% to {bank.range_pct[1]:+.2f}% for "
          f"{bank.needed_pct:.3f}% needed, budget {bank.budget_pct:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
