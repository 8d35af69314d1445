# ----------------------------------------------------------------------------
# test_search.py    Rows, space, allowance and trials of the sizing search
# ----------------------------------------------------------------------------

import copy
import csv
import json
import math
from pathlib import Path

import gdstk
import optuna
import pytest

from lacsa import circuit, layout, predict, search, sizing
from lacsa.equations import seeds as design
from lacsa.search import estimate, space, trials
from lacsa.search.__main__ import main
from lacsa.search.study import write_trials

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "latch_sa.limits.toml"
CONFIG    = ROOT / "signoff" / "latch_sa.toml"
SIZING    = ROOT / "sizing" / "latch_sa.hand.json"
SCHEMATIC = ROOT / "cells" / "latch_sa.spice"
WIRED     = ROOT / "tests" / "cases" / "latch_sa_wired.spice"
PROG      = "python -m lacsa.search: "


def hand():
    return sizing.load(SIZING, "latch_sa")


@pytest.fixture(scope="module")
def rows():
    return search.rows(LIMITS, CONFIG)


def on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


# ----------------------------------------------------------------------------
# Rows and margins
# ----------------------------------------------------------------------------

# row: (value at which its slack is 0, the limit is a maximum)
EDGES = {
    "delay":             (270.0, True),
    "offset":            (13.5,  True),
    "vsense":            (0.77,  False),
    "aged_vsense":       (0.77,  False),
    "energy":            (142.5, True),
    "leakage":           (25.0,  True),
    "aged_delay":        (20.0,  True),
    "aged_never_faster": (0.0,   False),
}


def test_every_held_row_has_an_edge_and_both_kinds_of_limit_are_held(rows):
    assert {name for name, row in rows.items() if row.held} == set(EDGES)
    assert {upper for _, upper in EDGES.values()} == {True, False}


@pytest.mark.parametrize("name", EDGES)
def test_row_holds_just_inside_its_edge_and_misses_just_outside(rows, name):
    edge, upper = EDGES[name]
    row = rows[name]
    step = 1e-4 * row.scale
    inside, outside = (edge - step, edge + step) if upper else (edge + step, edge - step)
    assert row.upper is upper
    assert row.slack(edge) == pytest.approx(0.0, abs=1e-12)
    assert row.holds(inside) and row.slack(inside) > 0
    assert not row.holds(outside) and row.slack(outside) < 0


@pytest.mark.parametrize("name, value", [("delay", 240.0), ("offset", 9.0), ("energy", 120.0), ("leakage", 40.0),
                                         ("aged_delay", 30.0), ("vsense", 0.84), ("aged_vsense", 0.63)])
def test_margin_is_the_distance_inside_the_limit_over_the_limit(rows, name, value):
    row = rows[name]
    expected = (row.limit - value) / row.limit if row.upper else (value - row.limit) / row.limit
    assert row.scaled(value) == pytest.approx(expected)
    assert row.slack(value) == pytest.approx(expected - row.margin)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_margin_of_a_value_that_is_not_a_number_fails(rows, value):
    with pytest.raises(search.SearchError, match="not a number"):
        rows["delay"].slack(value)


def test_restoration_is_reported_and_not_held(rows):
    row = rows["restoration"]
    assert not row.held and not row.upper and row.limit == 0.9
    assert search.least_slack(rows, {"restoration": 0.1, "delay": 240.0}) == ("delay", pytest.approx(0.1))


@pytest.mark.parametrize("value, slack", [(-0.1, -0.004), (0.0, 0.0), (0.1, 0.004)])
def test_never_faster_row_is_scaled_by_the_aged_delay_limit(rows, value, slack):
    row = rows["aged_never_faster"]
    assert row.scale == 25.0
    assert row.slack(value) == pytest.approx(slack, abs=1e-12)


def ordered(mapping, forward):
    return dict(mapping.items() if forward else reversed(mapping.items()))


# delay 260 ps leaves 0.033 and energy 140 fJ leaves 0.017 of slack
@pytest.mark.parametrize("forward", [True, False])
@pytest.mark.parametrize("never_faster, least", [(-0.1, "aged_never_faster"), (0.0, "aged_never_faster"),
                                                 (0.1, "aged_never_faster"), (1.0, "energy")])
def test_least_slack_weighs_the_never_faster_row_on_its_scale(rows, forward, never_faster, least):
    values = {"aged_never_faster": never_faster, "delay": 260.0, "energy": 140.0}
    found, slack = search.least_slack(ordered(rows, forward), ordered(values, forward))
    assert found == least
    assert slack == pytest.approx(rows[least].slack(values[least]))


@pytest.mark.parametrize("forward", [True, False])
def test_least_slack_of_unequal_rows_is_the_least_in_both_orders(rows, forward):
    values = {"delay": 240.0, "energy": 140.0, "leakage": 10.0}
    assert search.least_slack(rows, ordered(values, forward))[0] == "energy"


@pytest.mark.parametrize("first, second", [("vsense", "aged_vsense"), ("aged_vsense", "vsense")])
def test_least_slack_on_a_tie_is_the_first_row(rows, first, second):
    values = {first: 0.84, second: 0.84, "delay": 150.0}
    assert rows[first].slack(0.84) == rows[second].slack(0.84)
    assert search.least_slack(rows, values)[0] == first


def test_least_slack_of_no_held_row_is_none(rows):
    assert search.least_slack(rows, {"restoration": 0.5}) == (None, math.inf)


# ----------------------------------------------------------------------------
# Limits files
# ----------------------------------------------------------------------------

SPEC = {
    "delay":             "max = 300",
    "offset":            "max = 15",
    "vsense":            "min = 0.7",
    "aged_vsense":       "min = 0.7",
    "energy":            "max = 150",
    "leakage":           "max = 50",
    "aged_delay":        "max = 25",
    "aged_never_faster": "min = 0",
    "restoration":       "min = 0.9",
}


def spec_file(tmp_path, **changes):
    entries = {name: body for name, body in (SPEC | changes).items() if body is not None}
    path = tmp_path / "limits.toml"
    path.write_text("".join(f'[[spec]]\nname = "{name}"\n{body}\n\n' for name, body in entries.items()))
    return path


def test_limits_file_of_every_row_is_read(tmp_path):
    path = spec_file(tmp_path)
    found = search.rows(path, path)
    assert found["leakage"].limit == 50 and found["leakage"].upper
    assert found["aged_never_faster"].scale == 25


def test_limits_file_missing_a_row_fails(tmp_path):
    path = spec_file(tmp_path, leakage=None)
    with pytest.raises(search.SearchError, match="no row leakage"):
        search.rows(path, path)


def test_row_with_a_maximum_and_a_minimum_fails(tmp_path):
    path = spec_file(tmp_path, energy="max = 150\nmin = 10")
    with pytest.raises(search.SearchError, match="row energy needs one limit"):
        search.rows(path, path)


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = \"delay\"\n")
    with pytest.raises(search.SearchError, match="no rows can be read"):
        search.rows(path, path)


@pytest.mark.parametrize("body", ['max = "300"', "max = true", "max = nan", "max = [300]"])
def test_limit_that_is_not_a_number_fails(tmp_path, body):
    path = spec_file(tmp_path, delay=body)
    with pytest.raises(search.SearchError, match="row delay: limit .* is not a number"):
        search.rows(path, path)


def test_limit_of_zero_on_a_row_scaled_by_its_own_limit_fails(tmp_path):
    path = spec_file(tmp_path, leakage="max = 0")
    with pytest.raises(search.SearchError, match="row leakage: a limit of 0 has no scale"):
        search.rows(path, path)


def test_offset_row_never_holds_past_its_limit(tmp_path):
    path = spec_file(tmp_path, offset="max = 12")
    try:
        offset = search.rows(path, path)["offset"]
    except search.SearchError:
        return
    assert not offset.holds(12.5)


# ----------------------------------------------------------------------------
# Two-finger groups
# ----------------------------------------------------------------------------

ROLES = {"top": "Mtop", "bottom": "Mbottom"}


def with_width(sized, role, width):
    changed = copy.deepcopy(sized)
    changed["devices"][role]["w"] = width
    return changed


@pytest.mark.parametrize("group", space.TWO_FINGER)
def test_two_finger_group_under_two_least_fingers_is_refused(group, tmp_path):
    narrow = with_width(hand(), ROLES[group], 0.835)
    with pytest.raises(layout.LayoutError, match=f"{ROLES[group]} is drawn as two fingers"):
        layout.devices_of(narrow)
    with pytest.raises(layout.LayoutError, match=f"{ROLES[group]} is drawn as two fingers"):
        layout.write_gds(narrow, tmp_path / "narrow.gds")
    assert not (tmp_path / "narrow.gds").exists()


@pytest.mark.parametrize("group", space.TWO_FINGER)
def test_sizing_file_of_a_narrow_two_finger_group_is_not_a_known_point(group, tmp_path):
    path = tmp_path / "narrow.json"
    path.write_text(json.dumps(with_width(hand(), ROLES[group], 0.835)))
    with pytest.raises(search.SearchError, match=f"--enqueue .*{ROLES[group]} is drawn as two fingers"):
        search.known_point(path, hand())


@pytest.mark.parametrize("group", space.TWO_FINGER)
def test_groups_put_a_two_finger_width_on_the_finger_grid(group):
    sized = search.with_groups(hand(), {group: (0.835, 0.15)})
    assert on_grid(sized["devices"][ROLES[group]]["w"], 0.01)
    assert sized["devices"][ROLES[group]]["w"] >= 0.84


def fingers_drawn(path, sized, group):
    """Heights of the gates of a two-finger group where its poly crosses its diffusion in the GDS."""
    plan = layout.plan(sized)
    row = plan.rows[group]
    dx, dy = plan.outer, -plan.bottom
    (cell,) = gdstk.read_gds(str(path)).top_level()

    def shapes(name):
        layer, datatype = layout.LAYERS[name]
        return [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (layer, datatype)]

    diffusion = [shape for shape in shapes("diff")
                 if abs(shape.bounding_box()[0][1] - (row.y0 + dy)) < 1e-3
                 and abs(shape.bounding_box()[1][1] - (row.y1 + dy)) < 1e-3]
    crossings = [shape.bounding_box() for shape in gdstk.boolean(shapes("poly"), diffusion, "and")]
    gates = [(gate.x0 + dx, gate.x1 + dx) for gate in row.gates() if gate.device == ROLES[group]]
    return [round(y1 - y0, 3) for (x0, y0), (x1, y1) in crossings
            if any(abs(x0 - left) < 1e-3 and abs(x1 - right) < 1e-3 for left, right in gates)]


@pytest.mark.parametrize("group", space.TWO_FINGER)
def test_two_finger_group_at_two_least_fingers_is_drawn(group, tmp_path):
    sized = search.with_groups(hand(), {group: (0.84, 0.15)})
    kind = sized["devices"][ROLES[group]]["type"]
    path = tmp_path / "least.gds"
    layout.write_gds(sized, path)
    assert (kind, 0.42, 0.15) in layout.drawn_sizes(sized)
    assert fingers_drawn(path, sized, group) == [0.42, 0.42]


# ----------------------------------------------------------------------------
# Trust region
# ----------------------------------------------------------------------------

def region_centres():
    found = {"committed": search.groups_of(hand())}
    found["least"] = {group: (search.least_width(group), 0.15) for group in search.GROUPS}
    found["widest"] = {group: (search.WIDEST, 0.5) for group in search.GROUPS}
    found["odd"] = {group: (2.38 if group in search.TWO_FINGER else 1.235, 0.2) for group in search.GROUPS}
    return found


@pytest.mark.parametrize("step", [1.51, 1.0, 0.9, math.nan])
def test_region_step_outside_its_range_is_refused(step):
    with pytest.raises(search.SearchError, match="trust-region step"):
        search.Region(search.groups_of(hand()), step=step)


def test_region_step_of_one_and_a_half_is_accepted():
    assert search.Region(search.groups_of(hand()), step=1.5).step == 1.5


@pytest.mark.parametrize("name", ["committed", "least", "widest", "odd"])
def test_region_bounds_stay_within_the_step_on_the_grid_and_in_range(name):
    centre = region_centres()[name]
    region = search.Region(centre)
    for group, (width, _) in centre.items():
        least, most = region.bounds(group)
        grid = search.grid_of(group)
        assert grid == (0.01 if group in search.TWO_FINGER else 0.005)
        assert on_grid(least, grid) and on_grid(most, grid)
        assert search.least_width(group) <= least <= width <= most <= search.WIDEST
        assert least * 1.5 >= width - 1e-9 and most <= width * 1.5 + 1e-9
        assert least == search.least_width(group) or (least - grid) * 1.5 < width
        assert most == search.WIDEST or (most + grid) > width * 1.5


@pytest.mark.parametrize("group, width, kept, refused", [
    ("up",     0.615, 0.92, 0.925),
    ("down",   2.5,   3.75, 3.755),
    ("top",    1.03,  1.54, 1.55),
    ("bottom", 1.03,  1.54, 1.55),
])
def test_region_check_keeps_the_widest_grid_width_and_refuses_the_next(group, width, kept, refused):
    centre = search.groups_of(hand()) | {group: (width, 0.2)}
    region = search.Region(centre)
    assert region.check({group: (kept, 0.2)}) == {group: (kept, 0.2)}
    assert region.holds({group: (kept, 0.2)})
    with pytest.raises(search.SearchError, match=f"{group} at {refused:g} um moves more than a factor of 1.5"):
        region.check({group: (refused, 0.2)})
    assert not region.holds({group: (refused, 0.2)})


def test_region_check_refuses_a_width_under_the_step():
    region = search.Region(search.groups_of(hand()))
    least, _ = region.bounds("down")
    region.check({"down": (least, 0.25)})
    with pytest.raises(search.SearchError, match="down at"):
        region.check({"down": (least - 0.005, 0.25)})


@pytest.mark.parametrize("inside", [True, False])
def test_suggested_sizes_lie_in_the_region_on_the_grid_and_the_lengths(inside):
    region = search.Region(search.groups_of(hand())) if inside else None
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=7))
    for _ in range(20):
        groups = search.suggest(study.ask(), region)
        assert set(groups) == set(search.GROUPS)
        for group, (width, length) in groups.items():
            least, most = region.bounds(group) if region else (search.least_width(group), search.WIDEST)
            assert least <= width <= most
            assert on_grid(width, search.grid_of(group))
            assert length in (region.lengths(group) if region else search.LENGTHS)
        if region:
            region.check(groups)
            assert region.holds(groups)
        search.with_groups(hand(), groups)


@pytest.mark.parametrize("length, lengths", [(0.15, (0.15, 0.18)), (0.2, (0.18, 0.2, 0.25)),
                                             (0.25, (0.2, 0.25, 0.35)), (0.5, (0.35, 0.5)), (0.3, (0.3,))])
def test_region_keeps_each_length_at_the_centre_or_a_neighbour_in_the_list(length, lengths):
    region = search.Region(search.groups_of(hand()) | {"down": (2.5, length)})
    assert region.lengths("down") == lengths
    inside = search.groups_of(hand()) | {"down": (2.5, lengths[-1])}
    assert region.holds(inside)
    if length in search.LENGTHS:
        outside = [other for other in search.LENGTHS if other not in lengths][0]
        assert not region.holds(inside | {"down": (2.5, outside)})


# ----------------------------------------------------------------------------
# Command line: refusals end in one line and write nothing
# ----------------------------------------------------------------------------

@pytest.fixture
def guarded(monkeypatch):
    """Stops the command at its first costly step, so a refusal that comes too late fails the test."""
    def costly(*arguments, **keywords):
        raise AssertionError("the command went past its checks")

    monkeypatch.setattr("lacsa.search.__main__.two_stage_points", costly)
    monkeypatch.setattr("lacsa.search.allowance.centre", costly)
    monkeypatch.setattr("lacsa.search.trials.Evaluator.__call__", costly)


def calibration_file(tmp_path):
    path = tmp_path / "calibration.json"
    path.write_text(json.dumps({"generator": "test", "corner": "ss_lv_cold", "samples": 500, "seed": 1,
                                "sigma_mv": 12.0, "estimate_mv": 10.0, "sensitivity_mv": 12.5,
                                "devices": hand()["devices"]}))
    return path


def refusal(capsys, tmp_path, *argv):
    """The one stderr line of a refused command line, once nothing is found written."""
    output, folder = tmp_path / "out.json", tmp_path / "run"
    code = main(["--output", str(output), "--folder", str(folder), "--trials", "2", "--estimate-trials", "0",
                 "--calibration", str(calibration_file(tmp_path)), *map(str, argv)])
    lines = capsys.readouterr().err.splitlines()
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith(PROG)
    assert not output.exists() and not folder.exists()
    return lines[0]


def enqueued(capsys, tmp_path, sized):
    path = tmp_path / "enqueued.json"
    path.write_text(json.dumps(sized))
    return refusal(capsys, tmp_path, "--extracted", SCHEMATIC, "--lut", tmp_path / "empty", "--enqueue", path)


def test_enqueue_of_a_missing_file_fails(capsys, tmp_path, guarded):
    line = refusal(capsys, tmp_path, "--extracted", SCHEMATIC, "--lut", tmp_path / "empty",
                   "--enqueue", tmp_path / "none.json")
    assert line.startswith(f"{PROG}--enqueue ") and "not a sizing file" in line


def test_enqueue_of_a_sizing_without_a_device_fails(capsys, tmp_path, guarded):
    sized = hand()
    del sized["devices"]["MoutbN"]
    assert "has no sizes for MoutbN" in enqueued(capsys, tmp_path, sized)


def test_enqueue_of_a_width_off_the_grid_fails(capsys, tmp_path, guarded):
    line = enqueued(capsys, tmp_path, with_width(hand(), "Mup", 0.6012))
    assert "Mup at w=0.6012 is off the 5 nm grid" in line


def test_enqueue_of_an_unmatched_pair_fails(capsys, tmp_path, guarded):
    assert "share one diffusion row" in enqueued(capsys, tmp_path, with_width(hand(), "MupBar", 0.65))


def test_refuse_of_a_missing_file_fails(capsys, tmp_path, guarded):
    line = refusal(capsys, tmp_path, "--extracted", SCHEMATIC, "--lut", tmp_path / "empty",
                   "--enqueue", SIZING, "--refuse", tmp_path / "none.json")
    assert "not a sizing file" in line


@pytest.mark.parametrize("option", ["--refuse", "--evaluate"])
def test_refusal_of_a_known_point_names_its_own_option(capsys, tmp_path, guarded, option):
    code = main(["--output", str(tmp_path / "out.json"), "--folder", str(tmp_path / "run"),
                 "--calibration", str(calibration_file(tmp_path)), "--extracted", str(SCHEMATIC),
                 "--lut", str(tmp_path / "empty"), "--enqueue", str(SIZING), option, str(tmp_path / "none.json")])
    (line,) = capsys.readouterr().err.splitlines()
    assert code == 1 and "not a sizing file" in line
    assert line.startswith(f"{PROG}{option} ")


def test_evaluate_of_a_missing_file_writes_nothing(capsys, tmp_path, guarded):
    line = refusal(capsys, tmp_path, "--extracted", SCHEMATIC, "--lut", tmp_path / "empty",
                   "--enqueue", SIZING, "--evaluate", tmp_path / "none.json")
    assert "not a sizing file" in line


def test_budget_of_no_trials_fails(capsys, tmp_path, guarded):
    line = refusal(capsys, tmp_path, "--extracted", SCHEMATIC, "--trials", "0")
    assert "at least one ngspice trial" in line


def test_garbled_sizing_fails(capsys, tmp_path, guarded):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": ')
    line = refusal(capsys, tmp_path, "--sizing", garbled, "--extracted", SCHEMATIC)
    assert "not a sizing file" in line


def test_missing_extraction_fails(capsys, tmp_path, guarded):
    line = refusal(capsys, tmp_path, "--extracted", tmp_path / "none.spice")
    assert "no extracted netlist, run make extract" in line


def test_missing_calibration_fails(capsys, tmp_path, guarded):
    line = refusal(capsys, tmp_path, "--extracted", SCHEMATIC, "--calibration", tmp_path / "none.json")
    assert "no offset calibration" in line


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_fail(capsys, tmp_path, guarded, jobs):
    line = refusal(capsys, tmp_path, "--extracted", SCHEMATIC, "--jobs", jobs)
    assert line == f"{PROG}--jobs {jobs}: at least one run at once is needed"


def test_missing_tables_fail_before_any_trial(capsys, tmp_path, monkeypatch):
    def costly(*arguments, **keywords):
        raise AssertionError("the command went past the tables")

    monkeypatch.setattr("lacsa.search.__main__.Search", costly)
    output = tmp_path / "out.json"
    code = main(["--output", str(output), "--folder", str(tmp_path / "run"), "--trials", "1",
                 "--estimate-trials", "0", "--calibration", str(calibration_file(tmp_path)),
                 "--extracted", str(SCHEMATIC), "--lut", str(tmp_path / "empty"), "--enqueue", str(SIZING)])
    lines = capsys.readouterr().err.splitlines()
    assert code == 1 and not output.exists()
    assert len(lines) == 1 and lines[0].startswith(f"{PROG}no table ")
    assert lines[0].endswith(f"build them with: lacsa lut --folder {tmp_path / 'empty'} --full")


# ----------------------------------------------------------------------------
# Allowance of a trial's layout
# ----------------------------------------------------------------------------

def test_junction_scales_with_the_width_and_keeps_its_ends():
    area, perimeter = search.scaled_junction(0.7125, 5.57, 2.5, 1.25)
    assert area == pytest.approx(0.35625)
    assert perimeter == pytest.approx(3.07)
    assert search.scaled_junction(0.0, 0.0, 0.5, 1.0) == (0.0, 0.0)


def devices_of(text):
    return {device.name: device for device in circuit.transistors(circuit.subcircuit(text, "latch_sa"))}


def parts_of(text, letter):
    found = (circuit.capacitors if letter == "c" else circuit.resistors)(circuit.subcircuit(text, "latch_sa"))
    return {part.name: part.farads if letter == "c" else part.ohms for part in found}


def test_allowance_at_the_extracted_sizes_is_the_extraction():
    text = WIRED.read_text()
    same = search.resized(text, hand()["devices"])
    for name, device in devices_of(text).items():
        assert (devices_of(same)[name].w, devices_of(same)[name].l) == (device.w, device.l)
    for letter in "cr":
        assert parts_of(same, letter) == pytest.approx(parts_of(text, letter))


def test_allowance_resizes_devices_terminal_resistors_and_wiring():
    sizes = hand()["devices"]
    sizes["Mup"]["w"] = sizes["MupBar"]["w"] = 1.2
    sizes["Mbottom"]["w"] = 2.0
    sizes["Mdown"]["l"] = sizes["MdownBar"]["l"] = 0.5
    trial = search.resized(WIRED.read_text(), sizes, height_ratio=1.25)
    devices = devices_of(trial)

    # Mup doubles, the fingers of Mbottom go from 0.5 to 1.0 um, the dummy stays
    assert devices["XMup"].w == pytest.approx(1.2)
    assert devices["XMbottom1"].w == pytest.approx(1.0) and devices["XMbottom2"].w == pytest.approx(1.0)
    assert devices["XMdown"].l == pytest.approx(0.5)
    assert (devices["Xdummy"].w, devices["Xdummy"].l) == (0.5, 0.15)

    # junction of Mup
    line = next(line for line in trial.splitlines() if line.startswith("XMup "))
    assert "ad=0.342" in line

    # terminal resistors
    resistors = parts_of(trial, "r")
    assert resistors["Rs_up"] == pytest.approx(336.0)
    assert resistors["Rtop"] == pytest.approx(1000.0 * math.sqrt(0.5 * 0.5))
    assert resistors["Rbody"] == pytest.approx(50.0)

    assert parts_of(trial, "c")["Cs"] == pytest.approx(1.25 * 1.5e-15)


def test_allowance_of_a_netlist_that_is_not_the_latch_fails():
    with pytest.raises(circuit.NetlistError, match="no .subckt latch_sa"):
        search.resized(".subckt other a b\n.ends other\n", hand()["devices"])


def wired_centre():
    base = hand()
    return search.Centre(0, base, WIRED.read_text(), search.area_of(base)[2])


TRIAL = {"pass": (1.2, 0.2), "up": (1.0, 0.25), "down": (3.5, 0.3), "top": (1.6, 0.18), "bottom": (2.2, 0.15),
         "outp": (0.9, 0.15), "outn": (0.6, 0.18)}


def test_centre_netlist_is_its_extraction_at_the_trial_sizes():
    centre = wired_centre()
    trial = search.with_groups(centre.sized, TRIAL)
    ratio = search.area_of(trial)[2] / centre.height
    assert ratio != pytest.approx(1.0)
    text = centre.netlist(trial)

    sizes = trial["devices"]
    for name, device in devices_of(text).items():
        if name == "Xdummy":
            assert (device.w, device.l) == (0.5, 0.15)
            continue
        role = name[1:] if name[1:] in sizes else name[1:-1]
        fingers = 2 if role in layout.TWO_FINGER else 1
        assert device.w == pytest.approx(sizes[role]["w"] / fingers)
        assert device.l == pytest.approx(sizes[role]["l"])

    extracted = parts_of(centre.text, "c")
    assert parts_of(text, "c") == pytest.approx({name: value * ratio for name, value in extracted.items()})


# ----------------------------------------------------------------------------
# Trials, with the benches replaced by fixed figures
# ----------------------------------------------------------------------------

GOOD = {"delay_ps": 200.0, "vsense_ratio": 0.95, "restore_ratio": 0.95, "energy_fj": 100.0, "idle_na": 10.0}
AGED = {"delay_increase_pct": 5.0, "min_increase_pct": 1.0, "vsense_ratio": 0.93}


@pytest.fixture
def evaluator(tmp_path, rows):
    found = trials.Evaluator(hand(), predict.read_corners(LIMITS), rows, tmp_path, tmp_path / "lut",
                             calibration=1.0, jobs=2)
    found.runs = []
    found.offset = lambda path, corner: found.runs.append(("estimate", corner)) or {"offset_mv": 10.0}
    benches(found)
    yield found
    found.close()


def benches(evaluator, aged=None, **changes):
    def deck(bench, path, corner, folder):
        evaluator.runs.append((bench, corner))
        return {key: value for key, value in (GOOD | changes).items() if value is not None}

    def aged_bench(path, corner, folder):
        evaluator.runs.append(("aged", corner))
        return {key: value for key, value in (AGED | (aged or {})).items() if value is not None}

    evaluator.deck, evaluator.aged = deck, aged_bench


def run_committed(evaluator):
    return evaluator(0, search.groups_of(hand()), wired_centre(), "committed")


def test_trial_that_holds_every_row_runs_the_aged_bench_and_is_feasible(evaluator, tmp_path):
    found = run_committed(evaluator)
    assert not found.error and found.stage == 2 and found.feasible
    assert ("aged", "ss_lv_cold") in evaluator.runs and ("leak", "ff_hv_hot") in evaluator.runs
    assert found.figures["offset"] == {"ss_lv_cold": pytest.approx(10.0)}
    assert found.slacks["aged_delay"] == pytest.approx(0.6)
    assert found.area == pytest.approx(search.area_of(hand())[0])
    written = tmp_path / "trials" / "trial_0000" / "latch_sa.spice"
    assert written.read_text().startswith("* latch_sa: extraction of centre 0 at the sizes of trial 0\n")


def test_trial_that_misses_a_row_skips_the_aged_bench(evaluator):
    benches(evaluator, energy_fj=150.0)
    found = run_committed(evaluator)
    assert not found.feasible and found.stage == 1 and found.least[0] == "energy"
    assert not [run for run in evaluator.runs if run[0] == "aged"]


def test_trial_that_misses_an_aged_row_is_infeasible_after_both_stages(evaluator):
    benches(evaluator, aged={"min_increase_pct": -0.1})
    found = run_committed(evaluator)
    assert not found.feasible and found.stage == 2 and found.least[0] == "aged_never_faster"


@pytest.mark.parametrize("bench, missing", [("sense", {"energy_fj": None}), ("aged", {"aged": {"vsense_ratio": None}})])
def test_bench_that_prints_no_figure_gives_a_failed_outcome(evaluator, bench, missing):
    benches(evaluator, **missing)
    found = run_committed(evaluator)
    assert found.error.startswith(f"{bench} at ") and " printed no " in found.error
    assert not found.feasible and found.least == (None, -math.inf)
    assert found.score() == trials.INFEASIBLE * 11


def test_figure_that_is_not_a_number_gives_a_failed_outcome(evaluator):
    benches(evaluator, delay_ps=math.nan)
    found = run_committed(evaluator)
    assert "not a number" in found.error and not found.feasible


def test_restoration_is_never_held(evaluator):
    benches(evaluator, restore_ratio=0.5)
    found = run_committed(evaluator)
    assert found.values["restoration"] == 0.5 and "restoration" not in found.slacks
    assert found.feasible and found.stage == 2


def test_trial_that_failed_midway_is_written_with_empty_margins(evaluator, rows, tmp_path):
    benches(evaluator, energy_fj=None)
    found = run_committed(evaluator)
    assert found.error
    path = tmp_path / "trials.csv"
    write_trials([found], rows, path)
    (line,) = csv.DictReader(path.open())
    assert line["error"] == found.error and line["least_slack"] == ""
    assert all(line[f"margin_{name}"] == "" for name in rows)


# ----------------------------------------------------------------------------
# Scores of outcomes
# ----------------------------------------------------------------------------

def outcome(number, area, slack, stage=2, error=""):
    return trials.Outcome(number, "tpe", {}, 0, area, 1.0, area, slacks={"delay": 0.3, "energy": slack},
                          stage=stage, error=error)


def test_feasible_trial_scores_its_area():
    assert outcome(0, 42.5, 0.0).score() == 42.5


def test_infeasible_trial_scores_above_the_widest_feasible_one():
    widest = search.with_groups(hand(), {group: (search.WIDEST, search.LENGTHS[-1]) for group in search.GROUPS})
    area = search.area_of(widest)[0]
    assert outcome(0, area, 0.0).score() < outcome(1, 1.0, -1e-6).score()


@pytest.mark.parametrize("forward", [True, False])
def test_infeasible_trials_rank_by_least_slack_in_both_orders(forward):
    found = [outcome(0, 20.0, -0.2), outcome(1, 60.0, -0.05), outcome(2, 10.0, 0.0, error="failed")]
    ranked = sorted(found if forward else found[::-1], key=lambda each: each.score())
    assert [each.number for each in ranked] == [1, 0, 2]


def test_least_of_tied_slacks_is_the_first_row():
    tied = trials.Outcome(0, "tpe", {}, 0, 1.0, 1.0, 1.0, slacks={"energy": -0.1, "delay": -0.1}, stage=2)
    assert tied.least == ("energy", -0.1)


# ----------------------------------------------------------------------------
# Equation seeds
# ----------------------------------------------------------------------------

def energy_of(groups):
    """50 fJ of load and wiring and 10 fJ for each um of width."""
    return 50.0 + 10.0 * sum(width for width, _ in groups.values())


def check_fitted(found, start, kept=("down",)):
    for group, (width, length) in found.items():
        assert length == start[group][1]
        assert on_grid(width, search.grid_of(group))
        assert search.least_width(group) <= width <= search.WIDEST
    for group in kept:
        assert found[group] == start[group]


START = {"pass": (3.0, 0.18), "up": (2.0, 0.2), "down": (2.5, 0.25), "top": (3.0, 0.15), "bottom": (3.0, 0.15),
         "outp": (2.4, 0.2), "outn": (1.5, 0.15)}


@pytest.mark.parametrize("share", estimate.SHARES)
def test_fit_energy_spends_at_most_its_share(share):
    target = estimate.share_target(50.0, 150.0, share)
    found = estimate.fit_energy(START, energy_of, target)
    assert found is not None
    assert target - 1.0 < energy_of(found) <= target
    check_fitted(found, START)


def test_fit_energy_under_the_least_widths_is_none():
    least = {group: (search.least_width(group), length) for group, (_, length) in START.items()}
    floor = energy_of(least | {"down": START["down"]})
    assert estimate.fit_energy(START, energy_of, floor - 0.1) is None
    assert estimate.fit_energy(START, energy_of, floor + 0.1) is not None


def offset_of(groups):
    """sigma of 10 mV at 1 um, falling as 1/sqrt(w) of the pull-down pair."""
    return 10.0 / math.sqrt(groups["down"][0])


@pytest.mark.parametrize("width", [0.42, 0.5, 0.545])
def test_fit_offset_widens_only_the_down_group_to_the_bound(width):
    start = START | {"down": (width, 0.25)}
    found = estimate.fit_offset(start, offset_of, 13.5)
    assert offset_of(found) <= 13.5
    assert found["down"][0] == pytest.approx(0.55, abs=0.005) and found["down"][1] == 0.25
    assert on_grid(found["down"][0], 0.005)
    assert {group: sizes for group, sizes in found.items() if group != "down"} == {
        group: sizes for group, sizes in start.items() if group != "down"}


def test_fit_offset_keeps_a_pair_that_meets_the_bound():
    assert estimate.fit_offset(START, offset_of, 13.5) == START


class StubEstimator:
    """Estimator whose latch is the groups of a sizing, with the energy, offset and delay of closed forms."""

    def __init__(self, rows):
        self.rows, self.base, self.calibration = rows, hand(), 1.0
        self.conditions = {corner: None for row in rows.values() for corner in row.corners}
        self.tables = {corner: type("Tables", (), {"folder": None, "kit": "sky130"})() for corner in self.conditions}
        self.stimulus = None

    def latch(self, sized):
        return search.groups_of(sized)

    def fixed_energy(self, latch):
        return 50.0

    def worst_energy(self, latch):
        return energy_of(latch)

    def offset_mv(self, latch, corner):
        return offset_of(latch)

    def delay(self, latch, corner):
        delay = 1e-12 * 1000.0 / sum(width / length for width, length in latch.values())
        return type("Estimate", (), {"worse": type("Polarity", (), {"delay": delay})()})()


def test_every_seed_of_the_family_keeps_its_energy_share(rows, monkeypatch):
    starts = [START | {"down": (0.5, 0.25)}, START | {"down": (0.6, 0.5)}]
    monkeypatch.setattr(estimate.design, "seeds", lambda *arguments: [dict(start) for start in starts])
    monkeypatch.setattr(estimate.offsets, "estimate", lambda *arguments: type("Offset", (), {"lag": 1.0})())
    found = estimate.family(StubEstimator(rows))
    assert [seed.share for seed in found] == list(estimate.SHARES)
    for seed in found:
        target = estimate.share_target(50.0, rows["energy"].limit, seed.share)
        assert seed.target == pytest.approx(target)
        assert energy_of(seed.groups) <= target and seed.energy == pytest.approx(energy_of(seed.groups))
        assert seed.offset <= search.OFFSET_BOUND_MV
        search.with_groups(hand(), seed.groups)


@pytest.mark.parametrize("threshold, expected", [(1.0, 1.0), (1.0001, 1.005), (0.1, 0.42), (4.999, 5.0)])
def test_least_width_bisects_to_the_first_grid_width_that_holds(threshold, expected):
    assert design.least_width(lambda width: width >= threshold) == pytest.approx(expected)


def test_least_width_that_never_holds_is_none():
    assert design.least_width(lambda width: width > 5.0) is None


def test_down_width_meets_the_offset_budget_just_inside():
    # sigma = 5 mV um / sqrt(w l), a lag of 1.25 and a 10 mV budget need w l >= 0.78125
    budget = design.Budget(offset=10e-3, lag=0.25, restore=100e-12, output=60e-12)
    width = design.down_width(lambda w, l: 5e-3 / math.sqrt(w * l), budget, 1.25, 0.25)
    assert width == pytest.approx(3.125)
    assert 1.25 * math.sqrt(2) * 5e-3 / math.sqrt((width - 0.005) * 0.25) > budget.offset


@pytest.mark.parametrize("width, expected", [(0.5, 0.84), (2.333, 2.34), (6.0, 5.0)])
def test_two_fingers_keeps_each_finger_on_the_grid_and_the_range(width, expected):
    assert design.two_fingers(width) == pytest.approx(expected)
