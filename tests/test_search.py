# ----------------------------------------------------------------------------
# test_search.py    Sizing search: rows, trials, netlist allowance
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from lacsa import circuit, search, sizing
from lacsa.equations import seeds as design

ROOT      = Path(__file__).resolve().parents[1]
SIZING    = ROOT / "sizing" / "latch_sa.json"
SCHEMATIC = ROOT / "cells" / "latch_sa.spice"
WIRED     = ROOT / "tests" / "cases" / "latch_sa_wired.spice"


def committed():
    return sizing.load(SIZING, "latch_sa")


# ----------------------------------------------------------------------------
# Margin of a row
# ----------------------------------------------------------------------------

DELAY       = search.Row("delay", "sense.delay_ps", ("ss_lv_hot",), 300.0, True, 0.0)
RESTORATION = search.Row("restoration", "sense.restore_ratio", ("ss_lv_hot",), 0.9, False, 1.0)
NEVER       = search.Row("aged_never_faster", "aged.min_increase_pct", ("ss_lv_hot",), 0.0, False, None)


@pytest.mark.parametrize("value, holds", [(254.9, True), (255.1, False)])
def test_maximum_row_holds_just_inside_15_percent(value, holds):
    assert DELAY.holds(value) is holds


@pytest.mark.parametrize("value, holds", [(0.9151, True), (0.9149, False)])
def test_ratio_row_margin_is_taken_on_the_headroom_to_vdd(value, holds):
    assert RESTORATION.holds(value) is holds


@pytest.mark.parametrize("value, holds", [(0.0, True), (0.01, True), (-0.01, False)])
def test_row_of_zero_limit_holds_as_it_stands(value, holds):
    assert NEVER.holds(value) is holds


def test_margin_of_a_missed_row_is_negative():
    assert DELAY.margin(330.0) == pytest.approx(-0.1)
    assert RESTORATION.margin(0.8) == pytest.approx(-1.0)


def test_margin_of_a_value_that_is_not_a_number_fails():
    with pytest.raises(search.SearchError, match="not a number"):
        DELAY.margin(math.nan)


def test_rows_take_the_specification_and_own_limits():
    rows = search.rows(ROOT / "signoff" / "latch_sa.limits.toml", ROOT / "signoff" / "latch_sa.toml")
    assert set(rows) == set(search.ROWS)
    assert rows["delay"].limit == 300 and rows["delay"].upper
    assert rows["restoration"].limit == 0.9 and not rows["restoration"].upper
    assert rows["offset"].limit == 15 and rows["energy"].limit == 150


def test_rows_missing_from_the_files_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "delay"\nfigure = "sense.delay_ps"\nmax = 300\n')
    with pytest.raises(search.SearchError, match="no row offset"):
        search.rows(limits, limits)


def test_row_with_two_limits_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("".join(f'[[spec]]\nname = "{name}"\nmax = 1\nmin = 0\n' for name in search.ROWS))
    with pytest.raises(search.SearchError, match="needs one limit"):
        search.rows(limits, limits)


def test_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\n")
    with pytest.raises(search.SearchError, match="no rows can be read"):
        search.rows(limits, limits)


# ----------------------------------------------------------------------------
# Outcomes
# ----------------------------------------------------------------------------

def outcome(number, area, margin=0.5, **margins):
    found = search.Outcome(number, False, {}, area, 1.0, area)
    found.margins = {name: margin for name in search.ROWS} | margins
    return found


def test_feasible_needs_every_row_within_the_margin():
    assert outcome(0, 30.0).feasible
    assert not outcome(0, 30.0, delay=0.149).feasible
    partial = outcome(0, 30.0)
    del partial.margins["aged_delay"]
    assert not partial.feasible


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_is_the_least_feasible_area_in_both_orders(order):
    found = [outcome(0, 35.0), outcome(1, 31.0)]
    chosen = search.best([found[index] for index in order])
    assert chosen.number == 1


def test_best_skips_a_smaller_infeasible_trial_and_keeps_the_earlier_of_equal_areas():
    found = [outcome(0, 20.0, restoration=-0.3), outcome(1, 33.0), outcome(2, 33.0)]
    assert search.best(found).number == 1
    assert search.best([outcome(0, 20.0, energy=0.1)]) is None


def released(number, area, restoration, **margins):
    found = outcome(number, area, restoration=restoration, **margins)
    found.released = ("restoration",)
    return found


def test_released_row_leaves_the_feasibility_and_becomes_the_score():
    assert released(0, 30.0, restoration=-0.8).feasible
    assert not released(0, 30.0, restoration=0.2, energy=0.1).feasible
    assert released(0, 30.0, restoration=-0.8).score() == pytest.approx(0.8)
    assert "restoration" not in released(0, 30.0, restoration=-0.8).constraints()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_of_a_released_row_is_its_largest_margin_in_both_orders(order):
    found = [released(0, 30.0, restoration=-0.4), released(1, 45.0, restoration=-0.1)]
    assert search.best([found[index] for index in order]).number == 1


def test_constraints_count_rows_not_run_as_met():
    partial = outcome(0, 30.0)
    partial.margins = {"delay": -0.25}
    constraints = partial.constraints()
    assert constraints["delay"] == pytest.approx(0.4)
    assert all(constraints[name] == 0.0 for name in search.ROWS if name != "delay")


# ----------------------------------------------------------------------------
# The study on a toy objective
# ----------------------------------------------------------------------------

class Toy:
    """Area falls to 0 at the pull-down pair's 2.0 um by 0.3 um; rows hold unless told otherwise."""

    def __init__(self, margin=0.5):
        self.margin, self.seen = margin, []

    def __call__(self, number, groups, seeded):
        self.seen.append((number, groups, seeded))
        width, length = groups["down"]
        area = (width - 2.0) ** 2 + 10 * (length - 0.3) ** 2
        found = search.Outcome(number, seeded, groups, area, 1.0, area)
        found.margins = {name: self.margin for name in search.ROWS}
        return found


def test_search_finds_the_toy_optimum_within_60_trials():
    chosen = search.best(search.run(Toy(), 60, seed=3))
    width, length = chosen.groups["down"]
    assert width == pytest.approx(2.0, abs=0.1)
    assert length == pytest.approx(0.3, abs=0.02)


def test_seeds_are_the_first_trials():
    seeds = [{group: (1.0 + index, 0.2) if group not in search.TWO_FINGER else (2.0, 0.15)
              for group in search.GROUPS} for index in range(2)]
    toy = Toy()
    search.run(toy, 5, seed=3, seeds=seeds)
    assert [seeded for _, _, seeded in toy.seen] == [True, True, False, False, False]
    for (_, groups, _), seed in zip(toy.seen, seeds):
        assert {group: tuple(round(value, 3) for value in sizes) for group, sizes in groups.items()} == seed


def test_same_seed_gives_the_same_trials():
    first, second = Toy(), Toy()
    search.run(first, 12, seed=5)
    search.run(second, 12, seed=5)
    assert [groups for _, groups, _ in first.seen] == [groups for _, groups, _ in second.seen]


def test_search_that_finds_nothing_feasible_fails_and_writes_no_sizing(tmp_path, capsys):
    output = tmp_path / "sizing.json"
    record = {"command": "test", "seed": 3, "trials": 4, "seeded": False, "allowance": "none"}
    with pytest.raises(search.SearchError, match="no trial of 4 holds every row"):
        search.study(Toy(margin=0.1), committed(), [], record, output, tmp_path / "run", report=None)
    assert not output.exists()
    assert (tmp_path / "run" / "trials.csv").is_file()


def test_search_writes_the_best_trial_with_its_record(tmp_path, capsys):
    output = tmp_path / "sizing.json"
    record = {"command": "python -m lacsa.search --trials 20", "seed": 3, "trials": 20, "seeded": False,
              "allowance": "none"}
    chosen = search.study(Toy(), committed(), [], record, output, tmp_path / "run", report=None)
    written = sizing.load(output, "latch_sa")
    assert written["search"]["trial"] == chosen.number
    assert written["search"]["seed"] == 3 and written["search"]["trials"] == 20
    assert written["search"]["command"] == record["command"]
    assert written["devices"]["Mdown"]["w"] == pytest.approx(chosen.groups["down"][0])


def test_search_of_no_trials_fails():
    with pytest.raises(search.SearchError, match="a search of 0 trials"):
        search.run(Toy(), 0, seed=1)


# ----------------------------------------------------------------------------
# Command line: bad inputs end in one line and write nothing
# ----------------------------------------------------------------------------

def refused(capsys, tmp_path, *argv):
    output = tmp_path / "written.json"
    code = search.main(["--output", str(output), "--folder", str(tmp_path / "run"), "--trials", "2",
                        *map(str, argv)])
    err = capsys.readouterr().err.strip().splitlines()
    assert code == 1
    assert not output.exists()
    return err[-1]


def test_garbled_sizing_fails(capsys, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"cell\": ")
    line = refused(capsys, tmp_path, "--sizing", garbled, "--extracted", SCHEMATIC)
    assert line.startswith("lacsa.search: ") and "not a sizing file" in line


def test_missing_extraction_fails(capsys, tmp_path):
    line = refused(capsys, tmp_path, "--extracted", tmp_path / "none.spice")
    assert "no extracted netlist, run make extract" in line


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_are_one_line(capsys, tmp_path, jobs):
    assert refused(capsys, tmp_path, "--extracted", SCHEMATIC, "--jobs", jobs) == (
        f"lacsa.search: --jobs {jobs}: at least one run at once is needed")
    assert not (tmp_path / "run").exists()


def test_missing_tables_fail(capsys, tmp_path):
    line = refused(capsys, tmp_path, "--extracted", SCHEMATIC, "--lut", tmp_path / "empty")
    assert line.startswith("lacsa.search: no table ")
    assert line.endswith(f"build them with: lacsa lut --folder {tmp_path / 'empty'} --full")


# ----------------------------------------------------------------------------
# The allowance of a trial's layout
# ----------------------------------------------------------------------------

def test_junction_scales_with_the_width_and_keeps_its_ends():
    area, perimeter = search.scaled_junction(0.7125, 5.57, 2.5, 1.25)
    assert area == pytest.approx(0.35625)
    assert perimeter == pytest.approx(3.07)
    assert search.scaled_junction(0.0, 0.0, 0.5, 1.0) == (0.0, 0.0)


def devices_of(text):
    return {device.name: device for device in circuit.transistors(circuit.subcircuit(text, "latch_sa"))}


def values_of(text, letter):
    return {part.name: part for part in (circuit.capacitors if letter == "c" else circuit.resistors)(
        circuit.subcircuit(text, "latch_sa"))}


def test_allowance_at_the_extracted_sizes_is_the_extraction():
    text = WIRED.read_text()
    same = search.resized(text, committed()["devices"])
    for name, device in devices_of(text).items():
        assert (devices_of(same)[name].w, devices_of(same)[name].l) == (device.w, device.l)
    for letter in "cr":
        for name, part in values_of(text, letter).items():
            assert getattr(values_of(same, letter)[name], "farads" if letter == "c" else "ohms") == pytest.approx(
                getattr(part, "farads" if letter == "c" else "ohms"))


def test_allowance_resizes_devices_terminal_resistors_and_wiring():
    text = WIRED.read_text()
    sizes = committed()["devices"]
    sizes["Mup"]["w"] = sizes["MupBar"]["w"] = 1.2
    sizes["Mbottom"]["w"] = 2.0
    sizes["Mdown"]["l"] = sizes["MdownBar"]["l"] = 0.5
    trial = search.resized(text, sizes, height_ratio=1.25)
    devices = devices_of(trial)

    # Mup doubles; Mbottom's two fingers of 0.5 um become 1.0 um; dummies stay
    assert devices["XMup"].w == pytest.approx(1.2)
    assert devices["XMbottom1"].w == pytest.approx(1.0) and devices["XMbottom2"].w == pytest.approx(1.0)
    assert devices["XMdown"].l == pytest.approx(0.5)
    assert devices["Xdummy"].w == pytest.approx(0.5)

    # the junction of Mup doubles in area
    line = next(line for line in trial.splitlines() if line.startswith("XMup "))
    assert "ad=0.342" in line

    # a resistor on Mup's drain halves; one on two terminals of unequal scale takes their geometric mean;
    # a resistor away from every terminal stays
    resistors = values_of(trial, "r")
    assert resistors["Rs_up"].ohms == pytest.approx(336.0)
    assert resistors["Rtop"].ohms == pytest.approx(1000.0 * math.sqrt(0.5 * 0.5))
    assert resistors["Rbody"].ohms == pytest.approx(50.0)

    # every capacitor scales with the height
    assert values_of(trial, "c")["Cs"].farads == pytest.approx(1.25 * 1.5e-15)


def test_allowance_of_a_netlist_that_is_not_the_latch_fails():
    with pytest.raises(circuit.NetlistError, match="no .subckt latch_sa"):
        search.resized(".subckt other a b\n.ends other\n", committed()["devices"])


# ----------------------------------------------------------------------------
# A trial's stages, with the benches replaced by fixed figures
# ----------------------------------------------------------------------------

GOOD = {"delay_ps": 200.0, "vsense_ratio": 0.95, "restore_ratio": 0.95, "energy_fj": 100.0, "idle_na": 10.0}


@pytest.fixture
def evaluator(tmp_path):
    from lacsa import predict

    found = search.Evaluator(committed(), WIRED.read_text(), predict.read_corners(ROOT / "signoff" / "latch_sa.limits.toml"),
                             search.rows(ROOT / "signoff" / "latch_sa.limits.toml", ROOT / "signoff" / "latch_sa.toml"),
                             tmp_path, tmp_path / "lut", jobs=2)
    found.runs = []
    found.offset = lambda text, corner: type("Offset", (), {"sigma": 10e-3})()
    found.aged = lambda path, corner, folder: found.runs.append(("aged", corner)) or {
        "delay_increase_pct": 5.0, "min_increase_pct": 1.0, "vsense_ratio": 0.93}
    yield found
    found.close()


def benches(evaluator, **changes):
    def deck(bench, path, corner, folder):
        evaluator.runs.append((bench, corner))
        return {key: value for key, value in (GOOD | changes).items() if value is not None}
    evaluator.deck = deck


def test_trial_that_holds_every_row_runs_the_aged_benches_and_is_feasible(evaluator):
    benches(evaluator)
    found = evaluator(0, search.groups_of(committed()), False)
    assert found.feasible and found.stage == 2
    assert ("aged", "ss_lv_cold") in evaluator.runs and ("leak", "ff_hv_hot") in evaluator.runs
    assert found.figures["offset"] == {"ss_lv_cold": pytest.approx(10.0)}
    assert found.margins["aged_delay"] == pytest.approx(0.8)


def test_trial_that_misses_a_row_skips_the_aged_benches(evaluator):
    benches(evaluator, restore_ratio=0.91)
    found = evaluator(0, search.groups_of(committed()), False)
    assert not found.feasible and found.stage == 1 and found.worst() == "restoration"
    assert not [run for run in evaluator.runs if run[0] == "aged"]


def test_figure_that_a_bench_did_not_print_fails_the_search(evaluator):
    benches(evaluator, energy_fj=None)
    with pytest.raises(search.SearchError, match="sense at .* printed no energy_fj"):
        evaluator(0, search.groups_of(committed()), False)


# ----------------------------------------------------------------------------
# Equation seeds
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("threshold, expected", [(1.0, 1.0), (1.0001, 1.005), (0.1, 0.42), (4.999, 5.0)])
def test_least_width_bisects_to_the_first_grid_width_that_holds(threshold, expected):
    assert design.least_width(lambda width: width >= threshold) == pytest.approx(expected)


def test_least_width_that_never_holds_is_none():
    assert design.least_width(lambda width: width > 5.0) is None


def test_down_width_meets_the_offset_budget_just_inside():
    # sigma = 5 mV um / sqrt(w l), lag 1.25 and a 10 mV budget: w l >= (1.25 * sqrt(2) * 5 / 10)^2 = 0.78125
    budget = design.Budget(offset=10e-3, lag=0.25, restore=100e-12, output=60e-12)
    width = design.down_width(lambda w, l: 5e-3 / math.sqrt(w * l), budget, 1.25, 0.25)
    assert width == pytest.approx(3.125)
    assert 1.25 * math.sqrt(2) * 5e-3 / math.sqrt((width - 0.005) * 0.25) > budget.offset


@pytest.mark.parametrize("width, expected", [(0.5, 0.84), (2.333, 2.34), (6.0, 5.0)])
def test_two_fingers_keeps_each_finger_on_the_grid_and_the_range(width, expected):
    assert design.two_fingers(width) == pytest.approx(expected)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_closest_is_the_least_shortfall_in_both_orders(order):
    found = [outcome(0, 30.0, delay=-0.2, energy=0.1), outcome(1, 50.0, energy=0.05)]
    chosen = search.closest([found[index] for index in order])
    assert chosen.number == 1
    assert search.shortfall(chosen) == pytest.approx(0.1)
    assert search.shortfall(found[0]) == pytest.approx(0.35 + 0.05)


def test_summary_of_a_search_with_nothing_feasible_names_the_closest_trial():
    text = search.summary([outcome(0, 30.0, delay=-0.2), outcome(1, 50.0, energy=0.05)], None)
    assert "first feasible trial none" in text
    assert "closest trial 1 (50.00 um^2), 0.100 of margin short" in text
