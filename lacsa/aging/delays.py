# ----------------------------------------------------------------------------
# delays.py    Fresh and aged sensing delays in one ngspice session
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from .. import project, spice
from . import shift
from .model import AgingError

SENSE       = project.default("benches/sense.sp")
INSTANCES   = ("xdut_a", "xdut_b")
MEASURED    = "* measured cycle"
ENERGY      = "* energy"
FULL_CYCLE  = "tran 1p $&t_end"
TO_SAE_FALL = "tran 1p $&t_fall"
SEPARATIONS = ("let sep_a", "let sep_b")
MARKER      = "lacsa aged run"
FRESH       = "fresh"
HELD        = re.compile(r"^\s*@v\.([^.\s]+)\.(\S+)\[dc\]\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
SET_TO      = 1e-7      # V, a source must read back its alter within this and 1e-5 of its value

# The fresh delays are kept as interpreter variables, because each transient
# opens a plot of its own and the vectors of the fresh cycle can't be reached
# from the aged ones. Six digits are kept, a few femtoseconds.
KEEP_FRESH = """set lacsa_fresh_a = "$&delay_a"
set lacsa_fresh_b = "$&delay_b"
"""

# Sensing voltage of each polarity at its fresh delay + 100 ps
SENSED = """let late_a = t50_a + $lacsa_fresh_a + 100e-12
let late_b = t50_b + $lacsa_fresh_b + 100e-12
meas tran sensed_a find sep_a at=$&late_a
meas tran sensed_b find sep_b at=$&late_b
print delay_a
print delay_b
print sensed_a
print sensed_b
print supply
print window
"""


@dataclass(frozen=True)
class Cycle:
    delays:  tuple      # (a, b), s
    sensed:  tuple      # (a, b), V, the right output over the other at the fresh delay + 100 ps
    supply:  float      # V
    window:  float      # s, the delay printed when the output does not switch
    applied: dict       # transistor name: dVth (V) as ngspice holds it

    @property
    def stuck(self):
        """The polarities whose delay reached the window, as their output never switched."""
        return [polarity for polarity, delay in zip("ab", self.delays) if delay >= self.window * (1 - 1e-9)]

    @property
    def vsense_ratio(self):
        """Sensing voltage of the worse polarity over VDD."""
        return min(self.sensed) / self.supply


def deck(header, netlist_path, devices, runs, sense=SENSE):
    """The sense bench's trim and delay measure, run fresh and then once for each {name: shifts} of runs.

    Each measured cycle stops when SAE falls and the bench's energy section
    is left out. The sources are set by alter between the cycles and never
    reset, and each cycle prints every source's value as ngspice holds it.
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
    missing = [line for line in SEPARATIONS if line not in cycle]
    if missing:
        raise AgingError(f"{sense}: the measured cycle has no '{missing[0]}'")
    cycle = cycle.replace(FULL_CYCLE, TO_SAE_FALL)

    control = body[:measured] + read_back(devices, INSTANCES) + cycle + KEEP_FRESH + SENSED
    for name, shifts in runs.items():
        alters = "\n".join(shift.alter_lines(devices, shifts, INSTANCES))
        control += f"echo {MARKER} {name}\n{alters}\n{read_back(devices, INSTANCES)}{cycle}{SENSED}"
    return f"* fresh and aged delays\n{header}.include {Path(netlist_path).resolve()}\n{control}{body[end:]}\n.end\n"


def read_back(devices, instances):
    """print lines of every gate source's value in each instance."""
    return "".join(f"print @v.{instance}.{shift.source_name(device)}[dc]\n"
                   for instance in instances for device in devices)


def held(text, devices, shifts, where):
    """{transistor name: dVth} as ngspice holds it, the same in every instance and equal to what was set."""
    found = {(match[1].lower(), match[2].lower()): float(match[3]) for match in HELD.finditer(text)}
    wanted_by_name = {name.lower(): value for name, value in (shifts or {}).items()}
    applied = {}
    for device in devices:
        wanted = wanted_by_name.get(device.name.lower(), 0.0)
        for instance in INSTANCES:
            source = f"v.{instance}.{shift.source_name(device)}"
            value = found.get((instance, shift.source_name(device)))
            if value is None:
                raise AgingError(f"{where}: ngspice printed no value of {source}")
            if abs(value - wanted) > SET_TO + 1e-5 * abs(wanted):
                raise AgingError(f"{where}: ngspice holds {value:g} V on {source}, where {wanted:g} V was set")
            applied[device.name] = value
    return applied


def cycle(text, devices, shifts, where):
    found = spice.values(text)
    missing = [name for name in ("delay_a", "delay_b", "sensed_a", "sensed_b", "supply", "window")
               if name not in found]
    if missing:
        raise AgingError(f"{where}: the sense bench printed no {missing[0]}")
    return Cycle((found["delay_a"], found["delay_b"]), (found["sensed_a"], found["sensed_b"]), found["supply"],
                 found["window"], held(text, devices, shifts, where))


def simulate(header, netlist_text, folder, runs, sense=SENSE):
    """{run: Cycle}, the fresh run first, from one ngspice session in folder."""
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
    found = {FRESH: cycle(parts[0], devices, None, f"{folder} {FRESH}")}
    for name, part in zip(runs, parts[1:]):
        if part.split(None, 1)[:1] != [name]:
            raise AgingError(f"{folder}: aged run {name} is out of order")
        found[name] = cycle(part, devices, shift_maps[name], f"{folder} {name}")
    return found
