# ----------------------------------------------------------------------------
# workload.py    Read workloads and the activity factor of every transistor
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from .. import circuit, project, spice
from . import activity
from .model import AgingError

DECK     = project.default("benches/workload.sp")
INSTANCE = "xdut"
STEP     = 10e-12    # s, largest transient step
TIMING   = ("t_pc", "t_develop", "edge")


@dataclass(frozen=True)
class Workload:
    name:   str
    high:   float    # s, SAE 50 % to 50 %
    data:   str      # "0", "1" or "alternating"

    @property
    def cycles(self):
        """Read cycles in one period of the data."""
        return 2 if self.data == "alternating" else 1

    def parameters(self):
        """Values of the deck's workload parameters."""
        # An alternating workload reads 1 first, so the lead-in read is a 1
        # and the measured period reads 0 then 1.
        bits = {"0": {"bl_on": 1, "blb_on": 0, "bl_first": 0, "blb_first": 0},
                "1": {"bl_on": 0, "blb_on": 1, "bl_first": 0, "blb_first": 0},
                "alternating": {"bl_on": 1, "blb_on": 1, "bl_first": 1, "blb_first": 0}}
        if self.data not in bits:
            raise AgingError(f"workload {self.name}: unknown data {self.data!r}")
        return {"t_high": self.high, "data_every": self.cycles, **bits[self.data]}

    def period(self, timing):
        """One read cycle (s)."""
        return timing["t_pc"] + timing["t_develop"] + self.high + timing["edge"]

    def window(self, timing):
        """(start, stop) of the measured data period, after one lead-in read."""
        cycle = self.period(timing)
        return cycle, cycle * (1 + self.cycles)


# Read cycles are as short as the minimum precharge of 2.0 ns allows with
# SAE high for the sense bench's 1.3 ns. The hold workload keeps the same
# SAE-low time and holds each decision for 90 % of the cycle.
READ     = 1.3e-9
HOLD     = 19.8e-9
WORKLOADS = (
    Workload("balanced", READ, "alternating"),
    Workload("zeros",    READ, "0"),
    Workload("ones",     READ, "1"),
    Workload("hold",     HOLD, "alternating"),
)


def fixed_timing(text):
    """The deck's fixed timing parameters (s)."""
    found = {}
    for name in TIMING:
        matches = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)[ \t]*$", text)
        if len(matches) != 1:
            raise AgingError(f"the workload deck sets {name} {len(matches)} times, where once is needed")
        found[name] = circuit.number(matches[0], name)
    return found


def with_parameters(text, values):
    """The deck with each named .param line set to its value."""
    for name, value in values.items():
        text, count = re.subn(rf"(?im)^(\.param\s+{name}\s*=\s*)\S+[ \t]*$", lambda match: f"{match[1]}{value:.12g}",
                              text)
        if count != 1:
            raise AgingError(f"the workload deck has {count} lines .param {name}, where one is needed")
    return text


def instance_nodes(text, instance=INSTANCE):
    """Outer nodes of the block's instance in the deck, in port order."""
    for _, statement in circuit.logical_lines(text):
        tokens = statement.split()
        if tokens[0].lower() == instance:
            return tokens[1:-1]
    raise AgingError(f"the workload deck has no instance {instance}")


def probes(devices, ports, outer):
    """{net: vector name} of every gate, drain and source net, None for ground."""
    ports = {port.lower(): node.lower() for port, node in zip(ports, outer)}
    found = {}
    for device in devices:
        for node in (device.gate, device.drain, device.source):
            net = node.lower()
            if net in ports:
                found[net] = None if ports[net] == "0" else f"v({ports[net]})"
            else:
                found[net] = f"v({INSTANCE}.{net})"
    return found


def deck(header, netlist_path, workload, deck_path=DECK):
    """The workload transient, its fixed timing, and the probes of every transistor."""
    body = spice.bench_body(deck_path)
    fixed = fixed_timing(body)
    body = with_parameters(body, workload.parameters())
    netlist_text = Path(netlist_path).read_text()
    cell = circuit.subcircuit(netlist_text, "latch_sa")
    ports = cell.splitlines()[0].split()[2:]
    devices = circuit.transistors(cell)
    if not devices:
        raise AgingError(f"{netlist_path}: latch_sa has no kit transistor")
    found = probes(devices, ports, instance_nodes(body))
    vectors = sorted({vector for vector in found.values() if vector})
    # The transient runs one step past the window, as its last point can fall short of the stop time.
    _, stop = workload.window(fixed)
    control = "\n".join([".control", "set filetype=binary", f"save {' '.join(vectors)}",
                         f"tran {STEP:g} {stop + STEP:.12g}", "write activity.raw", ".endc"])
    text = f"* workload {workload.name}\n{header}.include {Path(netlist_path).resolve()}\n{body}\n{control}\n.end\n"
    return text, devices, found, fixed


def factors(raw, devices, found, workload, fixed, vdd):
    """{transistor name: gamma} over the measured period of a workload transient."""
    start, stop = workload.window(fixed)
    time = raw.get("time")
    if time is None:
        raise AgingError("the workload transient has no time vector")

    def wave(net):
        vector = found[net.lower()]
        if vector is None:
            return [0.0] * len(time)
        if vector not in raw:
            raise AgingError(f"the workload transient has no vector {vector}")
        return raw[vector]

    gammas = {}
    for device in devices:
        drive = activity.on_drive(device.polarity, wave(device.gate), wave(device.drain), wave(device.source))
        gammas[device.name] = activity.stressed_fraction(time, drive, vdd / 2, start, stop)
    return gammas


def run(header, netlist_path, workload, folder, vdd, deck_path=DECK):
    """{transistor name: gamma} of one workload, from its own ngspice run in folder."""
    text, devices, found, fixed = deck(header, netlist_path, workload, deck_path)
    spice.run(text, folder, "workload")
    return factors(spice.read_raw(Path(folder) / "activity.raw"), devices, found, workload, fixed, vdd)
