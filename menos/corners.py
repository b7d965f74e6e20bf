"""Corners as the locked limits file states them."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

LIMITS = ROOT / "signoff" / "channel.limits.toml"
MOS_LIB = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
CAP_LIB = {None: "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str | None = None

    @property
    def mos_lib(self):
        return MOS_LIB[self.process]

    @property
    def cap_lib(self):
        return CAP_LIB[self.cap]


def load(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"limits file {path} is missing")
    data = tomllib.loads(path.read_text())
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry.get("cap"))
        except KeyError as err:
            raise ValueError(f"{path}: corner {entry.get('name', '?')} lacks {err}") from err
        if corner.process not in MOS_LIB or corner.cap not in CAP_LIB:
            raise ValueError(f"{path}: corner {corner.name} has an unknown process or cap corner")
        corners[corner.name] = corner
    if not corners:
        raise ValueError(f"{path} holds no corner")
    return corners


def get(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise KeyError(f"corner {name!r} is not in {path} (it has {', '.join(corners)})")
    return corners[name]


def row_limit(row, bound="max", path=LIMITS):
    """A bound of one specification row of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"limits file {path} is missing")
    for entry in tomllib.loads(path.read_text()).get("spec", []):
        if entry.get("name") == row:
            if bound not in entry:
                raise KeyError(f"row {row} in {path} has no {bound}")
            return float(entry[bound])
    raise KeyError(f"row {row} is not in {path}")
