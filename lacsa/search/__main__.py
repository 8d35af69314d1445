# ----------------------------------------------------------------------------
# __main__.py    Command line of the sizing search
# ----------------------------------------------------------------------------

import argparse
import shlex
import sys
from pathlib import Path

from .. import circuit, layout, lut, predict, project, sizing, spice, topology
from ..checks import monte_carlo
from ..equations import EstimateError
from . import calibration as calibrations
from . import estimate as stage_one
from .allowance import CELL
from .margins import SearchError, rows
from .space import known_point
from .study import Search, chosen, progress, sizing_record, summary, write_estimated, write_sizing, write_trials
from .trials import Evaluator

TRIALS          = 60      # ngspice trials
ESTIMATE_TRIALS = 3000
CARRIED         = 4       # best sizings of the estimate stage that go on to ngspice
REPORTED        = 200     # estimate trials between progress lines
SIZING          = project.default("sizing/latch_sa.json")

# What ends a search, or the benchmark, in one line
FAILURES = (SearchError, lut.LutError, sizing.SizingError, layout.LayoutError, predict.CheckError, EstimateError,
            circuit.NetlistError, topology.RoleError, spice.SimulationError, project.OptionError, OSError)
HAND            = project.default("sizing/latch_sa.hand.json")


def estimate_progress(count, total, found, batch):
    if count // REPORTED > (count - batch) // REPORTED or count == total:
        failed = sum(1 for result in found if result.error)
        print(f"[{count}/{total}] estimate trials, {failed} failed", file=sys.stderr, flush=True)


def add_arguments(parser):
    parser.add_argument("--trials", type=int, default=TRIALS, help="ngspice trials (default: %(default)s)")
    parser.add_argument("--estimate-trials", type=int, default=ESTIMATE_TRIALS,
                        help="trials of the estimate stage (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=1, help="sampler seed (default: %(default)s)")
    parser.add_argument("--sizing", default=SIZING,
                        help="committed sizing, whose extraction the estimate stage resizes (default: "
                             "sizing/latch_sa.json)")
    parser.add_argument("--extracted", default=project.default("build/extracted/latch_sa.spice"),
                        help="extraction of that sizing, from make extract (default: build/extracted/latch_sa.spice)")
    parser.add_argument("--calibration", default=calibrations.FILE,
                        help="offset calibration (default: sizing/latch_sa.calibration.json)")
    parser.add_argument("--limits", default=predict.LIMITS,
                        help=f"limits file (default: {project.shown(predict.LIMITS)})")
    parser.add_argument("--config", default=project.default("signoff/latch_sa.toml"),
                        help="signoff configuration with the own rows (default: signoff/latch_sa.toml)")
    parser.add_argument("--lut", default=str(lut.FOLDER),
                        help=f"device tables of make lut (default: {project.shown(lut.FOLDER)})")
    parser.add_argument("--kit", default="sky130", help="kit of the tables (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="runs at once (default: the cores this process may use)")


def prepared(arguments):
    """(base, extracted text, corners, rows, calibration) of the command line, checked before anything runs."""
    base = sizing.load(arguments.sizing, CELL)
    try:
        extracted_text = Path(arguments.extracted).read_text()
    except OSError as error:
        raise SearchError(f"{arguments.extracted}: no extracted netlist, run make extract ({error})") from None
    judged = rows(arguments.limits, arguments.config)
    corners = predict.read_corners(arguments.limits)
    predict.pick(corners, sorted({corner for row in judged.values() for corner in row.corners}))
    calibration = calibrations.load(arguments.calibration)
    project.jobs(arguments.jobs)
    if arguments.trials < 1 or arguments.estimate_trials < 0:
        raise SearchError(f"--trials {arguments.trials} and --estimate-trials {arguments.estimate_trials}: "
                          "at least one ngspice trial and no negative count")
    return base, extracted_text, corners, judged, calibration


def known_points(arguments, base):
    """[(origin, groups)] of --enqueue, the committed and the hand sizing by default, each once."""
    given = arguments.enqueue is not None
    paths = [(Path(path).stem, path) for path in arguments.enqueue] if given else [("committed", SIZING), ("hand", HAND)]
    found = []
    for origin, path in paths:
        groups = known_point(path, base)
        if not any(groups == other for _, other in found):
            found.append((origin, groups))
    return found


def two_stage_points(arguments, base, extracted_text, corners, judged, calibration, folder, seeded=True):
    """[(origin, groups)] of the equation seeds and of the estimate stage's best, in that order."""
    estimator = stage_one.Estimator(base, extracted_text, corners, judged, calibration.ratio, arguments.lut,
                                    arguments.kit)
    seeds = stage_one.family(estimator) if seeded else []
    for seed in seeds:
        print(f"seed {seed.share:.0%}: target {seed.target:.1f} fJ, estimated {seed.energy:.1f} fJ, "
              f"{seed.delay:.1f} ps, {seed.offset:.2f} mV; "
              + ", ".join(f"{group} {w:g}/{l:g}" for group, (w, l) in seed.groups.items()), file=sys.stderr)
    estimated = []
    if arguments.estimate_trials:
        estimated = stage_one.search(estimator, arguments.estimate_trials, arguments.seed,
                                     arguments.jobs or spice.workers(), estimate_progress)
        write_estimated(estimated, judged, Path(folder) / "estimate.csv")
    carried = stage_one.best(estimated, judged, CARRIED)
    for result in carried:
        name, slack = result.least(judged)
        print(f"estimate trial {result.number}: least slack {slack:+.3f} on {name}", file=sys.stderr)
    return ([(f"seed {seed.share:.0%}", seed.groups) for seed in seeds]
            + [(f"estimate {result.number}", result.groups) for result in carried])


def main(argv=None, prog="python -m lacsa.search"):
    parser = argparse.ArgumentParser(prog=prog, description="size latch_sa in two stages: a TPE study of the "
                                                            "estimate, then ngspice trials in trust regions")
    add_arguments(parser)
    parser.add_argument("--enqueue", action="append", metavar="SIZING",
                        help="known point run first on its own extraction, once for each file (default: "
                             "sizing/latch_sa.json and sizing/latch_sa.hand.json)")
    parser.add_argument("--refuse", action="append", default=[], metavar="SIZING",
                        help="a sizing that failed make offset-500, held infeasible")
    parser.add_argument("--no-seeds", action="store_true", help="enqueue no equation seeds")
    parser.add_argument("--evaluate", metavar="SIZING",
                        help="run one sizing on its own extraction at every stage, print its margins, write nothing")
    parser.add_argument("--output", default=SIZING, help="sizing to write (default: sizing/latch_sa.json)")
    parser.add_argument("--folder", default=project.default("build/search"),
                        help="run folders and trial records (default: build/search)")
    arguments = parser.parse_args(argv)

    command = f"{prog} " + " ".join(shlex.quote(item) for item in (argv if argv is not None else sys.argv[1:]))
    evaluator = None
    try:
        base, extracted_text, corners, judged, calibration = prepared(arguments)
        known = known_points(arguments, base)
        refused = [known_point(path, base, "--refuse") for path in arguments.refuse]
        evaluated = None if arguments.evaluate is None else known_point(arguments.evaluate, base, "--evaluate")
        folder = project.writable_folder(arguments.folder)
        folder.mkdir(parents=True, exist_ok=True)
        evaluator = Evaluator(base, corners, judged, folder, arguments.lut, calibration.sensitivity_ratio,
                              arguments.kit, arguments.jobs)

        if evaluated is not None:
            search = Search(evaluator, base, folder, 1, arguments.seed)
            centre = search.new_centre(evaluated)
            outcome = evaluator(0, evaluated, centre, "evaluate", every_stage=True)
            if outcome.error:
                raise SearchError(f"{arguments.evaluate}: {outcome.error}")
            print(summary([outcome], judged, outcome if outcome.feasible else None))
            return 0

        points = known + two_stage_points(arguments, base, extracted_text, corners, judged, calibration, folder,
                                          seeded=not arguments.no_seeds)
        search = Search(evaluator, base, folder, arguments.trials, arguments.seed, refused=refused, report=progress)
        outcomes = search(points)
        write_trials(outcomes, judged, folder / "trials.csv")
        found = chosen(outcomes)
        print(summary(outcomes, judged, found))
        if found is None:
            raise SearchError(f"no trial of {len(outcomes)} holds every row with its margin, so no sizing is "
                              f"written; see {project.shown(folder / 'trials.csv')}")
        record = {"command": command, "seed": arguments.seed, "estimate_trials": arguments.estimate_trials,
                  "ngspice_trials": len(outcomes), "offset_calibration": round(calibration.ratio, 4),
                  "sensitivity_calibration": round(calibration.sensitivity_ratio, 4),
                  "offset_500_seed": monte_carlo.LONG_SEED, "offset_check_seed": monte_carlo.CHECK_SEED}
        write_sizing(sizing_record(base, found, judged, record), arguments.output)
        print(f"wrote {project.shown(arguments.output)}")
    except lut.MissingTable as error:
        print(f"{prog}: {error.reason}; the search reads every length and width of make lut, so build "
              f"them with: {error.command()} --full", file=sys.stderr)
        return 1
    except FAILURES as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    finally:
        if evaluator is not None:
            evaluator.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
