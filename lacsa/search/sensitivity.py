# ----------------------------------------------------------------------------
# sensitivity.py    Offset sigma from ngspice pair sensitivities
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from .. import circuit, lut, project, spice, topology
from ..aging import shift
from .margins import SearchError

FORM  = topology.find("latch_sa")
BENCH = project.default("benches/offset.sp")
PAIRS = ("Mdown", "Mup", "Mpass")   # the device of each matched pair on the S side
STEP  = 0.010                       # V on the threshold of one device


@dataclass(frozen=True)
class Sensitivity:
    sigma:   float    # mV, referred to the bitline differential at SAE 50 %
    slopes:  dict     # pair: offset moved per threshold moved (mV/mV)
    sigmas:  dict     # pair: threshold sigma of one device, its fingers together (mV)


def combined(slopes, sigmas):
    """mV of sigma of the pairs, each pair's two devices mismatched independently."""
    return math.sqrt(sum(2 * (slopes[pair] * sigmas[pair]) ** 2 for pair in slopes))


def offset_of(text, shifts, corner, folder):
    """offset_mv of the offset bench, mismatch off, with the thresholds of shifts raised."""
    sourced, _ = shift.with_gate_sources(text, shifts)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(sourced)
    deck = spice.bench_deck(BENCH, cells, corner.process, corner.vdd, corner.temp, corner.params)
    found = spice.values(spice.run(deck, folder, "offset"))
    if "offset_mv" not in found:
        raise SearchError(f"the offset bench in {folder} printed no offset_mv")
    return float(found["offset_mv"])


def measure(text, corner, folder, lut_folder, kit="sky130"):
    """The Sensitivity of an extracted or schematic netlist at a corner of the limits file.

    Each pair's device on the S side has its threshold raised by STEP, and
    the offset that the bench then bisects, less the unshifted one, gives
    the pair's slope. Unlike the tables' estimate, this holds the lag of a
    slow pass pair behind its bitline from the precharge release on.
    """
    try:
        roles = topology.assign(FORM, circuit.transistors(circuit.subcircuit(text, "latch_sa")))
    except (circuit.NetlistError, topology.RoleError) as error:
        raise SearchError(f"not a netlist of latch_sa: {error}") from None
    folder = Path(folder)
    nominal = offset_of(text, {}, corner, folder / "nominal")
    slopes, sigmas = {}, {}
    for pair in PAIRS:
        fingers = roles[pair]
        moved = offset_of(text, {device.name: STEP for device in fingers}, corner, folder / pair)
        slopes[pair] = abs(moved - nominal) / (1e3 * STEP)
        device = fingers[0]
        sigmas[pair] = 1e3 * lut.sigma_vth(device.kind, device.w, device.l, lut_folder, kit,
                                           between=True) / math.sqrt(len(fingers))
    return Sensitivity(combined(slopes, sigmas), slopes, sigmas)
