# ----------------------------------------------------------------------------
# estimate.py    Estimate stage of the search and the equation seeds
# ----------------------------------------------------------------------------

import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from .. import predict, sizing
from ..equations import EstimateError
from ..equations import energy as energies
from ..equations import latch_sa as equations
from ..equations import leakage as leakages
from ..equations import offset as offsets
from ..equations import seeds as design
from .allowance import resized
from .margins import OFFSET_BOUND_MV, SearchError, least_slack
from ..tech import GRID
from .space import LENGTHS, WIDEST, area_of, grid_of, least_width, snapped, with_groups

# row: bench figure of the estimate stage, at the corners of the held row
FIGURES = {
    "delay":      "delay_ps",
    "offset":     "offset_mv",
    "energy":     "energy_fj",
    "leakage":    "idle_na",
    "aged_delay": "delay_increase_pct",
}


@dataclass
class Estimated:
    number:  int
    groups:  dict
    area:    float = math.nan
    figures: dict = field(default_factory=dict)    # row: {corner: value}
    error:   str = ""

    def values(self, rows):
        """{row: worst value over its corners}."""
        found = {}
        for name, values in self.figures.items():
            pick = max if rows[name].upper else min
            found[name] = pick(values.values())
        return found

    def least(self, rows):
        if self.error:
            return None, -math.inf
        return least_slack(rows, self.values(rows))


class Estimator:
    """The estimate of lacsa.equations for a sizing, on the base extraction resized to it."""

    def __init__(self, base, extracted_text, corners, rows, calibration, lut_folder, kit="sky130"):
        self.base, self.extracted_text, self.rows = base, extracted_text, rows
        self.calibration = calibration
        self.base_height = area_of(base)[2]
        self.stimulus = equations.Stimulus.read()
        self.conditions, self.tables, self.dvth = {}, {}, {}
        for name in sorted({corner for row in FIGURES for corner in rows[row].corners}):
            corner = corners[name]
            self.conditions[name] = predict.conditions_of(corner)
            self.tables[name] = equations.Tables(self.conditions[name], lut_folder, kit, between=True)
            self.dvth[name] = float(corner.params["dvth_nbti_eol"])

    def load(self):
        """Loads every table that a trial reads."""
        for tables in self.tables.values():
            for kind in ("nfet_01v8", "pfet_01v8"):
                tables(kind)

    def latch(self, sized):
        return equations.Latch.read(resized(self.extracted_text, sized["devices"],
                                            area_of(sized)[2] / self.base_height))

    def delay(self, latch, corner):
        return equations.estimate(latch, self.conditions[corner], self.stimulus, self.tables[corner])

    def offset_mv(self, latch, corner):
        found = offsets.estimate(latch, self.conditions[corner], self.stimulus, self.tables[corner])
        return 1e3 * found.sigma * self.calibration

    def energy(self, latch, corner):
        return energies.energy(latch, self.conditions[corner], self.tables[corner]).worse

    def worst_energy(self, latch):
        return max(1e15 * self.energy(latch, corner).total for corner in self.rows["energy"].corners)

    def fixed_energy(self, latch):
        """fJ of the load and wiring at the corner of most energy, which no device size moves."""
        found = max((self.energy(latch, corner) for corner in self.rows["energy"].corners),
                    key=lambda sense: sense.total)
        return 1e15 * (found.parts["load"] + found.parts["wiring"])

    def __call__(self, number, groups):
        found = Estimated(number, groups)
        try:
            sized = with_groups(self.base, groups)
            found.area = area_of(sized)[0]
            latch = self.latch(sized)
            figures = {name: {} for name in FIGURES}
            for corner in self.rows["delay"].corners:
                estimate = self.delay(latch, corner)
                figures["delay"][corner] = 1e12 * estimate.worse.delay
                if corner in self.rows["aged_delay"].corners:
                    shifts = predict.role_shifts(self.dvth[corner])
                    figures["aged_delay"][corner] = 100 * equations.increase(estimate, shifts)
            for corner in self.rows["aged_delay"].corners:
                if corner not in figures["aged_delay"]:
                    shifts = predict.role_shifts(self.dvth[corner])
                    figures["aged_delay"][corner] = 100 * equations.increase(self.delay(latch, corner), shifts)
            for corner in self.rows["offset"].corners:
                figures["offset"][corner] = self.offset_mv(latch, corner)
            for corner in self.rows["energy"].corners:
                figures["energy"][corner] = 1e15 * self.energy(latch, corner).total
            for corner in self.rows["leakage"].corners:
                figures["leakage"][corner] = 1e9 * leakages.leakage(latch, self.conditions[corner],
                                                                    self.tables[corner]).current
            found.figures = figures
        except (EstimateError, sizing.SizingError, SearchError, ValueError) as error:
            found.error = str(error) or type(error).__name__
        finally:
            self.forget()
        return found

    def forget(self):
        """Drops the geometries that the tables blended for a trial.

        The tables keep every blended geometry, which over thousands of
        trials of new widths would fill the memory (about 50 MB a trial).
        """
        for tables in self.tables.values():
            for table in tables.loaded.values():
                table.blended.clear()


# ----------------------------------------------------------------------------
# Stage one
# ----------------------------------------------------------------------------

# The estimator of the forked workers. Its tables are loaded before the
# fork, so that the workers share them (about 1 GB) instead of each loading
# its own.
_worker = None


def _estimate(number, groups):
    return _worker(number, groups)


def search(estimator, trials, seed, jobs, report=None):
    """[Estimated] of a TPE study of trials trials that maximizes the estimate's least slack.

    Trials are asked jobs at a time, with the constant liar standing in for
    the ones still running.
    """
    global _worker
    import optuna

    from .space import suggest

    if trials < 1:
        raise SearchError(f"an estimate stage of {trials} trials")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    rows = estimator.rows
    estimator.load()
    _worker = estimator
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    found = []
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        while len(found) < trials:
            batch = [study.ask() for _ in range(min(jobs, trials - len(found)))]
            asked = [(trial, suggest(trial)) for trial in batch]
            results = list(pool.map(_estimate, [trial.number for trial, _ in asked], [groups for _, groups in asked]))
            for (trial, _), result in zip(asked, results):
                if result.error:
                    study.tell(trial, state=optuna.trial.TrialState.FAIL)
                else:
                    study.tell(trial, result.least(rows)[1])
                found.append(result)
            if report:
                report(len(found), trials, found, len(batch))
    return found


def best(estimated, rows, count):
    """The count sizings of largest least slack, the earlier trial on a tie."""
    ranked = sorted((result for result in estimated if not result.error),
                    key=lambda result: (-result.least(rows)[1], result.number))
    return ranked[:count]


# ----------------------------------------------------------------------------
# Equation seeds
# ----------------------------------------------------------------------------

# Budgets of the equations: the pass devices' time constant over the
# bitline ramp, the time for the pull-up to lift the winning node by 0.4 VDD,
# and the output's share of the sensing delay.
LAG     = 0.25
RESTORE = 100e-12   # s
OUTPUT  = 0.35

SHARES = (0.70, 0.75, 0.80, 0.85, 0.90)


STEPS = 14   # bisection steps on the energy scale


def share_target(fixed, limit, share):
    """fJ of a seed that spends share of what the load and wiring leave of the limit."""
    return fixed + share * (limit - fixed)


def scaled(groups, factor, kept):
    """groups with each width not in kept times factor, on its grid and in the search's range."""
    found = {}
    for group, (width, length) in groups.items():
        if group not in kept:
            width = min(WIDEST, max(least_width(group), snapped(width * factor, grid_of(group))))
        found[group] = (width, length)
    return found


def fit_energy(groups, energy_of, target, kept=("down",), low=0.05, high=4.0):
    """groups scaled, all but kept, by the largest factor whose energy_of(groups) is at most target.

    energy_of must grow with the widths. None when even the least widths
    spend more than target.
    """
    if energy_of(scaled(groups, low, kept)) > target:
        return None
    best = low
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        if energy_of(scaled(groups, middle, kept)) <= target:
            best = low = middle
        else:
            high = middle
    return scaled(groups, best, kept)


def fit_offset(groups, offset_of, bound, steps=3):
    """groups with the pull-down pair widened until offset_of(groups) is at most bound (mV).

    sigma goes as 1/sqrt(W), so the width scales as the square of the excess.
    """
    for _ in range(steps):
        sigma = offset_of(groups)
        if sigma <= bound:
            break
        width, length = groups["down"]
        width = min(WIDEST, snapped(width * (sigma / bound) ** 2 + GRID / 2))
        groups = dict(groups, down=(width, length))
    return groups


@dataclass(frozen=True)
class Seed:
    share:   float
    target:  float     # fJ
    groups:  dict
    energy:  float     # fJ estimated
    delay:   float     # ps estimated
    offset:  float     # mV estimated, calibrated


def family(estimator, shares=SHARES):
    """[Seed] of the equations, one for each share of row 4's budget left after the load and wiring.

    The pull-down pair of each length is sized for the offset bound, every
    other group is scaled to the share's energy, and the length of least
    estimated delay is kept.
    """
    rows = estimator.rows
    delay_corner, offset_corner = rows["delay"].corners[0], rows["offset"].corners[0]
    base_latch = estimator.latch(estimator.base)
    conditions = estimator.conditions[delay_corner]
    tables = estimator.tables[delay_corner]
    lag = offsets.estimate(base_latch, estimator.conditions[offset_corner], estimator.stimulus,
                           estimator.tables[offset_corner]).lag
    budget = design.Budget(offset=1e-3 * OFFSET_BOUND_MV / estimator.calibration, lag=LAG, restore=RESTORE,
                           output=OUTPUT * rows["delay"].limit * (1 - rows["delay"].margin) * 1e-12)
    starts = [groups for groups in design.seeds(base_latch, conditions, tables, lag, budget,
                                                tables.folder, tables.kit)
              if groups["down"][1] in LENGTHS]
    fixed = estimator.fixed_energy(base_latch)

    def energy_of(groups):
        return estimator.worst_energy(estimator.latch(with_groups(estimator.base, groups)))

    def offset_of(groups):
        return estimator.offset_mv(estimator.latch(with_groups(estimator.base, groups)), offset_corner)

    found = []
    for share in shares:
        target = share_target(fixed, rows["energy"].limit, share)
        chosen = None
        for start in starts:
            groups = fit_offset(start, offset_of, OFFSET_BOUND_MV)
            groups = fit_energy(groups, energy_of, target, kept=("down",))
            if groups is None:
                continue
            latch = estimator.latch(with_groups(estimator.base, groups))
            delay = 1e12 * estimator.delay(latch, delay_corner).worse.delay
            seed = Seed(share, target, groups, energy_of(groups), delay, offset_of(groups))
            if chosen is None or seed.delay < chosen.delay:
                chosen = seed
        if chosen is not None:
            found.append(chosen)
    if not found:
        raise SearchError("no equation seed fits any share of the energy budget")
    return found
