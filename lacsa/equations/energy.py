# ----------------------------------------------------------------------------
# energy.py    Energy per sense from switched capacitances
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy

from . import EstimateError, largest
from . import latch_sa as equations

NODES = equations.NODES

# ----------------------------------------------------------------------------
# Cycle of the sense bench
# ----------------------------------------------------------------------------

# The cycle is taken in two steps. In sense SAE rises, BOT and the falling
# node are pulled to VSS and the output rises. In restore SAE falls and the
# bitlines recharge the latch nodes and BOT. A node draws charge from a pin
# that the bench counts (VDD, a bitline, an enable pin on its rise) only in
# the step in which it is fed, through its whole row of the capacitance
# matrix, so a coupling between two nodes fed together costs nothing. VDD
# and the bitlines are fed all the cycle and give no net charge.
FED = {
    "sense":   ("hi", "out_lo", "top"),
    "restore": ("lo", "hi", "bot"),
}
RISING = {"sense": "sae", "restore": "saeb"}

# The winning node's charge in sense restores the droop that the falls of
# BOT and the falling node couple onto it.
PARTS = {("sense", "out_lo"): "output", ("sense", "hi"): "droop", ("sense", "top"): "top",
         ("restore", "lo"): "latch", ("restore", "hi"): "latch", ("restore", "bot"): "bot"}

# Gates on each enable pin
GATES = {"sae": ("Mbottom", "Mpass", "MpassBar"), "saeb": ("Mtop",)}
STEPS = 81   # points of the gate charge integral


def swings(vdd, bot):
    """node: V it moves in each step, BOT from its resting level."""
    sense = {"lo": -vdd, "bot": -bot, "out_lo": vdd, "sae": vdd, "saeb": -vdd}
    return {"sense": sense, "restore": {node: -volts for node, volts in sense.items()}}


@dataclass(frozen=True)
class Sense:
    polarity: str
    total:    float    # J
    parts:    dict     # part: J


@dataclass(frozen=True)
class Energy:
    polarities: dict

    @property
    def worse(self):
        return worse(self.polarities.values())

    @property
    def total(self):
        return self.worse.total


def worse(polarities):
    """The polarity of the larger energy; the first of equal ones."""
    return largest(polarities, lambda polarity: polarity.total, "polarity")


# ----------------------------------------------------------------------------
# Capacitances
# ----------------------------------------------------------------------------

def top_row(latch, conditions, tables, side):
    """TOP's capacitance row over NODES and its coupling to SAEB.

    The delay estimate holds TOP as a rail, so TOP is lent the slot of the
    winning bitline for one call with cbl at 0. No device joins TOP to that
    bitline, so the row is TOP's own.
    """
    lent = dict(side, bl_hi="top")
    matrix, to_saeb = equations.capacitance(latch, replace(conditions, cbl=0.0), tables, lent)
    slot = NODES.index("bl_hi")
    row = matrix[slot].copy()
    row[slot] = 0.0
    return row, to_saeb[slot]


def gate_charge(latch, role, vdd, tables):
    """Charge (C) that a role's gates take as they swing from 0 to VDD at VDS = 0."""
    grid = numpy.linspace(0.0, vdd, STEPS)
    return sum(float(numpy.trapezoid(tables(device.kind).lookup("cgg", device.w, device.l, grid, 0.0), grid))
               for device in latch.fingers[role])


def wiring_charge(wiring, side, moves, fed):
    """Charge (C) that the fed nets draw through the wiring capacitors."""
    node_of = {net: node for node, net in side.items() if node in NODES}
    node_of.update(bot="bot", sae="sae", saeb="saeb", top="top")
    total = 0.0
    for first, second, farads in wiring:
        first, second = node_of.get(first.lower()), node_of.get(second.lower())
        for near, far in ((first, second), (second, first)):
            if near in fed:
                total += farads * (moves.get(near, 0.0) - moves.get(far, 0.0))
    return total


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def polarity_energy(latch, conditions, tables, name, bot):
    side = equations.SIDES[name]
    vdd = conditions.vdd
    devices_only = replace(latch, wiring=[])
    matrix, to_saeb = equations.capacitance(devices_only, conditions, tables, side)
    rows = {node: (matrix[index], to_saeb[index]) for index, node in enumerate(NODES)}
    rows["top"] = top_row(devices_only, conditions, tables, side)

    def drawn(node, voltages, saeb):
        row, coupling = rows[node]
        return float(row @ voltages - coupling * saeb)

    charges = dict.fromkeys(("load", "output", "latch", "droop", "bot", "top", "sae", "saeb", "wiring"), 0.0)
    for step, moves in swings(vdd, bot).items():
        voltages = numpy.array([moves.get(node, 0.0) for node in NODES])
        saeb = moves.get("saeb", 0.0)
        for node in FED[step]:
            charges[PARTS[(step, node)]] += drawn(node, voltages, saeb)

        # Enable pin on its rise, its gates' own charge and the couplings to
        # the nodes that move under it
        pin = RISING[step]
        gates = sum(gate_charge(latch, role, vdd, tables) for role in GATES[pin])
        if pin == "sae":
            others = voltages.copy()
            others[NODES.index("sae")] = 0.0
            charges[pin] += gates + drawn("sae", others, saeb)
        else:
            charges[pin] += gates - float(to_saeb @ voltages)

        charges["wiring"] += wiring_charge(latch.wiring, side, moves, (*FED[step], pin))

    # Load apart from the output's own capacitance
    charges["load"] = conditions.cload * vdd
    charges["output"] -= charges["load"]

    # Short-circuit current in the output inverters and the crowbar current
    # of regeneration are not capacitive, so the estimate leaves them out.
    parts = {part: vdd * charge for part, charge in charges.items()}
    return Sense(polarity=name, total=sum(parts.values()), parts=parts)


def energy(latch, conditions, tables):
    """Energy per sense of each data polarity at a corner, by part."""
    missing = [role for role in equations.FORM.devices if not latch.fingers.get(role)]
    if missing:
        raise EstimateError(f"the latch has no {missing[0]}, so its energy can't be estimated")
    bot = equations.resting_bot(latch, tables, conditions.vdd, conditions.vdd)
    return Energy(polarities={name: polarity_energy(latch, conditions, tables, name, bot)
                              for name in equations.SIDES})
