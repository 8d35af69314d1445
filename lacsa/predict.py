# ----------------------------------------------------------------------------
# predict.py    Estimated fresh and aged delay against ngspice
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import circuit, lut, project, spice
from .aging import delays
from .aging.model import AgingError, Model
from .equations import EstimateError
from .equations import latch_sa as equations

LIMIT_PCT   = 35.0
LIMITS      = project.default("signoff/latch_sa.limits.toml")
SENSE       = delays.SENSE
STIMULUS    = project.default("benches/stimulus.sp")


# Own conditions on the command line: option, parameter of the limits file
OWN_PARAMS  = (("dvbl", "dvbl"), ("cload", "cload"), ("cbl", "cbl"), ("dvth", "dvth_nbti_eol"))
OWN_OPTIONS = ("process", "vdd", "temp", *(option for option, _ in OWN_PARAMS))
SCALE      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
QUANTITY   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[vf]?$", re.I)

# End-of-life PMOS shift that the aging model takes (V), above the first and up to the second
SHIFT_RANGE = (0.0, 0.2)


class CheckError(RuntimeError):
    pass


ERRORS = (CheckError, AgingError, EstimateError, lut.LutError, circuit.NetlistError, spice.SimulationError, OSError)


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    params:  dict


@dataclass(frozen=True)
class Result:
    corner:             str
    simulated_ps:       float
    predicted_ps:       float
    simulated_increase: float   # %
    predicted_increase: float   # %

    @property
    def fresh_error(self):
        return error_pct(self.predicted_ps, self.simulated_ps)

    @property
    def aged_error(self):
        return error_pct(self.predicted_increase, self.simulated_increase)

    @property
    def met(self):
        return self.fresh_error <= LIMIT_PCT and self.aged_error <= LIMIT_PCT


def error_pct(predicted, simulated):
    """|predicted - simulated| over simulated, in %; a simulated figure of 0 or less can't be judged."""
    if not simulated > 0:
        raise CheckError(f"ngspice gives {simulated:g}, so the error of {predicted:g} can't be judged")
    return 100.0 * abs(predicted - simulated) / simulated


def read_corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: no corners can be read ({error})") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]), dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{path}: garbled corner {entry!r}") from None
    if not corners:
        raise CheckError(f"{path}: no [[corner]]")
    return corners


def pick(corners, names):
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CheckError(f"corner {unknown[0]} is not in the limits file (known: {', '.join(corners)})")
    return [corners[name] for name in names] if names else list(corners.values())


# ----------------------------------------------------------------------------
# Conditions of a corner
# ----------------------------------------------------------------------------

def quantity(text, option):
    """A number of the command line, with a SPICE scale and a unit of V or F (20f, 20fF, 0.1, 50mV)."""
    found = QUANTITY.match(str(text).strip())
    if found:
        return float(f"{float(found[1]) * SCALE.get((found[2] or '').lower(), 1.0):.12g}")
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"{option} {text}: not a number") from None


def check_conditions(corner, kit="sky130"):
    """Refuses a corner whose conditions the estimate and the benches can't hold, naming the one at fault."""
    top = lut.kits.find(kit).vds[1]
    if corner.process not in spice.PROCESSES:
        raise CheckError(f"corner {corner.name}: process {corner.process!r} is not one of "
                         f"{', '.join(spice.PROCESSES)}")

    def number(name, value):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise CheckError(f"corner {corner.name}: {name} {value!r} is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"corner {corner.name}: {name} is {value:g}, not a finite number")
        return value

    vdd = number("vdd", corner.vdd)
    number("temp", corner.temp)
    params = {}
    for _, name in OWN_PARAMS:
        if name not in corner.params:
            raise CheckError(f"corner {corner.name} gives no {name}")
        params[name] = number(name, corner.params[name])

    low, high = SHIFT_RANGE
    refused = [
        (not 0 < vdd <= top, f"vdd {vdd:g} V, where more than 0 and at most the tables' {top:g} V is needed"),
        (params["cload"] < 0, f"cload {params['cload']:g} F, where a load of 0 F or more is needed"),
        (params["cbl"] <= 0, f"cbl {params['cbl']:g} F, where a bitline of more than 0 F is needed"),
        (not 0 < params["dvbl"] < vdd, f"dvbl {params['dvbl']:g} V, where more than 0 and less than "
                                       f"vdd ({vdd:g} V) is needed"),
        (not low < params["dvth_nbti_eol"] <= high,
         f"dvth_nbti_eol {1e3 * params['dvth_nbti_eol']:g} mV, where more than {1e3 * low:g} and at most "
         f"{1e3 * high:g} mV is needed"),
    ]
    for outside, reason in refused:
        if outside:
            raise CheckError(f"corner {corner.name}: {reason}")
    return corner


def common(corners, name, limits):
    """The value of a parameter that every corner of the limits file shares."""
    values = [corner.params.get(name) for corner in corners.values()]
    if None in values or any(value != values[0] for value in values):
        raise CheckError(f"{limits}: the corners differ in {name}, so it must be given")
    return values[0]


def own_corner(arguments):
    """The corner of the command line's own conditions, or None when none is given.

    A parameter that is not given is the one that every corner of the limits
    file shares.
    """
    if not own_given(arguments):
        return None
    given = {option: getattr(arguments, option) for option in OWN_OPTIONS}
    if arguments.corner:
        raise CheckError("--corner runs a corner of the limits file, so it can't be given with own conditions")
    missing = [f"--{option}" for option in ("process", "vdd", "temp") if given[option] is None]
    if missing:
        raise CheckError(f"own conditions need {', '.join(missing)} too")

    vdd, temp = quantity(given["vdd"], "--vdd"), quantity(given["temp"], "--temp")
    params, corners = {}, None
    for option, name in OWN_PARAMS:
        if given[option] is not None:
            params[name] = quantity(given[option], f"--{option}")
        else:
            corners = corners or read_corners(arguments.limits)
            params[name] = common(corners, name, arguments.limits)
    return Corner(f"{given['process']}_{vdd:g}v_{temp:g}c", given["process"], vdd, temp, params)


def chosen_corners(arguments):
    """The checked corners of a standalone run: own conditions, or corners of the limits file."""
    own = own_corner(arguments)
    corners = [own] if own else pick(read_corners(arguments.limits), arguments.corner or [])
    return [check_conditions(corner, arguments.kit) for corner in corners]


def standalone(arguments):
    """Checks a standalone run's options before anything runs or is written, and returns its corners."""
    project.jobs(arguments.jobs)
    corners = chosen_corners(arguments)
    if arguments.netlist is None:
        raise CheckError("no --netlist, and not run by signoff")
    project.writable_folder(arguments.folder)
    return corners


def attached(argv):
    """argv with a negative value joined to its own condition (--cload=-20f).

    argparse takes a word such as -20f for an option, so it would refuse the
    value before the condition's own check could name it.
    """
    argv = list(sys.argv[1:] if argv is None else argv)
    options = {f"--{option}" for option in OWN_OPTIONS}
    for index in range(len(argv) - 2, -1, -1):
        if argv[index] in options and re.match(r"-\.?\d", argv[index + 1]):
            argv[index:index + 2] = [f"{argv[index]}={argv[index + 1]}"]
    return argv


def own_given(arguments):
    return any(getattr(arguments, option) is not None for option in OWN_OPTIONS)


def tables_command(error, netlist):
    """The error of a missing table, with the lut command that builds it for this netlist."""
    if isinstance(error, lut.MissingTable):
        return CheckError(f"{error.reason}; build it with: {error.command(netlist)}")
    return error


def run_each(corners, one, jobs, errors):
    """one(corner) at every corner in a pool, with a progress line as each ends.

    Returns the results, and {corner: reason} of each corner that could not
    run, both in corner order whichever ends first, so that one corner never
    hides the others and the lines come out the same way every run.
    """
    def timed(corner):
        start = time.monotonic()
        try:
            return one(corner), None, time.monotonic() - start
        except errors as error:
            return None, error, time.monotonic() - start

    results, failed = {}, {}
    with ThreadPoolExecutor(max_workers=jobs or spice.workers()) as pool:
        futures = {pool.submit(timed, corner): corner for corner in corners}
        for count, future in enumerate(as_completed(futures), start=1):
            corner = futures[future]
            result, error, seconds = future.result()
            if error is None:
                results[corner.name] = result
                state = ""
            else:
                failed[corner.name] = str(error)
                state = " could not run,"
            print(f"[{count}/{len(corners)}] {corner.name}{state} {seconds:.1f} s", file=sys.stderr, flush=True)
    return ([results[corner.name] for corner in corners if corner.name in results],
            {corner.name: failed[corner.name] for corner in corners if corner.name in failed})


# ----------------------------------------------------------------------------
# Estimate and ngspice
# ----------------------------------------------------------------------------

def shift_of(polarity, pmos_shift):
    """The full-stress shift of the aging model calibrated to pmos_shift on a PMOS."""
    return Model.calibrated(pmos_shift).full_stress(polarity)


def shifts_for(devices, pmos_shift):
    """{transistor name: dVth} of a netlist's transistors."""
    return {device.name: shift_of(device.polarity, pmos_shift) for device in devices}


def role_shifts(pmos_shift):
    """{role: dVth} of the latch's devices."""
    return {role: shift_of(circuit.POLARITY[kind], pmos_shift) for role, kind in equations.FORM.devices.items()}


def simulate(header, netlist_text, folder, pmos_shift, sense=SENSE):
    """(fresh, aged) worse-polarity delays (s) from one ngspice session."""
    found = delays.simulate(header, netlist_text, folder,
                            {"aged": lambda devices: shifts_for(devices, pmos_shift)}, sense)
    fresh = found[delays.FRESH]
    if fresh.stuck:
        raise CheckError(f"{folder}: polarity {fresh.stuck[0]} does not switch within the "
                         f"{1e12 * fresh.window:.0f} ps window fresh, so the estimate can't be judged")
    return max(fresh.delays), max(found["aged"].delays)


def conditions_of(corner):
    """The estimate's conditions at a corner of the limits file."""
    params = corner.params
    try:
        return equations.Conditions(corner.process, corner.vdd, corner.temp,
                                    float(params["dvbl"]), float(params["cload"]), float(params["cbl"]))
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"corner {corner.name} lacks a condition ({error})") from None


def estimate_at(corner, netlist_text, lut_folder, kit="sky130", sense=SENSE, stimulus=STIMULUS):
    """The estimate of a netlist at a corner of the limits file."""
    conditions = conditions_of(corner)
    return equations.estimate(equations.Latch.read(netlist_text), conditions,
                              equations.Stimulus.read(sense, stimulus), equations.Tables(conditions, lut_folder, kit))


def check_corner(corner, netlist_text, header, folder, lut_folder, kit="sky130", sense=SENSE, stimulus=STIMULUS):
    try:
        pmos_shift = float(corner.params["dvth_nbti_eol"])
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"corner {corner.name} lacks a condition ({error})") from None
    estimate = estimate_at(corner, netlist_text, lut_folder, kit, sense, stimulus)
    predicted = estimate.worse.delay
    predicted_increase = equations.increase(estimate, role_shifts(pmos_shift))

    fresh, aged = simulate(header, netlist_text, folder, pmos_shift, sense)
    return Result(corner.name, fresh * 1e12, predicted * 1e12, 100 * (aged / fresh - 1), 100 * predicted_increase)


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: no netlist ({error})") from None
    try:
        circuit.subcircuit(text, "latch_sa")
    except circuit.NetlistError as error:
        raise CheckError(f"{path}: {error}") from None
    return text


def table(results):
    lines = [f"{'corner':<12} {'ngspice ps':>10} {'estimate ps':>11} {'error %':>7}   "
             f"{'aged ngspice %':>14} {'equation 4 %':>12} {'error %':>7}"]
    for result in results:
        lines.append(f"{result.corner:<12} {result.simulated_ps:>10.1f} {result.predicted_ps:>11.1f} "
                     f"{result.fresh_error:>7.1f}   {result.simulated_increase:>14.2f} "
                     f"{result.predicted_increase:>12.2f} {result.aged_error:>7.1f}")
    fresh = max(results, key=lambda result: result.fresh_error)
    aged = max(results, key=lambda result: result.aged_error)
    lines.append(f"worst fresh error {fresh.fresh_error:.1f} % at {fresh.corner}, "
                 f"worst aged error {aged.aged_error:.1f} % at {aged.corner}, limit {LIMIT_PCT:g} %")
    return "\n".join(lines)


def signoff_corner(netlist=None):
    """(corner, header, netlist path, run folder) of a signoff command bench, from the SIGNOFF_ variables."""
    environment = os.environ
    try:
        corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                        float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                        {key: environment[f"SIGNOFF_{key.upper()}"]
                         for key in ("dvbl", "cload", "cbl", "dvth_nbti_eol")})
        header_path = Path(environment["SIGNOFF_HEADER"])
        netlist = netlist or environment["SIGNOFF_NETLIST"]
        folder = Path(environment["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise CheckError(f"signoff did not set {error}") from None
    if not header_path.is_file():
        raise CheckError(f"{header_path}: no header")
    return corner, f".include {header_path}\n", netlist, folder


def add_arguments(parser, folder):
    """The options that the prediction check and the aged bench share."""
    parser.add_argument("--netlist", help="latch_sa netlist, schematic or extracted "
                                          "(default: $SIGNOFF_NETLIST at $SIGNOFF_CORNER under signoff)")
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: every corner)")
    parser.add_argument("--limits", default=LIMITS,
                        help=f"limits file of the corners (default: {project.shown(LIMITS)})")
    parser.add_argument("--lut", default=str(lut.FOLDER), help=f"device tables (default: {project.shown(lut.FOLDER)})")
    parser.add_argument("--kit", default="sky130", help="kit of the tables (default: %(default)s)")
    parser.add_argument("--folder", default=str(folder), help=f"run folders (default: {project.shown(folder)})")
    parser.add_argument("--jobs", type=int, help="corners at once (default: the cores this process may use)")

    own = parser.add_argument_group(
        "own conditions", "one corner of one's own, run in place of the limits file's corners; a value may carry "
                          "a SPICE scale (20f), and a parameter left out is the one that every corner of the "
                          "limits file shares")
    own.add_argument("--process", help=f"process corner ({', '.join(spice.PROCESSES)})")
    own.add_argument("--vdd", help=f"supply in V, up to the tables' {lut.kits.SKY130.vds[1]:g} V")
    own.add_argument("--temp", help="temperature in C, whole degrees, that the tables hold")
    own.add_argument("--cload", help="load on each output in F")
    own.add_argument("--cbl", help="capacitance of each bitline in F")
    own.add_argument("--dvbl", help="bitline differential at SAE 50 %% in V")
    own.add_argument("--dvth", help=f"end-of-life shift of a fully stressed PMOS in V, more than "
                                    f"{SHIFT_RANGE[0]:g} and at most {SHIFT_RANGE[1]:g}")


def run_signoff(arguments):
    """One corner of a signoff command bench."""
    corner, header, netlist, folder = signoff_corner()
    check_conditions(corner, arguments.kit)
    result = check_corner(corner, read_netlist(netlist), header, folder, arguments.lut, arguments.kit)
    print(table([result]))
    for name, value in (("fresh_error_pct", result.fresh_error), ("aged_error_pct", result.aged_error),
                        ("simulated_ps", result.simulated_ps), ("predicted_ps", result.predicted_ps),
                        ("simulated_increase_pct", result.simulated_increase),
                        ("predicted_increase_pct", result.predicted_increase)):
        print(f"{name} = {value:.6g}")
    return [result]


def run_corners(arguments):
    """Every corner that runs, and {corner: reason} of those that could not."""
    corners = standalone(arguments)
    netlist_text = read_netlist(arguments.netlist)
    equations.Latch.read(netlist_text)

    def one(corner):
        header = spice.header(corner.process, corner.vdd, corner.temp, corner.params)
        try:
            return check_corner(corner, netlist_text, header, Path(arguments.folder) / corner.name, arguments.lut,
                                arguments.kit)
        except lut.LutError as error:
            raise tables_command(error, arguments.netlist) from None

    results, failed = run_each(corners, one, arguments.jobs, ERRORS)
    if results:
        print(table(results))
    return results, failed


def main(argv=None, prog="python -m lacsa.predict"):
    parser = argparse.ArgumentParser(prog=prog,
                                     description="hold the estimated sensing delay and equation 4 to ngspice")
    add_arguments(parser, project.default("build/predict"))
    arguments = parser.parse_args(attached(argv))

    try:
        if arguments.netlist is None and "SIGNOFF_NETLIST" in os.environ and not own_given(arguments):
            results, failed = run_signoff(arguments), {}
        else:
            results, failed = run_corners(arguments)
    except ERRORS + (project.OptionError,) as error:
        print(f"lacsa.predict: {error}", file=sys.stderr)
        return 1
    lines = misses(results) + [f"{corner} could not run: {reason}" for corner, reason in failed.items()]
    for line in lines:
        print(f"lacsa.predict: {line}", file=sys.stderr)
    return 1 if lines else 0


def misses(results):
    """One line for each figure that leaves the limit, naming the figure and its corners."""
    lines = []
    for figure, error in (("fresh delay", lambda result: result.fresh_error),
                          ("aged increase", lambda result: result.aged_error)):
        missed = [f"{result.corner} ({error(result):.1f} %)" for result in results if error(result) > LIMIT_PCT]
        if missed:
            lines.append(f"{figure} outside {LIMIT_PCT:g} % at {', '.join(missed)}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
