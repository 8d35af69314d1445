# ----------------------------------------------------------------------------
# predict.py    Estimated fresh and aged delay against ngspice
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import circuit, lut, spice
from .aging import delays
from .aging.model import AgingError, Model
from .equations import EstimateError
from .equations import latch_sa as equations

LIMIT_PCT   = 35.0
LIMITS      = "signoff/latch_sa.limits.toml"
SENSE       = delays.SENSE
STIMULUS    = "benches/stimulus.sp"


class CheckError(RuntimeError):
    pass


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
    parser.add_argument("--limits", default=LIMITS, help="limits file of the corners (default: %(default)s)")
    parser.add_argument("--lut", default=str(lut.FOLDER), help="device tables (default: %(default)s)")
    parser.add_argument("--kit", default="sky130", help="kit of the tables (default: %(default)s)")
    parser.add_argument("--folder", default=folder, help="run folders (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="corners at once (default: the cores this process may use)")


def run_signoff(arguments):
    """One corner of a signoff command bench."""
    corner, header, netlist, folder = signoff_corner()
    result = check_corner(corner, read_netlist(netlist), header, folder, arguments.lut, arguments.kit)
    print(table([result]))
    for name, value in (("fresh_error_pct", result.fresh_error), ("aged_error_pct", result.aged_error),
                        ("simulated_ps", result.simulated_ps), ("predicted_ps", result.predicted_ps),
                        ("simulated_increase_pct", result.simulated_increase),
                        ("predicted_increase_pct", result.predicted_increase)):
        print(f"{name} = {value:.6g}")
    return [result]


def run_corners(arguments):
    corners = pick(read_corners(arguments.limits), arguments.corner or [])
    netlist_text = read_netlist(arguments.netlist)

    def one(corner):
        header = spice.header(corner.process, corner.vdd, corner.temp, corner.params)
        return check_corner(corner, netlist_text, header, Path(arguments.folder) / corner.name, arguments.lut,
                            arguments.kit)

    with ThreadPoolExecutor(max_workers=arguments.jobs or spice.workers()) as pool:
        results = list(pool.map(one, corners))
    print(table(results))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lacsa.predict",
                                     description="hold the estimated sensing delay and equation 4 to ngspice")
    add_arguments(parser, "build/predict")
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist is None and "SIGNOFF_NETLIST" in os.environ:
            results = run_signoff(arguments)
        elif arguments.netlist is None:
            raise CheckError("no --netlist, and not run by signoff")
        else:
            results = run_corners(arguments)
    except (CheckError, AgingError, EstimateError, lut.LutError, circuit.NetlistError,
            spice.SimulationError) as error:
        print(f"lacsa.predict: {error}", file=sys.stderr)
        return 1
    lines = misses(results)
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
