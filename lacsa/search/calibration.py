# ----------------------------------------------------------------------------
# calibration.py    Offset estimate against the 500-sample sigma
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import lut, predict, project, sizing, spice
from ..checks import monte_carlo
from ..equations import EstimateError
from ..equations import latch_sa as equations
from ..equations import offset as offsets
from . import sensitivity
from .margins import SearchError
from .space import CELL

FILE    = project.default("sizing/latch_sa.calibration.json")
CORNER  = "ss_lv_cold"
KEYS    = {"generator", "corner", "samples", "seed", "sigma_mv", "estimate_mv", "sensitivity_mv", "devices"}


@dataclass(frozen=True)
class Calibration:
    corner:      str
    samples:     int
    seed:        int       # signoff's --seed of the draw
    sigma_mv:       float     # of the samples, on the extracted layout
    estimate_mv:    float     # of the tables, on the same extraction
    sensitivity_mv: float     # of the pairs' sensitivities in ngspice, on the same extraction
    devices:        dict      # the sizing it was taken at

    @property
    def ratio(self):
        """Calibration of the tables' estimate, which the estimate stage holds."""
        return self.sigma_mv / self.estimate_mv

    @property
    def sensitivity_ratio(self):
        """Calibration of the sensitivity figure, which the ngspice stage holds."""
        return self.sigma_mv / self.sensitivity_mv


def positive(path, data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SearchError(f"{path}: {key} {value!r} is not a number above 0")
    return value


def load(path=FILE):
    """The calibration of a file that make offset-calibration wrote; SearchError when it can't be read."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SearchError(f"{path}: no offset calibration ({error}); run make offset-500 offset-calibration") from None
    if not isinstance(data, dict) or set(data) != KEYS:
        raise SearchError(f"{path}: an offset calibration holds exactly {', '.join(sorted(KEYS))}")
    if not isinstance(data["corner"], str) or not isinstance(data["devices"], dict):
        raise SearchError(f"{path}: corner must be a name and devices an object of sizes")
    numbers = {key: positive(path, data, key)
               for key in ("samples", "seed", "sigma_mv", "estimate_mv", "sensitivity_mv")}
    sizing.check({"cell": CELL, "units": "um", "devices": data["devices"]}, CELL, path)
    return Calibration(data["corner"], int(numbers["samples"]), int(numbers["seed"]), float(numbers["sigma_mv"]),
                       float(numbers["estimate_mv"]), float(numbers["sensitivity_mv"]), data["devices"])


def estimate_mv(netlist_text, corner, lut_folder, kit="sky130"):
    """Offset estimate (mV) of a netlist at a corner of the limits file."""
    conditions = predict.conditions_of(predict.pick(predict.read_corners(), [corner])[0])
    tables = equations.Tables(conditions, lut_folder, kit, between=True)
    found = offsets.estimate(equations.Latch.read(netlist_text), conditions, equations.Stimulus.read(), tables)
    return 1e3 * found.sigma


def write(path, sized, result, seed, estimate, measured):
    data = {
        "generator":      "make offset-calibration (python -m lacsa.search.calibration); do not edit",
        "corner":         result.corner,
        "samples":        result.samples,
        "seed":           seed,
        "sigma_mv":       round(result.sigma, 4),
        "estimate_mv":    round(estimate, 4),
        "sensitivity_mv": round(measured, 4),
        "devices":        sized["devices"],
    }
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def main(argv=None, prog="python -m lacsa.search.calibration"):
    parser = argparse.ArgumentParser(prog=prog, description="store the ratio of the 500-sample offset sigma "
                                                            "to the estimate at the committed sizing")
    parser.add_argument("--runs", default=project.default("build/offset-500"),
                        help="run folders of make offset-500 (default: build/offset-500)")
    parser.add_argument("--seed", type=int, default=monte_carlo.LONG_SEED,
                        help="signoff's --seed of that run (default: %(default)s)")
    parser.add_argument("--extracted", default=project.default("build/extracted/latch_sa.spice"),
                        help="extraction of the same layout (default: build/extracted/latch_sa.spice)")
    parser.add_argument("--sizing", default=project.default("sizing/latch_sa.json"))
    parser.add_argument("--lut", default=project.default("build/lut"))
    parser.add_argument("--output", default=FILE, help="calibration to write (default: sizing/latch_sa.calibration.json)")
    parser.add_argument("--folder", default=project.default("build/offset-calibration"),
                        help="run folders of the sensitivity benches (default: build/offset-calibration)")
    arguments = parser.parse_args(argv)
    try:
        sized = sizing.load(arguments.sizing, CELL)
        result = monte_carlo.read_corner(Path(arguments.runs) / CORNER, CORNER, monte_carlo.LONG_SAMPLES, arguments.seed,
                                            math.inf)
        try:
            text = Path(arguments.extracted).read_text()
        except OSError as error:
            raise SearchError(f"{arguments.extracted}: no extracted netlist, run make extract ({error})") from None
        estimate = estimate_mv(text, CORNER, arguments.lut)
        corner = predict.pick(predict.read_corners(), [CORNER])[0]
        measured = sensitivity.measure(text, corner, arguments.folder, arguments.lut).sigma
        write(arguments.output, sized, result, arguments.seed, estimate, measured)
    except (SearchError, sizing.SizingError, monte_carlo.CheckError, predict.CheckError, EstimateError,
            spice.SimulationError, lut.LutError) as error:
        print(f"lacsa.search.calibration: {error}", file=sys.stderr)
        return 1
    print(f"{CORNER}: {result.samples} samples {result.sigma:.3f} mV; estimate {estimate:.3f} mV, ratio "
          f"{result.sigma / estimate:.4f}; sensitivities {measured:.3f} mV, ratio {result.sigma / measured:.4f}; "
          f"wrote {project.shown(arguments.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
