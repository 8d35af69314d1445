# ----------------------------------------------------------------------------
# test_conditions.py    Own conditions, refusals and progress of predict and age
# ----------------------------------------------------------------------------

import contextlib
import io
import re
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from lacsa import predict, spice
from lacsa.aging import __main__ as aging

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = str(ROOT / "cells" / "latch_sa.spice")
COMMANDS  = {"predict": (predict.main, "lacsa.predict"), "age": (aging.main, "lacsa.aging")}
TT        = ("--process", "tt", "--vdd", "1.8", "--temp", "27")


def run(command, *argv):
    """(exit code, stdout, stderr) of predict or age."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = COMMANDS[command][0]([str(item) for item in argv])
    return code, out.getvalue(), err.getvalue()


def refused(command, tmp_path, *argv):
    """The one line of a command that must fail before anything runs or is written."""
    folder = tmp_path / "runs"
    code, out, err = run(command, "--netlist", SCHEMATIC, "--folder", folder, *argv)
    assert code == 1 and out == ""
    assert err.count("\n") == 1 and err.startswith(f"{COMMANDS[command][1]}: "), err
    assert not folder.exists()
    return err.strip()


def limits_file(tmp_path, corners):
    """A limits file of (name, temp, params) corners at tt and 1.8 V."""
    path = tmp_path / "limits.toml"
    text = ""
    for name, temp, params in corners:
        written = ", ".join(f"{key} = {value}" for key, value in params.items())
        text += (f"[[corner]]\nname    = '{name}'\nprocess = 'tt'\nvdd     = 1.8\ntemp    = {temp}\n"
                 f"params  = {{{written}}}\n\n")
    path.write_text(text)
    return path


SPEC = {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15, "dvth_nbti_eol": 0.030}


# ----------------------------------------------------------------------------
# Values of the command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("150f", 150e-15), ("20fF", 20e-15), ("0.1", 0.1),
                                         ("50mV", 0.05), ("1.5", 1.5), ("-40", -40.0), ("5e-15", 5e-15)])
def test_a_value_may_carry_a_spice_scale_and_unit(text, value):
    assert predict.quantity(text, "--cload") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2x", "20 f", "", "f"])
def test_a_value_that_is_not_a_number_names_its_option(text):
    with pytest.raises(predict.CheckError, match=f"--cload {re.escape(text)}: not a number"):
        predict.quantity(text, "--cload")


# ----------------------------------------------------------------------------
# Own conditions run as a corner of the limits file
# ----------------------------------------------------------------------------

def arguments(*argv):
    parser = predict.argparse.ArgumentParser()
    predict.add_arguments(parser, "build/predict")
    return parser.parse_args([str(item) for item in argv])


def test_own_conditions_make_the_corner_that_the_limits_file_gives():
    own = predict.own_corner(arguments(*TT, "--cload", "5f", "--cbl", "50f", "--dvbl", "0.1", "--dvth", "30m"))
    tt = predict.read_corners()["tt"]
    assert (own.process, own.vdd, own.temp) == (tt.process, tt.vdd, tt.temp)
    assert own.params == pytest.approx(tt.params)
    assert own.name == "tt_1.8v_27c"


def test_left_out_conditions_are_those_every_corner_shares():
    own = predict.own_corner(arguments("--process", "ss", "--vdd", "1.5", "--temp", "85", "--cbl", "150f"))
    assert own.params == pytest.approx({**SPEC, "cbl": 150e-15})
    assert (own.process, own.vdd, own.temp) == ("ss", 1.5, 85.0)


def test_a_left_out_condition_that_the_corners_differ_in_must_be_given(tmp_path):
    limits = limits_file(tmp_path, [("a", 27, SPEC), ("b", 27, {**SPEC, "cload": 10e-15})])
    with pytest.raises(predict.CheckError, match="the corners differ in cload, so it must be given"):
        predict.own_corner(arguments(*TT, "--limits", limits))


def test_own_conditions_need_process_supply_and_temperature(tmp_path):
    assert "own conditions need --process, --temp too" in refused("predict", tmp_path, "--vdd", "1.5")


def test_own_conditions_and_a_corner_of_the_limits_file_are_refused_together(tmp_path):
    assert "--corner runs a corner of the limits file" in refused("age", tmp_path, *TT, "--corner", "tt")


def test_own_conditions_give_the_check_of_the_same_corner_of_the_limits_file(tmp_path, lut_folder):
    own = run("predict", "--netlist", SCHEMATIC, *TT, "--lut", lut_folder, "--folder", tmp_path / "own")
    listed = run("predict", "--netlist", SCHEMATIC, "--corner", "tt", "--lut", lut_folder,
                 "--folder", tmp_path / "listed")
    assert own[0] == listed[0] == 0, own[2] + listed[2]
    own_row, listed_row = own[1].splitlines()[1].split(), listed[1].splitlines()[1].split()
    assert own_row[0] == "tt_1.8v_27c" and listed_row[0] == "tt"
    assert own_row[1:] == listed_row[1:]


def test_the_aged_bench_runs_own_conditions_with_the_header_of_the_same_corner(monkeypatch, tmp_path):
    seen = {}

    def capture(corner, netlist_path, netlist_text, header, folder, arguments):
        seen[corner.name] = header
        raise predict.CheckError("captured")

    monkeypatch.setattr(aging, "run_corner", capture)
    run("age", "--netlist", SCHEMATIC, *TT, "--folder", tmp_path / "own")
    run("age", "--netlist", SCHEMATIC, "--corner", "tt", "--folder", tmp_path / "listed")
    assert seen["tt_1.8v_27c"] == seen["tt"]


# ----------------------------------------------------------------------------
# Conditions refused before ngspice starts, naming the one at fault
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("option, line", [
    ("--cload=-20f", "cload -2e-14 F, where a load of 0 F or more is needed"),
    ("--cbl=nan", "cbl is nan, not a finite number"),
    ("--cbl=0", "cbl 0 F, where a bitline of more than 0 F is needed"),
    ("--dvbl=-0.1", "dvbl -0.1 V, where more than 0 and less than vdd (1.8 V) is needed"),
    ("--dvbl=1.8", "dvbl 1.8 V, where more than 0 and less than vdd (1.8 V) is needed"),
    ("--dvth=3", "dvth_nbti_eol 3000 mV, where more than 0 and at most 200 mV is needed"),
    ("--dvth=0.2001", "dvth_nbti_eol 200.1 mV, where more than 0 and at most 200 mV is needed"),
    ("--dvth=-0.03", "dvth_nbti_eol -30 mV, where more than 0 and at most 200 mV is needed"),
    ("--dvth=0", "dvth_nbti_eol 0 mV, where more than 0 and at most 200 mV is needed"),
])
def test_a_condition_outside_its_range_is_refused_by_name(tmp_path, command, option, line):
    err = refused(command, tmp_path, *TT, option)
    assert err.endswith(f"corner tt_1.8v_27c: {line}"), err


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("option, value, line", [
    ("--cload", "-20f", "cload -2e-14 F, where a load of 0 F or more is needed"),
    ("--dvbl", "-0.1", "dvbl -0.1 V, where more than 0 and less than vdd (1.8 V) is needed"),
    ("--dvth", "-.03", "dvth_nbti_eol -30 mV, where more than 0 and at most 200 mV is needed"),
])
def test_a_negative_value_after_its_option_is_refused_by_name(tmp_path, command, option, value, line):
    assert refused(command, tmp_path, *TT, option, value).endswith(f"corner tt_1.8v_27c: {line}")


def test_a_condition_without_a_value_is_still_an_option_error(capsys):
    with pytest.raises(SystemExit) as stopped:
        predict.main(["--netlist", SCHEMATIC, "--process", "tt", "--vdd", "--temp", "27"])
    assert stopped.value.code == 2 and "argument --vdd: expected one argument" in capsys.readouterr().err


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("vdd, line", [("2.01", "vdd 2.01 V, where more than 0 and at most the tables' 2 V"),
                                       ("0", "vdd 0 V, where more than 0 and at most the tables' 2 V")])
def test_a_supply_outside_the_tables_is_refused(tmp_path, command, vdd, line):
    assert line in refused(command, tmp_path, "--process", "tt", "--vdd", vdd, "--temp", "27")


@pytest.mark.parametrize("command", COMMANDS)
def test_an_unknown_process_is_refused(tmp_path, command):
    err = refused(command, tmp_path, "--process", "nokit", "--vdd", "1.8", "--temp", "27")
    assert "process 'nokit' is not one of tt, ss, ff, sf, fs" in err


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("key, value, line", [
    ("cload", "-5e-15", "cload -5e-15 F, where a load of 0 F or more is needed"),
    ("cbl", "nan", "cbl is nan, not a finite number"),
    ("dvbl", "-0.1", "dvbl -0.1 V, where more than 0 and less than vdd (1.8 V) is needed"),
    ("dvth_nbti_eol", "-0.03", "dvth_nbti_eol -30 mV, where more than 0 and at most 200 mV is needed"),
    ("dvth_nbti_eol", "3.0", "dvth_nbti_eol 3000 mV, where more than 0 and at most 200 mV is needed"),
])
def test_a_corner_of_the_limits_file_outside_its_range_is_refused_by_name(tmp_path, command, key, value, line):
    limits = limits_file(tmp_path, [("mine", 27, {**SPEC, key: value})])
    assert refused(command, tmp_path, "--limits", limits).endswith(f"corner mine: {line}")


def test_a_corner_of_the_limits_file_that_is_not_a_number_is_named(tmp_path):
    limits = limits_file(tmp_path, [("mine", 27, {**SPEC, "cbl": "'wide'"})])
    assert refused("age", tmp_path, "--limits", limits).endswith("corner mine: cbl 'wide' is not a number")


@pytest.mark.parametrize("age", ["inf", "nan", "0", "11"])
def test_an_age_outside_the_lifetime_names_the_age_alone(tmp_path, age):
    err = refused("age", tmp_path, "--corner", "tt", "--age", age)
    assert f"--age {float(age):g}: an age of more than 0" in err and "dvth" not in err


# ----------------------------------------------------------------------------
# Run folder and jobs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_are_one_line(tmp_path, command, jobs):
    assert f"--jobs {jobs}: at least one run at once is needed" in refused(command, tmp_path, "--corner", "tt",
                                                                           "--jobs", jobs)


@pytest.mark.parametrize("command", COMMANDS)
def test_a_folder_under_proc_is_one_line(command):
    code, out, err = run(command, "--netlist", SCHEMATIC, "--corner", "tt", "--folder", "/proc/lacsa-runs")
    assert code == 1 and out == "" and err.count("\n") == 1
    assert "--folder /proc/lacsa-runs: /proc can't be written" in err
    assert not Path("/proc/lacsa-runs").exists()


@pytest.mark.parametrize("command", COMMANDS)
def test_a_folder_under_a_file_is_one_line(tmp_path, command):
    plain = tmp_path / "plain"
    plain.write_text("")
    code, out, err = run(command, "--netlist", SCHEMATIC, "--corner", "tt", "--folder", plain / "runs")
    assert code == 1 and out == "" and err.count("\n") == 1
    assert f"--folder {plain / 'runs'}: {plain} is not a folder" in err
    assert sorted(tmp_path.iterdir()) == [plain]


# ----------------------------------------------------------------------------
# Tables, finished corners and progress
# ----------------------------------------------------------------------------

def test_a_corner_without_tables_names_the_command_that_builds_them(tmp_path, lut_folder):
    code, out, err = run("predict", "--netlist", SCHEMATIC, "--process", "tt", "--vdd", "1.5", "--temp", "85",
                         "--lut", lut_folder, "--folder", tmp_path / "runs")
    assert code == 1 and out == ""
    line = err.splitlines()[-1]
    assert line.startswith("lacsa.predict: tt_1.5v_85c could not run: no table ")
    assert line.endswith(f"; build it with: lacsa lut --folder {lut_folder} --temp 85 --bench {SCHEMATIC}")


def test_a_corner_outside_the_tables_does_not_hide_the_finished_ones(tmp_path, lut_folder):
    limits = limits_file(tmp_path, [("hot", 85, SPEC), ("tt", 27, SPEC), ("warm", 60, SPEC)])
    code, out, err = run("predict", "--netlist", SCHEMATIC, "--limits", limits, "--lut", lut_folder,
                         "--folder", tmp_path / "runs")
    assert code == 1
    rows = [line.split()[0] for line in out.splitlines()[1:-1]]
    assert rows == ["tt"]
    failed = [line for line in err.splitlines() if "could not run:" in line]
    assert [line.split()[1] for line in failed] == ["hot", "warm"]
    assert "--temp 85" in failed[0] and "--temp 60" in failed[1]


@pytest.mark.parametrize("command", COMMANDS)
def test_each_finished_corner_prints_a_progress_line(monkeypatch, tmp_path, command):
    limits = limits_file(tmp_path, [("first", 27, SPEC), ("second", 27, SPEC), ("third", 27, SPEC)])
    failing = "second"

    def one(corner, *_, **__):
        if corner.name == failing:
            raise predict.CheckError("stopped here")
        return predict.Result(corner.name, 100.0, 110.0, 4.0, 4.2)

    monkeypatch.setattr(predict, "check_corner", one)
    monkeypatch.setattr(aging, "run_corner", one)
    monkeypatch.setattr(aging.bench, "table", lambda aged: aged.corner)
    monkeypatch.setattr(predict.Result, "min_increase", 4.0, raising=False)
    monkeypatch.setattr(predict.Result, "prediction_error", 5.0, raising=False)
    code, out, err = run(command, "--netlist", SCHEMATIC, "--limits", limits, "--folder", tmp_path / "runs",
                         "--jobs", "1")
    assert code == 1
    progress = [line for line in err.splitlines() if line.startswith("[")]
    assert [re.sub(r"\d+\.\d s$", "T s", line) for line in progress] == [
        "[1/3] first T s", "[2/3] second could not run, T s", "[3/3] third T s"]
    assert err.splitlines()[-1] == f"{COMMANDS[command][1]}: second could not run: stopped here"
    assert "first" in out and "third" in out


def test_failed_corners_come_back_in_corner_order_whichever_ends_first():
    corners = [predict.Corner(name, "tt", 1.8, 27.0, {}) for name in ("first", "second", "third")]
    second_ended = threading.Event()

    def one(corner):
        if corner.name == "first":
            assert second_ended.wait(timeout=60), "the second corner never ended"
            raise predict.CheckError("first failed")
        if corner.name == "second":
            second_ended.set()
            raise predict.CheckError("second failed")
        return corner.name

    results, failed = predict.run_each(corners, one, 3, predict.CheckError)
    assert results == ["third"]
    assert list(failed) == ["first", "second"]
    assert failed["first"] == "first failed" and failed["second"] == "second failed"


# ----------------------------------------------------------------------------
# Run from another folder
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("module", ["lacsa.predict", "lacsa.aging"])
def test_defaults_are_read_from_the_project_root_wherever_it_runs(tmp_path, module):
    done = subprocess.run([sys.executable, "-m", module, "--netlist", SCHEMATIC, "--corner", "nocorner"],
                          cwd=tmp_path, capture_output=True, text=True, env={"PYTHONPATH": str(ROOT)})
    assert done.returncode == 1
    assert "corner nocorner is not in the limits file (known: tt, tt_lv_cold," in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_signoff_corner_conditions_are_checked_too(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_DVBL": "0.1", "SIGNOFF_CLOAD": "-5e-15", "SIGNOFF_CBL": "5e-14",
                        "SIGNOFF_DVTH_NBTI_EOL": "0.03", "SIGNOFF_NETLIST": SCHEMATIC,
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.sp")}.items():
        monkeypatch.setenv(name, value)
    (tmp_path / "header.sp").write_text(spice.header("tt", 1.8, 27))
    code, out, err = run("predict")
    assert code == 1 and "corner tt: cload -5e-15 F, where a load of 0 F or more is needed" in err
