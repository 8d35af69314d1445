# ----------------------------------------------------------------------------
# sizing.py    Load a sizing and check it against its topology
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

from . import topology as topologies
from .tech import GRID, MIN_GATE_LENGTH, MIN_GATE_WIDTH, on_grid

# The search range of the tool. A sizing outside it is refused before
# anything is drawn, so a typing error can't write a block of metres.
MAX_WIDTH  = 5.0   # um
MAX_LENGTH = 1.0   # um

TOP_KEYS    = {"cell", "method", "units", "devices", "search"}
DEVICE_KEYS = {"type", "w", "l"}


class SizingError(ValueError):
    pass


def topology(cell):
    form = topologies.find(cell)
    if form is None:
        known = ", ".join(sorted(topologies.known()))
        raise SizingError(f"no topology named {cell} (known: {known})")
    return form


def first_unknown(names, known):
    extra = sorted(set(names) - set(known))
    return extra[0] if extra else None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_device(source, name, device, kind):
    if not isinstance(device, dict):
        raise SizingError(f"{source}: {name} must be an object of type, w and l")
    unknown = first_unknown(device, DEVICE_KEYS)
    if unknown is not None:
        raise SizingError(f"{source}: {name} has an unknown key {unknown!r}")
    if device.get("type") != kind:
        raise SizingError(f"{source}: {name} must be a {kind}, not {device.get('type')!r}")

    for key, least, most, bound in (("w", MIN_GATE_WIDTH, MAX_WIDTH, "width"),
                                    ("l", MIN_GATE_LENGTH, MAX_LENGTH, "length")):
        value = device.get(key)
        if not is_number(value):
            raise SizingError(f"{source}: {name} needs {key} in um as a number, not {value!r}")
        if value < least - 1e-9:
            raise SizingError(f"{source}: {name} at {key}={value} is under the kit's minimum of {least:g} um")
        if value > most + 1e-9:
            raise SizingError(f"{source}: {name} at {key}={value} is above the tool's range of {most:g} um ({bound})")
        if not on_grid(value):
            raise SizingError(f"{source}: {name} at {key}={value} is off the {GRID * 1e3:g} nm grid")


def check(sizing, cell, source="sizing"):
    """The sizing itself when it sizes every device of cell within range, else SizingError."""
    form = topology(cell)
    if not isinstance(sizing, dict):
        raise SizingError(f"{source}: not a sizing file (not a JSON object)")
    unknown = first_unknown(sizing, TOP_KEYS)
    if unknown is not None:
        raise SizingError(f"{source}: unknown key {unknown!r}")
    if sizing.get("cell") != cell:
        raise SizingError(f"{source}: sizes cell {sizing.get('cell')!r}, not {cell}")
    if sizing.get("units") != "um":
        raise SizingError(f"{source}: units must be 'um', not {sizing.get('units')!r}")

    # The method is copied into a comment line of the netlist, where a second
    # line would be read as SPICE.
    method = sizing.get("method", "not stated")
    if not isinstance(method, str) or not method.isprintable():
        raise SizingError(f"{source}: method must be one line of text")

    # how a search found the sizing: flat, one line each
    record = sizing.get("search", {})
    if not isinstance(record, dict):
        raise SizingError(f"{source}: search must be an object of the search's settings")
    for key, value in record.items():
        if not (isinstance(value, (bool, str)) or is_number(value)) or (
                isinstance(value, str) and not value.isprintable()):
            raise SizingError(f"{source}: search {key} must be one number or one line of text")

    devices = sizing.get("devices")
    if not isinstance(devices, dict):
        raise SizingError(f"{source}: devices must be an object of device name to sizes")
    unknown = first_unknown(devices, form.devices)
    if unknown is not None:
        raise SizingError(f"{source}: {unknown} is not a device of {cell}")
    for name, kind in form.devices.items():
        if name not in devices:
            raise SizingError(f"{source}: has no sizes for {name}")
        check_device(source, name, devices[name], kind)
    return sizing


def load(path, cell):
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SizingError(f"{path}: not a sizing file ({error})") from None
    return check(sizing, cell, path)
