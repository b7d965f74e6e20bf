"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, one ngspice sweep per corner."""

import fcntl
import math
import os
from functools import cached_property
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from . import ROOT, corners, spice

WIDTH_UM = 10.0
LENGTHS = {"nmos": [0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0],
           "pmos": [0.4, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0]}
VGS = (0.0, 3.5, 0.02)
VDS = (0.05, 3.3, 0.05)
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgdol", "cjd", "vth", "vdss", "sid", "sfl")
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
TABLES = ROOT / "build" / "gmid"
MIN_CURRENT = 1e-12

# Interpolated as logarithms over ln(L); these two are taken linearly over ln(L)
LINEAR = ("vgs", "vth")
FLOOR = 1e-300


class TableError(ValueError):
    pass


def _grid(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def deck(corner):
    """One deck: every length of both devices, gates and drains swept together."""
    lines = [f"gm/ID tables at {corner.name}",
             f".lib cornerMOShv.lib {corner.mos_lib}",
             f".temp {corner.temp}",
             "vg g 0 0", "vd d 0 0",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1"]
    saves = []
    for kind, lengths in LENGTHS.items():
        gate, drain = ("g", "d") if kind == "nmos" else ("gp", "dp")
        for index, length in enumerate(lengths):
            name = f"x{kind[0]}{index}"
            lines.append(f"{name} {drain} {gate} 0 0 {MODELS[kind]} w={WIDTH_UM}u l={length}u ng=1")
            saves += [f"@n.{name}.n{MODELS[kind]}[{q}]" for q in QUANTITIES]
    lines += [".control", "save " + " ".join(saves),
              f"dc vg {VGS[0]} {VGS[1]} {VGS[2]} vd {VDS[0]} {VDS[1]} {VDS[2]}",
              "set filetype=binary", "write gmid.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def _trace(raw, names, device, quantity):
    wanted = f"@n.{device}[{quantity}]"
    for name in names:
        if name.endswith(wanted + ")") or name == wanted:
            return np.asarray(raw.get_trace(name).get_wave(), dtype=float)
    raise TableError(f"the sweep saved no {wanted}")


def build(corner_name, workdir=None):
    """Run the sweep at one corner and return the table as a pandas frame."""
    from spicelib import RawRead

    corner = corners.get(corner_name)
    workdir = Path(workdir or TABLES / corner.name)
    spice.ngspice(deck(corner), workdir, name="gmid")
    raw = RawRead(str(workdir / "gmid.raw"))
    names = raw.get_trace_names()
    vgs = _grid(*VGS)
    vds = _grid(*VDS)
    points = len(vgs) * len(vds)
    frames = []
    for kind, lengths in LENGTHS.items():
        for index, length in enumerate(lengths):
            device = f"x{kind[0]}{index}.n{MODELS[kind]}"
            data = {q: _trace(raw, names, device, q) for q in QUANTITIES}
            if any(len(v) != points for v in data.values()):
                raise TableError(f"{device}: sweep has the wrong number of points")
            frame = pd.DataFrame({q: np.abs(v) for q, v in data.items()})
            frame["vth"] = data["vth"] * (1 if kind == "nmos" else -1)
            frame["vgs"] = np.tile(vgs, len(vds))
            frame["vds"] = np.repeat(vds, len(vgs))
            frame["l"] = length
            frame["device"] = kind
            frames.append(frame)
    table = pd.concat(frames, ignore_index=True)
    table["corner"] = corner.name
    return table


def op_point(kind, l, vgs, vds, workdir, corner_name="tt"):
    """ids, gm and gds of one table-width device from an ngspice .op at the given bias."""
    corner = corners.get(corner_name)
    model = MODELS[kind]
    sign = 1 if kind == "nmos" else -1
    deck = "\n".join([
        "single device op", f".lib cornerMOShv.lib {corner.mos_lib}", f".temp {corner.temp}",
        f"vd d 0 {sign * vds}", f"vg g 0 {sign * vgs}",
        f"x1 d g 0 0 {model} w={WIDTH_UM}u l={l}u ng=1",
        ".control", "op", f"print @n.x1.n{model}[ids] @n.x1.n{model}[gm] @n.x1.n{model}[gds]",
        ".endc", ".end"])
    figures = spice.parse_figures(spice.ngspice(deck, workdir))
    try:
        return {q: abs(figures[f"@n.x1.n{model}[{q}]"]) for q in ("ids", "gm", "gds")}
    except KeyError as err:
        raise TableError(f"the .op printed no {err}") from err


def mismatch(path=None):
    """Pelgrom coefficients of each device from the kit: (A_VT in V um, A_beta per um)."""
    if path is None:
        path = spice.kit_dir() / "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
    path = Path(path)
    if not path.is_file():
        raise TableError(f"the kit's mismatch file {path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 4 and words[0].lower() == ".param" and words[2] == "=":
            try:
                values[words[1].lower()] = float(words[3])
            except ValueError as err:
                raise TableError(f"{path}: {words[1]} is not a number") from err
    coefficients = {}
    for kind in MODELS:
        names = [f"sg13g2_hv_{kind}_delvto_mm", f"sg13g2_hv_{kind}_factuo_mm"]
        missing = [name for name in names if name not in values]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")
        coefficients[kind] = tuple(values[name] for name in names)
    return coefficients


def path_for(corner_name):
    return TABLES / f"{corner_name}.pkl"


def load(corner_name, rebuild=False):
    """The corner's table from build/gmid, swept again if it is missing, unreadable or outdated."""
    path = path_for(corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)

    # Parallel test workers share build/gmid, and a sweep takes about 6 GB, so one process at a
    # time reads or sweeps a table while the others wait for it
    with open(TABLES / "sweep.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not rebuild and path.is_file():
            try:
                frame = read(path)
            except TableError:
                frame = None
            if frame is not None and np.isclose(frame["vgs"].max(), VGS[1]) and all(
                    sorted(frame.loc[frame["device"] == kind, "l"].unique()) == lengths
                    for kind, lengths in LENGTHS.items()):
                return Table(frame)
        table = build(corner_name)
        partial = path.with_suffix(".partial")
        table.to_pickle(partial)
        os.replace(partial, path)
        return Table(read(path))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing")
    try:
        frame = pd.read_pickle(path)
    except Exception as err:
        raise TableError(f"table {path} cannot be read: {err}") from err
    check(frame, path)
    return frame


def check(frame, where="table"):
    if not isinstance(frame, pd.DataFrame):
        raise TableError(f"{where} is not a table")
    missing = [c for c in (*QUANTITIES, "vgs", "vds", "l", "device") if c not in frame.columns]
    if missing:
        raise TableError(f"{where} lacks the columns {', '.join(missing)}")
    numbers = frame[list(QUANTITIES) + ["vgs", "vds", "l"]]
    if not np.isfinite(numbers.to_numpy(dtype=float)).all():
        raise TableError(f"{where} holds values that are not finite")
    for kind, group in frame.groupby("device"):
        size = group["l"].nunique() * group["vgs"].nunique() * group["vds"].nunique()
        if size != len(group):
            raise TableError(f"{where}: the {kind} grid is incomplete")


class Table:
    """Lookups on one corner's table, in the manner of the gm/ID starter kit."""

    def __init__(self, frame):
        check(frame)
        self.frame = frame
        self._cache = {}

    @cached_property
    def _grids(self):
        grids = {}
        for kind, group in self.frame.groupby("device"):
            group = group.sort_values(["l", "vds", "vgs"])
            axes = (np.sort(group["l"].unique()), np.sort(group["vds"].unique()),
                    np.sort(group["vgs"].unique()))
            shape = tuple(len(a) for a in axes)
            arrays = {c: group[c].to_numpy(dtype=float).reshape(shape)
                      for c in (*QUANTITIES, "vgs")}
            grids[kind] = (axes, arrays)
        return grids

    def _axes(self, device):
        if device not in self._grids:
            raise TableError(f"no device {device!r} in the table")
        return self._grids[device]

    @cached_property
    def _interpolators(self):
        # Current, gm and gds follow power laws of L (ID/W about 1/L, gds steeper, cgg about L), so
        # they are interpolated as straight lines on log-log axes. A straight line in L read ID/W
        # up to 14% high midway between two lengths (against an .op, tests/test_gmid.py).
        interpolators = {}
        for kind, (axes, arrays) in self._grids.items():
            log_axes = (np.log(axes[0]), axes[1], axes[2])
            interpolators[kind] = {
                c: (c in LINEAR, RegularGridInterpolator(
                    log_axes, a if c in LINEAR else np.log(np.maximum(a, FLOOR))))
                for c, a in arrays.items()}
        return interpolators

    def _at(self, device, l, vds):
        """Curves over VGS at one L and VDS, interpolated over ln(L) and VDS."""
        axes, _ = self._axes(device)
        for value, axis, name in ((l, axes[0], "L"), (vds, axes[1], "VDS")):
            if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
                raise TableError(f"{name} = {value} is outside the table ({axis[0]} to {axis[-1]})")
        key = (device, round(float(l), 9), round(float(vds), 9))
        if key not in self._cache:
            l_clip = min(max(l, axes[0][0]), axes[0][-1])
            vds_clip = min(max(vds, axes[1][0]), axes[1][-1])
            points = np.column_stack([np.full(len(axes[2]), math.log(l_clip)),
                                      np.full(len(axes[2]), vds_clip), axes[2]])
            self._cache[key] = {c: f(points) if linear else np.exp(f(points))
                                for c, (linear, f) in self._interpolators[device].items()}
        return self._cache[key]

    def lookup(self, device, out, *, l, vds, gm_id=None, vgs=None, id_w=None):
        """One figure of a device at L (um), VDS (V) and one of gm/ID (1/V), VGS (V) or ID/W (A/um).

        out: ID_W (A/um), GM_ID, GM_GDS, GMB_GM, GDS_ID, FT (Hz), VGS, VTH, VDSAT, CGG_W, CGDO_W (gate-drain
        overlap) and CJD_W (drain junction, as the model draws it for one finger), all F/um, and the drain
        current noise densities SID_W (white) and SFL_W (flicker at 1 Hz), in A^2/Hz per um of W.
        """
        if sum(x is not None for x in (gm_id, vgs, id_w)) != 1:
            raise TableError("give exactly one of gm_id, vgs and id_w")
        curves = self._at(device, l, vds)
        current = np.maximum(curves["ids"], MIN_CURRENT)
        ratio = curves["gm"] / current
        if id_w is not None:
            density = current / WIDTH_UM
            # leakage makes the first points of the sweep non-monotonic, so search above them
            rising = np.diff(density) > 0
            start = int(len(rising) - np.argmin(rising[::-1])) if not rising.all() else 0
            if start >= len(density) - 1 or not density[start] <= id_w <= density[-1]:
                raise TableError(f"ID/W = {id_w} A/um is outside the table at L = {l}, VDS = {vds}")
            weight = start + np.interp(math.log(id_w), np.log(density[start:]),
                                       np.arange(len(density) - start))
        elif vgs is not None:
            low, high = curves["vgs"][0], curves["vgs"][-1]
            if not low <= vgs <= high:
                raise TableError(f"VGS = {vgs} is outside the table ({low} to {high})")
            weight = np.interp(vgs, curves["vgs"], np.arange(len(curves["vgs"])))
        else:
            peak = int(np.argmax(ratio))
            # beyond the peak gm/ID falls monotonically with VGS
            falling = ratio[peak:]
            if np.any(np.diff(falling) > 0):
                raise TableError(f"gm/ID does not fall steadily with VGS at L = {l}, VDS = {vds}")
            if not falling[-1] <= gm_id <= falling[0]:
                raise TableError(f"gm/ID = {gm_id} is outside the table at L = {l}, VDS = {vds} "
                                 f"({falling[-1]:.2f} to {falling[0]:.2f})")
            weight = peak + np.interp(-gm_id, -falling, np.arange(len(falling)))
        index = np.arange(len(current))

        def at(values):
            return float(np.interp(weight, index, values))

        width = WIDTH_UM
        figures = {
            "ID_W": lambda: at(current) / width,
            "GM_ID": lambda: at(ratio),
            "GM_GDS": lambda: at(curves["gm"]) / at(curves["gds"]),
            "GMB_GM": lambda: at(curves["gmb"]) / at(curves["gm"]),
            "GDS_ID": lambda: at(curves["gds"]) / at(current),
            "FT": lambda: at(curves["gm"]) / (2 * math.pi * at(curves["cgg"])),
            "VGS": lambda: at(curves["vgs"]),
            "VTH": lambda: at(curves["vth"]),
            "VDSAT": lambda: at(curves["vdss"]),
            "CGG_W": lambda: at(curves["cgg"]) / width,
            "CGDO_W": lambda: at(curves["cgdol"]) / width,
            "CJD_W": lambda: at(curves["cjd"]) / width,
            "SID_W": lambda: at(curves["sid"]) / width,
            "SFL_W": lambda: at(curves["sfl"]) / width,
        }
        if out not in figures:
            raise TableError(f"unknown figure {out!r}; choose from {', '.join(figures)}")
        return figures[out]()


# Switch tables: a closed switch with both ends at one node voltage and its bulk on its rail, the
# gate driven to the corner's vdd (NMOS) or to 0 (PMOS). The lengths are those the switches use.
SWITCH_LENGTHS = {"nmos": 0.45, "pmos": 0.4}
SWITCH_STEP = 0.02
SWITCH_VDS = 0.01
SWITCH_QUANTITIES = ("ids", "cgg", "cjd", "cjs", "vth")


def switch_deck(corner):
    """On-conductance and capacitances of both switches over the node voltage, 0 to vdd."""
    stop = round(corner.vdd, 2)
    lines = [f"switch tables at {corner.name}",
             f".lib cornerMOShv.lib {corner.mos_lib}",
             f".temp {corner.temp}",
             f"vsupply vdd 0 {corner.vdd}",
             "vnode s 0 0",
             f"vdrain d s {SWITCH_VDS}",
             f"xn d vdd s 0 {MODELS['nmos']} w={WIDTH_UM}u l={SWITCH_LENGTHS['nmos']}u ng=1",
             f"xp d 0 s vdd {MODELS['pmos']} w={WIDTH_UM}u l={SWITCH_LENGTHS['pmos']}u ng=1",
             ".control",
             "save " + " ".join(f"@n.x{k[0]}.n{MODELS[k]}[{q}]" for k in MODELS for q in SWITCH_QUANTITIES),
             f"dc vnode 0 {stop - SWITCH_VDS} {SWITCH_STEP}",
             "set filetype=binary", "write switch.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def build_switch(corner_name, workdir=None):
    """Per um of width: on-conductance, gate capacitance and both junctions, over the node voltage."""
    from spicelib import RawRead

    corner = corners.get(corner_name)
    workdir = Path(workdir or TABLES / corner.name)
    spice.ngspice(switch_deck(corner), workdir, name="switch")
    raw = RawRead(str(workdir / "switch.raw"))
    names = raw.get_trace_names()
    volts = _grid(0.0, round(corner.vdd, 2) - SWITCH_VDS, SWITCH_STEP)
    frames = []
    for kind, model in MODELS.items():
        data = {q: np.abs(_trace(raw, names, f"x{kind[0]}.n{model}", q)) for q in SWITCH_QUANTITIES}
        if any(len(v) != len(volts) for v in data.values()):
            raise TableError(f"{kind} switch sweep has the wrong number of points")
        frames.append(pd.DataFrame({
            "v": volts, "device": kind, "l": SWITCH_LENGTHS[kind],
            "g_on": data["ids"] / SWITCH_VDS / WIDTH_UM,
            "c_gate": data["cgg"] / WIDTH_UM,
            "c_junction": (data["cjd"] + data["cjs"]) / WIDTH_UM,
            "vth": data["vth"],
        }))
    table = pd.concat(frames, ignore_index=True)
    table["corner"] = corner.name
    return table


def switch_path_for(corner_name):
    return TABLES / f"{corner_name}.switch.pkl"


def _switch_current(frame, corner):
    """Whether a cached switch table was swept at this corner with today's lengths and voltages."""
    if "corner" not in frame.columns or "l" not in frame.columns or (frame["corner"] != corner.name).any():
        return False
    top = _grid(0.0, round(corner.vdd, 2) - SWITCH_VDS, SWITCH_STEP)[-1]
    return all(set(group["l"]) == {SWITCH_LENGTHS.get(kind)} and np.isclose(group["v"].max(), top)
               for kind, group in frame.groupby("device"))


def load_switch(corner_name, rebuild=False):
    """The corner's switch table from build/gmid, swept again if it is missing, unreadable or outdated."""
    corner = corners.get(corner_name)
    path = switch_path_for(corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLES / "sweep.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not rebuild and path.is_file():
            try:
                table = SwitchTable(pd.read_pickle(path))
            except Exception:
                table = None
            if table is not None and _switch_current(table.frame, corner):
                return table
        table = build_switch(corner_name)
        partial = path.with_suffix(".partial")
        table.to_pickle(partial)
        os.replace(partial, path)
        return SwitchTable(pd.read_pickle(path))


class SwitchTable:
    """A closed switch's figures per um of width at a node voltage, from one corner's sweep."""

    COLUMNS = ("g_on", "c_gate", "c_junction", "vth")

    def __init__(self, frame):
        if not isinstance(frame, pd.DataFrame):
            raise TableError("switch table is not a table")
        missing = [c for c in ("v", "device", *self.COLUMNS) if c not in frame.columns]
        if missing:
            raise TableError(f"switch table lacks the columns {', '.join(missing)}")
        if not np.isfinite(frame[["v", *self.COLUMNS]].to_numpy(dtype=float)).all():
            raise TableError("switch table holds values that are not finite")
        self.frame = frame
        self.curves = {}
        for kind in MODELS:
            group = frame[frame["device"] == kind].sort_values("v")
            if len(group) < 2:
                raise TableError(f"switch table has no {kind} sweep")
            self.curves[kind] = group

    def lookup(self, kind, quantity, v):
        """quantity per um of width (vth in V) at node voltage v; a voltage outside the sweep raises."""
        if kind not in self.curves:
            raise TableError(f"no switch of kind {kind!r}")
        if quantity not in self.COLUMNS:
            raise TableError(f"no switch quantity {quantity!r}")
        curve = self.curves[kind]
        low, high = curve["v"].iloc[0], curve["v"].iloc[-1]
        if not low - 1e-9 <= v <= high + 1e-9:
            raise TableError(f"{v:.3f} V lies outside the {kind} switch sweep ({low:g} to {high:g} V)")
        return float(np.interp(v, curve["v"], curve[quantity]))
