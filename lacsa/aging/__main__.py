# ----------------------------------------------------------------------------
# __main__.py    Aged bench at signoff corners or standalone
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

from .. import lut, predict, project, spice, topology
from ..equations import latch_sa as equations
from . import bench
from .model import LIFETIME, YEAR, AgingError

ERRORS = predict.ERRORS + (topology.RoleError,)


def run_corner(corner, netlist_path, netlist_text, header, folder, arguments):
    return bench.measure(corner, netlist_path, header, folder,
                         predict.estimate_at(corner, netlist_text, arguments.lut, arguments.kit),
                         arguments.age * YEAR)


def run_signoff(arguments):
    """One corner of the signoff command bench."""
    corner, header, netlist, folder = predict.signoff_corner(arguments.netlist)
    predict.check_conditions(corner, arguments.kit)
    aged = run_corner(corner, netlist, predict.read_netlist(netlist), header, folder, arguments)
    print(bench.table(aged))
    for name, value in bench.figures(aged):
        print(f"{name} = {value:.6g}")
    if aged.prediction_error is None:
        raise AgingError("ngspice shows no increase in a run, so prediction_error_pct can't be judged")


def run_corners(arguments):
    """Every corner that runs, and {corner: reason} of those that could not."""
    corners = predict.standalone(arguments)

    # A netlist that can't be read fails once, not at every corner.
    netlist_text = predict.read_netlist(arguments.netlist)
    bench.roles(netlist_text)
    equations.Latch.read(netlist_text)

    def one(corner):
        header = spice.header(corner.process, corner.vdd, corner.temp, corner.params)
        try:
            return run_corner(corner, arguments.netlist, netlist_text, header, Path(arguments.folder) / corner.name,
                              arguments)
        except lut.LutError as error:
            raise predict.tables_command(error, arguments.netlist) from None

    results, failed = predict.run_each(corners, one, arguments.jobs, ERRORS)
    if not results:
        return results, failed
    for aged in results:
        print(bench.table(aged) + "\n")
    shortest = min(results, key=lambda aged: aged.min_increase)
    print(f"least increase of the worse polarity {shortest.min_increase:.2f} % at {shortest.corner}")
    judged = [aged for aged in results if aged.prediction_error is not None]
    if judged:
        worst = max(judged, key=lambda aged: aged.prediction_error)
        print(f"worst error of the estimate {worst.prediction_error:.1f} % at {worst.corner}, "
              f"limit {bench.LIMIT_PCT:g} %")
    return results, failed


def main(argv=None, prog="python -m lacsa.aging"):
    parser = argparse.ArgumentParser(prog=prog,
                                     description="age latch_sa under its workloads and measure the delay it costs")
    predict.add_arguments(parser, project.default("build/aging"))
    parser.add_argument("--age", type=float, default=LIFETIME / YEAR,
                        help="years of use at which every shift is taken, at most the lifetime of "
                             f"{LIFETIME / YEAR:g} years, at which a fully stressed PMOS shifts by "
                             "dvth_nbti_eol (default: %(default)s)")
    arguments = parser.parse_args(predict.attached(argv))

    try:
        if not 0 < arguments.age <= LIFETIME / YEAR or not math.isfinite(arguments.age):
            raise AgingError(f"--age {arguments.age:g}: an age of more than 0 and at most the lifetime of "
                             f"{LIFETIME / YEAR:g} years is needed")
        if "SIGNOFF_CORNER" in os.environ and not arguments.corner and not predict.own_given(arguments):
            run_signoff(arguments)
            return 0
        results, failed = run_corners(arguments)
    except ERRORS + (project.OptionError,) as error:
        print(f"lacsa.aging: {error}", file=sys.stderr)
        return 1

    # Standalone, a delay that shortens with aging or an estimate outside its limit fails the run.
    shortened = [aged.corner for aged in results if aged.min_increase < 0]
    unjudged = [aged.corner for aged in results if aged.prediction_error is None]
    missed = [aged.corner for aged in results
              if aged.prediction_error is not None and aged.prediction_error > bench.LIMIT_PCT]
    if shortened:
        print(f"lacsa.aging: the worse-polarity delay shortens with aging at {', '.join(shortened)}",
              file=sys.stderr)
    if unjudged:
        print(f"lacsa.aging: ngspice shows no increase in a run, so the estimate can't be judged at "
              f"{', '.join(unjudged)}", file=sys.stderr)
    if missed:
        print(f"lacsa.aging: estimate of the aged increase outside {bench.LIMIT_PCT:g} % at {len(missed)} "
              f"corner(s): {', '.join(missed)}", file=sys.stderr)
    for corner, reason in failed.items():
        print(f"lacsa.aging: {corner} could not run: {reason}", file=sys.stderr)
    return 1 if shortened or unjudged or missed or failed else 0


if __name__ == "__main__":
    sys.exit(main())
