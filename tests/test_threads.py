# ----------------------------------------------------------------------------
# test_threads.py    One ngspice thread in every run of signoff and lacsa
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from lacsa import spice

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = tomllib.loads((ROOT / "signoff" / "latch_sa.toml").read_text())
DECKS   = [bench["name"] for bench in CONFIG["bench"] if "deck" in bench]
THREADS = re.compile(r"^\s*(?:set|option)\s+num_threads\s*=\s*(\S+)\s*$", re.I | re.M)

# the files that signoff needs to write a bench's deck on the schematic
COPIED = ("signoff", "benches", "cells")


def threads(init, deck):
    """Threads of an ngspice run: the last num_threads of its init lines and then its deck, None if never set."""
    found = None
    for text in (init, deck):
        for match in THREADS.finditer(text):
            found = match[1]
    return None if found is None else int(found)


def test_threads_takes_the_last_setting():
    assert threads("set num_threads=1\n", "") == 1
    assert threads("set num_threads=1\n", ".control\nset num_threads=2\n.endc\n") == 2
    assert threads("set num_threads=4\n", ".control\n  set num_threads = 1\n.endc\n") == 1


def test_threads_of_a_run_that_never_sets_it_is_none():
    assert threads("set ng_nomodcheck\nset numdgt=10\n", "* deck\n.control\nrun\n.endc\n") is None


def test_a_garbled_thread_count_fails():
    with pytest.raises(ValueError):
        threads("set num_threads=one\n", "")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """{bench: (init lines, deck)} as signoff writes them for tt on the schematic, in a copy of the project."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")
    project = tmp_path_factory.mktemp("project")
    for name in COPIED:
        shutil.copytree(ROOT / name, project / name)
    found = {}
    for bench in DECKS:
        command = ["signoff", "sim", "signoff/latch_sa.toml", bench, "--corner", "tt", "--schematic", "--samples", "0"]
        # Exit 1 also stands for a row missed on the schematic (restoration, say),
        # which this test does not judge; the deck must have been written and run.
        done = subprocess.run(command, cwd=project, capture_output=True, text=True)
        assert done.returncode in (0, 1), done.stdout + done.stderr
        folder = project / "build" / "signoff" / f"latch_sa.sim.{bench}"
        inits = list(folder.rglob(".spiceinit"))
        decks = list((folder / "spec").rglob("run.sp"))
        assert len(inits) == 1 and len(decks) == 1, (inits, decks)
        found[bench] = (inits[0].read_text(), decks[0].read_text())
    return found


@pytest.mark.parametrize("bench", DECKS)
def test_every_deck_that_signoff_writes_runs_one_thread(written, bench):
    init, deck = written[bench]
    assert threads(init, deck) == 1


def test_a_written_deck_without_the_line_is_caught(written):
    init, deck = written[DECKS[0]]
    stripped = THREADS.sub("", init)
    assert threads(stripped, deck) != 1
    assert threads(init, deck + ".control\nset num_threads=2\n.endc\n") != 1


# The command benches and every make target run ngspice through lacsa.spice.
def test_lacsa_runs_ngspice_with_one_thread(tmp_path):
    deck = "* threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho threads $num_threads\n.endc\n.end\n"
    text = spice.run(deck, tmp_path)
    assert re.search(r"^threads 1$", text, re.M)
    assert threads((tmp_path / ".spiceinit").read_text(), "") == 1
