# ----------------------------------------------------------------------------
# test_predict.py    Prediction check against ngspice
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lacsa import predict, spice

SCHEMATIC = str(Path(__file__).resolve().parents[1] / "tests" / "cases" / "latch_sa_hand.spice")


def result(predicted_ps=100.0, predicted_increase=4.0):
    return predict.Result("tt", 100.0, predicted_ps, 4.0, predicted_increase)


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, met", [(134.9, True), (135.1, False), (65.1, True), (64.9, False)])
def test_fresh_error_just_inside_and_past_the_limit_both_ways(predicted, met):
    assert result(predicted_ps=predicted).met is met


@pytest.mark.parametrize("predicted, met", [(5.396, True), (5.404, False), (2.604, True), (2.596, False)])
def test_aged_error_just_inside_and_past_the_limit_both_ways(predicted, met):
    assert result(predicted_increase=predicted).met is met


def test_an_increase_that_ngspice_does_not_show_cannot_be_judged():
    with pytest.raises(predict.CheckError, match="can't be judged"):
        predict.Result("tt", 100.0, 100.0, 0.0, 3.0).aged_error
    with pytest.raises(predict.CheckError, match="can't be judged"):
        predict.Result("tt", 100.0, 100.0, -1.0, 3.0).aged_error


def test_table_names_the_worst_corner_of_each_error_in_either_order():
    first = predict.Result("tt", 100.0, 110.0, 4.0, 4.2)
    second = predict.Result("ss_lv_cold", 100.0, 95.0, 4.0, 5.0)
    for results in ([first, second], [second, first]):
        worst = predict.table(results).splitlines()[-1]
        assert "worst fresh error 10.0 % at tt" in worst
        assert "worst aged error 25.0 % at ss_lv_cold" in worst


@pytest.mark.parametrize("fresh, aged, lines", [
    ((134.9, 5.396), (134.9, 5.396), []),
    ((135.1, 5.396), (134.9, 5.396), ["fresh delay outside 35 % at first (35.1 %)"]),
    ((134.9, 5.396), (134.9, 5.404), ["aged increase outside 35 % at second (35.1 %)"]),
    ((64.9, 2.596), (134.9, 5.396), ["fresh delay outside 35 % at first (35.1 %)",
                                     "aged increase outside 35 % at first (35.1 %)"]),
])
def test_each_miss_line_names_its_figure_alone(fresh, aged, lines):
    first = predict.Result("first", 100.0, fresh[0], 4.0, fresh[1])
    second = predict.Result("second", 100.0, aged[0], 4.0, aged[1])
    assert predict.misses([first, second]) == lines
    assert sorted(predict.misses([second, first])) == sorted(lines)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_corner_not_in_the_limits_file_fails(capsys):
    assert predict.main(["--netlist", SCHEMATIC, "--corner", "nocorner"]) == 1
    assert "corner nocorner is not in the limits file" in capsys.readouterr().err


def test_garbled_limits_file_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\n")
    assert predict.main(["--netlist", SCHEMATIC, "--limits", str(limits)]) == 1
    assert "garbled corner" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert predict.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "tt"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_netlist_of_another_cell_fails(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A B\nR1 A B 1k\n.ends other\n")
    assert predict.main(["--netlist", str(other), "--corner", "tt"]) == 1
    assert "no .subckt latch_sa" in capsys.readouterr().err


def test_missing_tables_fail(tmp_path, capsys):
    assert predict.main(["--netlist", SCHEMATIC, "--corner", "tt", "--lut", str(tmp_path / "empty"),
                         "--folder", str(tmp_path / "runs")]) == 1
    assert "no table" in capsys.readouterr().err


def test_truncated_table_fails(tmp_path, lut_folder, capsys):
    copy = tmp_path / "lut"
    shutil.copytree(lut_folder, copy)
    table = copy / "sky130" / "nfet_01v8_tt_27.npz"
    table.write_bytes(table.read_bytes()[: table.stat().st_size // 2])
    assert predict.main(["--netlist", SCHEMATIC, "--corner", "tt", "--lut", str(copy),
                         "--folder", str(tmp_path / "runs")]) == 1
    assert "not a readable table" in capsys.readouterr().err


def test_a_failed_simulation_fails(tmp_path):
    broken = Path(SCHEMATIC).read_text().replace(".ends latch_sa", "Xmissing S SB nosuchcell\n.ends latch_sa")
    header = spice.header("tt", 1.8, 27, {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15})
    with pytest.raises(spice.SimulationError):
        predict.simulate(header, broken, tmp_path, 0.030)



@pytest.mark.parametrize("output, stuck", [("OUTB", "a"), ("OUT", "b")])
def test_a_polarity_that_never_switches_fails_and_is_named(tmp_path, output, stuck):
    # 100 ohm to VSS inside the block holds that polarity's output low.
    stuck_text = Path(SCHEMATIC).read_text().replace(".ends latch_sa", f"Rstuck {output} VSS 100\n.ends latch_sa")
    header = spice.header("tt", 1.8, 27, {"dvbl": 0.1, "cload": 5e-15, "cbl": 50e-15})
    with pytest.raises(predict.CheckError, match=f"polarity {stuck} does not switch within the 1000 ps window"):
        predict.simulate(header, stuck_text, tmp_path, 0.030)

# ----------------------------------------------------------------------------
# Whole check at one corner
# ----------------------------------------------------------------------------

def test_check_at_tt_on_the_schematic(tmp_path, lut_folder, capsys):
    assert predict.main(["--netlist", SCHEMATIC, "--corner", "tt", "--lut", str(lut_folder),
                         "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    row = lines[1].split()
    assert row[0] == "tt"

    # ngspice's fresh delay and aged increase sit where the sense bench has
    # put them on this schematic (123 ps, 3.7 %).
    simulated_ps, predicted_ps, fresh_error = map(float, row[1:4])
    simulated_increase, predicted_increase, aged_error = map(float, row[4:7])
    assert 100 < simulated_ps < 150 and 2.5 < simulated_increase < 5
    assert fresh_error == pytest.approx(100 * abs(predicted_ps - simulated_ps) / simulated_ps, abs=0.1)
    assert aged_error == pytest.approx(100 * abs(predicted_increase - simulated_increase) / simulated_increase,
                                       abs=0.2)
    assert "worst fresh error" in lines[-1]


def test_a_kit_without_tables_fails(tmp_path, lut_folder, capsys):
    assert predict.main(["--netlist", SCHEMATIC, "--corner", "tt", "--lut", str(lut_folder), "--kit", "nokit",
                         "--folder", str(tmp_path)]) == 1
    assert "no kit named 'nokit'" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Planted faults on a copy
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]


def patched_check(tmp_path, lut_folder, fault):
    """(exit code, stdout, stderr) of the check at tt on a copy of the project with a fault patch applied."""
    copy = tmp_path / "copy"
    for folder in ("lacsa", "benches", "cells", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / fault)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-m", "lacsa.predict", "--netlist", SCHEMATIC, "--corner", "tt",
                           "--lut", str(lut_folder), "--folder", str(tmp_path / "runs")], cwd=copy,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    return done.returncode, done.stdout, done.stderr


def test_doubled_fresh_delay_misses_the_fresh_figure_alone(tmp_path, lut_folder):
    code, out, err = patched_check(tmp_path, lut_folder, "predicted_delay_doubled.patch")
    assert code == 1
    row = out.splitlines()[1].split()
    assert row[0] == "tt" and float(row[3]) > 35 and float(row[6]) <= 35
    assert "fresh delay outside 35 % at tt" in err and "aged increase" not in err


def test_doubled_equation_4_misses_the_aged_figure_alone(tmp_path, lut_folder):
    code, out, err = patched_check(tmp_path, lut_folder, "equation_4_doubled.patch")
    assert code == 1
    row = out.splitlines()[1].split()
    assert row[0] == "tt" and float(row[3]) <= 35 and float(row[6]) > 35
    assert "aged increase outside 35 % at tt" in err and "fresh delay" not in err
