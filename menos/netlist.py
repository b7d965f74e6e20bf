"""Sized netlists rendered from Jinja2 templates."""

import re
from pathlib import Path

from . import ROOT, sizes
from .sizes import COMPARATOR_DEVICES, OTA_DEVICES

TEMPLATES = Path(__file__).with_name("templates")


def _environment():
    # Imported here so the layout, run by the kit's Python without Jinja2, can import this module
    import jinja2

    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def device_card(entry):
    return f"{entry['model']} w={entry['w']:g}u l={entry['l']:g}u ng={entry['ng']}"


def _render(template, sizes_path, out_path, required, bias, **names):
    sizes_path = Path(sizes_path)
    devices, _ = sizes.read(sizes_path, required=required, bias=bias)
    try:
        shown = sizes_path.resolve().relative_to(ROOT)
    except ValueError:
        shown = sizes_path.name
    text = _environment().get_template(template).render(
        sizes=shown, dev=lambda name: device_card(devices[name]), **names)
    if out_path is not None:
        Path(out_path).write_text(text)
    return text


def render_ota(sizes_path, out_path=None, name="ota"):
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise ValueError(f"subcircuit name must be lower-case letters, digits and underscores, got {name!r}")
    return _render("ota.spice.j2", sizes_path, out_path, OTA_DEVICES, bias=True, name=name)


def render_comparator(sizes_path, out_path=None):
    return _render("comparator.spice.j2", sizes_path, out_path, COMPARATOR_DEVICES, bias=False)
