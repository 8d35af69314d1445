# ----------------------------------------------------------------------------
# delays.py    Fresh and aged sensing delays in one ngspice session
# ----------------------------------------------------------------------------

from pathlib import Path

from .. import spice
from . import shift
from .model import AgingError

SENSE       = "benches/sense.sp"
INSTANCES   = ("xdut_a", "xdut_b")
MEASURED    = "* measured cycle"
ENERGY      = "* energy"
FULL_CYCLE  = "tran 1p $&t_end"
TO_SAE_FALL = "tran 1p $&t_fall"
MARKER      = "lacsa aged run"
FRESH       = "fresh"


def deck(header, netlist_path, devices, runs, sense=SENSE):
    """The sense bench's trim and delay measure, run fresh and then once for each {name: shifts} of runs.

    Only the delays are read, so each measured cycle stops when SAE falls and
    the bench's energy section is left out. The sources are set by alter
    between the cycles and never reset.
    """
    body = spice.bench_body(sense)
    start, end = body.find(".control"), body.find(".endc")
    measured = body.find(MEASURED, start)
    energy = body.find(ENERGY, measured)
    if start < 0 or end < 0 or measured < 0 or not start < measured < end:
        raise AgingError(f"{sense}: no '{MEASURED}' section inside its control block")
    if energy < 0 or energy > end:
        raise AgingError(f"{sense}: no '{ENERGY}' section after its measured cycle")
    cycle = body[measured:energy]
    if cycle.count(FULL_CYCLE) != 1:
        raise AgingError(f"{sense}: the measured cycle has no single '{FULL_CYCLE}'")
    cycle = cycle.replace(FULL_CYCLE, TO_SAE_FALL) + "print delay_a delay_b\n"

    control = body[:measured] + cycle
    for name, shifts in runs.items():
        alters = "\n".join(shift.alter_lines(devices, shifts, INSTANCES))
        control += f"echo {MARKER} {name}\n{alters}\n{cycle}"
    return f"* fresh and aged delays\n{header}.include {Path(netlist_path).resolve()}\n{control}{body[end:]}\n.end\n"


def pair(text, where):
    found = spice.values(text)
    missing = [name for name in ("delay_a", "delay_b") if name not in found]
    if missing:
        raise AgingError(f"{where}: the sense bench printed no {missing[0]}")
    return found["delay_a"], found["delay_b"]


def simulate(header, netlist_text, folder, runs, sense=SENSE):
    """{run: (delay_a, delay_b)} in s, the fresh run first, from one ngspice session in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sourced, devices = shift.with_gate_sources(netlist_text)
    netlist_path = folder / "shifted.spice"
    netlist_path.write_text(sourced)
    shift_maps = {name: shifts(devices) if callable(shifts) else shifts for name, shifts in runs.items()}
    text = spice.run(deck(header, netlist_path, devices, shift_maps, sense), folder, "delays",
                     may_fail=["cross_a", "cross_b"])

    parts = text.split(f"{MARKER} ")
    if len(parts) != len(runs) + 1:
        raise AgingError(f"{folder}: {len(parts) - 1} of {len(runs)} aged runs started")
    found = {FRESH: pair(parts[0], f"{folder} {FRESH}")}
    for name, part in zip(runs, parts[1:]):
        if part.split(None, 1)[:1] != [name]:
            raise AgingError(f"{folder}: aged run {name} is out of order")
        found[name] = pair(part, f"{folder} {name}")
    return found
