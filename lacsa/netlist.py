# ----------------------------------------------------------------------------
# netlist.py    Render the schematic netlist from a sizing file
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

DEVICE_TYPES = ("nfet_01v8", "pfet_01v8")
GRID_UM = 0.005


class SizingError(ValueError):
    pass


def on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def load_sizing(path):
    """Read a sizing file and check every device against the kit's limits."""
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
        devices = sizing["devices"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: not a sizing file ({error})") from None

    for name, device in devices.items():
        kind, width, length = device.get("type"), device.get("w"), device.get("l")
        if kind not in DEVICE_TYPES:
            raise SizingError(f"{path}: {name} has type {kind!r}, not one of {DEVICE_TYPES}")
        if not all(isinstance(value, (int, float)) for value in (width, length)):
            raise SizingError(f"{path}: {name} needs numeric w and l")
        if width < 0.42 or length < 0.15:
            raise SizingError(f"{path}: {name} at w={width} l={length} is under the kit's 0.42 um by 0.15 um")
        if not (on_grid(width) and on_grid(length)):
            raise SizingError(f"{path}: {name} at w={width} l={length} is off the 5 nm grid")
    return sizing


def render(sizing, sizing_path="sizing/latch_sa.json", cell="latch_sa"):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.spice.j2")
    return template.render(
        cell=cell,
        devices=sizing["devices"],
        method=sizing.get("method", "not stated"),
        sizing_path=sizing_path,
    )
