# ----------------------------------------------------------------------------
# study.py    ngspice stage of the search, in trust regions
# ----------------------------------------------------------------------------

import csv
import json
import math
import sys
from pathlib import Path

from .. import sizing
from . import allowance
from .margins import SearchError
from .space import GROUPS, LENGTHS, WIDEST, Region, groups_of, least_width, parameters, same, suggest, with_groups

SAMPLERS = ("tpe", "random")

# Each study of a run draws from a seed of its own. A run has fewer centres
# than this, so the studies of two runs of neighbouring seeds never share one.
SEED_STRIDE = 1000


def study_seed(seed, centres):
    """Sampler seed of a run's study that starts with centres drawn."""
    if not 0 <= centres < SEED_STRIDE:
        raise SearchError(f"{centres} centres: a run has at most {SEED_STRIDE - 1}")
    return seed * SEED_STRIDE + centres


def better(outcome, than):
    """True when outcome ranks before than: feasible before not, then by score; a failed trial never."""
    if outcome.error:
        return False
    return than is None or outcome.score() < than.score()


def distributions(region):
    import optuna

    found = {}
    for group in GROUPS:
        least, most = region.bounds(group) if region else (least_width(group), WIDEST)
        if most > least:
            found[f"w_{group}"] = optuna.distributions.FloatDistribution(least, most, log=True)
        found[f"l_{group}"] = optuna.distributions.CategoricalDistribution(region.lengths(group) if region else LENGTHS)
    return found


def make_study(sampler, seed, region, outcomes):
    """A study of the region, told of every earlier trial that lies in it."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if sampler == "tpe":
        chosen = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    elif sampler == "random":
        chosen = optuna.samplers.RandomSampler(seed=seed)
    else:
        raise SearchError(f"no sampler {sampler!r} (known: {', '.join(SAMPLERS)})")
    study = optuna.create_study(direction="minimize", sampler=chosen)
    known = distributions(region)
    for outcome in outcomes:
        if outcome.error or not all(length in LENGTHS for _, length in outcome.groups.values()):
            continue
        if region is not None and not region.holds(outcome.groups):
            continue
        params = {key: value for key, value in parameters(outcome.groups).items() if key in known}
        study.add_trial(optuna.trial.create_trial(params=params, distributions={key: known[key] for key in params},
                                                  value=outcome.score()))
    return study


class Search:
    """The ngspice stage: known points on their own extraction, then sampled trials around the best."""

    def __init__(self, evaluator, base, folder, trials, seed, sampler="tpe", region=True, refused=(),
                 report=None):
        if trials < 1:
            raise SearchError(f"an ngspice stage of {trials} trials")
        self.evaluator, self.base, self.folder = evaluator, base, Path(folder)
        self.trials, self.seed, self.sampler, self.region = trials, seed, sampler, region
        self.refused, self.report = list(refused), report
        self.outcomes, self.centres = [], []
        self.best, self.centre = None, None

    @property
    def left(self):
        return self.trials - len(self.outcomes)

    def new_centre(self, groups):
        number = len(self.centres)
        found = allowance.centre(number, with_groups(self.base, groups), self.folder / "centres" / f"centre_{number:03d}")
        self.centres.append(found)
        return found

    def run(self, groups, centre, origin, own=False):
        outcome = self.evaluator(len(self.outcomes), groups, centre, origin)
        outcome.own = own
        if any(same(outcome.groups, refused) for refused in self.refused):
            outcome.error = "refused: this sizing failed the pre-commit offset check"
        self.outcomes.append(outcome)
        if self.report:
            self.report(len(self.outcomes), self.trials, outcome)
        return outcome

    def own(self, groups, origin):
        """Runs groups on its own extraction, and takes it as the best when it is."""
        centre = self.new_centre(groups)
        outcome = self.run(groups, centre, origin, own=True)
        if better(outcome, self.best):
            self.best, self.centre = outcome, centre
        return outcome

    def study(self):
        region = Region(self.best.groups) if self.region and self.best else None
        return region, make_study(self.sampler, study_seed(self.seed, len(self.centres)), region, self.outcomes)

    def __call__(self, known=()):
        import optuna

        for origin, groups in known:
            if self.left < 1:
                break
            self.own(groups, origin)
        if self.left < 1:
            return self.outcomes

        # Without a known point, trials run on the base sizing's extraction.
        if self.centre is None:
            self.centre = self.new_centre(groups_of(self.base))
        region, study = self.study()
        while self.left > 0:
            trial = study.ask()
            groups = suggest(trial, region)
            outcome = self.run(groups, self.centre, self.sampler)
            if outcome.error:
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
            else:
                study.tell(trial, outcome.score())

            # A trial that beats the best so far is drawn and run on its own
            # extraction, and only that run can make it the new centre.
            if better(outcome, self.best) and self.left > 0:
                before = self.best
                self.own(outcome.groups, "centre")
                if self.best is not before:
                    region, study = self.study()
        return self.outcomes


def chosen(outcomes):
    """The feasible trial of least area run on its own extraction, the earlier on a tie; None for none."""
    found = None
    for outcome in outcomes:
        if outcome.own and outcome.feasible and (found is None or outcome.area < found.area):
            found = outcome
    return found


def closest(outcomes):
    """The trial of largest least slack, the earlier on a tie; None when every trial failed."""
    found = None
    for outcome in outcomes:
        if not outcome.error and (found is None or outcome.least[1] > found.least[1]):
            found = outcome
    return found


def first_feasible(outcomes):
    return next((index + 1 for index, outcome in enumerate(outcomes) if outcome.feasible), None)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def progress(count, total, outcome):
    if outcome.error:
        verdict = f"failed: {outcome.error}"
    else:
        name, slack = outcome.least
        verdict = ("feasible" if outcome.feasible else "misses") + f", least {name} {slack:+.3f}"
    print(f"[{count}/{total}] trial {outcome.number} {outcome.origin} on centre {outcome.centre} "
          f"{outcome.area:.2f} um^2 {verdict} {outcome.seconds:.1f} s", file=sys.stderr, flush=True)


def write_trials(outcomes, rows, path):
    names = list(rows)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trial", "origin", "centre", "area_um2", "width_um", "height_um", "feasible", "stages",
                         "least_row", "least_slack", "error"]
                        + [column for name in names for column in (name, f"margin_{name}")]
                        + [f"{axis}_{group}" for group in GROUPS for axis in ("w", "l")])
        for outcome in outcomes:
            name, slack = outcome.least
            writer.writerow([outcome.number, outcome.origin, outcome.centre, f"{outcome.area:.4f}",
                             f"{outcome.width:.3f}", f"{outcome.height:.3f}", int(outcome.feasible), outcome.stage,
                             name or "", f"{slack:.4f}" if math.isfinite(slack) else "", outcome.error]
                            + [cell for name in names for cell in (
                                (f"{outcome.values[name]:.6g}", f"{rows[name].scaled(outcome.values[name]):.4f}")
                                if name in outcome.values and not outcome.error else ("", ""))]
                            + [f"{value:g}" for group in GROUPS for value in outcome.groups[group]])


def write_estimated(estimated, rows, path):
    names = [name for name in rows if any(name in result.figures for result in estimated)]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trial", "area_um2", "least_row", "least_slack", "error"]
                        + [column for name in names for column in (name, f"margin_{name}")]
                        + [f"{axis}_{group}" for group in GROUPS for axis in ("w", "l")])
        for result in estimated:
            values = {} if result.error else result.values(rows)
            name, slack = result.least(rows)
            writer.writerow([result.number, f"{result.area:.4f}", name or "",
                             f"{slack:.4f}" if math.isfinite(slack) else "", result.error]
                            + [cell for name in names for cell in (
                                (f"{values[name]:.6g}", f"{rows[name].scaled(values[name]):.4f}")
                                if name in values else ("", ""))]
                            + [f"{value:g}" for group in GROUPS for value in result.groups[group]])


def row_lines(outcome, rows):
    lines = []
    for name, row in rows.items():
        if name not in outcome.values:
            lines.append(f"  {name:<18} not run")
            continue
        values = ", ".join(f"{corner} {value:.4g}" for corner, value in outcome.figures[name].items())
        kept = f"keeps {row.margin:+.1%}" if row.held else "not held"
        lines.append(f"  {name:<18} margin {row.scaled(outcome.values[name]):+7.1%} ({kept})  {values}")
    return lines


def summary(outcomes, rows, found):
    first = first_feasible(outcomes)
    lines = [f"ngspice trials {len(outcomes)}, failed {sum(1 for outcome in outcomes if outcome.error)}, "
             f"feasible {sum(1 for outcome in outcomes if outcome.feasible)}",
             f"first feasible trial {first if first is not None else 'none'}"]
    shown = found or closest(outcomes)
    if shown is None:
        return "\n".join(lines)
    name, slack = shown.least
    lines.append(f"{'chosen' if found else 'closest'} trial {shown.number} ({shown.origin}), {shown.area:.2f} um^2 "
                 f"({shown.width:.2f} um by {shown.height:.2f} um), least slack {slack:+.3f} on {name}")
    return "\n".join(lines + row_lines(shown, rows))


def sizing_record(base, outcome, rows, record):
    """The sizing file of the chosen trial, with how the search found it."""
    found = with_groups(base, outcome.groups)
    found["method"] = (f"searched: two-stage sizing search, estimate stage of {record['estimate_trials']} trials and "
                       f"ngspice stage of {record['ngspice_trials']} trials, sampler seed {record['seed']}; trial "
                       f"{outcome.number} ({outcome.origin}) on its own extraction, least area holding every "
                       f"row's margin")
    margins = {f"margin_{name}": round(rows[name].scaled(value), 4) for name, value in outcome.values.items()}
    found["search"] = record | {"trial": outcome.number, "origin": outcome.origin,
                                "area_um2": round(outcome.area, 4)} | margins
    return sizing.check(found, "latch_sa")


def write_sizing(data, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(json.dumps(data, indent=2) + "\n")
    partial.replace(output)
