# ----------------------------------------------------------------------------
# search.py    Optuna sizing search of latch_sa
# ----------------------------------------------------------------------------

import argparse
import copy
import csv
import json
import math
import os
import shlex
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import circuit, layout, lut, predict, project, sizing, spice, topology
from .aging import bench as aged_bench
from .aging.model import AgingError
from .equations import EstimateError
from .equations import latch_sa as equations
from .equations import energy as energies
from .equations import leakage as leakages
from .equations import offset as offsets
from .equations import seeds as design
from .tech import GRID, MIN_GATE_LENGTH, MIN_GATE_WIDTH

CELL   = "latch_sa"
FORM   = topology.find(CELL)
MARGIN = 0.15     # every row the search holds keeps this margin

# ----------------------------------------------------------------------------
# Search space
# ----------------------------------------------------------------------------

# Devices sized alike; Mtop and Mbottom are drawn as two fingers, so their
# width moves on twice the grid.
GROUPS = {
    "pass":   ("Mpass", "MpassBar"),
    "up":     ("Mup", "MupBar"),
    "down":   ("Mdown", "MdownBar"),
    "top":    ("Mtop",),
    "bottom": ("Mbottom",),
    "outp":   ("MoutP", "MoutbP"),
    "outn":   ("MoutN", "MoutbN"),
}
TWO_FINGER = ("top", "bottom")
WIDTHS     = (MIN_GATE_WIDTH, sizing.MAX_WIDTH)
LENGTHS    = (MIN_GATE_LENGTH, sizing.MAX_LENGTH)

# ----------------------------------------------------------------------------
# Corners and rows
# ----------------------------------------------------------------------------

# The corners that bounded each row in the last extracted signoff run. sf at
# 1.98 V and 125 C held the winning node lowest, so it joins the sense runs
# for the restoration row.
SENSE_CORNERS  = ("ss_lv_hot", "ss_lv_cold", "sf_hv_hot", "ff_hv_hot", "fs_hv_hot")
LEAK_CORNERS   = ("ff_hv_hot",)
AGED_CORNERS   = ("ss_lv_hot", "ss_lv_cold")
OFFSET_CORNERS = ("ss_lv_cold",)

# row: (figure, corners, best value of the figure); a best value of None
# holds the limit as it stands, for a limit of zero has no scale.
ROWS = {
    "offset":            ("estimate.offset_mv",         OFFSET_CORNERS, 0.0),
    "delay":             ("sense.delay_ps",             ("ss_lv_hot", "ss_lv_cold"), 0.0),
    "vsense":            ("sense.vsense_ratio",         SENSE_CORNERS, 1.0),
    "restoration":       ("sense.restore_ratio",        SENSE_CORNERS, 1.0),
    "energy":            ("sense.energy_fj",            ("ff_hv_hot", "fs_hv_hot"), 0.0),
    "leakage":           ("leak.idle_na",               LEAK_CORNERS, 0.0),
    "aged_delay":        ("aged.delay_increase_pct",    AGED_CORNERS, 0.0),
    "aged_never_faster": ("aged.min_increase_pct",      AGED_CORNERS, None),
    "aged_vsense":       ("aged.vsense_ratio",          AGED_CORNERS, 1.0),
}
STAGES = (("offset", "delay", "vsense", "restoration", "energy", "leakage"),
          ("aged_delay", "aged_never_faster", "aged_vsense"))


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str
    corners: tuple
    limit:   float
    upper:   bool            # the limit is a maximum
    best:    float | None    # the figure's best value, which scales the margin

    def margin(self, value):
        """Distance of value inside the limit, as a fraction of the limit's distance from the best value."""
        if not math.isfinite(value):
            raise SearchError(f"row {self.name}: {value} is not a number")
        inside = self.limit - value if self.upper else value - self.limit
        if self.best is None:
            return math.inf if inside >= 0 else -math.inf
        return inside / abs(self.limit - self.best)

    def holds(self, value, margin=MARGIN):
        return self.margin(value) >= margin


def spec_rows(*paths):
    """{name: [[spec]] entry} of the configuration files."""
    found = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SearchError(f"{path}: no rows can be read ({error})") from None
        for entry in data.get("spec", []):
            found[entry.get("name")] = entry
    return found


def rows(limits=predict.LIMITS, config=project.default("signoff/latch_sa.toml")):
    """The rows the search judges, with their limits from the specification and the own rows."""
    entries = spec_rows(limits, config)
    found = {}
    for name, (figure, corners, best) in ROWS.items():
        entry = entries.get(name)
        if entry is None:
            raise SearchError(f"no row {name} in {limits} or {config}")
        if ("max" in entry) == ("min" in entry):
            raise SearchError(f"row {name} needs one limit, max or min")
        upper = "max" in entry
        limit = float(entry["max"] if upper else entry["min"])
        found[name] = Row(name, figure, corners, limit, upper, best)
    return found


# ----------------------------------------------------------------------------
# Trial netlist
# ----------------------------------------------------------------------------

def drawn_width(role, sizes):
    return sizes[role]["w"] / 2 if role in layout.TWO_FINGER else sizes[role]["w"]


def scaled_junction(area, perimeter, old, new):
    """Area and perimeter of a diffusion whose extent across the gate goes from old to new.

    The diffusion's length along the channel stays, so its area scales with
    the width, and its perimeter keeps its ends and counts each side of the
    width as often as before.
    """
    if area <= 0:
        return area, perimeter
    length = area / old
    sides = max(0.0, (perimeter - 2 * length) / old)
    return length * new, sides * new + 2 * length


def resized(extracted_text, sizes, height_ratio=1.0):
    """The extracted netlist with every transistor of a role at the trial's sizes.

    Its wiring stands as the allowance of the trial's layout. A resistor that
    ends on a transistor's drain or source is mostly that terminal's contacts
    and diffusion, so it scales inversely with the drawn width (as a geometric
    mean where it joins several terminals). Every capacitor scales with the
    block's height, since the S and SB columns carry most of the wiring.
    Dummies keep the sizes that they were drawn with.
    """
    body = circuit.subcircuit(extracted_text, CELL)
    roles = {}
    for role, fingers in topology.assign(FORM, circuit.transistors(body)).items():
        for device in fingers:
            roles[device.name] = role

    replaced, terminals = {}, {}
    for first, last, statement in circuit.spans(extracted_text):
        kind = statement[0].lower()
        if kind == "x":
            device = circuit.transistor(first, statement)
            if device is None or device.name not in roles:
                continue
            role = roles[device.name]
            width, length = drawn_width(role, sizes), sizes[role]["l"]
            for node in (device.drain, device.source):
                terminals.setdefault(node.lower(), []).append(device.w / width)
            tokens = statement.split()
            values = circuit.parameters(tokens, f"line {first}")
            junctions = {}
            for area, perimeter in (("ad", "pd"), ("as", "ps")):
                if area in values and perimeter in values:
                    junctions[area], junctions[perimeter] = scaled_junction(
                        circuit.number(values[area]), circuit.number(values[perimeter]), device.w, width)
            kept = [token for token in tokens if token.split("=")[0].lower() not in {"w", "l", *junctions}]
            kept += [f"w={width:g}", f"l={length:g}"] + [f"{key}={value:.6g}" for key, value in junctions.items()]
            replaced[first] = (last, kept)
        elif kind == "c":
            tokens = statement.split()
            if len(tokens) < 4:
                raise circuit.NetlistError(f"line {first}: capacitor {tokens[0]} needs two nodes and a value")
            tokens[3] = f"{circuit.number(tokens[3], f'line {first}') * height_ratio:.6g}"
            replaced[first] = (last, tokens)
        elif kind == "r":
            replaced[first] = (last, statement.split())

    # resistors on terminals, once every terminal is known
    for first, (last, tokens) in replaced.items():
        if tokens[0][0].lower() != "r":
            continue
        if len(tokens) < 4:
            raise circuit.NetlistError(f"line {first}: resistor {tokens[0]} needs two nodes and a value")
        factors = [factor for node in tokens[1:3] for factor in terminals.get(node.lower(), [])]
        if factors:
            tokens[3] = f"{circuit.number(tokens[3], f'line {first}') * math.prod(factors) ** (1 / len(factors)):.6g}"

    return circuit.rewritten(extracted_text, {first: (last, [" ".join(tokens)])
                                              for first, (last, tokens) in replaced.items()})


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def snapped(value, step=GRID):
    return round(round(value / step) * step, 3)


def with_groups(base, groups):
    """A checked sizing: base with each group at its (w, l)."""
    found = copy.deepcopy(base)
    for group, (width, length) in groups.items():
        for role in GROUPS[group]:
            found["devices"][role]["w"] = snapped(width, 2 * GRID if group in TWO_FINGER else GRID)
            found["devices"][role]["l"] = snapped(length)
    return sizing.check(found, CELL)


def groups_of(sized):
    devices = sized["devices"]
    return {group: (devices[roles[0]]["w"], devices[roles[0]]["l"]) for group, roles in GROUPS.items()}


def area_of(sized):
    width, height = layout.floorplan(sized)
    return width * height, width, height


def parameters(groups):
    """Optuna parameters of {group: (w, l)}."""
    found = {}
    for group, (width, length) in groups.items():
        found[f"w_{group}"] = width
        found[f"l_{group}"] = length
    return found


def span(group, axis):
    """(least, most, step) of a group's width ("w") or length ("l") on the search's grid."""
    if axis == "l":
        return LENGTHS[0], LENGTHS[1], GRID
    if group in TWO_FINGER:
        return 2 * MIN_GATE_WIDTH, WIDTHS[1], 2 * GRID
    return WIDTHS[0], WIDTHS[1], GRID


def suggest(trial):
    groups = {}
    for group in GROUPS:
        sizes = []
        for axis in ("w", "l"):
            least, most, step = span(group, axis)
            sizes.append(trial.suggest_float(f"{axis}_{group}", least, most, step=step))
        groups[group] = tuple(sizes)
    return groups


# ----------------------------------------------------------------------------
# One trial
# ----------------------------------------------------------------------------

@dataclass
class Outcome:
    number:   int
    seeded:   bool
    groups:   dict
    area:     float
    width:    float
    height:   float
    figures:  dict = field(default_factory=dict)     # row: {corner: value}
    margins:  dict = field(default_factory=dict)     # row: least margin over its corners
    stage:    int = 0                                # stages run
    seconds:  float = 0.0
    error:    str = ""
    released: tuple = ()                             # rows the search maximizes instead of holding

    @property
    def held(self):
        return [name for name in ROWS if name not in self.released]

    @property
    def feasible(self):
        return not self.error and all(self.margins.get(name, -math.inf) >= MARGIN for name in self.held)

    def score(self):
        """What the study minimizes: the area, or the margin of the released row with its sign turned."""
        if not self.released:
            return self.area
        return -self.margins.get(self.released[0], -math.inf)

    def constraints(self):
        """{row: MARGIN - margin}, positive where the row misses; a row not run counts as met.

        A row with no scale gives 1 or -1.
        """
        found = {}
        for name in self.held:
            margin = self.margins.get(name, MARGIN)
            found[name] = math.copysign(1.0, -margin) if math.isinf(margin) else MARGIN - margin
        return found

    def worst(self):
        held = [name for name in self.held if name in self.margins]
        if not held:
            return None
        return min(held, key=lambda name: self.margins[name])


class Evaluator:
    """Runs the benches of a trial at the search's corners in a pool of ngspice runs."""

    def __init__(self, base, extracted_text, corners, judged, folder, lut_folder, kit="sky130", jobs=None,
                 released=()):
        self.base, self.extracted_text, self.corners, self.rows = base, extracted_text, corners, judged
        self.released = tuple(released)
        self.folder, self.lut_folder, self.kit = Path(folder), lut_folder, kit
        self.pool = ThreadPoolExecutor(max_workers=jobs or spice.workers())
        self.stimulus = equations.Stimulus.read()
        self.base_height = area_of(base)[2]

    def close(self):
        self.pool.shutdown()

    def conditions(self, name):
        return predict.conditions_of(self.corners[name])

    def offset(self, netlist_text, corner):
        conditions = self.conditions(corner)
        tables = equations.Tables(conditions, self.lut_folder, self.kit, between=True)
        return offsets.estimate(equations.Latch.read(netlist_text), conditions, self.stimulus, tables)

    def deck(self, bench, netlist_path, corner, folder):
        entry = self.corners[corner]
        text = spice.bench_deck(project.default(f"benches/{bench}.sp"), netlist_path, entry.process, entry.vdd,
                                entry.temp, entry.params)
        return spice.values(spice.run(text, folder, bench, may_fail=["cross_a", "cross_b"]))

    def aged(self, netlist_path, corner, folder):
        entry = self.corners[corner]
        header = spice.header(entry.process, entry.vdd, entry.temp, entry.params)
        result = aged_bench.measure(entry, netlist_path, header, folder, None)
        return {"delay_increase_pct": result.delay_increase, "min_increase_pct": result.min_increase,
                "vsense_ratio": result.vsense_ratio}

    def stage_jobs(self, stage, netlist_path, folder):
        """{(bench, corner): callable} of a stage."""
        jobs = {}
        for name in STAGES[stage]:
            bench = self.rows[name].figure.split(".")[0]
            for corner in self.rows[name].corners:
                key = (bench, corner)
                if key in jobs:
                    continue
                run_folder = folder / f"{bench}_{corner}"
                if bench == "aged":
                    jobs[key] = (self.aged, netlist_path, corner, run_folder)
                elif bench == "estimate":
                    jobs[key] = (lambda path, corner: {"offset_mv": 1e3 * self.offset(Path(path).read_text(),
                                                                                    corner).sigma},
                                 netlist_path, corner)
                else:
                    jobs[key] = (self.deck, bench, netlist_path, corner, run_folder)
        return jobs

    def judge(self, outcome, stage, results):
        for name in STAGES[stage]:
            row = self.rows[name]
            bench, figure = row.figure.split(".")
            values = {}
            for corner in row.corners:
                found = results[(bench, corner)]
                if figure not in found:
                    raise SearchError(f"{bench} at {corner} printed no {figure}")
                values[corner] = float(found[figure])
            outcome.figures[name] = values
            outcome.margins[name] = min(row.margin(value) for value in values.values())

    def __call__(self, number, groups, seeded, every_stage=False):
        start = time.time()
        sized = with_groups(self.base, groups)
        area, width, height = area_of(sized)
        outcome = Outcome(number, seeded, groups_of(sized), area, width, height, released=self.released)
        folder = self.folder / f"trial_{number:04d}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist_path = folder / f"{CELL}.spice"
        netlist_path.write_text(f"* {CELL} extracted netlist at the sizes of trial {number}\n"
                                + resized(self.extracted_text, sized["devices"], height / self.base_height))
        try:
            for stage in range(len(STAGES)):
                jobs = self.stage_jobs(stage, str(netlist_path), folder)
                futures = {key: self.pool.submit(*job) for key, job in jobs.items()}
                results = {key: future.result() for key, future in futures.items()}
                self.judge(outcome, stage, results)
                outcome.stage = stage + 1

                # The aged benches cost the most, so they run only for a trial that holds every other row.
                if not every_stage and stage + 2 == len(STAGES) and any(
                        outcome.margins[name] < MARGIN for name in outcome.held if name in outcome.margins):
                    break
        except (spice.SimulationError, AgingError, EstimateError, circuit.NetlistError, topology.RoleError) as error:
            outcome.error = str(error)
        outcome.seconds = time.time() - start
        return outcome


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

# Budgets of the equation seeds: the pass devices' time constant over the
# bitline ramp, the time for the pull-up to lift the winning node by 0.4 VDD,
# and the output's share of the sensing delay.
LAG     = 0.25
RESTORE = 100e-12   # s
OUTPUT  = 0.35


def equation_seeds(base, extracted_text, evaluator, lut_folder, kit="sky130"):
    """The equations' sizings, against the node capacitances of the base sizing's trial netlist."""
    corner = AGED_CORNERS[0]
    conditions = evaluator.conditions(corner)
    trial = resized(extracted_text, base["devices"])
    latch = equations.Latch.read(trial)
    tables = equations.Tables(conditions, lut_folder, kit, between=True)
    offset_row = evaluator.rows["offset"]
    lag = evaluator.offset(trial, OFFSET_CORNERS[0]).lag
    budget = design.Budget(offset=1e-3 * offset_row.limit * (1 - MARGIN), lag=LAG, restore=RESTORE,
                           output=OUTPUT * evaluator.rows["delay"].limit * (1 - MARGIN) * 1e-12)
    found = []
    for groups in design.seeds(latch, conditions, tables, lag, budget, lut_folder, kit):
        found.append(groups_of(refined(base, extracted_text, evaluator, groups, budget.offset)))
    return found


def estimated(evaluator, groups):
    """The leakage and energy that the tables give a seed at the corner of each row's limit."""
    sized = with_groups(evaluator.base, groups)
    latch = equations.Latch.read(resized(evaluator.extracted_text, sized["devices"],
                                         area_of(sized)[2] / evaluator.base_height))
    found = {}
    for name, estimate, scale, unit in (("leakage", leakages.leakage, 1e9, "nA"),
                                        ("energy", energies.energy, 1e15, "fJ")):
        values = []
        for corner in evaluator.rows[name].corners:
            conditions = evaluator.conditions(corner)
            tables = equations.Tables(conditions, evaluator.lut_folder, evaluator.kit, between=True)
            result = estimate(latch, conditions, tables)
            values.append(scale * (result.current if name == "leakage" else result.total))
        found[name] = f"{max(values):.1f} {unit}"
    return f"leakage {found['leakage']} and energy {found['energy']} estimated"


def refined(base, extracted_text, evaluator, groups, offset, steps=3):
    """A seed whose pull-down pair is widened until its own offset estimate meets offset (V).

    The seed's pass pair and nodes change the lag that the first width was
    found with, so the estimate is taken again on the seed's netlist, and the
    width scales as the square of the excess, as sigma goes as 1/sqrt(W).
    """
    sized = with_groups(base, groups)
    for _ in range(steps):
        height = area_of(sized)[2]
        text = resized(extracted_text, sized["devices"], height / evaluator.base_height)
        sigma = evaluator.offset(text, OFFSET_CORNERS[0]).sigma
        if sigma <= offset:
            break
        width, length = groups["down"]
        width = min(sizing.MAX_WIDTH, snapped(width * (sigma / offset) ** 2 + GRID / 2))
        groups = dict(groups, down=(width, length))
        sized = with_groups(base, groups)
    return sized


def best(outcomes):
    """The feasible outcome of least score, the earlier trial on a tie; None when none is feasible."""
    chosen = None
    for outcome in outcomes:
        if outcome.feasible and (chosen is None or outcome.score() < chosen.score()):
            chosen = outcome
    return chosen


def first_feasible(outcomes):
    return next((outcome.number for outcome in outcomes if outcome.feasible), None)


def run(evaluator, trials, seed, seeds=(), report=None):
    """The outcomes of a seeded TPE study of trials trials, the seeds enqueued first."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if trials < 1:
        raise SearchError(f"a search of {trials} trials")
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    for groups in seeds:
        study.enqueue_trial(parameters(groups), user_attrs={"seeded": True})

    outcomes = []
    for count in range(trials):
        trial = study.ask()
        seeded = bool(trial.user_attrs.get("seeded"))
        outcome = evaluator(trial.number, suggest(trial), seeded)
        outcomes.append(outcome)
        for name, value in outcome.constraints().items():
            trial.set_constraint(name, value)
        if outcome.error:
            study.tell(trial, state=optuna.trial.TrialState.FAIL)
        else:
            study.tell(trial, outcome.score())
        if report:
            report(count + 1, trials, outcome)
    return outcomes


def progress(count, total, outcome):
    if outcome.error:
        verdict = f"failed: {outcome.error}"
    elif outcome.feasible:
        verdict = "feasible"
    else:
        worst = outcome.worst()
        verdict = f"misses {worst} ({outcome.margins[worst]:+.1%} margin)"
    origin = " seed" if outcome.seeded else ""
    print(f"[{count}/{total}] trial {outcome.number}{origin} {outcome.area:.2f} um^2 {verdict} "
          f"{outcome.seconds:.1f} s", file=sys.stderr, flush=True)


def write_trials(outcomes, path):
    names = list(ROWS)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trial", "seeded", "area_um2", "feasible", "stages", "error"]
                        + [f"margin_{name}" for name in names]
                        + [f"{axis}_{group}" for group in GROUPS for axis in ("w", "l")])
        for outcome in outcomes:
            writer.writerow([outcome.number, int(outcome.seeded), f"{outcome.area:.4f}", int(outcome.feasible),
                             outcome.stage, outcome.error]
                            + [f"{outcome.margins[name]:.4f}" if name in outcome.margins else "" for name in names]
                            + [f"{value:g}" for group in GROUPS for value in outcome.groups[group]])


def sizing_record(base, chosen, record):
    """The sizing file of the chosen trial, with how the search found it."""
    found = with_groups(base, chosen.groups)
    aim = f"the {record['maximize']} margin maximized" if record.get("maximize") else "least area"
    found["method"] = (f"Optuna TPE search for {aim}, trial {chosen.number} of {record['trials']}, sampler seed "
                       f"{record['seed']}, {'seeded from the equations' if record['seeded'] else 'no seeds'}")
    found["search"] = record | {"trial": chosen.number, "area_um2": round(chosen.area, 4)}
    return sizing.check(found, CELL)


def write_sizing(data, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(json.dumps(data, indent=2) + "\n")
    partial.replace(output)


def shortfall(outcome):
    """Margin missing over the rows that the trial holds, summed; 0 when it is feasible."""
    return sum(max(0.0, value) for value in outcome.constraints().values())


def closest(outcomes):
    """The trial of least shortfall, the earlier on a tie; None when every trial failed."""
    chosen = None
    for outcome in outcomes:
        if not outcome.error and (chosen is None or shortfall(outcome) < shortfall(chosen)):
            chosen = outcome
    return chosen


def row_lines(outcome):
    lines = []
    for name in ROWS:
        if name not in outcome.margins:
            lines.append(f"  {name:<18} not run")
            continue
        values = ", ".join(f"{corner} {value:.4g}" for corner, value in outcome.figures.get(name, {}).items())
        margin = outcome.margins[name]
        shown = ("held" if margin > 0 else "missed") if math.isinf(margin) else f"{margin:+.1%}"
        lines.append(f"  {name:<18} margin {shown:>7}  {values}")
    return lines


def summary(outcomes, chosen):
    first = first_feasible(outcomes)
    lines = [f"trials {len(outcomes)}, failed {sum(1 for outcome in outcomes if outcome.error)}, "
             f"feasible {sum(1 for outcome in outcomes if outcome.feasible)}",
             f"first feasible trial {first if first is not None else 'none'}"]
    if chosen is not None:
        aim = (f"best {chosen.released[0]} margin {chosen.margins[chosen.released[0]]:+.1%}, area"
               if chosen.released else "best area")
        lines.append(f"{aim} {chosen.area:.2f} um^2 ({chosen.width:.2f} um by {chosen.height:.2f} um) "
                     f"at trial {chosen.number}")
        return "\n".join(lines + row_lines(chosen))
    near = closest(outcomes)
    if near is not None:
        lines.append(f"closest trial {near.number} ({near.area:.2f} um^2), {shortfall(near):.3f} of margin short "
                     f"over the rows it holds")
        lines += row_lines(near)
    return "\n".join(lines)


def figures(outcome):
    """Every row's figure at each corner and its least margin, for one trial."""
    lines = [f"area {outcome.area:.2f} um^2 ({outcome.width:.2f} um by {outcome.height:.2f} um), "
             f"{'holds' if outcome.feasible else 'misses'} every row with {MARGIN:.0%} margin"]
    return "\n".join(lines + row_lines(outcome))


def study(evaluator, base, seeds, record, output, folder, report=progress):
    """Runs the search and writes the sizing of its best feasible trial; SearchError when none is feasible."""
    outcomes = run(evaluator, record["trials"], record["seed"], seeds, report)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_trials(outcomes, folder / "trials.csv")
    chosen = best(outcomes)
    print(summary(outcomes, chosen))
    if chosen is None:
        raise SearchError(f"no trial of {len(outcomes)} holds every row with {MARGIN:.0%} margin, "
                          f"so no sizing is written; see {folder / 'trials.csv'}")
    write_sizing(sizing_record(base, chosen, record), output)
    print(f"wrote {output}")
    return chosen


def main(argv=None, prog="python -m lacsa.search"):
    parser = argparse.ArgumentParser(prog=prog,
                                     description="size latch_sa by a seeded Optuna search over ngspice runs")
    parser.add_argument("--trials", type=int, default=120, help="trials to run (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=1, help="sampler seed (default: %(default)s)")
    parser.add_argument("--no-seeds", action="store_true", help="enqueue no equation seeds")
    parser.add_argument("--evaluate", metavar="SIZING",
                        help="run one trial of this sizing at every stage, print its figures and margins, "
                             "and write nothing")
    parser.add_argument("--maximize", metavar="ROW",
                        help="a row that the other rows leave out of reach: the search maximizes its margin while "
                             "holding the others, where it would minimize the area")
    parser.add_argument("--sizing", default=project.default("sizing/latch_sa.json"),
                        help="sizing whose extraction is the allowance (default: sizing/latch_sa.json)")
    parser.add_argument("--extracted", default=project.default("build/extracted/latch_sa.spice"),
                        help="last extracted netlist, from make extract (default: build/extracted/latch_sa.spice)")
    parser.add_argument("--output", default=project.default("sizing/latch_sa.json"),
                        help="sizing to write (default: sizing/latch_sa.json)")
    parser.add_argument("--limits", default=predict.LIMITS,
                        help=f"limits file (default: {project.shown(predict.LIMITS)})")
    parser.add_argument("--config", default=project.default("signoff/latch_sa.toml"),
                        help="signoff configuration with the own rows (default: signoff/latch_sa.toml)")
    parser.add_argument("--lut", default=str(lut.FOLDER),
                        help=f"device tables of make lut (default: {project.shown(lut.FOLDER)})")
    parser.add_argument("--kit", default="sky130", help="kit of the tables (default: %(default)s)")
    parser.add_argument("--folder", default=project.default("build/search"),
                        help="trial run folders (default: build/search)")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores this process may use)")
    arguments = parser.parse_args(argv)

    command = f"{prog} " + " ".join(shlex.quote(item) for item in (argv or sys.argv[1:]))
    evaluator = None
    try:
        base = sizing.load(arguments.sizing, CELL)
        try:
            extracted_text = Path(arguments.extracted).read_text()
        except OSError as error:
            raise SearchError(f"{arguments.extracted}: no extracted netlist, run make extract ({error})") from None
        judged = rows(arguments.limits, arguments.config)
        released = ()
        if arguments.maximize is not None:
            if arguments.maximize not in judged or judged[arguments.maximize].best is None:
                known = ", ".join(name for name, row in judged.items() if row.best is not None)
                raise SearchError(f"--maximize {arguments.maximize}: not a row with a margin (known: {known})")
            released = (arguments.maximize,)
        corners = predict.read_corners(arguments.limits)
        predict.pick(corners, sorted({corner for row in judged.values() for corner in row.corners}))
        project.jobs(arguments.jobs)
        folder = project.writable_folder(arguments.folder)
        evaluator = Evaluator(base, extracted_text, corners, judged, folder, arguments.lut, arguments.kit,
                              arguments.jobs, released)
        if arguments.evaluate is not None:
            outcome = evaluator(0, groups_of(sizing.load(arguments.evaluate, CELL)), False, every_stage=True)
            if outcome.error:
                raise SearchError(f"{arguments.evaluate}: {outcome.error}")
            print(figures(outcome))
            return 0
        start = evaluator.offset(resized(extracted_text, base["devices"]), OFFSET_CORNERS[0])
        print(f"{arguments.sizing}: estimated offset sigma {1e3 * start.sigma:.2f} mV at {OFFSET_CORNERS[0]}, "
              f"lag {start.lag:.3f}", file=sys.stderr)
        found = [] if arguments.no_seeds else equation_seeds(base, extracted_text, evaluator, arguments.lut,
                                                             arguments.kit)
        for groups in found:
            print(f"seed {', '.join(f'{group} {w:g}/{l:g}' for group, (w, l) in groups.items())}: "
                  f"{estimated(evaluator, groups)}", file=sys.stderr)
        record = {"command": command, "seed": arguments.seed, "trials": arguments.trials,
                  "seeded": not arguments.no_seeds, "allowance": project.shown(arguments.extracted)}
        if released:
            record["maximize"] = released[0]
        study(evaluator, base, found, record, arguments.output, folder)
    except lut.MissingTable as error:
        print(f"lacsa.search: {error.reason}; the search reads every length and width of make lut, so build "
              f"them with: {error.command()} --full", file=sys.stderr)
        return 1
    except lut.LutError as error:
        print(f"lacsa.search: {error}", file=sys.stderr)
        return 1
    except (SearchError, sizing.SizingError, layout.LayoutError, predict.CheckError, EstimateError,
            circuit.NetlistError, topology.RoleError, spice.SimulationError, project.OptionError, OSError) as error:
        print(f"lacsa.search: {error}", file=sys.stderr)
        return 1
    finally:
        if evaluator is not None:
            evaluator.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
