# ----------------------------------------------------------------------------
# test_command.py    Command line of the lacsa tool
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lacsa.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "latch_sa.json"
COMMANDS = ("netlist", "layout")


def committed():
    return json.loads(SIZING.read_text())


def run(capsys, *argv):
    code = main([str(item) for item in argv])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


def refused(capsys, tmp_path, command, sizing_path, *extra):
    """Runs a command that must fail, and holds it to one line and no output."""
    output = tmp_path / "made" / "deeper" / "block.out"
    code, out, err = run(capsys, command, "--sizing", sizing_path, "--output", output, *extra)
    assert code != 0
    assert out == []
    assert len(err) == 1 and err[0].startswith("lacsa: "), err
    assert not (tmp_path / "made").exists()
    return err[0]


def sizing_file(tmp_path, data):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


# ----------------------------------------------------------------------------
# Refused sizings, one line each and nothing written
# ----------------------------------------------------------------------------

def without_mtop(data):
    del data["devices"]["Mtop"]


def with_extra_device(data):
    data["devices"]["Mextra"] = {"type": "nfet_01v8", "w": 1.0, "l": 0.15}


def with_unknown_key(data):
    data["devices"]["Mdown"]["nf"] = 2


def with_boolean_width(data):
    data["devices"]["Mdown"]["w"] = True


def with_nan_width(data):
    data["devices"]["Mdown"]["w"] = float("nan")


def with_infinite_length(data):
    data["devices"]["Mdown"]["l"] = float("inf")


def in_nanometres(data):
    data["units"] = "nm"


def of_another_cell(data):
    data["cell"] = "stacked_sa"


def with_device_list(data):
    data["devices"] = list(data["devices"].values())


def with_null_devices(data):
    data["devices"] = None


def too_wide(data):
    data["devices"]["Mdown"]["w"] = data["devices"]["MdownBar"]["w"] = 5.005


def too_long(data):
    data["devices"]["Mdown"]["l"] = 1.005


def huge(data):
    data["devices"]["Mdown"]["w"] = data["devices"]["MdownBar"]["w"] = 1e6


def with_two_line_method(data):
    data["method"] = "hand sizing\n.include /etc/passwd"


REFUSED = {
    without_mtop:         "has no sizes for Mtop",
    with_extra_device:    "Mextra is not a device of latch_sa",
    with_unknown_key:     "Mdown has an unknown key 'nf'",
    with_boolean_width:   "Mdown needs w in um as a number",
    with_nan_width:       "Mdown needs w in um as a number",
    with_infinite_length: "Mdown needs l in um as a number",
    in_nanometres:        "units must be 'um'",
    of_another_cell:      "sizes cell 'stacked_sa', not latch_sa",
    with_device_list:     "devices must be an object",
    with_null_devices:    "devices must be an object",
    too_wide:             "above the tool's range of 5 um",
    too_long:             "above the tool's range of 1 um",
    huge:                 "above the tool's range of 5 um",
    with_two_line_method: "method must be one line of text",
}


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("change", REFUSED, ids=lambda change: change.__name__)
def test_refused_sizing_is_one_line_and_writes_nothing(capsys, tmp_path, command, change):
    data = committed()
    change(data)
    line = refused(capsys, tmp_path, command, sizing_file(tmp_path, data))
    assert REFUSED[change] in line


@pytest.mark.parametrize("command", COMMANDS)
def test_range_ends_are_written(capsys, tmp_path, command):
    data = committed()
    for name in ("Mdown", "MdownBar"):
        data["devices"][name].update(w=5.0, l=1.0)
    output = tmp_path / "made" / "block.out"
    code, out, err = run(capsys, command, "--sizing", sizing_file(tmp_path, data), "--output", output)
    assert (code, err) == (0, [])
    assert out == [f"wrote {output}"]
    assert output.stat().st_size > 0


# ----------------------------------------------------------------------------
# Layout rules and output paths
# ----------------------------------------------------------------------------

def test_layout_rule_error_is_one_line(capsys, tmp_path):
    data = committed()
    data["devices"]["MupBar"]["w"] = 0.65
    line = refused(capsys, tmp_path, "layout", sizing_file(tmp_path, data))
    assert "Mup and MupBar share one diffusion row" in line


@pytest.mark.parametrize("command", COMMANDS)
def test_output_under_a_file_is_one_line(capsys, tmp_path, command):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    code, out, err = run(capsys, command, "--sizing", SIZING, "--output", blocker / "block.out")
    assert code != 0 and out == []
    assert err == [f"lacsa: {blocker} is not a folder, so {blocker / 'block.out'} can't be written"]
    assert blocker.read_text() == ""


@pytest.mark.parametrize("command", COMMANDS)
def test_output_that_is_a_folder_is_one_line(capsys, tmp_path, command):
    folder = tmp_path / "folder"
    folder.mkdir()
    code, out, err = run(capsys, command, "--sizing", SIZING, "--output", folder)
    assert code != 0 and out == []
    assert err == [f"lacsa: {folder} is a folder, not a file"]
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("command", COMMANDS)
def test_unknown_cell_is_one_line(capsys, tmp_path, command):
    line = refused(capsys, tmp_path, command, SIZING, "--cell", "nokit_sa")
    assert line == "lacsa: no topology named nokit_sa (known: latch_sa)"


def test_missing_sizing_is_one_line(capsys, tmp_path):
    line = refused(capsys, tmp_path, "netlist", tmp_path / "absent.json")
    assert "not a sizing file" in line


# ----------------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command, default", [("netlist", "build/netlist/CELL.spice"),
                                              ("layout", "build/gds/CELL.gds")])
def test_help_shows_the_defaults(command, default):
    done = subprocess.run([sys.executable, "-m", "lacsa", command, "--help"],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    text = " ".join(done.stdout.split())
    assert f"default: {default}" in text
    assert "default: sizing/CELL.json" in text
    assert "default: latch_sa" in text


def test_netlist_run_elsewhere_reads_and_writes_under_the_project_root(tmp_path):
    committed_schematic = (ROOT / "cells" / "latch_sa.spice").read_bytes()
    done = subprocess.run([sys.executable, "-m", "lacsa", "netlist"], cwd=tmp_path,
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert done.stdout == "wrote build/netlist/latch_sa.spice\n"
    written = (ROOT / "build" / "netlist" / "latch_sa.spice").read_text()
    assert "from sizing/latch_sa.json." in written
    assert (ROOT / "cells" / "latch_sa.spice").read_bytes() == committed_schematic
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# The lacsa command and its stages
# ----------------------------------------------------------------------------

STAGES = ("netlist", "layout", "lut", "predict", "age", "guard-ring", "search", "offset", "predict-space")
MODULES = {"lut": "lacsa.lut", "predict": "lacsa.predict", "age": "lacsa.aging", "guard-ring": "lacsa.guard_ring",
           "search": "lacsa.search", "offset": "lacsa.checks.monte_carlo",
           "predict-space": "lacsa.checks.predict_space"}


def lacsa_command(*argv, cwd):
    script = Path(sys.executable).parent / "lacsa"
    return subprocess.run([str(script), *argv], cwd=cwd, capture_output=True, text=True)


def test_lacsa_lists_every_stage_with_one_line_each(tmp_path):
    done = lacsa_command("--help", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    listing = done.stdout[done.stdout.index("command\n"):done.stdout.index("options:")]
    names = re.findall(r"(?m)^    (\S+)", listing)
    assert names == list(STAGES)


@pytest.mark.parametrize("stage", STAGES)
def test_each_stage_takes_its_own_options_under_the_lacsa_command(tmp_path, stage):
    done = lacsa_command(stage, "--help", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"usage: lacsa {stage} ")


@pytest.mark.parametrize("stage, module", MODULES.items())
def test_the_python_forms_stay(stage, module):
    done = subprocess.run([sys.executable, "-m", module, "--help"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"usage: python -m {module} ")
    under_lacsa = lacsa_command(stage, "--help", cwd=ROOT).stdout
    assert under_lacsa.split("\n\n", 1)[1] == done.stdout.split("\n\n", 1)[1]


def test_an_unknown_stage_is_refused(tmp_path):
    done = lacsa_command("nostage", cwd=tmp_path)
    assert done.returncode == 2 and "invalid choice: 'nostage'" in done.stderr


# ----------------------------------------------------------------------------
# Table build as a file target
# ----------------------------------------------------------------------------

def make_dry_run(folder, target):
    done = subprocess.run(["make", "--dry-run", target], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_table_build_runs_again_only_when_its_inputs_change(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    inputs = ["sizing/latch_sa.json", "benches/stimulus.sp", "lacsa/layout.py", "lacsa/lut/sweep.py"]
    for name in ["pyproject.toml", ".venv/installed", *inputs, "build/lut/latch_sa.swept"]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    for age, name in enumerate(["pyproject.toml", ".venv/installed", *inputs, "build/lut/latch_sa.swept"]):
        os.utime(tmp_path / name, (1e9 + age, 1e9 + age))

    assert "lacsa.lut" not in make_dry_run(tmp_path, "lut-sizing")
    for name in inputs:
        os.utime(tmp_path / name, (2e9, 2e9))
        assert "-m lacsa.lut\n" in make_dry_run(tmp_path, "lut-sizing"), name
        os.utime(tmp_path / name, (1e9, 1e9))
