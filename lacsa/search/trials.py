# ----------------------------------------------------------------------------
# trials.py    ngspice trials of the search
# ----------------------------------------------------------------------------

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import circuit, project, spice, topology
from ..aging import bench as aged_bench
from ..aging.model import AgingError
from ..equations import EstimateError
from . import sensitivity
from .allowance import CELL
from .margins import SearchError, least_slack
from .space import area_of, groups_of, with_groups

# Benches in the order they run; the aged bench, the costliest, runs only
# for a trial that holds every other row.
STAGES = (("sense", "leak", "estimate"), ("aged",))

# An infeasible trial ranks above every feasible one, by how far its least
# slack falls short.
INFEASIBLE = 1000.0


@dataclass
class Outcome:
    number:  int
    origin:  str             # hand, committed, seed, estimate, tpe, random or centre
    groups:  dict
    centre:  int             # centre whose extraction the trial ran on
    area:    float
    width:   float
    height:  float
    figures: dict = field(default_factory=dict)    # row: {corner: value}
    values:  dict = field(default_factory=dict)    # row: worst value over its corners
    slacks:  dict = field(default_factory=dict)    # held row: slack of its worst value
    stage:   int = 0                               # stages run
    own:     bool = False                          # run on the extraction of its own layout
    seconds: float = 0.0
    error:   str = ""

    @property
    def least(self):
        """(row, slack) of least slack over the held rows run; (None, -inf) for a failed trial."""
        if self.error or not self.slacks:
            return None, -math.inf
        name = min(self.slacks, key=self.slacks.get)
        return name, self.slacks[name]

    @property
    def feasible(self):
        return not self.error and self.stage == len(STAGES) and self.least[1] >= 0

    def score(self):
        """What the study minimizes: the area of a feasible trial, else INFEASIBLE less the least slack."""
        if self.feasible:
            return self.area
        least = self.least[1]
        return INFEASIBLE * (1 + min(10.0, -least)) if math.isfinite(least) else INFEASIBLE * 11


def judge(rows, outcome, results, stage):
    """Reads each figure of a stage back from its runs into outcome."""
    for name, row in rows.items():
        bench, figure = row.figure.split(".")
        if bench not in STAGES[stage]:
            continue
        values = {}
        for corner in row.corners:
            found = results.get((bench, corner))
            if found is None or figure not in found:
                raise SearchError(f"{bench} at {corner} printed no {figure}")
            values[corner] = float(found[figure])
        outcome.figures[name] = values
        outcome.values[name] = (max if row.upper else min)(values.values())
        if row.held:
            outcome.slacks[name] = row.slack(outcome.values[name])


class Evaluator:
    """Runs the benches of a trial at the search's corners in a pool of ngspice runs."""

    def __init__(self, base, corners, rows, folder, lut_folder, calibration, kit="sky130", jobs=None):
        self.base, self.corners, self.rows = base, corners, rows
        self.folder, self.lut_folder, self.kit = Path(folder), lut_folder, kit
        self.calibration = calibration
        self.pool = ThreadPoolExecutor(max_workers=jobs or spice.workers())

    def close(self):
        self.pool.shutdown()

    def offset(self, netlist_path, corner):
        """The calibrated offset sigma from the pairs' sensitivities in ngspice and the tables' sigmas."""
        netlist_path = Path(netlist_path)
        found = sensitivity.measure(netlist_path.read_text(), self.corners[corner],
                                    netlist_path.parent / f"offset_{corner}", self.lut_folder, self.kit)
        return {"offset_mv": found.sigma * self.calibration}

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

    def jobs(self, stage, netlist_path, folder):
        """{(bench, corner): (callable, arguments)} of a stage."""
        found = {}
        for row in self.rows.values():
            bench = row.figure.split(".")[0]
            if bench not in STAGES[stage]:
                continue
            for corner in row.corners:
                key = (bench, corner)
                if key in found:
                    continue
                if bench == "aged":
                    found[key] = (self.aged, netlist_path, corner, folder / f"aged_{corner}")
                elif bench == "estimate":
                    found[key] = (self.offset, netlist_path, corner)
                else:
                    found[key] = (self.deck, bench, netlist_path, corner, folder / f"{bench}_{corner}")
        return found

    def __call__(self, number, groups, centre, origin, every_stage=False):
        """The Outcome of a trial's sizes on the extraction of centre."""
        start = time.time()
        sized = with_groups(self.base, groups)
        area, width, height = area_of(sized)
        outcome = Outcome(number, origin, groups_of(sized), centre.number, area, width, height)
        folder = self.folder / "trials" / f"trial_{number:04d}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist_path = folder / f"{CELL}.spice"
        netlist_path.write_text(f"* {CELL}: extraction of centre {centre.number} at the sizes of trial {number}\n"
                                + centre.netlist(sized))
        try:
            for stage in range(len(STAGES)):
                jobs = self.jobs(stage, str(netlist_path), folder)
                futures = {key: self.pool.submit(*job) for key, job in jobs.items()}
                results = {key: future.result() for key, future in futures.items()}
                judge(self.rows, outcome, results, stage)
                outcome.stage = stage + 1
                if not every_stage and stage + 1 < len(STAGES) and least_slack(self.rows, outcome.values)[1] < 0:
                    break
        except (spice.SimulationError, AgingError, EstimateError, circuit.NetlistError, topology.RoleError,
                SearchError) as error:
            outcome.error = str(error)
        outcome.seconds = time.time() - start
        return outcome
