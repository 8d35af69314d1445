# ----------------------------------------------------------------------------
# __init__.py    Latch forms known to the tool
# ----------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class Topology:
    name:     str
    template: str
    ports:    tuple
    devices:  dict     # role: device type
    pairs:    tuple    # matched pairs, (S side, SB side)
    nets:     dict     # role: (drain, gate, source, bulk)
    rails:    tuple    # supply nets, on which a dummy has every terminal


def known():
    from . import latch_sa

    return {form.name: form for form in (latch_sa.TOPOLOGY,)}


def find(name):
    """The topology of a cell; None when the tool knows no such form."""
    return known().get(name)


class RoleError(ValueError):
    pass


def is_dummy(form, device):
    nets = set(device.nets())
    return len(nets) == 1 and nets <= {rail.lower() for rail in form.rails}


def assign(form, devices):
    """{role: [transistors]} of a netlist of the form, dummies left out.

    A role may be drawn as several fingers. Drain and source may be swapped,
    as an extraction names them by position.
    """
    found = {role: [] for role in form.nets}
    for device in devices:
        if is_dummy(form, device):
            continue
        drain, gate, source, bulk = device.nets()
        for role, (want_drain, want_gate, want_source, want_bulk) in form.nets.items():
            if (form.devices[role] == device.kind and gate == want_gate.lower() and bulk == want_bulk.lower()
                    and {drain, source} == {want_drain.lower(), want_source.lower()}):
                found[role].append(device)
                break
        else:
            raise RoleError(f"{device.name} ({device.kind} on {', '.join(device.nets())}) is no device of {form.name}")
    missing = [role for role, fingers in found.items() if not fingers]
    if missing:
        raise RoleError(f"the netlist has no {missing[0]} of {form.name}")
    return found
