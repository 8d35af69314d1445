# ----------------------------------------------------------------------------
# monte_carlo.py    Offset sigma of own mismatch samples per corner
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import predict, project

CONFIG  = project.default("signoff/latch_sa.toml")
LIMITS  = project.default("signoff/latch_sa.limits.toml")
BENCH   = "offset"
ROW     = "offset"
FIGURE  = "offset_mv"
OUT     = project.default("build/monte_carlo")
HEADER  = ["row", "where", "value", "unit", "netlist"]

# signoff sim and signoff run give sample k (from 1) of a row the ngspice seed
# 10000 * (S mod 100000) + k, where S is their --seed. The sign-off runs with
# S = 0, so row 2 draws seeds 1 to 30 at every corner.
SIGNOFF_SEEDS = range(1, 31)

# S = 101 and 102 draw from 1010001 and 1020001 on, clear of the sign-off's
# draw and of the small S that a review run is likely to take.
CHECK_SEED = 101
LONG_SEED  = 102

# Row 2's 15 mV over 1.28, rounded down. 1.28 is the one-sided 95 % bound on
# sigma from 30 samples (chi-square, 29 degrees of freedom).
CHECK_SAMPLES  = 30
CHECK_LIMIT_MV = 11.7

# Row 2's one-sided 95 % bound for 500 samples, which a sizing must meet at
# every corner before it is committed
LONG_SAMPLES  = 500
LONG_LIMIT_MV = 14.2

VALUE = re.compile(r"^\s*offset_mv\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    corner:  str
    offsets: tuple   # mV, one a sample
    limit:   float   # mV

    @property
    def samples(self):
        return len(self.offsets)

    @property
    def mean(self):
        return statistics.fmean(self.offsets)

    @property
    def sigma(self):
        """Sample standard deviation about the mean, as signoff takes it for row 2."""
        return statistics.stdev(self.offsets)

    @property
    def met(self):
        return self.sigma <= self.limit


def sample_seeds(seed, samples):
    return [abs(seed) % 100_000 * 10_000 + sample + 1 for sample in range(samples)]


def check_arguments(samples, seed, limit):
    if samples < 2:
        raise CheckError(f"--samples {samples}: a sigma needs 2 samples or more")
    if not (math.isfinite(limit) and limit > 0):
        raise CheckError(f"--limit {limit:g}: the limit must be a positive number of mV")
    shared = set(sample_seeds(seed, samples)) & set(SIGNOFF_SEEDS)
    if shared:
        raise CheckError(f"--seed {seed} draws {len(shared)} of the sign-off's samples "
                         f"(seeds {SIGNOFF_SEEDS.start} to {SIGNOFF_SEEDS.stop - 1}); take another")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(corner, samples, seed, folder):
    """One signoff sim of the offset bench at a corner, in a run folder of its own."""
    folder = Path(folder)

    # signoff leaves the last run's tables in place when it can't load the
    # configuration, so a run folder that it marked as its own is removed first.
    if (folder / ".signoff").exists():
        shutil.rmtree(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)

    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "--seed", str(seed), "--out", str(folder)]
    log = folder.with_name(folder.name + ".log")
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CheckError("signoff is not on the PATH") from None

    # Exit 1 also stands for a sigma over row 2's 15 mV, which is judged here
    # from the tables. A failed sample leaves no value in them.
    if done.returncode not in (0, 1):
        raise CheckError(f"{corner}: signoff sim exited with {done.returncode}; see {log}")


# ----------------------------------------------------------------------------
# Reading signoff's tables
# ----------------------------------------------------------------------------

def read_sigma(path, corner):
    """(sigma, samples) of row 2 at a corner, from signoff's values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CheckError(f"{path}: can't be read ({error})") from None
    if not lines or lines[0] != HEADER:
        raise CheckError(f"{path}: the first line is not {','.join(HEADER)}")

    where = re.compile(rf"{re.escape(corner)}, sigma of (\d+) samples")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER) or line[0] != ROW or not where.fullmatch(line[1]):
            raise CheckError(f"{path}:{number}: unparsed line {','.join(line)!r}")
        try:
            value = float(line[2])
        except ValueError:
            raise CheckError(f"{path}:{number}: sigma {line[2]!r} is not a number") from None
        # Mismatch always spreads the samples, so a sigma of 0 means that
        # none was applied.
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"{path}:{number}: sigma {line[2]!r} is not a finite number above 0, "
                             "so no mismatch was applied")
        if line[3] != "mV" or line[4] != "layout":
            raise CheckError(f"{path}:{number}: in {line[3]!r} on the {line[4]!r} netlist, "
                             "not in mV on the extracted layout")
        found.append((value, int(where.fullmatch(line[1])[1])))
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} lines of row {ROW} at {corner}, not one")
    return found[0]


def read_offset(path):
    """The offset (mV) that one sample's ngspice log prints."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: can't be read ({error})") from None
    lines = [line for line in text.splitlines() if line.strip().startswith(FIGURE)]
    if len(lines) != 1:
        raise CheckError(f"{path}: {len(lines)} lines of {FIGURE}, not one")
    match = VALUE.match(lines[0])
    if not match:
        raise CheckError(f"{path}: unparsed line {lines[0].strip()!r}")
    return float(match[1])


def read_corner(folder, corner, samples, seed, limit):
    """The Result of one corner's run folder, held to the samples and seeds asked."""
    tables = Path(folder) / "spec"
    sigma, counted = read_sigma(tables / "values.csv", corner)
    if counted != samples:
        raise CheckError(f"{corner}: signoff took the sigma of {counted} samples, not the {samples} asked")

    names = {f"{corner}_sample_{number}" for number in sample_seeds(seed, samples)}
    present = {path.name for path in (tables / BENCH).glob(f"{corner}_sample_*")}
    if present != names:
        extra = sorted(present - names)
        missing = sorted(names - present)
        raise CheckError(f"{corner}: {len(present)} sample folders in {tables / BENCH}, not the {samples} asked"
                         + f"; missing {missing[0]}" * bool(missing) + f"; not asked {extra[0]}" * bool(extra))
    offsets = tuple(read_offset(tables / BENCH / f"{corner}_sample_{number}" / "run.log")
                    for number in sample_seeds(seed, samples))

    result = Result(corner, offsets, limit)
    if not math.isclose(result.sigma, sigma, rel_tol=1e-9, abs_tol=1e-9):
        raise CheckError(f"{corner}: the samples give a sigma of {result.sigma:.6g} mV, "
                         f"and signoff's values.csv {sigma:.6g} mV")
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(results, limit):
    lines = [f"{'corner':<12} {'samples':>7} {'mean mV':>9} {'sigma mV':>9} {'limit mV':>9}  status"]
    for result in results:
        lines.append(f"{result.corner:<12} {result.samples:>7} {result.mean:>9.3f} {result.sigma:>9.3f} "
                     f"{result.limit:>9.3g}  {'met' if result.met else 'missed'}")
    if results:
        worst = max(results, key=lambda result: result.sigma)
        lines.append(f"worst sigma {worst.sigma:.3f} mV at {worst.corner}, limit {limit:g} mV")
    else:
        lines.append(f"no corner measured, limit {limit:g} mV")
    return "\n".join(lines)


def judge(results, faults, limit):
    """Messages of every corner that fails; none when every corner is met."""
    messages = [str(fault) for fault in faults]
    misses = [result.corner for result in results if not result.met]
    if misses:
        messages.append(f"{len(misses)} corner(s) over {limit:g} mV: {', '.join(misses)}")
    if not results and not faults:
        messages.append("no corner was run")
    return messages


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None, prog="python -m lacsa.checks.monte_carlo"):
    parser = argparse.ArgumentParser(prog=prog,
                                     description="hold the offset sigma of own mismatch samples to a limit "
                                                 "at every corner, on the extracted layout")
    parser.add_argument("--samples", type=int, default=CHECK_SAMPLES,
                        help="mismatch samples a corner (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=CHECK_SEED,
                        help="signoff's --seed of the draw (default: %(default)s)")
    parser.add_argument("--limit", type=float, default=CHECK_LIMIT_MV,
                        help="largest sigma in mV (default: %(default)s)")
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: every corner)")
    parser.add_argument("--out", default=OUT, help=f"run folders, one a corner (default: {project.shown(OUT)})")
    arguments = parser.parse_args(argv)

    try:
        check_arguments(arguments.samples, arguments.seed, arguments.limit)
        corners = [corner.name for corner in predict.pick(predict.read_corners(LIMITS), arguments.corner or [])]
        if not shutil.which("signoff"):
            raise CheckError("signoff is not on the PATH")
    except (CheckError, predict.CheckError) as error:
        print(f"lacsa.checks.monte_carlo: {error}", file=sys.stderr)
        return 1

    results, faults = [], []
    for index, corner in enumerate(corners, start=1):
        start = time.monotonic()
        folder = Path(arguments.out) / corner
        try:
            simulate(corner, arguments.samples, arguments.seed, folder)
            results.append(read_corner(folder, corner, arguments.samples, arguments.seed, arguments.limit))
        except CheckError as error:
            faults.append(error)
        print(f"[{index}/{len(corners)}] {corner} {time.monotonic() - start:.1f} s", file=sys.stderr, flush=True)

    print(table(results, arguments.limit))
    messages = judge(results, faults, arguments.limit)
    for message in messages:
        print(f"lacsa.checks.monte_carlo: {message}", file=sys.stderr)
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())
