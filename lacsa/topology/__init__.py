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


def known():
    from . import latch_sa

    return {form.name: form for form in (latch_sa.TOPOLOGY,)}


def find(name):
    """The topology of a cell; None when the tool knows no such form."""
    return known().get(name)
