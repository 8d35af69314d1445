# ----------------------------------------------------------------------------
# seeds.py    First sizings of the search from design equations
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .. import lut
from ..sizing import MAX_WIDTH
from ..tech import GRID, MIN_GATE_LENGTH, MIN_GATE_WIDTH
from . import EstimateError
from . import latch_sa as equations

# Lengths of the pull-down pair, one seed each
DOWN_LENGTHS = (0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5)

# Every PMOS that is off across VDD in a static state gets at least this
# length, where the kit's off current falls about thirtyfold from 0.15 um.
LEAKY_LENGTH = 0.2
PASS_LENGTH  = 0.18


@dataclass(frozen=True)
class Budget:
    """What the equations size each device for."""
    offset:  float   # V, input offset sigma of the pull-down pair
    lag:     float   # pass devices' time constant over the bitline ramp
    restore: float   # s for the pull-up to lift the winning node by 0.4 VDD
    output:  float   # s for the output PMOS to lift its output to VDD/2
    ramp:    float = 200e-12   # s, precharge release to SAE 50 % in the sense bench


def on_grid(value, step=GRID):
    return round(math.ceil(value / step - 1e-6) * step, 3)


def two_fingers(width):
    """A width drawn as two fingers of at least the kit's minimum, inside the search's range."""
    return min(MAX_WIDTH, max(2 * MIN_GATE_WIDTH, on_grid(width, 2 * GRID)))


def least_width(holds, step=GRID):
    """Least width on the grid, from the kit's minimum to the search's range, at which holds(width) is true.

    holds must stay true once it is, as a current does with width, so the
    grid is bisected. None when it fails at the widest.
    """
    steps = round((MAX_WIDTH - MIN_GATE_WIDTH) / step)

    def width(index):
        return round(MIN_GATE_WIDTH + index * step, 3)

    if not holds(width(steps)):
        return None
    low, high = -1, steps
    while high - low > 1:
        middle = (low + high) // 2
        if holds(width(middle)):
            high = middle
        else:
            low = middle
    return width(high)


def smallest_width(current, target, length, step=GRID):
    """Least width on the grid whose current(width, length) reaches target, None past the range."""
    return least_width(lambda width: current(width, length) >= target, step)


def down_width(sigma, budget, lag, length):
    """Least pull-down width at length whose pair, seen through the lag, meets the offset budget."""
    return least_width(lambda width: lag * math.sqrt(2) * sigma(width, length) <= budget.offset)


def node_capacitance(latch, conditions, tables):
    """(latch node, output node) total capacitance of polarity a, from the tables and the wiring."""
    matrix, _ = equations.capacitance(latch, conditions, tables, equations.SIDES["a"])
    at = {node: index for index, node in enumerate(equations.NODES)}
    return float(matrix[at["lo"], at["lo"]]), float(matrix[at["out_lo"], at["out_lo"]])


def seeds(latch, conditions, tables, lag, budget, folder=lut.FOLDER, kit="sky130"):
    """[{group: (w, l)}] of the search's groups, one for each pull-down length that meets the budget.

    latch holds the node and wiring capacitances that the other devices are
    sized against, and lag the bitline-to-node lag of its offset estimate.
    """
    vdd = conditions.vdd
    nfet, pfet = tables("nfet_01v8"), tables("pfet_01v8")
    c_node, c_out = node_capacitance(latch, conditions, tables)

    # pass pair: on-conductance near VDS = 0 sets the lag behind the bitline
    sense_step = 0.05
    conductance = c_node / (budget.lag * budget.ramp)
    pass_width = smallest_width(lambda w, l: pfet.lookup("id", w, l, vdd, sense_step) / sense_step,
                                conductance, PASS_LENGTH)

    # pull-up pair and Mtop: the winning node climbs 0.4 VDD within the restore time
    lift = c_node * 0.4 * vdd / budget.restore
    up_width = smallest_width(lambda w, l: pfet.lookup("id", w, l, vdd, vdd / 2), lift, LEAKY_LENGTH)

    # output inverters: the PMOS lifts its output to VDD/2, the NMOS holds it low
    load = conditions.cload + c_out
    outp_width = smallest_width(lambda w, l: pfet.lookup("id", w, l, vdd, vdd / 2),
                                load * vdd / 2 / budget.output, LEAKY_LENGTH)
    if None in (pass_width, up_width, outp_width):
        raise EstimateError("the pass pair, pull-up pair or output PMOS needs more than the search's "
                            f"{MAX_WIDTH:g} um width at {conditions.process} {vdd} V")

    found = []
    for length in DOWN_LENGTHS:
        width = down_width(lambda w, l: lut.sigma_vth("nfet_01v8", w, l, folder, kit, between=True),
                           budget, lag, length)
        if width is None:
            continue

        # Mbottom, in two fingers, carries one pull-down's current at half of VDD across each
        pull = nfet.lookup("id", width, length, vdd, vdd / 2)
        bottom_finger = smallest_width(lambda w, l: 2 * nfet.lookup("id", w, l, vdd, vdd / 2), pull,
                                       MIN_GATE_LENGTH)
        if bottom_finger is None:
            continue
        found.append({
            "pass":   (pass_width, PASS_LENGTH),
            "up":     (up_width, LEAKY_LENGTH),
            "down":   (width, length),
            "top":    (two_fingers(2 * up_width), MIN_GATE_LENGTH),
            "bottom": (two_fingers(2 * bottom_finger), MIN_GATE_LENGTH),
            "outp":   (outp_width, LEAKY_LENGTH),
            "outn":   (MIN_GATE_WIDTH, MIN_GATE_LENGTH),
        })
    if not found:
        raise EstimateError(f"no pull-down length of {', '.join(map(str, DOWN_LENGTHS))} um meets "
                            f"an offset sigma of {1e3 * budget.offset:.2f} mV within {MAX_WIDTH:g} um")
    return found
