# ----------------------------------------------------------------------------
# shift.py    Threshold shifts as gate-series voltage sources
# ----------------------------------------------------------------------------

from .. import circuit

SOURCE_PREFIX = "vshift_"


def source_name(device):
    return f"{SOURCE_PREFIX}{device.name.lower()}"


def source_line(device, volts):
    """A positive value lowers an NMOS gate drive and raises a PMOS gate voltage by that much."""
    inner = f"shift_{device.name.lower()}"
    if device.polarity == "n":
        return f"{source_name(device)} {device.gate} {inner} dc {volts:.6g}", inner
    return f"{source_name(device)} {inner} {device.gate} dc {volts:.6g}", inner


def with_gate_sources(text, shifts=None):
    """The netlist with a source in series with the gate of every kit transistor.

    shifts maps a transistor's name to its threshold shift (V); a transistor
    that it leaves out gets a source of 0 V, to be set later with alter.
    Returns the new text and the transistors in netlist order.
    """
    shifts = {name.lower(): value for name, value in (shifts or {}).items()}
    devices, replaced = [], {}
    for first, last, statement in circuit.spans(text):
        if statement[0] not in "xX":
            continue
        device = circuit.transistor(first, statement)
        if device is None:
            continue
        tokens = statement.split()
        source, inner = source_line(device, shifts.pop(device.name.lower(), 0.0))
        tokens[2] = inner
        replaced[first] = (last, [source, " ".join(tokens)])
        devices.append(device)
    if shifts:
        raise circuit.NetlistError(f"no transistor named {sorted(shifts)[0]} to shift")
    if not devices:
        raise circuit.NetlistError("the netlist has no kit transistor to shift")
    return circuit.rewritten(text, replaced), devices


def alter_lines(devices, shifts, instances):
    """ngspice alter commands that set each device's source in each instance (e.g. xdut_a)."""
    if isinstance(shifts, dict):
        by_name = {name.lower(): value for name, value in shifts.items()}
        missing = [device.name for device in devices if device.name.lower() not in by_name]
        if missing:
            raise circuit.NetlistError(f"no shift for {missing[0]}")
    lines = []
    for instance in instances:
        for device in devices:
            volts = by_name[device.name.lower()] if isinstance(shifts, dict) else shifts(device)
            lines.append(f"alter v.{instance}.{source_name(device)} dc = {volts:.6g}")
    return lines
