# ----------------------------------------------------------------------------
# test_offset_search.py    Flip search of the offset bench on recorded curves
# ----------------------------------------------------------------------------
# The bench's one-run section is replaced by tests/cases/offset_curve/run.sp,
# which reads what a run leaves (separation, time saved, proxy and the latch
# node differential at each read) from a curve recorded on the committed
# schematic at tt, so the search runs in ngspice as it does in the bench.

import re
from pathlib import Path

import pytest

from lacsa import spice

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "offset_curve"
BENCH  = ROOT / "benches" / "offset.sp"
CELLS  = ROOT / "cells" / "latch_sa.spice"
CURVE  = CASES / "tt_seed7.csv"
STUB   = CASES / "run.sp"

CONDITIONS = {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15}
RUN_START  = "  * one run\n"
RUN_END    = "  * the bracket\n"
LOOP       = "while $runs < $most_runs\n"
RESOLUTION = 0.2e-3
NOMINAL    = -0.082
SEP, SAVED, PROXY, NODES = 0, 1, 2, 3
STEP = re.compile(r"^run \d+ phase (\d) step (\w+) target (\S+) V decision (\d) proxy (\S+)", re.M)


def recorded(path=CURVE):
    """[(target, [sep, saved, proxy, node_1, ...])] of a recorded curve."""
    rows = [line.split(",") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    assert rows[0][:4] == ["target_v", "sep_v", "saved_s", "proxy"]
    assert all(len(row) == len(rows[0]) for row in rows)
    return [(float(row[0]), [float(value) for value in row[1:]]) for row in rows[1:]]


def interpolate(points, target, column):
    for (x0, v0), (x1, v1) in zip(points, points[1:]):
        if x0 <= target <= x1:
            return v0[column] + (v1[column] - v0[column]) * (target - x0) / (x1 - x0)
    raise AssertionError(f"{target} lies outside the recorded curve")


def zero(points):
    """The one place where the separation through points crosses zero."""
    crossings = [(x0, v0[SEP], x1, v1[SEP]) for (x0, v0), (x1, v1) in zip(points, points[1:])
                 if (v0[SEP] > 0) != (v1[SEP] > 0)]
    assert len(crossings) == 1
    x0, s0, x1, s1 = crossings[0]
    return x0 - s0 * (x1 - x0) / (s1 - s0)


def hinges(points, column):
    """(base, weights) such that base + sum(weight * max(0, t - x)) is the column above the first point."""
    slopes = [(v1[column] - v0[column]) / (x1 - x0) for (x0, v0), (x1, v1) in zip(points, points[1:])]
    weights = [slopes[0]] + [later - earlier for earlier, later in zip(slopes, slopes[1:])] + [0.0]
    return points[0][1][column], weights


def stand_in(points, start=NOMINAL):
    """The bench deck with each run read from points, on the committed schematic at tt."""
    deck = spice.bench_deck(BENCH, CELLS, "tt", 1.8, 27, CONDITIONS)
    assert deck.count(RUN_START) == deck.count(RUN_END) == deck.count(LOOP) == 1
    columns = [hinges(points, column) for column in range(len(points[0][1]))]
    listed = lambda values: " ".join(f"({value:.9g})" for value in values)  # noqa: E731
    table = (f"compose curve_x values {listed(x for x, _ in points)}\n"
             f"compose curve_base values {listed(base for base, _ in columns)}\n"
             f"compose curve_weight values {listed(weight for _, weights in columns for weight in weights)}\n"
             f"set curve_start = {start:.9g}\n")
    head, rest = deck[:deck.index(LOOP)], deck[deck.index(LOOP):]
    run = rest[rest.index(RUN_START):rest.index(RUN_END)]
    return head + table + rest.replace(run, STUB.read_text())


def search(tmp_path, points, **keywords):
    text = spice.run(stand_in(points, **keywords), tmp_path)
    return spice.values(text)["offset_mv"] / 1e3, STEP.findall(text)


def shifted(points, volts):
    return [(x + volts, values) for x, values in points]


# ----------------------------------------------------------------------------
# Recorded curve
# ----------------------------------------------------------------------------

def test_the_stand_in_reads_the_recorded_curve_back(tmp_path):
    points = recorded()
    _, steps = search(tmp_path, points)
    assert len(steps) >= 4
    for _, _, target, decision, proxy in steps:
        assert float(proxy) == pytest.approx(interpolate(points, float(target), PROXY), rel=1e-5, abs=1e-6)
        assert decision == ("1" if interpolate(points, float(target), SEP) > 0 else "0")


def test_a_flip_inside_the_first_bracket_is_found_within_half_the_resolution(tmp_path):
    points = recorded()
    found, steps = search(tmp_path, points)
    assert found == pytest.approx(zero(points), abs=RESOLUTION / 2)
    assert [phase for phase, *_ in steps[:2]] == ["0", "1"]
    assert "2" not in [phase for phase, *_ in steps]

    # The bisection that it replaced ran 13 transients a sample.
    assert len(steps) < 13


def test_a_flip_beyond_the_first_bracket_widens_it_once(tmp_path):
    points = shifted(recorded(), 0.3)
    found, steps = search(tmp_path, points)
    assert found == pytest.approx(zero(points), abs=RESOLUTION / 2)
    assert [float(target) for _, step, target, *_ in steps if step == "widened"] == [pytest.approx(0.9)]


def test_a_flip_below_the_first_bracket_widens_it_downwards(tmp_path):
    points = shifted(recorded(), -0.3)
    found, steps = search(tmp_path, points)
    assert found == pytest.approx(zero(points), abs=RESOLUTION / 2)
    assert [float(target) for _, step, target, *_ in steps if step == "widened"] == [pytest.approx(-0.9)]


def test_a_curve_that_never_flips_fails_naming_it(tmp_path):
    points = [(x, [abs(values[SEP]) + 1e-3, values[SAVED], abs(values[PROXY])] + [abs(node) for node in values[NODES:]])
              for x, values in recorded()]
    with pytest.raises(spice.SimulationError, match="never flips"):
        search(tmp_path, points)


# Within 20 mV of the flip the node differentials are held at VDD, so that
# no secant can be drawn, and the proxy jumps to 1000 above the flip and to
# a thousandth below it: it falls and rises again on the way up from the
# flip. Each regula falsi step then lands by the low end of the bracket,
# which creeps up by half the resolution a run, and the middle must take over.
def test_a_curve_not_monotonic_near_the_flip_falls_back_to_the_middle(tmp_path):
    points = recorded()
    flip = zero(points)

    def turned(x, values):
        if abs(x - flip) > 20e-3:
            return values
        sign = 1 if x > flip else -1
        return values[:PROXY] + [1000.0 if x > flip else -1e-3] + [1.8 * sign] * len(values[NODES:])

    bumped = [(x, turned(x, values)) for x, values in points]
    assert zero(bumped) == pytest.approx(flip)
    found, steps = search(tmp_path, bumped)
    assert found == pytest.approx(flip, abs=RESOLUTION / 2)
    assert "middle" in [step for phase, step, *_ in steps if phase == "3"]


def test_a_step_curve_is_still_bracketed_within_the_resolution(tmp_path):
    flip = 0.0123
    low, high = [-1.0, 0.0, -1.0] + [-1.8] * 9, [1.0, 0.0, 1.0] + [1.8] * 9
    points = [(-0.9, low), (flip - 1e-7, low), (flip + 1e-7, high), (0.9, high)]
    found, steps = search(tmp_path, points)
    assert found == pytest.approx(flip, abs=RESOLUTION / 2)
    assert len(steps) <= 16


def test_the_search_gives_up_after_its_count_of_runs(tmp_path):
    deck = stand_in(recorded())
    assert "set most_runs  = 45\n" in deck
    deck = deck.replace("set most_runs  = 45\n", "set most_runs  = 4\n")
    with pytest.raises(spice.SimulationError, match="not bracketed"):
        spice.run(deck, tmp_path)
