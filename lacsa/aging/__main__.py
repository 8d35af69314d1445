# ----------------------------------------------------------------------------
# __main__.py    Aged bench at signoff corners or standalone
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import circuit, lut, predict, spice, topology
from ..equations import EstimateError
from ..equations import latch_sa as equations
from . import bench
from .model import LIFETIME, YEAR, AgingError

ERRORS = (AgingError, predict.CheckError, EstimateError, lut.LutError, circuit.NetlistError, topology.RoleError,
          spice.SimulationError)


def estimate(corner, netlist_text, lut_folder, kit):
    params = corner.params
    try:
        conditions = equations.Conditions(corner.process, corner.vdd, corner.temp,
                                          float(params["dvbl"]), float(params["cload"]), float(params["cbl"]))
    except (KeyError, TypeError, ValueError) as error:
        raise AgingError(f"corner {corner.name} lacks a condition ({error})") from None
    return equations.estimate(equations.Latch.read(netlist_text), conditions,
                              equations.Stimulus.read(predict.SENSE, predict.STIMULUS),
                              equations.Tables(conditions, lut_folder, kit))


def run_corner(corner, netlist_path, header, folder, arguments):
    netlist_text = predict.read_netlist(netlist_path)
    return bench.measure(corner, netlist_path, header, folder,
                         estimate(corner, netlist_text, arguments.lut, arguments.kit),
                         arguments.lifetime * YEAR)


def run_signoff(arguments):
    """One corner of the signoff command bench, from the SIGNOFF_ variables."""
    environment = os.environ
    try:
        corner = predict.Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                                float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                                {key: environment[f"SIGNOFF_{key.upper()}"]
                                 for key in ("dvbl", "cload", "cbl", "dvth_nbti_eol")})
        header_path = Path(environment["SIGNOFF_HEADER"])
        netlist = arguments.netlist or environment["SIGNOFF_NETLIST"]
        folder = Path(environment["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise AgingError(f"signoff did not set {error}") from None
    if not header_path.is_file():
        raise AgingError(f"{header_path}: no header")
    aged = run_corner(corner, netlist, f".include {header_path}\n", folder, arguments)
    print(bench.table(aged))
    for name, value in bench.figures(aged):
        print(f"{name} = {value:.6g}")
    if aged.prediction_error is None:
        raise AgingError("ngspice shows no increase in a run, so prediction_error_pct can't be judged")


def run_corners(arguments):
    corners = predict.pick(predict.read_corners(arguments.limits), arguments.corner or [])

    def one(corner):
        header = spice.header(corner.process, corner.vdd, corner.temp, corner.params)
        return run_corner(corner, arguments.netlist, header, Path(arguments.folder) / corner.name, arguments)

    with ThreadPoolExecutor(max_workers=arguments.jobs or spice.workers()) as pool:
        results = list(pool.map(one, corners))
    for aged in results:
        print(bench.table(aged) + "\n")
    shortest = min(results, key=lambda aged: aged.min_increase)
    print(f"least increase of the worse polarity {shortest.min_increase:.2f} % at {shortest.corner}")
    judged = [aged for aged in results if aged.prediction_error is not None]
    if judged:
        worst = max(judged, key=lambda aged: aged.prediction_error)
        print(f"worst error of the estimate {worst.prediction_error:.1f} % at {worst.corner}, "
              f"limit {bench.LIMIT_PCT:g} %")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lacsa.aging",
                                     description="age latch_sa under its workloads and measure the delay it costs")
    parser.add_argument("--netlist", help="latch_sa netlist, schematic or extracted "
                                          "(default: $SIGNOFF_NETLIST at $SIGNOFF_CORNER under signoff)")
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: every corner)")
    parser.add_argument("--limits", default=predict.LIMITS, help="limits file of the corners (default: %(default)s)")
    parser.add_argument("--lut", default=str(lut.FOLDER), help="device tables (default: %(default)s)")
    parser.add_argument("--kit", default="sky130", help="kit of the tables (default: %(default)s)")
    parser.add_argument("--folder", default="build/aging", help="run folders (default: %(default)s)")
    parser.add_argument("--lifetime", type=float, default=LIFETIME / YEAR,
                        help="years at which the PMOS shift is dvth_nbti_eol (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="corners at once (default: the cores this process may use)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.lifetime > 0:
            raise AgingError(f"a lifetime of {arguments.lifetime:g} years")
        if "SIGNOFF_CORNER" in os.environ and not arguments.corner:
            run_signoff(arguments)
            return 0
        if arguments.netlist is None:
            raise AgingError("no --netlist, and not run by signoff")
        results = run_corners(arguments)
    except ERRORS as error:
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
        print(f"lacsa.aging: {len(missed)} corner(s) outside {bench.LIMIT_PCT:g} %: {', '.join(missed)}",
              file=sys.stderr)
    return 1 if shortened or unjudged or missed else 0


if __name__ == "__main__":
    sys.exit(main())
