# ----------------------------------------------------------------------------
# test_guard_ring.py    Tests of the guard ring rule
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "tests"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from cases import guard_ring_cases as cases  # noqa: E402
from lacsa import guard_ring  # noqa: E402

RING_LINE = re.compile(r"^\s+ring\s+([\d.]+) x ([\d.]+) um, width ([\d.]+) um, enclosing ([\d.]+) um2$")


def run(argv, capsys):
    code = guard_ring.main([str(item) for item in argv])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


def command(*argv):
    return subprocess.run(
        [sys.executable, "-m", "lacsa.guard_ring", *map(str, argv)],
        cwd=ROOT, capture_output=True, text=True,
    )


# ----------------------------------------------------------------------------
# Passing blocks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("builder", [cases.good, cases.good_hierarchical])
def test_good_block_passes(tmp_path, capsys, builder):
    code, lines, errors = run([builder(tmp_path / "block.gds")], capsys)
    assert code == 0
    assert lines[0] == "guard ring: pass"
    assert not [line for line in lines if "fail" in line]
    assert errors == []
    assert "  ring net VSS" in lines


def test_diffusion_flush_with_ring_edge_passes(tmp_path):
    report = guard_ring.check(cases.diffusion_on_ring_edge(tmp_path / "block.gds"))
    assert report.failures == []


@pytest.mark.parametrize("inner_first", [False, True])
def test_outer_of_nested_rings_is_the_guard_ring(tmp_path, inner_first):
    report = guard_ring.check(cases.nested_rings(tmp_path / "block.gds", inner_first))
    assert report.failures == []
    assert report.ring.enclosed_um2 == pytest.approx(cases.RING_ENCLOSED)


# ----------------------------------------------------------------------------
# Failing blocks
# ----------------------------------------------------------------------------

MAIN_WELL_AT = "(1.500, 5.000)-(10.500, 9.000)"

BAD_CASES = {
    "ring_gap":            "P+ guard ring is open, gap at (11.500, 4.000)-(12.000, 5.000)",
    "ring_grid_gap":       "P+ guard ring is open, gap at (11.500, 4.000)-(12.000, 4.005)",
    "ring_missing":        "no closed P+ guard ring (P+ tap outside n-well) around the block",
    "ring_uncontacted":    "P+ guard ring has no contact (licon 66/44)",
    "ring_floating":       "P+ guard ring does not reach VSS (its net: (unlabelled))",
    "nwell_untied":        f"n-well at {MAIN_WELL_AT} has no N+ tie (tap under nsdm)",
    "tie_uncontacted":     f"N+ tie of the n-well at {MAIN_WELL_AT} has no contact (licon 66/44)",
    "tie_floating":        f"N+ tie of the n-well at {MAIN_WELL_AT} does not reach VDD (its net: (unlabelled))",
    "diffusion_outside":   "diffusion outside the P+ guard ring at (13.000, 2.000)-(14.000, 3.000)",
    "diffusion_past_ring": "diffusion outside the P+ guard ring at (-0.005, 3.000)-(0.000, 3.500)",
    "ring_only":           "P+ guard ring encloses no diffusion",
    "ring_on_vdd":         "P+ guard ring is not on VSS alone (its net: VDD, VSS)",
    "tie_on_vss":          f"N+ tie of the n-well at {MAIN_WELL_AT} is not on VDD alone (its net: VDD, VSS)",
    "nwell_removed":       "PMOS diffusion (diff under psdm) outside every n-well at (5.000, 6.000)-(8.000, 7.000)",
}


@pytest.mark.parametrize("name", sorted(BAD_CASES))
def test_bad_case_fails_with_its_own_message(tmp_path, capsys, name):
    path = getattr(cases, name)(tmp_path / f"{name}.gds")
    code, lines, errors = run([path], capsys)
    assert code == 1
    assert "guard ring: pass" not in lines
    assert not [line for line in lines if "fail:" in line]
    assert [line for line in errors if line.startswith("guard ring: fail: ")] == [
        f"guard ring: fail: {BAD_CASES[name]}"
    ]


def test_bad_case_messages_differ():
    assert len(set(BAD_CASES.values())) == len(BAD_CASES)


def test_supply_short_fails_ring_and_tie(tmp_path):
    report = guard_ring.check(cases.supply_short(tmp_path / "block.gds"))
    assert report.failures == [
        "P+ guard ring is not on VSS alone (its net: VDD, VSS)",
        f"N+ tie of the n-well at {MAIN_WELL_AT} is not on VDD alone (its net: VDD, VSS)",
    ]


@pytest.mark.parametrize("untied_first", [False, True])
def test_untied_well_is_named_among_two(tmp_path, untied_first):
    report = guard_ring.check(cases.two_wells(tmp_path / "block.gds", untied_first))
    assert report.nwells == 2
    assert report.failures == ["n-well at (6.500, 1.000)-(10.500, 3.500) has no N+ tie (tap under nsdm)"]


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("builder, message", [
    (None,                "no such file"),
    (cases.garbled,       "not a GDS file"),
    (cases.truncated,     "unreadable GDS"),
    (cases.no_diffusion,  "has no diffusion"),
])
def test_input_that_cannot_be_checked_fails(tmp_path, capsys, builder, message):
    path = tmp_path / "block.gds"
    if builder is not None:
        builder(path)
    code, lines, errors = run([path], capsys)
    assert code != 0
    assert lines == []
    assert len(errors) == 1 and errors[0].startswith("guard ring: cannot check: ")
    assert message in errors[0]


def test_missing_top_cell_fails(tmp_path, capsys):
    code, lines, errors = run([cases.good(tmp_path / "block.gds"), "--cell", "no_such_cell"], capsys)
    assert code != 0
    assert lines == []
    assert errors == [f"guard ring: cannot check: {tmp_path / 'block.gds'}: no cell no_such_cell (top cells: latch_sa)"]


# ----------------------------------------------------------------------------
# Measured figures
# ----------------------------------------------------------------------------

def test_ring_figures_match_hand_calculation(tmp_path, capsys):
    code, lines, _ = run([cases.good(tmp_path / "block.gds")], capsys)
    assert code == 0
    found = [RING_LINE.match(line) for line in lines if RING_LINE.match(line)]
    assert len(found) == 1
    width, height, ring_width, enclosed = map(float, found[0].groups())

    # 12 um by 10 um outside, 0.5 um on every side
    assert (width, height, ring_width) == (12.0, 10.0, 0.5)
    assert enclosed == pytest.approx((12.0 - 2 * 0.5) * (10.0 - 2 * 0.5), abs=0.005)
    assert enclosed == pytest.approx(cases.RING_ENCLOSED, abs=0.005)


@pytest.mark.parametrize("right_width, least, enclosed", [
    (0.3, 0.3, (12.0 - 0.5 - 0.3) * 9.0),
    (0.7, 0.5, (12.0 - 0.5 - 0.7) * 9.0),
])
def test_ring_width_is_the_narrowest_side(tmp_path, right_width, least, enclosed):
    report = guard_ring.check(cases.uneven_ring(tmp_path / "block.gds", right_width))
    assert report.failures == []
    assert report.ring.min_width_um == pytest.approx(least)
    assert report.ring.enclosed_um2 == pytest.approx(enclosed)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_exit_codes(tmp_path):
    good = command(cases.good(tmp_path / "good.gds"))
    assert good.returncode == 0, good.stdout + good.stderr
    assert "guard ring: pass" in good.stdout.splitlines()

    missing = command(cases.ring_missing(tmp_path / "missing.gds"))
    assert missing.returncode != 0
    assert f"guard ring: fail: {BAD_CASES['ring_missing']}" in missing.stderr.splitlines()

    absent = command(tmp_path / "absent.gds")
    assert absent.returncode != 0
    assert "guard ring: pass" not in absent.stdout
    assert absent.stderr.startswith("guard ring: cannot check: ")


# ----------------------------------------------------------------------------
# Real layout
# ----------------------------------------------------------------------------

def test_real_layout_passes(tmp_path):
    output = tmp_path / "latch_sa.gds"
    build = subprocess.run(
        [sys.executable, "-m", "lacsa", "layout", "--output", str(output)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    result = command(output)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[0] == "guard ring: pass"
    assert result.stderr == ""
