# ----------------------------------------------------------------------------
# test_monte_carlo.py    Offset sigma judge on own signoff tables
# ----------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import pytest

from lacsa.checks import monte_carlo

CASES    = Path(__file__).resolve().parent / "cases" / "monte_carlo"
MAKEFILE = Path(__file__).resolve().parents[1] / "Makefile"
SEED     = monte_carlo.CHECK_SEED
LIMIT    = monte_carlo.CHECK_LIMIT_MV


def read(case, corner="tt", samples=2, folder=None):
    return monte_carlo.read_corner((folder or CASES / case) / corner, corner, samples, SEED, LIMIT)


def result(corner, sigma):
    return monte_carlo.Result(corner, (1.0 + sigma / math.sqrt(2), 1.0 - sigma / math.sqrt(2)), LIMIT)


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, sigma, met", [("under", 11.69, True), ("past", 11.71, False)])
def test_sigma_just_under_and_just_past_the_limit(case, sigma, met):
    found = read(case)
    assert found.sigma == pytest.approx(sigma, abs=1e-6)
    assert found.met is met
    assert bool(monte_carlo.judge([found], [], LIMIT)) is not met


def test_sigma_is_taken_about_the_mean():
    found = read("mean", samples=4)
    assert found.offsets == (10.0, 12.0, 14.0, 20.0)
    assert found.mean == pytest.approx(14.0)
    # deviations -4, -2, 0 and 6 mV over 4 - 1
    assert found.sigma == pytest.approx(math.sqrt(56 / 3))


def test_worst_corner_in_either_order():
    for order in (["tt", "ss_lv_cold"], ["ss_lv_cold", "tt"]):
        found = [read("corners", corner) for corner in order]
        assert monte_carlo.table(found, LIMIT).splitlines()[-1].startswith("worst sigma 9.400 mV at ss_lv_cold")
    for pair in ([result("tt", 11.8), result("ff_hv_hot", 11.6)], [result("ff_hv_hot", 11.6), result("tt", 11.8)]):
        last = monte_carlo.table(pair, LIMIT).splitlines()[-1]
        assert last == "worst sigma 11.800 mV at tt, limit 11.7 mV"
        assert monte_carlo.judge(pair, [], LIMIT) == ["1 corner(s) over 11.7 mV: tt"]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_fewer_samples_than_asked_fail():
    with pytest.raises(monte_carlo.CheckError, match="sigma of 2 samples, not the 3 asked"):
        read("under", samples=3)


@pytest.mark.parametrize("removed", ["tt", "tt/spec/values.csv", "tt/spec/offset/tt_sample_1010002/run.log"])
def test_missing_file_fails(tmp_path, removed):
    shutil.copytree(CASES / "under", tmp_path / "under")
    target = tmp_path / "under" / removed
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    with pytest.raises(monte_carlo.CheckError):
        read("under", folder=tmp_path / "under")


@pytest.mark.parametrize("case, message", [
    ("garbled", "sigma '4.0O' is not a number"),
    ("unparsed", "unparsed line 'symmetry,tt,0.4,mV,layout'"),
    ("garbled_sample", "unparsed line 'offset_mv = nan'"),
])
def test_garbled_or_unparsed_line_fails(case, message):
    with pytest.raises(monte_carlo.CheckError, match=re.escape(message)):
        read(case)


def test_sigma_of_exactly_zero_fails_and_just_above_is_read():
    # Two samples with the same offset give a sigma of 0: no mismatch was
    # applied, so the run can't stand for row 2.
    with pytest.raises(monte_carlo.CheckError, match=re.escape("sigma '0.0' is not a finite number above 0")):
        read("zero")
    found = read("above_zero")
    assert found.sigma == pytest.approx(0.0002 / math.sqrt(2), rel=1e-6)
    assert found.met


def test_unknown_corner_fails_before_any_run(capsys):
    assert monte_carlo.main(["--corner", "nocorner"]) == 1
    assert "corner nocorner is not in the limits file" in capsys.readouterr().err


def test_no_corner_measured_fails():
    assert monte_carlo.judge([], [monte_carlo.CheckError("tt: signoff sim exited with 2")], LIMIT)
    assert monte_carlo.judge([], [], LIMIT) == ["no corner was run"]


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def test_own_seeds_are_not_signoffs():
    recipes = {target: re.search(rf"(?m)^{target}:.*\n\t.*--samples (\d+) --seed (\d+) --limit (\S+)",
                                 MAKEFILE.read_text())
               for target in ("offset-check", "offset-500")}
    assert [int(recipes["offset-check"][2]), int(recipes["offset-500"][2])] == [SEED, monte_carlo.LONG_SEED]
    assert [float(recipes["offset-check"][3]), float(recipes["offset-500"][3])] == [LIMIT, monte_carlo.LONG_LIMIT_MV]
    assert int(recipes["offset-500"][1]) == monte_carlo.LONG_SAMPLES
    for found in recipes.values():
        drawn = monte_carlo.sample_seeds(int(found[2]), int(found[1]))
        assert not set(drawn) & set(monte_carlo.SIGNOFF_SEEDS)
    for seed in (0, 100_000):
        with pytest.raises(monte_carlo.CheckError, match="sign-off's samples"):
            monte_carlo.check_arguments(30, seed, LIMIT)
