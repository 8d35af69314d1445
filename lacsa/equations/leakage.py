# ----------------------------------------------------------------------------
# leakage.py    Idle leakage from the tables' off currents
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from . import EstimateError, largest

# ----------------------------------------------------------------------------
# Static states of the leak bench
# ----------------------------------------------------------------------------

# Roles that are off with VDD across them in each state. In idle the pass
# pair holds S and SB at the bitlines' VDD and both outputs low. In hold0
# S is low, and hold1 is its mirror.
#
# Mbottom is counted at VDS = VDD in idle, though BOT rests lower (see
# resting_bot), so the idle figure reads a little high. TOP floats up to
# VDD in idle, so Mtop has no voltage across it and is not listed.
OFF = {
    "idle":  ("Mbottom", "MoutP", "MoutbP"),
    "hold0": ("Mpass", "Mup", "MdownBar", "MoutP", "MoutbN"),
    "hold1": ("MpassBar", "MupBar", "Mdown", "MoutbP", "MoutN"),
}


@dataclass(frozen=True)
class Leakage:
    states:  dict    # state: A into the block from every pin but VSS
    devices: dict    # state: {role: A of its fingers}

    @property
    def worst(self):
        return worst(self.states)

    @property
    def current(self):
        return self.states[self.worst]


def worst(states):
    """The state of the largest current; the first of equal ones."""
    return largest(states, states.get, "state")


def off_current(latch, role, vdd, tables):
    """Off current (A) of a role at VDS = VDD, summed over its fingers."""
    fingers = latch.fingers.get(role)
    if not fingers:
        raise EstimateError(f"the latch has no {role}, so its leakage can't be estimated")
    total = 0.0
    for device in fingers:
        current = tables(device.kind).off_current(device.w, device.l, vdd)
        if not (math.isfinite(current) and current > 0):
            raise EstimateError(f"{device.name} ({role}) has an off current of {current!r} A at {vdd} V")
        total += current
    return total


def leakage(latch, conditions, tables):
    """Leakage of each static state of the leak bench at a corner, by role."""
    devices = {state: {role: off_current(latch, role, conditions.vdd, tables) for role in roles}
               for state, roles in OFF.items()}
    return Leakage(states={state: sum(found.values()) for state, found in devices.items()}, devices=devices)
