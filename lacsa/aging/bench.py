# ----------------------------------------------------------------------------
# bench.py    Aged bench: workload aging and the delay it costs
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from .. import circuit, topology
from ..equations import latch_sa as equations
from . import delays, workload
from .model import LIFETIME, AgingError, Model

FULL         = "full"
POLARITIES   = ("a", "b")
LIMIT_PCT    = 35.0     # the estimate against ngspice
FORM         = topology.find("latch_sa")
SAME         = 1e-6     # V, the spread of one shift held on many sources


@dataclass(frozen=True)
class Run:
    name:         str
    fresh:        tuple                                 # (a, b) delays, s
    aged:         tuple
    shifts:       dict                                  # transistor name: dVth (V) as ngspice held it
    equation_4:   dict                                  # polarity: equation 4's relative increase
    aged_offset:  dict = field(default_factory=dict)    # polarity: what the pairs' shift differences add
    vsense_ratio: float = None                          # worse polarity at the fresh delay + 100 ps, over VDD

    @property
    def predicted(self):
        """{polarity: the estimate's relative increase}, equation 4 and the aged offset together."""
        return {polarity: value + self.aged_offset.get(polarity, 0.0) for polarity, value in self.equation_4.items()}

    def increase(self, polarity):
        index = POLARITIES.index(polarity)
        return 100 * (self.aged[index] / self.fresh[index] - 1)

    @property
    def slowest(self):
        """The polarity that slows the most; a on a tie."""
        return max(POLARITIES, key=self.increase)

    @property
    def worse_increase(self):
        """Increase of the worse-polarity delay, as row 1 takes it, in %."""
        return 100 * (max(self.aged) / max(self.fresh) - 1)

    @property
    def prediction_error(self):
        """The estimate against ngspice for the polarity that slows the most, in %.

        None when ngspice shows no increase, as an error can't be judged then,
        and when the run was measured without an estimate.
        """
        if not self.predicted:
            return None
        simulated = self.increase(self.slowest)
        if not simulated > 0:
            return None
        return 100 * abs(100 * self.predicted[self.slowest] - simulated) / simulated


@dataclass(frozen=True)
class Aged:
    corner:       str
    model:        Model
    runs:         tuple                 # Run, the workloads and then the full-stress run
    roles:        dict                  # transistor name: (role, polarity)
    fresh_vsense: float = None          # sensing voltage of the fresh cycle over VDD

    @property
    def delay_increase(self):
        """Largest increase of one polarity against the same polarity fresh, over every run (row 6)."""
        return max(run.increase(polarity) for run in self.runs for polarity in POLARITIES)

    @property
    def min_increase(self):
        """Least increase of the worse-polarity delay over every run (row 6c)."""
        return min(run.worse_increase for run in self.runs)

    @property
    def vsense_ratio(self):
        """Least sensing voltage over VDD of the worse polarity over every run, at the fresh delay + 100 ps."""
        ratios = [run.vsense_ratio for run in self.runs]
        if None in ratios:
            raise AgingError(f"{self.corner}: a run has no sensing voltage")
        return min(ratios)

    @property
    def prediction_error(self):
        """Worst error of the estimate over every run, None when a run can't be judged."""
        errors = [run.prediction_error for run in self.runs]
        return None if None in errors else max(errors)

    def run(self, name):
        for run in self.runs:
            if run.name == name:
                return run
        raise AgingError(f"{self.corner}: no run {name}")

    def full_stress(self, polarity):
        """The shift (V) that ngspice held on every device of a polarity in the full-stress run."""
        values = [volts for name, volts in self.run(FULL).shifts.items() if self.roles[name][1] == polarity]
        if not values:
            raise AgingError(f"{self.corner}: the full-stress run shifted no device of polarity {polarity!r}")
        if max(values) - min(values) > SAME:
            raise AgingError(f"{self.corner}: the full-stress run held {1e3 * min(values):.3f} to "
                             f"{1e3 * max(values):.3f} mV on the devices of polarity {polarity!r}, where one "
                             "shift is set")
        return values[0]

    def most_aged(self, polarity):
        """(shift, transistor, workload) of the device of that polarity shifted most by a workload."""
        found = None
        for run in self.runs:
            if run.name == FULL:
                continue
            for name, volts in run.shifts.items():
                if self.roles[name][1] == polarity and (found is None or volts > found[0]):
                    found = (volts, name, run.name)
        if found is None:
            raise AgingError(f"no workload shifted a device of polarity {polarity!r}")
        return found


def roles(netlist_text):
    """{transistor name: (role, polarity)} of the latch, dummies as (None, polarity)."""
    devices = circuit.transistors(circuit.subcircuit(netlist_text, FORM.name))
    assigned = topology.assign(FORM, devices)
    found = {device.name: (None, device.polarity) for device in devices}
    for role, fingers in assigned.items():
        for device in fingers:
            found[device.name] = (role, device.polarity)
    return found


def role_shifts(shifts, names):
    """{role: dVth} with each role's fingers averaged."""
    grouped = {}
    for name, volts in shifts.items():
        role = names[name][0]
        if role is not None:
            grouped.setdefault(role, []).append(volts)
    return {role: sum(values) / len(values) for role, values in grouped.items()}


def measure(corner, netlist_path, header, folder, estimate, age=LIFETIME, workloads=workload.WORKLOADS,
            sense=delays.SENSE, workload_deck=workload.DECK):
    """The aged bench at one corner (predict.Corner), on the netlist at netlist_path.

    Every shift is taken at age (s) of the 10-year calibration. With
    estimate None the runs carry no prediction, as the sizing search
    measures them.
    """
    try:
        eol = float(corner.params["dvth_nbti_eol"])
    except KeyError:
        raise AgingError(f"corner {corner.name} gives no dvth_nbti_eol") from None
    except (TypeError, ValueError):
        raise AgingError(f"corner {corner.name}: dvth_nbti_eol {corner.params['dvth_nbti_eol']!r} "
                         "is not a number") from None
    model = Model.calibrated(eol, LIFETIME, age)
    netlist_text = Path(netlist_path).read_text()
    names = roles(netlist_text)
    folder = Path(folder)

    shift_maps = {}
    for load in workloads:
        gammas = workload.run(header, netlist_path, load, folder / load.name, corner.vdd, workload_deck)
        shift_maps[load.name] = {name: model.shift(names[name][1], gamma) for name, gamma in gammas.items()}
    shift_maps[FULL] = {name: model.full_stress(polarity) for name, (_, polarity) in names.items()}

    found = delays.simulate(header, netlist_text, folder / "delays", shift_maps, sense)
    fresh = found[delays.FRESH]
    judged(corner.name, fresh)

    # Everything below reads the shifts that ngspice held, not those that were set.
    runs = []
    for name in shift_maps:
        cycle = found[name]
        by_role = role_shifts(cycle.applied, names)
        first, offset = {}, {}
        if estimate is not None:
            for polarity in POLARITIES:
                first[polarity] = equations.equation_4(estimate, equations.common_mode(by_role), polarity)
                offset[polarity] = equations.aged_offset(estimate, by_role, polarity)
        runs.append(Run(name, fresh.delays, cycle.delays, cycle.applied, first, offset, cycle.vsense_ratio))
    return Aged(corner.name, model, tuple(runs), names, fresh.vsense_ratio)


def judged(corner, fresh):
    """Fails a corner at which a polarity never switches fresh, as its aging can't be judged there."""
    if fresh.stuck:
        raise AgingError(f"{corner}: polarity {fresh.stuck[0]} does not switch within the "
                         f"{1e12 * fresh.window:.0f} ps window fresh, so its aging can't be judged")


def figures(aged):
    """(name, value) of every printed figure; the prediction error is left out when it can't be judged."""
    pmos, nmos = aged.most_aged("p"), aged.most_aged("n")
    lines = [("delay_increase_pct", aged.delay_increase), ("min_increase_pct", aged.min_increase),
             ("vsense_ratio", aged.vsense_ratio), ("fresh_vsense_ratio", aged.fresh_vsense),
             ("eol_pmos_mv", 1e3 * aged.full_stress("p")), ("eol_nmos_mv", 1e3 * aged.full_stress("n")),
             ("applied_pmos_mv", 1e3 * pmos[0]), ("applied_nmos_mv", 1e3 * nmos[0])]
    if aged.prediction_error is not None:
        lines.append(("prediction_error_pct", aged.prediction_error))
    fresh = aged.runs[0].fresh
    lines += [("fresh_a_ps", 1e12 * fresh[0]), ("fresh_b_ps", 1e12 * fresh[1])]
    for run in aged.runs:
        lines += [(f"increase_{run.name}_{polarity}_pct", run.increase(polarity)) for polarity in POLARITIES]
        lines.append((f"vsense_{run.name}_ratio", run.vsense_ratio))
        if run.predicted:
            lines += [(f"equation_4_{run.name}_pct", 100 * run.equation_4[run.slowest]),
                      (f"aged_offset_{run.name}_pct", 100 * run.aged_offset[run.slowest]),
                      (f"estimate_{run.name}_pct", 100 * run.predicted[run.slowest])]
    for run in aged.runs:
        if run.name != FULL:
            lines += [(f"shift_{run.name}_{role.lower()}_mv", 1e3 * volts)
                      for role, volts in sorted(role_shifts(run.shifts, aged.roles).items())]
    return lines


def percent(values, run):
    return f"{100 * values[run.slowest]:.2f}" if run.predicted else "-"


def table(aged):
    """The runs of one corner, and the most aged device of each type.

    The estimate columns are those of the polarity that slows the most.
    """
    lines = [f"{aged.corner}: fresh delays {1e12 * aged.runs[0].fresh[0]:.1f} ps (a) and "
             f"{1e12 * aged.runs[0].fresh[1]:.1f} ps (b), sensing voltage {aged.fresh_vsense:.3f} VDD",
             f"{'run':<10} {'aged a ps':>9} {'aged b ps':>9} {'a %':>6} {'b %':>6} {'worse %':>7} "
             f"{'eq. 4 %':>7} {'offset %':>8} {'sum %':>6} {'error %':>7} {'vsense':>6}"]
    for run in aged.runs:
        error = "-" if run.prediction_error is None else f"{run.prediction_error:.1f}"
        lines.append(f"{run.name:<10} {1e12 * run.aged[0]:>9.1f} {1e12 * run.aged[1]:>9.1f} "
                     f"{run.increase('a'):>6.2f} {run.increase('b'):>6.2f} {run.worse_increase:>7.2f} "
                     f"{percent(run.equation_4, run):>7} {percent(run.aged_offset, run):>8} "
                     f"{percent(run.predicted, run):>6} {error:>7} {run.vsense_ratio:>6.3f}")
    for polarity, kind in (("p", "PMOS"), ("n", "NMOS")):
        volts, name, load = aged.most_aged(polarity)
        role = aged.roles[name][0] or "dummy"
        lines.append(f"most aged {kind}: {name} ({role}) {1e3 * volts:.2f} mV in {load}")
    return "\n".join(lines)
