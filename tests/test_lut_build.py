# ----------------------------------------------------------------------------
# test_lut_build.py    Table build: options, merges, writes and progress
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from lacsa import lut, project
from lacsa.lut import __main__ as command
from lacsa.lut import kits, sweep

ROOT     = Path(__file__).resolve().parents[1]
KIT      = kits.SKY130
SIZING   = ROOT / "sizing" / "latch_sa.json"
STIMULUS = ROOT / "benches" / "stimulus.sp"

# Two processes at one temperature on a coarse grid keep the stand-in tables small.
SMALL = dataclasses.replace(KIT, processes=("tt", "ss"), temps=(27,), vgs=(0.0, 2.0, 1.0), vds=(0.0, 2.0, 2.0),
                            vsb=(0.0, 0.4, 0.4), samples=4)

NFET = [(1.0, 0.15), (2.5, 0.25)]
PFET = [(0.6, 0.2), (1.5, 0.18)]


def rows(kit, geometries):
    """Axes and {quantity: rows} of a stand-in sweep, every value w / l."""
    axes = {axis: numpy.array(kit.points(axis)) for axis in lut.AXES}
    shape = tuple(len(axes[axis]) for axis in lut.AXES)
    block = numpy.array([numpy.full(shape, w / l, dtype=numpy.float32) for w, l in geometries])
    return axes, {quantity: block.copy() for quantity in lut.QUANTITIES}


def stored_geometries(path):
    with numpy.load(path) as stored:
        return list(zip(stored["widths"].tolist(), stored["lengths"].tolist()))


def write_table(folder, temp=27, geometries=NFET, kit=SMALL):
    path = lut.table_path(folder, kit.name, "nfet_01v8", "tt", temp)
    path.parent.mkdir(parents=True, exist_ok=True)
    axes, data = rows(kit, geometries)
    widths, lengths = (numpy.array(column) for column in zip(*geometries))
    numpy.savez(path, format=lut.FORMAT, widths=widths, lengths=lengths, **axes, **data)
    return path


def silent(line):
    pass


def only_line(text):
    lines = text.splitlines()
    assert len(lines) == 1, text
    return lines[0]


@pytest.fixture
def stand_in(monkeypatch):
    """Sweeps and mismatch runs without ngspice, recorded in order."""
    calls = {"sweep": [], "mismatch": []}

    def run_sweep(kit, device, process, temp, geometries, folder):
        calls["sweep"].append((device, process, temp, list(geometries)))
        return rows(kit, geometries)

    def mismatch_run(kit, device, geometries, folder, samples, seed, part):
        calls["mismatch"].append((device, list(geometries), seed + part))
        return [0.01 / (w * l) ** 0.5 for w, l in geometries]

    def no_ngspice(*arguments, **keywords):
        raise AssertionError("ngspice ran")

    monkeypatch.setattr(sweep, "run_sweep", run_sweep)
    monkeypatch.setattr(sweep, "mismatch_run", mismatch_run)
    monkeypatch.setattr(sweep.spice, "run", no_ngspice)
    return calls


@pytest.fixture
def built(monkeypatch):
    """The command line's arguments to the build, which does not run."""
    calls = []

    def build(kit, geometries, folder, jobs=None, temps=None):
        calls.append({"kit": kit, "geometries": geometries, "folder": Path(folder), "jobs": jobs, "temps": temps})
        return []

    monkeypatch.setattr(command, "build", build)
    return calls


# ----------------------------------------------------------------------------
# Temperatures
# ----------------------------------------------------------------------------

def test_temperature_list_reaches_the_build(tmp_path, built):
    assert command.main(["--temp", "-40", "27", "85", "125", "--folder", str(tmp_path / "lut")]) == 0
    assert command.main(["--folder", str(tmp_path / "lut")]) == 0
    assert [call["temps"] for call in built] == [[-40, 27, 85, 125], list(KIT.temps)]


def test_temperature_that_is_not_whole_is_refused(tmp_path, built, capsys):
    assert command.main(["--temp", "27", "85.5", "--folder", str(tmp_path / "lut")]) == 1
    error = only_line(capsys.readouterr().err)
    assert error == ("lacsa.lut: temperature 85.5 C is not a whole number of degrees, "
                     "and the tables are kept at whole degrees only")
    assert built == []
    assert list(tmp_path.iterdir()) == []


def test_table_path_and_load_refuse_a_temperature_that_is_not_whole(tmp_path):
    write_table(tmp_path, temp=85)
    assert lut.load("nfet_01v8", "tt", 85.0, folder=tmp_path).temp == 85
    with pytest.raises(lut.LutError, match=r"^temperature 85.5 C is not a whole number"):
        lut.table_path(tmp_path, "sky130", "nfet_01v8", "tt", 85.5)
    with pytest.raises(lut.LutError, match=r"^temperature 85.5 C is not a whole number"):
        lut.load("nfet_01v8", "tt", 85.5, folder=tmp_path)


def test_build_refuses_a_temperature_that_is_not_whole(tmp_path, stand_in):
    with pytest.raises(lut.LutError, match=r"^temperature 26.9 C is not a whole number"):
        sweep.build(SMALL, {"nfet_01v8": NFET}, tmp_path, jobs=1, temps=[27, 26.9])
    with pytest.raises(lut.LutError, match=r"^temperature 26.9 C is not a whole number"):
        sweep.sweep(SMALL, "nfet_01v8", "tt", 26.9, NFET, tmp_path)
    assert stand_in == {"sweep": [], "mismatch": []}
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# Missing tables name their build command
# ----------------------------------------------------------------------------

def test_missing_table_names_the_command(tmp_path):
    folder = shlex.quote(str(tmp_path))
    path = lut.table_path(tmp_path, "sky130", "nfet_01v8", "tt", 27)
    with pytest.raises(lut.MissingTable) as caught:
        lut.load("nfet_01v8", "tt", 27, folder=tmp_path)
    error = caught.value
    assert str(error) == f"no table {path}; build it with: lacsa lut --folder {folder}"
    assert (error.reason, error.folder, error.kit, error.temp) == (f"no table {path}", tmp_path, "sky130", 27)
    assert error.command("build/extracted/latch_sa.spice") == \
        f"lacsa lut --folder {folder} --bench build/extracted/latch_sa.spice"

    with pytest.raises(lut.MissingTable, match=rf"_tt_85\.npz; build it with: lacsa lut --folder \S+ --temp 85$"):
        lut.load("nfet_01v8", "tt", 85, folder=tmp_path)
    with pytest.raises(lut.MissingTable, match=rf"_mismatch\.npz; build it with: lacsa lut --folder \S+$"):
        lut.sigma_vth("nfet_01v8", 1.0, 0.15, folder=tmp_path)


def test_command_leaves_out_the_defaults():
    assert issubclass(lut.MissingTable, lut.LutError)
    assert lut.MissingTable("no table", lut.FOLDER, "sky130", 27).command() == "lacsa lut"
    assert lut.MissingTable("no table", ROOT / "build/lut", "sky130", -40).command("a.spice") == \
        "lacsa lut --bench a.spice"
    assert lut.MissingTable("no table", Path("build/other"), "nokit", 25).command() == \
        "lacsa lut --folder build/other --kit nokit --temp 25"


def test_geometry_not_swept_names_the_command(tmp_path):
    write_table(tmp_path)
    path = lut.mismatch_path(tmp_path, "sky130", "nfet_01v8")
    numpy.savez(path, format=lut.FORMAT, widths=numpy.array([1.0]), lengths=numpy.array([0.15]),
                sigma=numpy.array([5e-3]), samples=200)
    ending = f"; build it with: lacsa lut --folder {shlex.quote(str(tmp_path))}"

    with pytest.raises(lut.MissingTable) as caught:
        lut.load("nfet_01v8", "tt", 27, folder=tmp_path).lookup("id", 0.7, 0.15, 0.9, 0.9)
    assert str(caught.value).endswith(ending)
    assert caught.value.reason.endswith("has no geometry w=0.7 l=0.15 um (swept w/l: 1/0.15, 2.5/0.25)")

    with pytest.raises(lut.MissingTable) as caught:
        lut.sigma_vth("nfet_01v8", 1.0, 0.5, folder=tmp_path)
    assert str(caught.value).endswith(ending)
    assert caught.value.temp is None


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def test_bench_adds_to_the_stimulus(tmp_path, built):
    deck = tmp_path / "extra.sp"
    deck.write_text("* one more driver\nXN a b 0 0 sky130_fd_pr__nfet_01v8 w=3.3 l=0.7\n.end\n")
    assert command.main(["--bench", str(deck), "--folder", str(tmp_path / "lut")]) == 0
    geometries = built[0]["geometries"]
    assert (3.3, 0.7) in geometries["nfet_01v8"]
    assert (2.0, 0.15) in geometries["pfet_01v8"]
    assert geometries == command.sizing_geometries(SIZING, "latch_sa", [STIMULUS, deck])


def test_bench_without_a_transistor_is_refused(tmp_path, built, capsys):
    deck = tmp_path / "passive.sp"
    deck.write_text("* no transistor\nR1 a b 1k\nC1 b 0 1p\n.end\n")
    assert command.main(["--bench", str(deck), "--folder", str(tmp_path / "lut")]) == 1
    assert only_line(capsys.readouterr().err) == f"lacsa.lut: {deck}: holds no transistor of the kit to sweep"
    assert built == []


# ----------------------------------------------------------------------------
# Stored tables keep their geometries
# ----------------------------------------------------------------------------

def test_new_geometries_are_added_to_a_stored_table(tmp_path, stand_in):
    sweep.build(SMALL, {"nfet_01v8": NFET}, tmp_path, jobs=1, report=silent)
    stand_in["sweep"].clear()
    stand_in["mismatch"].clear()

    sweep.build(SMALL, {"nfet_01v8": [(0.42, 0.15), (2.5, 0.25)]}, tmp_path, jobs=1, report=silent)
    assert sorted(stand_in["sweep"]) == [("nfet_01v8", process, 27, [(0.42, 0.15)]) for process in ("ss", "tt")]
    assert stand_in["mismatch"] == [("nfet_01v8", [(0.42, 0.15)], KIT.seed + 1)]

    union = [(0.42, 0.15), (1.0, 0.15), (2.5, 0.25)]
    for process in SMALL.processes:
        table = lut.load("nfet_01v8", process, 27, folder=tmp_path)
        assert list(zip(table.widths.tolist(), table.lengths.tolist())) == union
        assert [table.lookup("id", w, l, 1.0, 1.0) for w, l in union] == pytest.approx([w / l for w, l in union])
    assert stored_geometries(lut.mismatch_path(tmp_path, "sky130", "nfet_01v8")) == union
    for w, l in union:
        assert lut.sigma_vth("nfet_01v8", w, l, folder=tmp_path) == pytest.approx(0.01 / (w * l) ** 0.5)


def test_nothing_missing_runs_no_ngspice(tmp_path, stand_in):
    paths = sweep.build(SMALL, {"nfet_01v8": NFET}, tmp_path, jobs=1, report=silent)
    stamps = {path: path.stat().st_mtime_ns for path in paths}
    stand_in["sweep"].clear()
    stand_in["mismatch"].clear()

    assert sweep.build(SMALL, {"nfet_01v8": NFET[:1]}, tmp_path, jobs=1, report=silent) == paths
    assert sweep.sweep(SMALL, "nfet_01v8", "tt", 27, NFET, tmp_path) == paths[0]
    assert sweep.mismatch(SMALL, "nfet_01v8", NFET, tmp_path) == paths[-1]
    assert stand_in == {"sweep": [], "mismatch": []}
    assert {path: path.stat().st_mtime_ns for path in paths} == stamps


@pytest.mark.parametrize("change", ["vgs", "diffusion", "format"])
def test_table_of_another_grid_is_swept_again_whole(tmp_path, stand_in, change):
    path = sweep.sweep(SMALL, "nfet_01v8", "tt", 27, NFET, tmp_path)
    kit = SMALL
    if change == "vgs":
        kit = dataclasses.replace(SMALL, vgs=(0.0, 2.0, 0.5))
    elif change == "diffusion":
        kit = dataclasses.replace(SMALL, diffusion=0.3)
    else:
        with numpy.load(path) as stored:
            kept = {key: stored[key] for key in stored.files}
        numpy.savez(path, **dict(kept, format=lut.FORMAT + 1))
    stand_in["sweep"].clear()

    sweep.sweep(kit, "nfet_01v8", "tt", 27, [(0.42, 0.15)], tmp_path)
    union = [(0.42, 0.15), *NFET]
    assert stand_in["sweep"] == [("nfet_01v8", "tt", 27, union)]
    table = lut.load("nfet_01v8", "tt", 27, folder=tmp_path)
    assert list(zip(table.widths.tolist(), table.lengths.tolist())) == union
    assert table.axes["vgs"].tolist() == list(kit.points("vgs"))


def test_stored_table_that_cant_be_read_fails_the_build(tmp_path, stand_in, capsys):
    path = lut.table_path(tmp_path, "sky130", "nfet_01v8", "tt", 27)
    path.parent.mkdir(parents=True)
    path.write_bytes(b"PK\x03\x04 cut short")
    assert command.main(["--temp", "27", "--folder", str(tmp_path)]) == 1
    error = only_line(capsys.readouterr().err)
    assert error.startswith(f"lacsa.lut: {path}: the stored table can't be read (")
    assert error.endswith("); remove it to sweep it again")
    assert stand_in == {"sweep": [], "mismatch": []}
    assert sorted(item.name for item in path.parent.iterdir()) == [path.name]


def test_mismatch_seeds_go_on_after_every_earlier_run(tmp_path, stand_in, monkeypatch):
    # Two geometries a run at 4 samples
    monkeypatch.setattr(sweep, "MISMATCH_INSTANCES", 8)
    first = [(0.42, 0.15), (1.0, 0.15), (2.5, 0.25)]
    path = sweep.mismatch(SMALL, "nfet_01v8", first, tmp_path)
    assert stand_in["mismatch"] == [("nfet_01v8", first[:2], 7), ("nfet_01v8", first[2:], 8)]
    with numpy.load(path) as stored:
        assert int(stored["runs"]) == 2

    sweep.mismatch(SMALL, "nfet_01v8", [(0.5, 0.15), *first], tmp_path)
    assert stand_in["mismatch"][2:] == [("nfet_01v8", [(0.5, 0.15)], 9)]
    assert stored_geometries(path) == sorted([(0.5, 0.15), *first])

    # A table without the count was written in one run per chunk.
    with numpy.load(path) as stored:
        kept = {key: stored[key] for key in stored.files if key != "runs"}
    numpy.savez(path, **kept)
    sweep.mismatch(SMALL, "nfet_01v8", [(0.6, 0.2)], tmp_path)
    assert stand_in["mismatch"][3:] == [("nfet_01v8", [(0.6, 0.2)], 9)]
    with numpy.load(path) as stored:
        assert int(stored["runs"]) == 3
        assert len(stored["sigma"]) == 5


def test_empty_folder_is_swept_as_before(tmp_path, stand_in):
    kit = dataclasses.replace(SMALL, processes=("tt",), samples=KIT.samples)
    geometries = command.sizing_geometries(SIZING, "latch_sa", [STIMULUS])
    sweep.build(kit, geometries, tmp_path, jobs=1, report=silent)
    assert stand_in["sweep"] == [(device, "tt", 27, sorted(set(found))) for device, found in geometries.items()]

    # 1000 instances a run hold five geometries of 200 samples.
    expected = [(device, sorted(set(found))[start:start + 5], KIT.seed + number)
                for device, found in geometries.items()
                for number, start in enumerate(range(0, len(set(found)), 5))]
    assert stand_in["mismatch"] == expected


def test_real_sweep_adds_one_geometry_and_keeps_the_stored_rows(tmp_path, monkeypatch):
    kit = dataclasses.replace(KIT, vgs=(0.0, 1.8, 0.3), vds=(0.0, 1.8, 0.9), vsb=(0.0, 0.4, 0.4))
    path = sweep.sweep(kit, "nfet_01v8", "tt", 27, [(1.0, 0.15)], tmp_path)
    before = lut.load("nfet_01v8", "tt", 27, folder=tmp_path)

    sweep.sweep(kit, "nfet_01v8", "tt", 27, [(0.42, 0.15), (1.0, 0.15)], tmp_path)
    deck = (tmp_path / "runs" / "nfet_01v8_tt_27" / "sweep.sp").read_text()
    assert re.findall(r"(?m)^Xd\d+ .* w=(\S+) l=(\S+)", deck) == [("0.42", "0.15")]

    after = lut.load("nfet_01v8", "tt", 27, folder=tmp_path)
    assert list(zip(after.widths.tolist(), after.lengths.tolist())) == [(0.42, 0.15), (1.0, 0.15)]
    for quantity in lut.QUANTITIES:
        assert numpy.array_equal(after.data[quantity][after.geometry(1.0, 0.15)],
                                 before.data[quantity][before.geometry(1.0, 0.15)])
    narrow, wide = (after.lookup("id", w, 0.15, 1.8, 1.8) for w in (0.42, 1.0))
    assert 0 < narrow < wide

    monkeypatch.setattr(sweep.spice, "run", lambda *arguments, **keywords: pytest.fail("ngspice ran"))
    assert sweep.sweep(kit, "nfet_01v8", "tt", 27, [(0.42, 0.15), (1.0, 0.15)], tmp_path) == path


# ----------------------------------------------------------------------------
# Interrupted builds
# ----------------------------------------------------------------------------

def test_interrupted_build_leaves_no_partial_table(tmp_path, stand_in, monkeypatch):
    kit = dataclasses.replace(SMALL, processes=("tt", "ss", "ff"))
    geometries = {"nfet_01v8": NFET}
    writes = []
    savez = numpy.savez

    def failing(file, **arrays):
        writes.append(file)
        if len(writes) != 2:
            return savez(file, **arrays)
        if isinstance(file, (str, Path)):
            file = open(file, "wb")
        file.write(b"PK\x03\x04 cut short")
        file.flush()
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(sweep.numpy, "savez", failing)
    with pytest.raises(OSError, match="No space left on device"):
        sweep.build(kit, geometries, tmp_path, jobs=1, report=silent)
    monkeypatch.setattr(sweep.numpy, "savez", savez)

    first = lut.load("nfet_01v8", "tt", 27, folder=tmp_path)
    assert list(zip(first.widths.tolist(), first.lengths.tolist())) == NFET
    assert not lut.table_path(tmp_path, "sky130", "nfet_01v8", "ss", 27).exists()
    for path in (tmp_path / "sky130").iterdir():
        assert path.suffix == ".npz", path
        assert stored_geometries(path) == NFET

    stand_in["sweep"].clear()
    lines = []
    paths = sweep.build(kit, geometries, tmp_path, jobs=1, report=lines.append)
    assert ("nfet_01v8", "tt", 27, NFET) not in stand_in["sweep"]
    assert ("nfet_01v8", "ss", 27, NFET) in stand_in["sweep"]
    assert "[1/4] nfet_01v8 tt 27 C up to date" in lines
    for process in kit.processes:
        assert stored_geometries(lut.table_path(tmp_path, "sky130", "nfet_01v8", process, 27)) == NFET
    assert stored_geometries(paths[-1]) == NFET
    assert sorted(path.name for path in (tmp_path / "sky130").iterdir()) == sorted(path.name for path in paths)


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

def test_progress_line_for_each_table(tmp_path, stand_in, capsys):
    geometries = {"nfet_01v8": NFET, "pfet_01v8": PFET}
    sweep.build(SMALL, geometries, tmp_path, jobs=2)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 6
    pattern = re.compile(r"^\[(\d)/6\] (?:[np]fet_01v8 (?:tt|ss) 27 C|[np]fet_01v8 mismatch) \d+\.\d s$")
    assert all(pattern.match(line) for line in lines), lines
    assert [int(pattern.match(line)[1]) for line in lines] == [1, 2, 3, 4, 5, 6]
    assert sum("mismatch" in line for line in lines) == 2

    sweep.build(SMALL, geometries, tmp_path, jobs=2)
    assert capsys.readouterr().err.splitlines() == [
        "[1/6] nfet_01v8 tt 27 C up to date",
        "[2/6] nfet_01v8 ss 27 C up to date",
        "[3/6] pfet_01v8 tt 27 C up to date",
        "[4/6] pfet_01v8 ss 27 C up to date",
        "[5/6] nfet_01v8 mismatch up to date",
        "[6/6] pfet_01v8 mismatch up to date",
    ]


# ----------------------------------------------------------------------------
# Refused options
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_is_refused(tmp_path, built, capsys, jobs):
    assert command.main(["--jobs", jobs, "--folder", str(tmp_path / "lut")]) == 1
    output = capsys.readouterr()
    assert only_line(output.err) == f"lacsa.lut: --jobs {jobs}: at least one run at once is needed"
    assert output.out == ""
    assert built == []
    assert list(tmp_path.iterdir()) == []


def test_folder_that_cant_be_written_is_refused(tmp_path, built, capsys):
    assert command.main(["--folder", "/proc/lacsa-tables"]) == 1
    line = only_line(capsys.readouterr().err)
    assert line.startswith("lacsa.lut: --folder /proc/lacsa-tables: /proc can't be written")
    assert not Path("/proc/lacsa-tables").exists()

    existing = tmp_path / "tables"
    existing.write_text("a file")
    assert command.main(["--folder", str(existing / "lut")]) == 1
    assert only_line(capsys.readouterr().err) == \
        f"lacsa.lut: --folder {existing / 'lut'}: {existing} is not a folder"
    assert built == []
    assert [path.name for path in tmp_path.iterdir()] == ["tables"]


def test_os_error_is_one_line(tmp_path, monkeypatch, capsys):
    def build(*arguments, **keywords):
        raise PermissionError(13, "Permission denied", "/tables/sky130/nfet_01v8_tt_27.npz")

    monkeypatch.setattr(command, "build", build)
    assert command.main(["--folder", str(tmp_path)]) == 1
    assert only_line(capsys.readouterr().err) == "lacsa.lut: /tables/sky130/nfet_01v8_tt_27.npz: Permission denied"


# ----------------------------------------------------------------------------
# Defaults and program name
# ----------------------------------------------------------------------------

def test_defaults_resolve_under_the_project_root(tmp_path, monkeypatch, built):
    monkeypatch.chdir(tmp_path)
    assert project.ROOT == ROOT
    assert lut.FOLDER == ROOT / "build" / "lut"
    assert command.main([]) == 0
    assert built[0]["folder"] == ROOT / "build" / "lut"
    assert built[0]["geometries"] == command.sizing_geometries(SIZING, "latch_sa", [STIMULUS])
    assert list(tmp_path.iterdir()) == []


def run_elsewhere(folder, *arguments):
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "lacsa.lut", *arguments], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=path))


def test_command_runs_from_any_folder(tmp_path):
    done = run_elsewhere(tmp_path, "--help")
    assert done.returncode == 0, done.stderr
    shown = " ".join(done.stdout.split())
    assert "--temp C [C ...]" in shown
    assert "(default: sizing/latch_sa.json)" in shown
    assert "(default: build/lut)" in shown

    done = run_elsewhere(tmp_path, "--jobs", "0")
    assert done.returncode == 1
    assert done.stderr == "lacsa.lut: --jobs 0: at least one run at once is needed\n"
    assert done.stdout == ""
    assert list(tmp_path.iterdir()) == []


def test_program_name_is_a_parameter(capsys):
    with pytest.raises(SystemExit) as done:
        command.main(["--help"], prog="lacsa lut")
    assert done.value.code == 0
    assert capsys.readouterr().out.startswith("usage: lacsa lut ")
