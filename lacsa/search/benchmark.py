# ----------------------------------------------------------------------------
# benchmark.py    The two-stage search against plain TPE and random sampling
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import lut, project
from .__main__ import FAILURES, add_arguments, known_points, prepared, two_stage_points
from .study import Search, closest, first_feasible, progress, write_trials
from .trials import Evaluator

METHODS = ("two-stage", "tpe", "random")
SEEDS   = (1, 2, 3)


@dataclass(frozen=True)
class Result:
    method:  str
    seed:    int
    trials:  int
    first:   int | None     # ngspice trials to the first feasible sizing
    least:   float          # largest least slack of any trial
    row:     str            # its least row


def result_of(method, seed, outcomes):
    near = closest(outcomes)
    name, slack = near.least if near else (None, -math.inf)
    return Result(method, seed, len(outcomes), first_feasible(outcomes), slack, name or "")


def table(results):
    lines = [f"{'method':<10} {'seed':>4} {'trials':>6} {'first feasible':>14} {'least slack':>11}  row"]
    for result in results:
        first = "none" if result.first is None else str(result.first)
        lines.append(f"{result.method:<10} {result.seed:>4} {result.trials:>6} {first:>14} "
                     f"{result.least:>+11.3f}  {result.row}")
    return "\n".join(lines)


def write(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["method", "seed", "trials", "first_feasible", "least_slack", "least_row"])
        for result in results:
            writer.writerow([result.method, result.seed, result.trials, "" if result.first is None else result.first,
                             f"{result.least:.4f}", result.row])


def main(argv=None, prog="python -m lacsa.search.benchmark"):
    parser = argparse.ArgumentParser(prog=prog, description="run the two-stage search, plain TPE and random "
                                                            "sampling on one ngspice trial budget at fixed seeds")
    add_arguments(parser)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="sampler seeds (default: 1 2 3)")
    parser.add_argument("--methods", nargs="+", choices=METHODS, default=list(METHODS))
    parser.add_argument("--folder", default=project.default("build/search-benchmark"),
                        help="run folders, one a method and seed (default: build/search-benchmark)")
    arguments = parser.parse_args(argv)

    # Every method starts from the base sizing alone, the point that the search improves on.
    arguments.enqueue = [arguments.sizing]

    results = []
    try:
        base, extracted_text, corners, judged, calibration = prepared(arguments)
        known = known_points(arguments, base)
        folder = project.writable_folder(arguments.folder)
        for method in arguments.methods:
            for seed in arguments.seeds:
                print(f"{method}, seed {seed}", file=sys.stderr, flush=True)
                run_folder = folder / f"{method}-{seed}"
                run_folder.mkdir(parents=True, exist_ok=True)
                arguments.seed = seed
                evaluator = Evaluator(base, corners, judged, run_folder, arguments.lut, calibration.sensitivity_ratio,
                                      arguments.kit, arguments.jobs)
                try:
                    if method == "two-stage":
                        points = known + two_stage_points(arguments, base, extracted_text, corners, judged,
                                                          calibration, run_folder)
                        search = Search(evaluator, base, run_folder, arguments.trials, seed, report=progress)
                    else:
                        points = []
                        search = Search(evaluator, base, run_folder, arguments.trials, seed, sampler=method,
                                        region=False, report=progress)
                    outcomes = search(points)
                finally:
                    evaluator.close()
                write_trials(outcomes, judged, run_folder / "trials.csv")
                results.append(result_of(method, seed, outcomes))
    except lut.MissingTable as error:
        print(f"{prog}: {error.reason}; build the tables with: {error.command()} --full", file=sys.stderr)
        return 1
    except FAILURES as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    finally:
        if results:
            print(table(results))
            write(results, Path(arguments.folder) / "benchmark.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
