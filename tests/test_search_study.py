# ----------------------------------------------------------------------------
# test_search_study.py    Trust-region study of the sizing search and its records
# ----------------------------------------------------------------------------

import argparse
import csv
import json
from pathlib import Path

import pytest

from lacsa import search, sizing
from lacsa.search import allowance, study
from lacsa.search.__main__ import known_points
from lacsa.search.study import Search, chosen, closest, sizing_record, summary, write_sizing, write_trials
from lacsa.search.trials import Outcome

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "latch_sa.limits.toml"
CONFIG = ROOT / "signoff" / "latch_sa.toml"
SIZING = ROOT / "sizing" / "latch_sa.json"


def committed():
    return sizing.load(SIZING, "latch_sa")


@pytest.fixture(scope="module")
def rows():
    return search.rows(LIMITS, CONFIG)


@pytest.fixture
def centres(monkeypatch):
    """Centres made without signoff: [(number, groups, folder)] of every one asked for."""
    made = []

    def centre(number, sized, folder, config=None):
        made.append((number, search.groups_of(sized), Path(folder)))
        return search.Centre(number, sized, "", search.area_of(sized)[2])

    monkeypatch.setattr(allowance, "centre", centre)
    return made


# ----------------------------------------------------------------------------
# Toy evaluator
# ----------------------------------------------------------------------------

class Toy:
    """Area is the summed width; every held row keeps a slack of 0.1, or misses by 0.1 where missed(origin)."""

    def __init__(self, rows, missed=lambda origin: False):
        self.held = [name for name, row in rows.items() if row.held]
        self.missed, self.seen = missed, []

    def __call__(self, number, groups, centre, origin):
        self.seen.append((number, origin, centre.number, dict(groups)))
        slack = -0.1 if self.missed(origin) else 0.1
        area = sum(width for width, _ in groups.values())
        return Outcome(number, origin, dict(groups), centre.number, area, 1.0, area,
                       slacks={name: slack for name in self.held}, stage=2)


BASE   = search.groups_of(committed())
HAND   = BASE | {"down": (3.0, 0.35), "up": (0.8, 0.2)}
SEEDED = BASE | {"pass": (1.1, 0.18), "outp": (0.9, 0.15)}
KNOWN  = [("committed", BASE), ("hand", HAND), ("seed 70%", SEEDED)]

# The stand-in centres are never drawn, so nothing is written here.
FOLDER = Path("/nonexistent/search")


def searched(rows, trials, seed=1, known=KNOWN, missed=lambda origin: False, **options):
    toy = Toy(rows, missed)
    return Search(toy, committed(), FOLDER, trials, seed, **options)(known), toy


# ----------------------------------------------------------------------------
# Known points and centres
# ----------------------------------------------------------------------------

def test_known_points_run_first_in_order_each_on_its_own_centre(rows, centres):
    outcomes, _ = searched(rows, 8)
    assert [(each.origin, each.groups) for each in outcomes[:3]] == KNOWN
    assert [each.centre for each in outcomes[:3]] == [0, 1, 2]
    assert centres[:3] == [(index, groups, FOLDER / "centres" / f"centre_{index:03d}")
                           for index, (_, groups) in enumerate(KNOWN)]


def test_sampled_trial_that_beats_the_best_is_rerun_on_its_own_centre_first(rows, centres):
    outcomes, _ = searched(rows, 30, seed=2, known=KNOWN[:1])
    best, newest, reruns = outcomes[0], 0, 0
    for index, outcome in enumerate(outcomes[1:], 1):
        if outcome.origin == "tpe":
            assert outcome.centre == best.centre
            assert search.Region(best.groups).holds(outcome.groups)
            if outcome.score() < best.score() and index + 1 < len(outcomes):
                assert outcomes[index + 1].origin == "centre"
            continue
        sampled = outcomes[index - 1]
        assert outcome.origin == "centre" and sampled.origin == "tpe"
        assert outcome.groups == sampled.groups and sampled.score() < best.score()
        assert outcome.centre == newest + 1 and centres[outcome.centre][1] == outcome.groups
        newest, reruns = outcome.centre, reruns + 1
        if outcome.score() < best.score():
            best = outcome
    assert reruns > 1


def test_rerun_that_misses_on_its_own_centre_leaves_the_region_where_it_was(rows, centres):
    outcomes, _ = searched(rows, 20, seed=2, known=KNOWN[:1], missed=lambda origin: origin == "centre")
    sampled = [each for each in outcomes if each.origin == "tpe"]
    reruns = [each for each in outcomes if each.origin == "centre"]
    assert reruns and all(not each.feasible for each in reruns)
    assert sorted(each.centre for each in reruns) == list(range(1, len(reruns) + 1))
    assert all(each.centre == 0 and search.Region(BASE).holds(each.groups) for each in sampled)
    assert chosen(outcomes) is outcomes[0]


def test_no_centre_is_drawn_once_the_budget_is_spent(rows, centres):
    outcomes, _ = searched(rows, 2, known=KNOWN[:2], refused=[BASE, HAND])
    assert len(outcomes) == 2 and all(each.error for each in outcomes)
    assert len(centres) == 2


def test_search_without_known_points_runs_on_the_base_extraction(rows, centres):
    outcomes, _ = searched(rows, 6, known=())
    assert centres[0][:2] == (0, BASE)
    assert (outcomes[0].origin, outcomes[0].centre) == ("tpe", 0)
    assert (outcomes[1].origin, outcomes[1].centre, outcomes[1].groups) == ("centre", 1, outcomes[0].groups)


# ----------------------------------------------------------------------------
# Budget and seed
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trials", [1, 2, 3, 5, 13])
def test_trial_budget_counts_every_run(rows, centres, trials):
    outcomes, toy = searched(rows, trials)
    assert len(outcomes) == len(toy.seen) == trials
    assert [each.origin for each in outcomes[:3]] == [origin for origin, _ in KNOWN][:trials]
    assert [each.number for each in outcomes] == list(range(trials))


@pytest.mark.parametrize("trials", [0, -1])
def test_budget_of_no_trials_is_refused(rows, trials):
    with pytest.raises(search.SearchError, match=f"an ngspice stage of {trials} trials"):
        Search(Toy(rows), committed(), "/nonexistent", trials, seed=1)


def test_same_seed_gives_the_same_trials(rows, centres):
    first, _ = searched(rows, 12, seed=5)
    second, _ = searched(rows, 12, seed=5)
    other, _ = searched(rows, 12, seed=6)
    trace = [(each.origin, each.centre, each.groups) for each in first]
    assert trace == [(each.origin, each.centre, each.groups) for each in second]
    assert trace != [(each.origin, each.centre, each.groups) for each in other]


def test_unknown_sampler_is_refused(rows, centres):
    with pytest.raises(search.SearchError, match="no sampler 'grid'"):
        searched(rows, 4, sampler="grid")


def test_random_sampler_without_a_region_keeps_the_budget(rows, centres):
    outcomes, _ = searched(rows, 8, known=(), sampler="random", region=False)
    assert len(outcomes) == 8 and {each.origin for each in outcomes} <= {"random", "centre"}


# ----------------------------------------------------------------------------
# Refused sizings and the chosen trial
# ----------------------------------------------------------------------------

def test_refused_sizing_is_infeasible_and_never_the_best(rows, centres):
    outcomes, _ = searched(rows, 6, refused=[BASE])
    refused = outcomes[0]
    assert refused.error.startswith("refused") and not refused.feasible
    assert all(each.centre != 0 for each in outcomes[1:])
    assert chosen(outcomes) is not refused


def test_chosen_trial_of_a_search_ran_on_its_own_extraction(rows, centres):
    outcomes, _ = searched(rows, 20, seed=2)
    found = chosen(outcomes)
    own = [each for each in outcomes if each.origin not in study.SAMPLERS and each.feasible]
    assert found.origin not in study.SAMPLERS
    assert found.area == min(each.area for each in own)


def toy_outcome(number, origin, area, slack=0.1, error=""):
    return Outcome(number, origin, {}, number, area, 1.0, area, slacks={"delay": slack}, stage=2, error=error,
                   own=origin not in study.SAMPLERS)


@pytest.mark.parametrize("forward", [True, False])
def test_chosen_is_the_least_area_run_on_its_own_extraction_in_both_orders(forward):
    found = [toy_outcome(0, "tpe", 20.0), toy_outcome(1, "centre", 40.0), toy_outcome(2, "hand", 30.0, slack=-0.1),
             toy_outcome(3, "committed", 35.0), toy_outcome(4, "random", 25.0), toy_outcome(5, "seed 70%", 31.0,
                                                                                             error="failed")]
    assert chosen(found if forward else found[::-1]).number == 3


def test_chosen_of_equal_areas_is_the_earlier_and_of_none_feasible_is_none():
    assert chosen([toy_outcome(0, "centre", 30.0), toy_outcome(1, "hand", 30.0)]).number == 0
    assert chosen([toy_outcome(0, "tpe", 30.0), toy_outcome(1, "hand", 30.0, slack=-0.1)]) is None


def test_known_point_from_a_file_named_after_a_sampler_can_be_chosen(rows, centres, tmp_path):
    path = tmp_path / "tpe.json"
    path.write_text(json.dumps(committed()))
    known = known_points(argparse.Namespace(enqueue=[str(path)]), committed())
    outcomes, _ = searched(rows, 1, known=known)
    assert outcomes[0].feasible
    assert chosen(outcomes) is outcomes[0]


@pytest.mark.parametrize("forward", [True, False])
def test_closest_is_the_largest_least_slack_in_both_orders(forward):
    found = [toy_outcome(0, "tpe", 30.0, slack=-0.2), toy_outcome(1, "centre", 50.0, slack=-0.05),
             toy_outcome(2, "tpe", 20.0, error="failed")]
    assert closest(found if forward else found[::-1]).number == 1


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

VALUES = {"delay": 240.0, "offset": 10.0, "vsense": 0.84, "aged_vsense": 0.84, "energy": 120.0, "leakage": 20.0,
          "aged_delay": 10.0, "aged_never_faster": 1.0, "restoration": 0.85}
TRIAL  = {"pass": (1.2, 0.2), "up": (1.0, 0.25), "down": (3.5, 0.35), "top": (1.6, 0.18), "bottom": (2.2, 0.15),
          "outp": (0.9, 0.15), "outn": (0.6, 0.18)}


def judged(rows, number, origin, values=VALUES, error=""):
    area, width, height = search.area_of(search.with_groups(committed(), TRIAL))
    return Outcome(number, origin, dict(TRIAL), number, area, width, height,
                   figures={name: {"ss_lv_cold": value} for name, value in values.items()}, values=dict(values),
                   slacks={name: rows[name].slack(value) for name, value in values.items() if rows[name].held},
                   stage=0 if error else 2, error=error)


def test_trials_file_holds_the_margin_of_every_row_and_none_for_a_failed_trial(rows, tmp_path):
    path = tmp_path / "trials.csv"
    write_trials([judged(rows, 0, "committed"), judged(rows, 1, "tpe", values={}, error="sense failed")], rows, path)
    header = next(csv.reader(path.open()))
    assert all(name in header and f"margin_{name}" in header for name in rows)
    assert "margin_restoration" in header

    feasible, failed = csv.DictReader(path.open())
    for name, value in VALUES.items():
        assert float(feasible[name]) == pytest.approx(value)
        assert feasible[f"margin_{name}"] == f"{rows[name].scaled(value):.4f}"
    assert feasible["feasible"] == "1" and feasible["w_down"] == "3.5" and feasible["l_down"] == "0.35"
    assert failed["feasible"] == "0" and failed["error"] == "sense failed" and failed["least_slack"] == ""
    assert all(failed[name] == "" and failed[f"margin_{name}"] == "" for name in rows)


def test_sizing_record_is_a_sizing_with_how_the_search_found_it(rows, tmp_path):
    record = {"command": "python -m lacsa.search --trials 5", "seed": 3, "estimate_trials": 100, "ngspice_trials": 5}
    found = sizing_record(committed(), judged(rows, 4, "centre"), rows, record)
    output = tmp_path / "sizing" / "latch_sa.json"
    write_sizing(found, output)
    written = sizing.load(output, "latch_sa")

    assert written["method"].startswith("searched:")
    assert {key: written["search"][key] for key in record} == record
    assert written["search"]["trial"] == 4 and written["search"]["origin"] == "centre"
    for name, value in VALUES.items():
        assert written["search"][f"margin_{name}"] == pytest.approx(rows[name].scaled(value), abs=1e-4)
    assert search.groups_of(written) == TRIAL
    assert not output.with_name("latch_sa.json.partial").exists()


def test_summary_of_a_search_with_nothing_feasible_names_the_closest_trial(rows):
    near = judged(rows, 1, "tpe", values=VALUES | {"energy": 145.0})
    far = judged(rows, 0, "hand", values=VALUES | {"delay": 290.0})
    text = summary([far, near], rows, chosen([far, near]))
    assert "first feasible trial none" in text
    assert "closest trial 1 (tpe)" in text and "on energy" in text
    assert "restoration" in text and "not held" in text


def test_studies_of_two_runs_of_neighbouring_seeds_draw_apart(rows, centres, monkeypatch):
    # The benchmark's first runs took seed + centres, so run 1's second study drew as run 2's first.
    drawn = {}
    made = study.make_study

    def recorded(sampler, seed, region, outcomes):
        drawn.setdefault(current[0], []).append(seed)
        return made(sampler, seed, region, outcomes)

    monkeypatch.setattr(study, "make_study", recorded)
    current = [None]
    for seed in (1, 2):
        current[0] = seed
        searched(rows, 12, seed=seed, known=())
    assert drawn[1] and drawn[2] and not set(drawn[1]) & set(drawn[2])
    assert study.study_seed(1, 3) != study.study_seed(2, 2)
    with pytest.raises(study.SearchError, match="at most 999"):
        study.study_seed(1, study.SEED_STRIDE)
