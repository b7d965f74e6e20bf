"""Own test of the channel's XSPICE logic: a few pixels at tt held to the cycle model."""

import argparse
import re
import sys
from pathlib import Path

from . import ROOT, conversion, corners, netlist, opcheck, spice
from .spec import Spec

DECK = ROOT / "benches" / "conversion.sp"
CELLS = netlist.cell_netlists()

# (v_r, v_s) from vcm in V, all inside the HG range so that neither integrator clips: a sign case,
# v_r = v_s twice, and pixels in a row whose last decisions differ (design review R1 and R2)
POINTS = [(0.15, -0.15), (0.1, 0.1), (-0.2, 0.1), (0.25, -0.2), (-0.05, 0.2), (0.2, 0.2)]

# A model state this close to the threshold may be decided either way by the channel
BAND_V = 0.05

# A swapped sign or a factor of 2 moves the result by far more than 1% of full scale
TOLERANCE_PCT_FS = 1.0


def pwl(points, vcm):
    """Breakpoints of vin: v_r from the start of each pixel, v_s from 500 ns, as the deck times it."""
    if not points:
        raise ValueError("no pixel to convert")
    pairs, previous = [], None
    for pixel, (v_r, v_s) in enumerate(points):
        start = pixel * 1000
        if previous is None:
            pairs.append((0, vcm + v_r))
        else:
            pairs += [(start - 2, previous), (start + 8, vcm + v_r)]
        pairs += [(start + 490, vcm + v_r), (start + 500, vcm + v_s)]
        previous = vcm + v_s
    return pairs


def pwl_lines(points, vcm, per_line=6):
    words = [f"{time}n {volts:.6g}" for time, volts in pwl(points, vcm)]
    return ["+ " + " ".join(words[i:i + per_line]) for i in range(0, len(words), per_line)]


def deck(points, vcm, text=None):
    """The conversion deck with its ramp replaced by points, and no trim search: the channel
    converts at the code the deck holds when it does not search."""
    text = DECK.read_text() if text is None else text
    lines = text.splitlines()
    try:
        first = lines.index("vin vin 0 pwl(")
    except ValueError as err:
        raise ValueError("the conversion deck has no line 'vin vin 0 pwl('") from err
    counts = [number for number, line in enumerate(lines) if re.fullmatch(r"let pixels = \d+", line)]
    if len(counts) != 1:
        raise ValueError("the conversion deck needs exactly one line 'let pixels = N'")
    count = counts[0]
    searches = [number for number, line in enumerate(lines) if re.fullmatch(r"let search_pixels = \d+", line)]
    if len(searches) != 1:
        raise ValueError("the conversion deck needs exactly one line 'let search_pixels = N'")
    lines[searches[0]] = "let search_pixels = 0"
    last = first + 1
    while last < len(lines) and lines[last].startswith("+"):
        last += 1
    if not lines[last - 1].endswith(")"):
        raise ValueError("the conversion deck's vin source does not close its pwl")
    body = pwl_lines(points, vcm)
    body[-1] += ")"
    lines[count] = f"let pixels = {len(points)}"
    lines[first + 1:last] = body
    return "\n".join(lines) + "\n"


def offsets(data, nominal, points):
    """Each modulator's reconstructed result for v_r = v_s, the mean over such pixels. The top plate
    switches leave a fixed charge in every cycle, which the loop takes as an input offset of some
    tens of millivolts, and calibration removes it with each modulator's V_cm. The check holds the
    logic, so it takes the offset out as calibration would."""
    found = {"hg": [], "lg": []}
    for pixel, (v_r, v_s) in zip(data.pixels, points):
        if abs(v_r - v_s) < 1e-12:
            values, _, _ = conversion.reconstruct(pixel, nominal)
            for mod in found:
                found[mod].append(values[mod])
    if not found["hg"]:
        raise ValueError("the points hold no pixel with v_r = v_s to read the offsets from")
    return {mod: sum(values) / len(values) for mod, values in found.items()}


def compare(data, nominal, points):
    """Mismatches between the channel's pixels and the cycle model."""
    faults = []
    if len(data.pixels) != len(points):
        return [f"{len(data.pixels)} pixels converted for {len(points)} points"]
    offset = offsets(data, nominal, points)
    for pixel, (v_r, v_s) in zip(data.pixels, points):
        if abs(pixel.v_r - v_r) > 1e-3 or abs(pixel.v_s - v_s) > 1e-3:
            faults.append(f"pixel {pixel.index}: sampled {pixel.v_r:+.4f}, {pixel.v_s:+.4f} V for "
                          f"{v_r:+.4f}, {v_s:+.4f} V")
        faults += conversion.check_counts(pixel)
        values, _, _ = conversion.reconstruct(pixel, nominal)
        for mod in ("hg", "lg"):
            model = conversion.model_for(nominal, mod)
            found, _ = conversion.follow_model(pixel, model, mod, BAND_V)
            faults += found
            error = abs(values[mod] - offset[mod] - (v_r - v_s)) / nominal.full_scale * 100
            if error > TOLERANCE_PCT_FS:
                faults.append(f"pixel {pixel.index} {mod}: reconstructed {values[mod]:+.4f} V, "
                              f"{values[mod] - offset[mod]:+.4f} V less its offset, for {v_r - v_s:+.4f} V")
    return faults


def run(workdir, corner_name="tt", points=POINTS, spec_path=ROOT / "specs" / "channel.toml"):
    spec = Spec.read(spec_path)
    vcm = spec.supply["vcm"]
    corner = corners.get(corner_name)
    text = deck(points, vcm).replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    spice.ngspice(title + "\n" + opcheck.header(corner, CELLS) + body, workdir, name="logic",
                  timeout=3600)
    data = conversion.read(Path(workdir) / "conversion.dat", pixels=len(points))
    nominal = conversion.Nominal.from_spec(spec, corners.row_limit("reconstruction_error"))
    # points without a pixel of v_r = v_s give no offsets to judge the results by
    if not any(abs(v_r - v_s) < 1e-12 for v_r, v_s in points):
        return data, None
    return data, compare(data, nominal, points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menos.logic_check")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "logic_check"))
    args = parser.parse_args(argv)
    try:
        data, faults = run(args.workdir)
    except (spice.SpiceError, conversion.ConversionError, ValueError, KeyError) as err:
        print(f"logic check: could not run: {err}")
        return 1
    for fault in faults:
        print(f"  {fault}")
    spec = Spec.read(ROOT / "specs" / "channel.toml")
    nominal = conversion.Nominal.from_spec(spec, corners.row_limit("reconstruction_error"))
    offset = offsets(data, nominal, POINTS)
    print(f"logic check: offsets {offset['hg'] * 1e3:+.1f} mV in HG and {offset['lg'] * 1e3:+.1f} mV in LG, "
          "taken out as calibration would")
    print(f"logic check: {len(data.pixels)} pixels, {len(faults)} mismatches")
    if faults:
        print("logic check: the channel's logic disagrees with the cycle model")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
