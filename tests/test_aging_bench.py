# ----------------------------------------------------------------------------
# test_aging_bench.py    Aged bench, its picks and its command
# ----------------------------------------------------------------------------

import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lacsa import circuit, predict, spice
from lacsa.aging import __main__ as command
from lacsa.aging import bench, delays, shift, workload
from lacsa.aging.model import AgingError, Model

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = "cells/latch_sa.spice"
CHI_FAULT = ROOT / "tests" / "faults" / "chi_swapped.patch"
WORKLOADS = [load.name for load in workload.WORKLOADS]
MODEL     = Model.calibrated(0.030)
ORDERS    = ["listed", "listed_swapped", "reversed", "reversed_swapped"]
OWN_ROWS  = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "latch_sa.toml").read_text())["spec"]}

# transistor name: (role, polarity)
ROLES = {
    "XMtop":   ("Mtop",  "p"),
    "XMup":    ("Mup",   "p"),
    "XMdown":  ("Mdown", "n"),
    "XMoutN":  ("MoutN", "n"),
}


def synthetic(name, fresh, aged, predicted=(0.0, 0.0), shifts=None, offset=(0.0, 0.0), vsense=0.9):
    """A run from delays in ps of polarities a and b, equation 4's increases and the aged offsets in %."""
    return bench.Run(name, tuple(1e-12 * value for value in fresh), tuple(1e-12 * value for value in aged),
                     shifts or {}, {"a": predicted[0] / 100, "b": predicted[1] / 100},
                     {"a": offset[0] / 100, "b": offset[1] / 100}, vsense)


def slowed(name, fresh, percent, predicted=(0.0, 0.0), shifts=None, offset=(0.0, 0.0), vsense=0.9):
    """A run whose polarities a and b change by percent[0] and percent[1] %."""
    aged = tuple(delay * (1 + change / 100) for delay, change in zip(fresh, percent))
    return synthetic(name, fresh, aged, predicted, shifts, offset, vsense)


def mirrored(run):
    """The same run with polarities a and b swapped."""
    return bench.Run(run.name, run.fresh[::-1], run.aged[::-1], run.shifts,
                     {"a": run.equation_4["b"], "b": run.equation_4["a"]},
                     {"a": run.aged_offset["b"], "b": run.aged_offset["a"]}, run.vsense_ratio)


def corner(*runs, roles=ROLES):
    return bench.Aged("tt", MODEL, tuple(runs), roles, 0.95)


def orders(*runs):
    """The runs as listed and reversed, each also with the polarities swapped."""
    found = []
    for listed in (list(runs), list(reversed(runs))):
        found += [listed, [mirrored(run) for run in listed]]
    return pytest.mark.parametrize("runs", found, ids=ORDERS)


def run_main(argv):
    """(exit code, stdout, stderr) of the aged bench's command."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = command.main([str(item) for item in argv])
    return code, out.getvalue(), err.getvalue()


def signoff_variables(folder):
    """The SIGNOFF_ environment of one tt corner, with its header written into folder."""
    header = Path(folder) / "header.spice"
    header.write_text(spice.header("tt", 1.8, 27, {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15}))
    return {
        "SIGNOFF_CORNER":        "tt",
        "SIGNOFF_PROCESS":       "tt",
        "SIGNOFF_VDD":           "1.8",
        "SIGNOFF_TEMP":          "27",
        "SIGNOFF_DVBL":          "0.1",
        "SIGNOFF_CLOAD":         "5e-15",
        "SIGNOFF_CBL":           "50e-15",
        "SIGNOFF_DVTH_NBTI_EOL": "0.030",
        "SIGNOFF_HEADER":        str(header),
        "SIGNOFF_NETLIST":       SCHEMATIC,
        "SIGNOFF_DIR":           str(Path(folder) / "runs"),
    }


def without_signoff(patch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            patch.delenv(name)


@pytest.fixture(autouse=True)
def standalone_environment(monkeypatch):
    without_signoff(monkeypatch)


# ----------------------------------------------------------------------------
# Delay deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("* measured cycle", "* cycle", r"no '\* measured cycle' section inside its control block"),
    ("* energy", "* charge", r"no '\* energy' section after its measured cycle"),
    ("tran 1p $&t_end", "tran 1p 4.8n", r"the measured cycle has no single 'tran 1p \$&t_end'"),
    ("tran 1p $&t_end", "tran 1p $&t_end\ntran 1p $&t_end", r"the measured cycle has no single 'tran 1p \$&t_end'"),
])
def test_a_sense_bench_of_another_shape_fails(tmp_path, old, new, message):
    sense = tmp_path / "sense.sp"
    sense.write_text(Path(delays.SENSE).read_text().replace(old, new))
    with pytest.raises(AgingError, match=message):
        delays.deck("", SCHEMATIC, [], {}, sense)


@pytest.fixture(scope="module")
def shifted_devices():
    return shift.with_gate_sources(Path(SCHEMATIC).read_text())[1]


def test_deck_runs_every_cycle_to_sae_fall_without_the_energy(shifted_devices):
    runs = {"zeros": {device.name: 0.004 for device in shifted_devices},
            "full":  {device.name: 0.030 for device in shifted_devices}}
    text = delays.deck("* corner header\n", SCHEMATIC, shifted_devices, runs)
    fresh, *aged = text.split(f"echo {delays.MARKER} ")

    assert [part.split()[0] for part in aged] == ["zeros", "full"]
    for part in (fresh, *aged):
        assert part.count("tran 1p $&t_fall") == 1
        for name in ("delay_a", "delay_b", "sensed_a", "sensed_b", "supply", "window"):
            assert part.count(f"print {name}\n") == 1, name
        for instance in delays.INSTANCES:
            for device in shifted_devices:
                assert part.count(f"print @v.{instance}.{shift.source_name(device)}[dc]\n") == 1

    # the fresh delays are kept for the aged cycles' sensing voltage
    assert fresh.count("set lacsa_fresh_a") == 1 and "set lacsa_fresh" not in "".join(aged)
    assert "tran 1p $&t_end" not in text and "integ" not in text
    assert text.count(".endc") == 1 and text.count(".end\n") == 1
    assert text.index("* corner header") < text.index(f".include {Path(SCHEMATIC).resolve()}")

    # trim once, fresh cycle on the written 0 V sources
    assert text.count("tran 2p 1.4n") == 1 and "tran 2p 1.4n" in fresh
    assert "alter v.xdut" not in fresh


def test_deck_sets_each_aged_run_on_both_instances(shifted_devices):
    runs = {"zeros": {device.name: 0.004 for device in shifted_devices},
            "full":  {device.name: 0.030 for device in shifted_devices}}
    text = delays.deck("", SCHEMATIC, shifted_devices, runs)
    for part in text.split(f"echo {delays.MARKER} ")[1:]:
        name = part.split()[0]
        alters = [line for line in part.splitlines() if line.startswith("alter v.xdut")]
        assert len(alters) == 2 * len(shifted_devices)
        for instance in delays.INSTANCES:
            assert f"alter v.{instance}.vshift_xmtop dc = {runs[name]['XMtop']:g}" in alters


def test_deck_refuses_a_run_that_misses_a_device(shifted_devices):
    partial = {device.name: 0.004 for device in shifted_devices[1:]}
    with pytest.raises(circuit.NetlistError, match=f"no shift for {shifted_devices[0].name}"):
        delays.deck("", SCHEMATIC, shifted_devices, {"zeros": partial})


# ----------------------------------------------------------------------------
# Picks over polarities and workloads
# ----------------------------------------------------------------------------

# fresh a and b (ps), with a skew of 2 % as the polarity_skew row allows
SKEWED = (100.0, 102.0)

PICKED_RUNS = (
    slowed("balanced", SKEWED, (1.0, 1.0)),
    slowed("zeros",    SKEWED, (5.0, -2.0)),
    slowed("ones",     SKEWED, (-2.0, 4.0)),
    slowed("full",     SKEWED, (3.0, 3.0)),
)


@orders(*PICKED_RUNS)
def test_row_6_is_the_largest_increase_of_one_polarity(runs):
    # Aged b of ones over fresh a would read 6.08 %, a mix of polarities.
    assert corner(*runs).delay_increase == pytest.approx(5.0)


@orders(*PICKED_RUNS)
def test_row_6c_is_the_least_increase_of_the_worse_polarity(runs):
    # zeros reads 105 / 102 - 1 = 2.94 % and -2 % in polarity b alone
    assert [run.worse_increase for run in runs if run.name == "zeros"] == [pytest.approx(100 * (105 / 102 - 1))]
    assert corner(*runs).min_increase == pytest.approx(1.0)


@orders(slowed("zeros", SKEWED, (2.0, -1.0)), slowed("full", SKEWED, (6.0, 6.0)))
def test_row_6_takes_the_full_stress_run_too(runs):
    assert corner(*runs).delay_increase == pytest.approx(6.0)


@orders(slowed("zeros", SKEWED, (4.0, -1.0)), slowed("full", SKEWED, (1.0, 1.0)))
def test_row_6c_takes_the_full_stress_run_too(runs):
    assert corner(*runs).min_increase == pytest.approx(1.0)


# R7 of the design review, with fresh a = 100 ps and b = 108 ps
R7_RUNS = (slowed("zeros", (100.0, 108.0), (5.0, -2.0), predicted=(5.0, 0.0)),)


@orders(*R7_RUNS)
def test_r7_worse_polarity_increase_follows_the_worse_fresh_polarity(runs):
    aged = corner(*runs)
    assert aged.min_increase == pytest.approx(100 * (max(105, 105.84) / 108 - 1))
    assert aged.delay_increase == pytest.approx(5.0)


def test_r7_fresh_skew_past_7_3_pct_reads_shorter_so_the_skew_row_holds_it(monkeypatch):
    # max(105, 105.84) / 108 - 1 is -2 %: b stays the worse polarity and ages
    # 2 % faster. Row 6c can hold only while the fresh skew stays under the
    # least aged increase, which the own row polarity_skew keeps within 2 %.
    monkeypatch.setattr(command, "run_corners", lambda arguments: ([corner(*R7_RUNS)], {}))
    assert corner(*R7_RUNS).min_increase == pytest.approx(-2.0, abs=0.01)
    assert run_main(["--netlist", SCHEMATIC])[0] == 1
    assert OWN_ROWS["polarity_skew"]["max"] == 2


@orders(slowed("zeros", SKEWED, (5.0, -2.0), predicted=(5.0, 0.0)))
def test_fresh_skew_within_2_pct_does_not_fail_a_design_that_slows(monkeypatch, runs):
    monkeypatch.setattr(command, "run_corners", lambda arguments: ([corner(*runs)], {}))
    assert corner(*runs).min_increase > 0
    assert run_main(["--netlist", SCHEMATIC]) == (0, "", "")


def test_slowest_polarity_is_a_on_a_tie():
    # b is twice a, so the two increases are equal to the last bit
    tie = synthetic("balanced", (100, 200), (101, 202))
    assert tie.increase("a") == tie.increase("b")
    assert tie.slowest == "a" and mirrored(tie).slowest == "a"
    assert synthetic("balanced", (100, 100), (101, 101)).slowest == "a"
    assert slowed("ones", (100, 108), (1.0, 1.5)).slowest == "b"


# ----------------------------------------------------------------------------
# Most aged devices
# ----------------------------------------------------------------------------

# The full-stress run shifts each device more than any workload does, so it
# would win every pick if it were not left out.
SHIFTED_RUNS = (
    slowed("zeros", SKEWED, (2.0, -1.0), shifts={"XMtop": 0.012, "XMup": 0.020, "XMdown": 0.004, "XMoutN": 0.014}),
    slowed("hold",  SKEWED, (1.0, 1.0),  shifts={"XMtop": 0.027, "XMup": 0.010, "XMdown": 0.009, "XMoutN": 0.006}),
    slowed("full",  SKEWED, (3.0, 3.0),  shifts={"XMtop": 0.030, "XMup": 0.030, "XMdown": 0.015, "XMoutN": 0.015}),
)


@orders(*SHIFTED_RUNS)
def test_most_aged_device_of_each_type_leaves_out_the_full_stress_run(runs):
    aged = corner(*runs)
    assert aged.most_aged("p") == (0.027, "XMtop", "hold")
    assert aged.most_aged("n") == (0.014, "XMoutN", "zeros")

    figures = dict(bench.figures(aged))
    assert figures["applied_pmos_mv"] == pytest.approx(27.0)
    assert figures["applied_nmos_mv"] == pytest.approx(14.0)
    assert figures["eol_pmos_mv"] == pytest.approx(30.0)
    assert figures["eol_nmos_mv"] == pytest.approx(15.0)


def test_most_aged_fails_when_only_the_full_stress_run_shifts():
    with pytest.raises(AgingError, match="no workload shifted a device of polarity 'n'"):
        corner(SHIFTED_RUNS[-1]).most_aged("n")


# ----------------------------------------------------------------------------
# Prediction error
# ----------------------------------------------------------------------------

# Equation 4 of the polarity that slows less is far off, and must not count.
PREDICTED_RUNS = (
    slowed("balanced", SKEWED, (1.0, 1.0),  predicted=(1.1, 1.1)),
    slowed("zeros",    SKEWED, (5.0, -2.0), predicted=(4.5, 40.0)),
    slowed("ones",     SKEWED, (-2.0, 4.0), predicted=(40.0, 5.0)),
    slowed("full",     SKEWED, (3.0, 3.0),  predicted=(3.3, 3.3)),
)


@orders(*PREDICTED_RUNS)
def test_prediction_error_is_the_worst_run_for_the_polarity_that_slows_most(runs):
    assert {run.name: run.prediction_error for run in runs} == {
        "balanced": pytest.approx(10.0), "zeros": pytest.approx(10.0),
        "ones": pytest.approx(25.0), "full": pytest.approx(10.0)}
    assert corner(*runs).prediction_error == pytest.approx(25.0)


@pytest.mark.parametrize("still", [(0.0, 0.0), (-1.0, -0.5)], ids=["unchanged", "faster"])
@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
def test_a_run_without_increase_leaves_the_prediction_error_out(still, first):
    judged = slowed("full", SKEWED, (3.0, 3.0), predicted=(3.3, 3.3), shifts={"XMtop": 0.03, "XMdown": 0.015})
    unjudged = slowed("hold", SKEWED, still, predicted=(1.0, 1.0), shifts={"XMtop": 0.01, "XMdown": 0.005})
    aged = corner(*((unjudged, judged) if first else (judged, unjudged)))
    assert unjudged.prediction_error is None
    assert aged.prediction_error is None
    assert "prediction_error_pct" not in dict(bench.figures(aged))


# ----------------------------------------------------------------------------
# Exit rule of the standalone command
# ----------------------------------------------------------------------------

def exit_of(monkeypatch, *results):
    monkeypatch.setattr(command, "run_corners", lambda arguments: (list(results), {}))
    return run_main(["--netlist", SCHEMATIC])


# ngspice reads 4 % for polarity a, so 5.396 % and 2.604 % are 34.9 % off.
@pytest.mark.parametrize("predicted, error, code", [
    (5.396, 34.9, 0), (5.404, 35.1, 1), (2.604, 34.9, 0), (2.596, 35.1, 1),
])
def test_prediction_error_just_inside_and_past_the_limit_both_ways(monkeypatch, predicted, error, code):
    aged = corner(synthetic("zeros", (100, 100), (104, 99), predicted=(predicted, 0.0)))
    assert bench.LIMIT_PCT == 35.0
    assert aged.prediction_error == pytest.approx(error)
    found, _, err = exit_of(monkeypatch, aged)
    assert found == code
    assert ("estimate of the aged increase outside 35 % at 1 corner(s): tt" in err) is bool(code)


def test_a_corner_whose_runs_show_no_increase_fails(monkeypatch):
    aged = corner(synthetic("zeros", (100, 100), (100, 100), predicted=(1.0, 1.0)))
    code, _, err = exit_of(monkeypatch, aged)
    assert code == 1 and "can't be judged at tt" in err


def test_a_worse_polarity_delay_that_shortens_fails(monkeypatch):
    aged = corner(slowed("zeros", SKEWED, (2.0, -1.0), predicted=(2.0, 0.0)),
                  slowed("ones", SKEWED, (1.0, -2.0), predicted=(1.0, 0.0)))
    code, _, err = exit_of(monkeypatch, aged)
    assert code == 1 and "the worse-polarity delay shortens with aging at tt" in err


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def refused(*argv):
    """The one error line of a command that must fail before any output."""
    code, out, err = run_main(argv)
    assert code == 1 and out == ""
    assert err.startswith("lacsa.aging: ") and err.count("\n") == 1, err
    return err


def test_missing_netlist_fails(tmp_path):
    assert "none.spice: no netlist" in refused("--netlist", tmp_path / "none.spice", "--corner", "tt",
                                               "--folder", tmp_path)


def test_netlist_with_a_transistor_short_of_a_node_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(Path(SCHEMATIC).read_text().replace("XMdown S SB BOT VSS", "XMdown S SB BOT"))
    err = refused("--netlist", garbled, "--corner", "tt", "--folder", tmp_path)
    assert "XMdown needs drain, gate, source and bulk, not 3 nodes" in err


def test_netlist_of_another_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A B\nR1 A B 1k\n.ends other\n")
    assert "no .subckt latch_sa" in refused("--netlist", other, "--corner", "tt", "--folder", tmp_path)


def test_corner_without_dvth_nbti_eol_fails(tmp_path, lut_folder):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]]\nname    = 'tt'\nprocess = 'tt'\nvdd     = 1.8\ntemp    = 27\n"
                      "params  = {dvbl = 0.1, cload = 5e-15, cbl = 50e-15}\n")
    err = refused("--netlist", SCHEMATIC, "--limits", limits, "--lut", lut_folder, "--folder", tmp_path)
    assert "corner tt gives no dvth_nbti_eol" in err
    assert not (tmp_path / "tt").exists()


@pytest.mark.parametrize("years", ["-1", "0", "10.01", "30", "nan", "inf"])
def test_an_age_that_is_not_positive_or_past_the_lifetime_fails(tmp_path, years):
    err = refused("--netlist", SCHEMATIC, "--corner", "tt", "--age", years, "--folder", tmp_path)
    assert f"--age {float(years):g}: an age of more than 0 and at most the lifetime of 10 years" in err
    assert not (tmp_path / "tt").exists()


def test_corner_not_in_the_limits_file_fails(tmp_path):
    assert "corner nocorner is not in the limits file" in refused("--netlist", SCHEMATIC, "--corner", "nocorner",
                                                                  "--folder", tmp_path)


def test_missing_tables_fail_the_corner_and_name_the_command_that_builds_them(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    code, out, err = run_main(("--netlist", SCHEMATIC, "--corner", "tt", "--lut", empty,
                               "--folder", tmp_path / "runs"))
    assert code == 1 and out == ""
    assert err.splitlines()[0].startswith("[1/1] tt could not run, ")
    assert err.splitlines()[1].startswith("lacsa.aging: tt could not run: no table ")
    assert err.splitlines()[1].endswith(f"; build it with: lacsa lut --folder {empty} --bench {SCHEMATIC}")


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    variables = signoff_variables(tmp_path)
    for name, value in variables.items():
        monkeypatch.setenv(name, value)
    return variables


def test_signoff_without_dvth_nbti_eol_fails(monkeypatch, signoff_environment, lut_folder):
    monkeypatch.delenv("SIGNOFF_DVTH_NBTI_EOL")
    assert "signoff did not set 'SIGNOFF_DVTH_NBTI_EOL'" in refused("--lut", lut_folder)


def test_signoff_without_its_header_fails(monkeypatch, signoff_environment, tmp_path, lut_folder):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    assert "none.spice: no header" in refused("--lut", lut_folder)


# ----------------------------------------------------------------------------
# Whole bench at tt on the schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def standalone(lut_folder, tmp_path_factory):
    folder = tmp_path_factory.mktemp("aged")
    with pytest.MonkeyPatch.context() as patch:
        without_signoff(patch)
        return run_main(["--netlist", SCHEMATIC, "--corner", "tt", "--lut", lut_folder, "--folder", folder])


@pytest.fixture(scope="module")
def signoff(lut_folder, tmp_path_factory):
    variables = signoff_variables(tmp_path_factory.mktemp("signoff"))
    with pytest.MonkeyPatch.context() as patch:
        without_signoff(patch)
        for name, value in variables.items():
            patch.setenv(name, value)
        return run_main(["--lut", lut_folder])


def fresh_delays(out):
    """(a, b) fresh delays in ps of a printed table."""
    found = re.search(r"fresh delays ([\d.]+) ps \(a\) and ([\d.]+) ps \(b\)", out)
    return float(found[1]), float(found[2])


def table_rows(out):
    """{run: (aged a ps, aged b ps, a %, b %, worse %)} of a printed table."""
    rows = {}
    for line in out.splitlines():
        words = line.split()
        if len(words) == 11 and words[0] in WORKLOADS + [bench.FULL]:
            rows[words[0]] = tuple(map(float, words[1:6]))
    return rows


def test_bench_passes_at_tt_with_equal_fresh_polarities(standalone):
    code, out, err = standalone
    assert code == 0 and re.fullmatch(r"\[1/1\] tt \d+\.\d s\n", err), err
    fresh_a, fresh_b = fresh_delays(out)
    assert 100 * abs(fresh_a - fresh_b) / min(fresh_a, fresh_b) <= 2
    assert list(table_rows(out)) == WORKLOADS + [bench.FULL]


def test_every_workload_slows_the_worse_polarity(standalone):
    rows = table_rows(standalone[1])
    assert all(rows[name][4] > 0 for name in WORKLOADS)


def test_constant_data_slows_one_polarity_and_speeds_the_other(standalone):
    rows = table_rows(standalone[1])
    assert rows["zeros"][2] > 0 > rows["zeros"][3]
    assert rows["ones"][3] > 0 > rows["ones"][2]


def test_full_stress_run_slows_the_most(standalone):
    rows = table_rows(standalone[1])
    full = max(rows[bench.FULL][2:4])
    assert all(full >= value for name in WORKLOADS for value in rows[name][2:4])


def test_table_percentages_follow_from_its_delays(standalone):
    # The delays are printed to 0.1 ps, which is about 0.08 % of 123 ps.
    out = standalone[1]
    fresh = fresh_delays(out)
    for name, (aged_a, aged_b, increase_a, increase_b, worse) in table_rows(out).items():
        assert increase_a == pytest.approx(100 * (aged_a / fresh[0] - 1), abs=0.1), name
        assert increase_b == pytest.approx(100 * (aged_b / fresh[1] - 1), abs=0.1), name
        assert worse == pytest.approx(100 * (max(aged_a, aged_b) / max(fresh) - 1), abs=0.1), name


def most_aged_mv(out):
    """{PMOS, NMOS: mV} of the most aged devices of a printed table."""
    return {match[1]: float(match[2]) for match in re.finditer(r"most aged (PMOS|NMOS): \S+ \(\w+\) ([\d.]+) mV", out)}


def test_an_age_of_a_64th_of_the_lifetime_halves_the_shifts_that_ngspice_holds(standalone, lut_folder, tmp_path):
    young = run_main(["--netlist", SCHEMATIC, "--corner", "tt", "--age", 10 / 64, "--lut", lut_folder,
                      "--folder", tmp_path])
    assert young[0] == 0, young[2]
    old, halved = most_aged_mv(standalone[1]), most_aged_mv(young[1])
    assert set(old) == {"PMOS", "NMOS"}
    for kind in old:
        assert halved[kind] == pytest.approx(old[kind] / 2, abs=0.01)


def test_signoff_prints_every_figure(signoff):
    code, out, err = signoff
    assert code == 0 and err == "", err
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", out)}
    for name in ("delay_increase_pct", "min_increase_pct", "vsense_ratio", "fresh_vsense_ratio", "eol_pmos_mv",
                 "eol_nmos_mv", "applied_pmos_mv", "applied_nmos_mv", "prediction_error_pct"):
        assert name in figures, name
    assert figures["eol_pmos_mv"] == pytest.approx(30.0)
    assert figures["eol_nmos_mv"] == pytest.approx(15.0)
    assert 0 < figures["applied_pmos_mv"] <= 30.0 and 0 < figures["applied_nmos_mv"] <= 15.0

    # the applied shifts that the own rows hold at one corner, read back from ngspice
    assert figures["shift_zeros_moutn_mv"] == pytest.approx(15.0, abs=0.5)
    assert figures["shift_hold_mtop_mv"] == pytest.approx(27.0, abs=0.5)

    # the estimate's parts add up, and the sensing voltage is the least over the aged runs
    for name in WORKLOADS + [bench.FULL]:
        assert figures[f"estimate_{name}_pct"] == pytest.approx(
            figures[f"equation_4_{name}_pct"] + figures[f"aged_offset_{name}_pct"], abs=2e-5)
    ratios = [figures[f"vsense_{name}_ratio"] for name in WORKLOADS + [bench.FULL]]
    assert figures["vsense_ratio"] == pytest.approx(min(ratios))
    assert 0.7 < figures["vsense_ratio"] < figures["fresh_vsense_ratio"] < 1

    increases = [value for name, value in figures.items() if re.fullmatch(r"increase_\w+_[ab]_pct", name)]
    assert len(increases) == 2 * (len(WORKLOADS) + 1)
    assert figures["delay_increase_pct"] == pytest.approx(max(increases), rel=1e-5)


# ----------------------------------------------------------------------------
# Planted fault chi_swapped
# ----------------------------------------------------------------------------

# Prints where the model was read from, then eol_pmos_mv and eol_nmos_mv as
# the bench prints them, for a PMOS shift given on the command line.
EOL_SCRIPT = """
import sys
from lacsa.aging import bench, model
roles = {"XMtop": ("Mtop", "p"), "XMdown": ("Mdown", "n")}
calibrated = model.Model.calibrated(float(sys.argv[1]))
full = {name: calibrated.full_stress(polarity) for name, (_, polarity) in roles.items()}
runs = (bench.Run("zeros", (1e-10, 1e-10), (1.01e-10, 1e-10), {"XMtop": 0.01, "XMdown": 0.005}, {"a": 0.01, "b": 0.0},
                  {"a": 0.0, "b": 0.0}, 0.9),
        bench.Run("full", (1e-10, 1e-10), (1.02e-10, 1.02e-10), full, {"a": 0.02, "b": 0.02},
                  {"a": 0.0, "b": 0.0}, 0.9))
figures = dict(bench.figures(bench.Aged("tt", calibrated, runs, roles, 0.95)))
print(model.__file__)
print(figures["eol_pmos_mv"], figures["eol_nmos_mv"])
"""


def eol_of(copy, pmos_shift):
    """(eol_pmos_mv, eol_nmos_mv) of the lacsa package copied into copy."""
    done = subprocess.run([sys.executable, "-c", EOL_SCRIPT, str(pmos_shift)], cwd=copy, capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert done.returncode == 0, done.stderr
    source, figures = done.stdout.splitlines()
    assert Path(source).resolve().is_relative_to(Path(copy).resolve())
    pmos, nmos = map(float, figures.split())
    return pmos, nmos


@pytest.fixture(scope="module")
def package_copies(tmp_path_factory):
    """{name: folder} of a clean copy of the package and one with chi swapped."""
    copies = {}
    for name in ("clean", "chi_swapped"):
        folder = tmp_path_factory.mktemp(name)
        shutil.copytree(ROOT / "lacsa", folder / "lacsa", ignore=shutil.ignore_patterns("__pycache__"))
        copies[name] = folder
    done = subprocess.run(["patch", "-p1", "-i", str(CHI_FAULT)], cwd=copies["chi_swapped"], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copies


@pytest.fixture(scope="module")
def row_6b():
    """(min, max) of eol_nmos_mv in the limits file."""
    specs = tomllib.loads(Path(predict.LIMITS).read_text())["spec"]
    found = next(spec for spec in specs if spec["figure"] == "aged.eol_nmos_mv")
    return found["min"], found["max"]


@pytest.fixture(scope="module")
def eol_shift():
    return float(predict.read_corners()["ss_lv_cold"].params["dvth_nbti_eol"])


def test_clean_model_meets_row_6b(package_copies, row_6b, eol_shift):
    pmos, nmos = eol_of(package_copies["clean"], eol_shift)
    assert (pmos, nmos) == (pytest.approx(30.0), pytest.approx(15.0))
    assert row_6b[0] <= nmos <= row_6b[1]


def test_chi_swapped_gives_60_mv_outside_row_6b(package_copies, row_6b, eol_shift):
    assert row_6b == (14.5, 15.5)
    pmos, nmos = eol_of(package_copies["chi_swapped"], eol_shift)
    assert (pmos, nmos) == (pytest.approx(30.0), pytest.approx(60.0))
    assert not row_6b[0] <= nmos <= row_6b[1]


# ----------------------------------------------------------------------------
# Shifts read back from ngspice
# ----------------------------------------------------------------------------

def held_lines(devices, values):
    """print lines of ngspice for {transistor name: volts} in both instances."""
    return "".join(f"@v.{instance}.{shift.source_name(device)}[dc] = {values[device.name]:.10e}\n"
                   for instance in delays.INSTANCES for device in devices)


def test_read_back_gives_what_ngspice_printed(shifted_devices):
    values = {device.name: 0.001 * index for index, device in enumerate(shifted_devices)}
    found = delays.held(held_lines(shifted_devices, values), shifted_devices, values, "tt zeros")
    assert found == pytest.approx(values, abs=1e-12)


@pytest.mark.parametrize("scale", [0.1, 0.99, 1.01, 10.0])
def test_a_source_that_holds_another_value_than_was_set_fails(shifted_devices, scale):
    values = {device.name: 0.015 for device in shifted_devices}
    printed = dict(values, XMtop=0.015 * scale)
    with pytest.raises(AgingError, match=r"tt zeros: ngspice holds .* V on v.xdut_a.vshift_xmtop, where 0.015 V"):
        delays.held(held_lines(shifted_devices, printed), shifted_devices, values, "tt zeros")


def test_a_source_that_ngspice_did_not_print_fails(shifted_devices):
    values = {device.name: 0.015 for device in shifted_devices}
    text = held_lines(shifted_devices, values).replace("@v.xdut_b.vshift_xmdown[dc]", "@v.xdut_b.vshift_xmdwn[dc]")
    with pytest.raises(AgingError, match="ngspice printed no value of v.xdut_b.vshift_xmdown"):
        delays.held(text, shifted_devices, values, "tt zeros")


def test_an_alter_of_a_source_that_is_not_in_the_circuit_fails(monkeypatch, tmp_path):
    # The alter of XMtop's source is sent to a name that the circuit lacks.
    real = shift.alter_lines

    def misnamed(devices, shifts, instances):
        return [line.replace("vshift_xmtop ", "vshift_xmtopp ") for line in real(devices, shifts, instances)]

    monkeypatch.setattr(shift, "alter_lines", misnamed)
    header = spice.header("tt", 1.8, 27, {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15})
    with pytest.raises((AgingError, spice.SimulationError), match="vshift_xmtop"):
        delays.simulate(header, Path(SCHEMATIC).read_text(), tmp_path,
                        {"full": lambda devices: {device.name: 0.03 for device in devices}})


SPREAD_RUNS = (
    slowed("zeros", SKEWED, (2.0, -1.0), shifts={"XMtop": 0.012, "XMup": 0.020, "XMdown": 0.004, "XMoutN": 0.014}),
    slowed("full",  SKEWED, (3.0, 3.0),  shifts={"XMtop": 0.030, "XMup": 0.029, "XMdown": 0.015, "XMoutN": 0.015}),
)


def test_full_stress_sources_of_one_type_that_disagree_fail():
    aged = corner(*SPREAD_RUNS)
    assert aged.full_stress("n") == pytest.approx(0.015)
    with pytest.raises(AgingError, match="held 29.000 to 30.000 mV on the devices of polarity 'p'"):
        aged.full_stress("p")


def test_rows_6a_and_6b_follow_the_full_stress_run_not_the_model():
    # MODEL gives 30 mV and 15 mV; the run held 25 mV and 20 mV.
    runs = (SHIFTED_RUNS[0], slowed("full", SKEWED, (3.0, 3.0),
                                    shifts={"XMtop": 0.025, "XMup": 0.025, "XMdown": 0.020, "XMoutN": 0.020}))
    figures = dict(bench.figures(corner(*runs)))
    assert figures["eol_pmos_mv"] == pytest.approx(25.0)
    assert figures["eol_nmos_mv"] == pytest.approx(20.0)


# ----------------------------------------------------------------------------
# A polarity that never switches
# ----------------------------------------------------------------------------

def fresh_cycle(delay_a, delay_b):
    return delays.Cycle((delay_a, delay_b), (1.5, 1.5), 1.62, 1e-9, {})


@pytest.mark.parametrize("fresh, stuck", [((1e-9, 2e-10), "a"), ((2e-10, 1e-9), "b"), ((1e-9, 1e-9), "a")])
def test_a_polarity_at_the_window_fails_the_corner_and_is_named(fresh, stuck):
    with pytest.raises(AgingError, match=f"ss_lv_cold: polarity {stuck} does not switch within the 1000 ps window"):
        bench.judged("ss_lv_cold", fresh_cycle(*fresh))


def test_a_polarity_just_inside_the_window_is_judged():
    bench.judged("ss_lv_cold", fresh_cycle(0.999e-9, 2e-10))
    bench.judged("ss_lv_cold", fresh_cycle(2e-10, 0.999e-9))


@pytest.mark.parametrize("output, stuck", [("OUTB", "a"), ("OUT", "b")])
def test_a_latch_whose_output_never_rises_fails_the_aged_bench(tmp_path, output, stuck):
    # 100 ohm to VSS inside the block holds that polarity's output low.
    netlist = tmp_path / "stuck.spice"
    text = Path(SCHEMATIC).read_text()
    assert text.count("\n.ends") == 1
    netlist.write_text(text.replace("\n.ends", f"\nRstuck {output} VSS 100\n.ends"))
    entry = predict.read_corners()["tt"]
    header = spice.header(entry.process, entry.vdd, entry.temp, entry.params)
    with pytest.raises(AgingError, match=f"tt: polarity {stuck} does not switch within the 1000 ps window"):
        bench.measure(entry, netlist, header, tmp_path / "runs", None, workloads=())


# ----------------------------------------------------------------------------
# Sensing voltage after aging
# ----------------------------------------------------------------------------

@orders(slowed("zeros", SKEWED, (2.0, -1.0), vsense=0.82), slowed("hold", SKEWED, (1.0, 1.0), vsense=0.91),
        slowed("full", SKEWED, (3.0, 3.0), vsense=0.87))
def test_aged_sensing_voltage_is_the_least_over_the_runs(runs):
    assert corner(*runs).vsense_ratio == pytest.approx(0.82)


def test_a_run_without_a_sensing_voltage_fails():
    with pytest.raises(AgingError, match="a run has no sensing voltage"):
        corner(slowed("zeros", SKEWED, (2.0, -1.0), vsense=None), slowed("full", SKEWED, (3.0, 3.0))).vsense_ratio


def test_fresh_sensing_voltage_of_the_aged_session_agrees_with_the_sense_bench(tmp_path):
    entry = predict.read_corners()["tt"]
    deck = spice.bench_deck("benches/sense.sp", SCHEMATIC, entry.process, entry.vdd, entry.temp, entry.params)
    sense = spice.values(spice.run(deck, tmp_path / "sense", "sense", may_fail=["cross_a", "cross_b"]))
    header = spice.header(entry.process, entry.vdd, entry.temp, entry.params)
    found = delays.simulate(header, Path(SCHEMATIC).read_text(), tmp_path / "aged", {})
    assert found[delays.FRESH].vsense_ratio == pytest.approx(sense["vsense_ratio"], abs=0.01)
    assert 1e12 * max(found[delays.FRESH].delays) == pytest.approx(sense["delay_ps"], rel=1e-3)
