# ----------------------------------------------------------------------------
# latch_sa.py    Sensing delay and equation 4 of the drain-input latch
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from .. import circuit, lut, project, topology
from . import EstimateError, largest
from .alpha import fit

FORM = topology.find("latch_sa")

# Nodes of the estimate, in the order of one data polarity: the latch node
# that falls, the one that wins, and so on. TOP is held at VDD by Mtop.
NODES = ("lo", "hi", "bot", "out_lo", "out_hi", "bl_lo", "bl_hi", "sae")
RAILS = ("vdd", "vss", "top")

# Polarity a: BL discharged, S falls and OUTB rises. Polarity b is its mirror.
SIDES = {
    "a": {"lo": "s", "hi": "sb", "out_lo": "outb", "out_hi": "out", "bl_lo": "bl", "bl_hi": "blb",
          "pass_lo": "Mpass", "pass_hi": "MpassBar", "up_lo": "Mup", "up_hi": "MupBar",
          "down_lo": "Mdown", "down_hi": "MdownBar", "outp_lo": "MoutbP", "outn_lo": "MoutbN",
          "outp_hi": "MoutP", "outn_hi": "MoutN"},
    "b": {"lo": "sb", "hi": "s", "out_lo": "out", "out_hi": "outb", "bl_lo": "blb", "bl_hi": "bl",
          "pass_lo": "MpassBar", "pass_hi": "Mpass", "up_lo": "MupBar", "up_hi": "Mup",
          "down_lo": "MdownBar", "down_hi": "Mdown", "outp_lo": "MoutP", "outn_lo": "MoutN",
          "outp_hi": "MoutbP", "outn_hi": "MoutbN"},
}

STEP   = 0.1e-12    # s, explicit Euler step
WINDOW = 1000e-12   # s after SAE 50 %, as the sense bench allows

# Matched pairs whose drains are the latch nodes, so that a difference of
# their thresholds offsets the decision
LATCH_PAIRS = (("Mpass", "MpassBar"), ("Mup", "MupBar"), ("Mdown", "MdownBar"))
UNEQUAL     = 0.1e-3   # V, the least pair difference that is simulated


@dataclass(frozen=True)
class Conditions:
    process: str
    vdd:     float
    temp:    float
    dvbl:    float   # V at SAE 50 %
    cload:   float   # F on each output
    cbl:     float   # F on each bitline


@dataclass(frozen=True)
class Stimulus:
    """The sense bench's timing and enable driver, read from its decks."""
    edge:   float    # s, edge of the pulses that drive the enable drivers
    lead:   float    # s from precharge release to the SAE driver's input edge
    driver: dict     # polarity: (w, l) of the enable driver

    @classmethod
    def read(cls, sense=project.default("benches/sense.sp"),
             stimulus=project.default("benches/stimulus.sp")):
        try:
            text = Path(sense).read_text()
        except OSError as error:
            raise EstimateError(f"{sense}: can't be read ({error})") from None
        written = {match[1].lower(): match[2] for match in re.finditer(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", text)}
        params = {}
        for name in ("edge", "t_rise", "t_release"):
            if name not in written:
                raise EstimateError(f"{sense}: no .param {name}")
            try:
                params[name] = circuit.number(written[name], f"{sense}: .param {name}")
            except circuit.NetlistError as error:
                raise EstimateError(str(error)) from None
        try:
            driver_text = circuit.subcircuit(Path(stimulus).read_text(), "enable_driver")
        except (OSError, circuit.NetlistError) as error:
            raise EstimateError(f"{stimulus}: no enable driver ({error})") from None
        driver = {device.polarity: (device.w, device.l) for device in circuit.transistors(driver_text)}
        if set(driver) != {"n", "p"}:
            raise EstimateError(f"{stimulus}: the enable driver needs one nfet and one pfet")
        return cls(edge=params["edge"], lead=params["t_rise"] - params["t_release"], driver=driver)


@dataclass
class Latch:
    """What the estimate reads from a netlist of latch_sa, schematic or extracted."""
    fingers:   dict                      # role: [transistors]
    wiring:    list                      # (net, net, F)
    tail_ohms: float = 0.0               # from Mbottom's drain to the pair's sources

    @classmethod
    def read(cls, text, cell="latch_sa"):
        try:
            body = circuit.subcircuit(text, cell)
            fingers = topology.assign(FORM, circuit.transistors(body))
            wiring = [(circuit.net_of(part.first), circuit.net_of(part.second), part.farads)
                      for part in circuit.capacitors(body)]
            bot = [part for part in circuit.resistors(body) if circuit.net_of(part.first) == "bot"]
            tail = circuit.resistance_between(
                bot, [device.drain if circuit.net_of(device.drain) == "bot" else device.source
                      for device in fingers["Mbottom"]],
                [device.source if circuit.net_of(device.source) == "bot" else device.drain
                 for role in ("Mdown", "MdownBar") for device in fingers[role]])
        except (circuit.NetlistError, topology.RoleError) as error:
            raise EstimateError(f"not a netlist of {cell}: {error}") from None
        return cls(fingers=fingers, wiring=wiring, tail_ohms=tail)


@dataclass(frozen=True)
class Polarity:
    name:   str
    delay:  float    # s, SAE 50 % to the switching output at 50 %
    phases: dict     # phase: s
    shares: dict     # role: share of the delay that equation 4 gives it


@dataclass(frozen=True)
class Estimate:
    conditions: Conditions
    polarities: dict
    fits:       dict = field(repr=False)
    inputs:     tuple = field(repr=False, default=())   # latch, stimulus and tables, for reruns

    @property
    def worse(self):
        return worse(self.polarities.values())


def worse(polarities):
    """The polarity of the longer delay; the first of equal ones."""
    return largest(polarities, lambda polarity: polarity.delay, "polarity")


class Tables:
    """The tables of a corner, loaded once; between blends geometries that were not swept."""

    def __init__(self, conditions, folder=lut.FOLDER, kit="sky130", between=False):
        self.conditions, self.folder, self.kit, self.between, self.loaded = conditions, folder, kit, between, {}

    def __call__(self, kind):
        if kind not in self.loaded:
            self.loaded[kind] = lut.load(kind, self.conditions.process, self.conditions.temp, self.folder, self.kit,
                                         self.between)
        return self.loaded[kind]


def fits(latch, conditions, tables):
    return {role: fit(tables(devices[0].kind), devices[0].w, devices[0].l, conditions.vdd, len(devices))
            for role, devices in latch.fingers.items()}


def lookup(tables, device, quantity, vgs, vds):
    return tables(device.kind).lookup(quantity, device.w, device.l, vgs, vds)


def capacitance(latch, conditions, tables, side):
    """Maxwell capacitance matrix over NODES, and the couplings to SAEB.

    Every device capacitance is taken at VGS = VDS = VDD/2, the pass devices'
    at VGS = 0, where they are off. The pass devices' gate-to-channel charge
    is injected apart, as it depends on their gate drive.
    """
    net_to_node = {net: node for node, net in side.items() if node in NODES}
    net_to_node.update(bot="bot", sae="sae")
    index = {node: position for position, node in enumerate(NODES)}
    matrix = numpy.zeros((len(NODES), len(NODES)))
    to_saeb = numpy.zeros(len(NODES))

    def add(first, second, farads):
        first, second = first.lower(), second.lower()
        if first == second:
            return
        for a, b in ((first, second), (second, first)):
            if a not in net_to_node:
                continue
            row = index[net_to_node[a]]
            matrix[row, row] += farads
            if b in net_to_node:
                matrix[row, index[net_to_node[b]]] -= farads
            elif b == "saeb":
                to_saeb[row] += farads

    half = conditions.vdd / 2
    for role, devices in latch.fingers.items():
        drain, gate, source, bulk = FORM.nets[role]
        passing = role in ("Mpass", "MpassBar")
        for device in devices:
            value = {quantity: lookup(tables, device, quantity, 0.0 if passing else half, half)
                     for quantity in ("cgg", "cgs", "cgd", "cdd")}
            if passing:
                value["cgs"] = value["cgd"] = 0.0
            add(gate, source, value["cgs"])
            add(gate, drain, value["cgd"])
            add(gate, bulk, value["cgg"] - value["cgs"] - value["cgd"])
            add(drain, bulk, value["cdd"] - value["cgd"])
            add(source, bulk, value["cdd"] - value["cgd"])
    for first, second, farads in latch.wiring:
        add(first, second, farads)
    for node in ("out_lo", "out_hi"):
        add(side[node], "vss", conditions.cload)
    for node in ("bl_lo", "bl_hi"):
        add(side[node], "vss", conditions.cbl)
    return matrix, to_saeb


def resting_bot(latch, tables, lo, hi):
    """BOT before SAE rises, where the pair's leakage equals Mbottom's."""
    vsb_top = float(tables(latch.fingers["Mdown"][0].kind).axes["vsb"][-1])

    def through(role, vgs, vds, vsb):
        return sum(tables(device.kind).lookup("id", device.w, device.l, max(vgs, 0.0), max(vds, 0.0),
                                              min(vsb, vsb_top)) for device in latch.fingers[role])

    low, high = 0.0, min(lo, hi)
    for _ in range(40):
        bot = (low + high) / 2
        excess = (through("Mdown", hi - bot, lo - bot, bot) + through("MdownBar", lo - bot, hi - bot, bot)
                  - through("Mbottom", 0.0, bot, 0.0))
        low, high = (bot, high) if excess > 0 else (low, bot)
    return (low + high) / 2


def pmos_between(device, gate, first, second):
    """Current of a PMOS from first to second, the higher of them its source."""
    if first >= second:
        return device.current(first - gate, first - second)
    return -device.current(second - gate, second - first)


def tail_current(device, gate, bot, ohms):
    """Mbottom's current with the wiring between its drain and the pair's sources."""
    ceiling = device.current(gate, bot)
    if ohms <= 0.0 or ceiling <= 0.0:
        return ceiling
    low, high = 0.0, ceiling
    for _ in range(24):
        middle = (low + high) / 2
        if middle < device.current(gate, max(0.0, bot - middle * ohms)):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def trip_point(pull_up, pull_down, vdd):
    """Input of an inverter at which its pull-up and pull-down carry equal current, the output at VDD/2."""
    low, high = 0.0, vdd
    for _ in range(40):
        middle = (low + high) / 2
        if pull_up.current(vdd - middle, vdd / 2) > pull_down.current(middle, vdd / 2):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def transient(latch, conditions, stimulus, tables, fitted, name, until="out"):
    """One polarity's sensing, from the SAE driver's input edge; returns its event times.

    With until="sae" it stops at SAE 50 %, where it also keeps the node voltages.
    """
    side = SIDES[name]
    role = {key: fitted[value] for key, value in side.items() if key not in NODES}
    vdd, half = conditions.vdd, conditions.vdd / 2
    matrix, to_saeb = capacitance(latch, conditions, tables, side)
    driver_p = fit(tables("pfet_01v8"), *stimulus.driver["p"], vdd)
    driver_n = fit(tables("nfet_01v8"), *stimulus.driver["n"], vdd)
    at = {node: position for position, node in enumerate(NODES)}
    matrix[at["sae"], at["sae"]] += (tables("pfet_01v8").lookup("cdd", *stimulus.driver["p"], half, half)
                                     + tables("nfet_01v8").lookup("cdd", *stimulus.driver["n"], half, half))
    inverse = numpy.linalg.inv(matrix)

    # The falling node regenerates until it passes VDD/2 or, where lower, the
    # trip point of its output inverter, below which the output PMOS takes over.
    regenerated = min(half, trip_point(role["outp_lo"], role["outn_lo"], vdd))

    # Channel charge of the pass devices, by gate drive at VDS = 0
    passing = latch.fingers[side["pass_lo"]][0]
    drives = numpy.linspace(0.0, vdd, 73)
    to_drain = numpy.array([len(latch.fingers[side["pass_lo"]]) * lookup(tables, passing, "cgd", x, 0.0)
                            for x in drives])
    to_source = numpy.array([len(latch.fingers[side["pass_lo"]]) * lookup(tables, passing, "cgs", x, 0.0)
                             for x in drives])

    # The bitline falls at the rate that reaches dvbl at SAE 50 %; that time
    # is the driver's alone, so it is found first.
    def run(sae_half, sensing):
        slope_bl = conditions.dvbl / (stimulus.lead + sae_half)
        cell = slope_bl * conditions.cbl
        voltage = numpy.zeros(len(NODES))
        voltage[at["bl_lo"]] = voltage[at["lo"]] = vdd - slope_bl * stimulus.lead
        voltage[at["bl_hi"]] = voltage[at["hi"]] = vdd
        if sensing:
            voltage[at["bot"]] = resting_bot(latch, tables, voltage[at["lo"]], voltage[at["hi"]])
        events, time, previous = {}, 0.0, 0.0
        while time < sae_half + WINDOW:
            lo, hi, bot, out_lo, out_hi, bl_lo, bl_hi, sae = voltage
            gate_in = max(0.0, vdd * (1.0 - time / stimulus.edge))
            rate = (sae - previous) / STEP if time > 0 else 0.0
            previous = sae
            flow = numpy.zeros(len(NODES))
            flow[at["sae"]] = driver_p.current(vdd - gate_in, vdd - sae) - driver_n.current(gate_in, sae)
            if sensing:
                down_lo = role["down_lo"].current(hi - bot, lo - bot, max(bot, 0.0))
                down_hi = role["down_hi"].current(lo - bot, hi - bot, max(bot, 0.0))
                pass_lo = pmos_between(role["pass_lo"], sae, bl_lo, lo)
                pass_hi = pmos_between(role["pass_hi"], sae, bl_hi, hi)
                flow[at["lo"]] = role["up_lo"].current(vdd - hi, vdd - lo) - down_lo + pass_lo
                flow[at["hi"]] = role["up_hi"].current(vdd - lo, vdd - hi) - down_hi + pass_hi
                flow[at["bot"]] = down_lo + down_hi - tail_current(fitted["Mbottom"], sae, bot, latch.tail_ohms)
                flow[at["out_lo"]] = role["outp_lo"].current(vdd - lo, vdd - out_lo) - role["outn_lo"].current(lo, out_lo)
                flow[at["out_hi"]] = role["outp_hi"].current(vdd - hi, vdd - out_hi) - role["outn_hi"].current(hi, out_hi)
                flow[at["bl_lo"]] = -cell - pass_lo
                flow[at["bl_hi"]] = -pass_hi
                flow[at["lo"]] += numpy.interp(max(0.0, bl_lo - sae), drives, to_drain) * rate
                flow[at["hi"]] += numpy.interp(max(0.0, bl_hi - sae), drives, to_drain) * rate
                flow[at["bl_lo"]] += numpy.interp(max(0.0, bl_lo - sae), drives, to_source) * rate
                flow[at["bl_hi"]] += numpy.interp(max(0.0, bl_hi - sae), drives, to_source) * rate
                flow -= to_saeb * (vdd / stimulus.edge if time < stimulus.edge else 0.0)
            voltage = voltage + STEP * (inverse @ flow)
            time += STEP

            if "sae" not in events and voltage[at["sae"]] > half:
                events["sae"] = time
                events["split"] = abs(voltage[at["hi"]] - voltage[at["lo"]])
                events["nodes"] = dict(zip(NODES, (float(value) for value in voltage)))
                if not sensing or until == "sae":
                    return events
            if "sae" in events:
                if "common" not in events and abs(voltage[at["hi"]] - voltage[at["lo"]]) >= 2 * events["split"]:
                    events["common"] = time
                if "lo" not in events and voltage[at["lo"]] < regenerated:
                    events["lo"] = time
                if voltage[at["out_lo"]] > half:
                    events["out"] = time
                    return events
        if not sensing:
            raise EstimateError("SAE never reaches VDD/2 in the estimate")
        raise EstimateError(f"polarity {name}: the output does not switch within {WINDOW * 1e12:.0f} ps")

    sae_half = run(0.0, False)["sae"]
    return run(sae_half, True)


def estimate(latch, conditions, stimulus, tables):
    fitted = fits(latch, conditions, tables)
    polarities = {}
    for name, side in SIDES.items():
        events = transient(latch, conditions, stimulus, tables, fitted, name)
        start = events["sae"]
        regenerated = events.get("lo", events["out"])
        common = min(events.get("common", regenerated), regenerated)
        delay = events["out"] - start
        phases = {"common": common - start, "regeneration": regenerated - common, "output": events["out"] - regenerated}

        # The stack of Mbottom and the falling node's pull-down shares the
        # common-mode fall; the pull-down alone regenerates, the output PMOS
        # drives the switching output.
        shares = {"Mbottom": phases["common"] / 2 / delay,
                  side["down_lo"]: (phases["common"] / 2 + phases["regeneration"]) / delay,
                  side["outp_lo"]: phases["output"] / delay}
        polarities[name] = Polarity(name=name, delay=delay, phases=phases, shares=shares)
    return Estimate(conditions=conditions, polarities=polarities, fits=fitted, inputs=(latch, stimulus, tables))


def term(fitted, shift, vdd):
    """Equation 4 of one device: n dVth / (Vgs - Vth), n its alpha and Vgs = VDD."""
    overdrive = vdd - fitted.vt
    if overdrive <= 0:
        raise EstimateError(f"threshold {fitted.vt:.3f} V at or above VDD {vdd} V")
    return fitted.alpha * shift / overdrive


def equation_4(estimate, shifts, polarity=None):
    """Relative delay increase of a polarity (the worse by default) for {role: dVth}, by equation 4.

    Each device on the critical path adds its equation-4 term weighted by its
    share of the delay; devices off the path add nothing.
    """
    chosen = estimate.polarities[polarity] if polarity else estimate.worse
    missing = [role for role in chosen.shares if role not in shifts]
    if missing:
        raise EstimateError(f"no threshold shift for {missing[0]}")
    return sum(share * term(estimate.fits[role], shifts[role], estimate.conditions.vdd)
               for role, share in chosen.shares.items())


def shifted(fitted, volts):
    """A fitted device with its threshold raised by volts at every VSB."""
    return replace(fitted, vt=fitted.vt + volts, body=tuple((vsb, vt + volts) for vsb, vt in fitted.body))


def common_mode(shifts):
    """{role: dVth} with each latch pair at the mean of its two shifts."""
    found = dict(shifts)
    for first, second in LATCH_PAIRS:
        if first in shifts and second in shifts:
            found[first] = found[second] = (shifts[first] + shifts[second]) / 2
    return found


def aged_offset(estimate, shifts, polarity=None):
    """Relative delay change of a polarity from the latch pairs' shift differences.

    Half of each pair's difference is added to one threshold and taken from
    the other, and the polarity's transient is run again. Pairs aged alike
    give 0 without a run.
    """
    chosen = estimate.polarities[polarity] if polarity else estimate.worse
    halves = {}
    for first, second in LATCH_PAIRS:
        if first not in shifts or second not in shifts:
            raise EstimateError(f"no threshold shift for {first if first not in shifts else second}")
        half = (shifts[first] - shifts[second]) / 2
        if abs(2 * half) >= UNEQUAL:
            halves.update({first: half, second: -half})
    if not halves:
        return 0.0
    if not estimate.inputs:
        raise EstimateError("the estimate keeps no inputs to run again")
    latch, stimulus, tables = estimate.inputs
    fitted = {role: shifted(device, halves[role]) if role in halves else device
              for role, device in estimate.fits.items()}
    events = transient(latch, estimate.conditions, stimulus, tables, fitted, chosen.name)
    return (events["out"] - events["sae"]) / chosen.delay - 1


def increase(estimate, shifts, polarity=None):
    """Relative delay increase of a polarity (the worse by default) for {role: dVth}.

    Equation 4 takes each latch pair at its mean shift, and the aged offset
    adds what the pairs' differences cost or save.
    """
    return equation_4(estimate, common_mode(shifts), polarity) + aged_offset(estimate, shifts, polarity)
