# ----------------------------------------------------------------------------
# test_docs.py    Every document parses without a docutils warning
# ----------------------------------------------------------------------------

import io
from pathlib import Path

import docutils.core
import docutils.utils
import pytest

ROOT      = Path(__file__).resolve().parents[1]
DOCUMENTS = sorted((ROOT / "doc").rglob("*.rst"))


def warnings_of(text, source="case.rst"):
    """The docutils messages of warning level or above for a reStructuredText text."""
    stream = io.StringIO()
    docutils.core.publish_doctree(text, source_path=source, settings_overrides={
        "report_level": docutils.utils.Reporter.WARNING_LEVEL, "halt_level": docutils.utils.Reporter.SEVERE_LEVEL + 1,
        "warning_stream": stream})
    return stream.getvalue()


def test_the_documents_are_found():
    assert ROOT / "doc" / "datasheet.rst" in DOCUMENTS
    assert ROOT / "doc" / "design_review.rst" in DOCUMENTS


@pytest.mark.parametrize("path", DOCUMENTS, ids=lambda path: str(path.relative_to(ROOT)))
def test_document_parses_without_a_warning(path):
    assert warnings_of(path.read_text(), str(path)) == ""


# ----------------------------------------------------------------------------
# The check itself
# ----------------------------------------------------------------------------

EMPTY_TABLE = """Title
=====

.. list-table::
   :header-rows: 1

A paragraph.
"""

SPLIT_TABLE = """Title
=====

.. list-table::
   :header-rows: 1

A paragraph between the directive and its rows.

   * - Corner
     - Delay
"""

GOOD_TABLE = """Title
=====

The table below gives one corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay
   * - tt
     - 122.8 ps
"""


@pytest.mark.parametrize("text, message", [(EMPTY_TABLE, "list-table"), (SPLIT_TABLE, "")],
                         ids=["empty", "split"])
def test_a_broken_table_warns(text, message):
    found = warnings_of(text)
    assert found and message in found


def test_a_good_table_does_not_warn():
    assert warnings_of(GOOD_TABLE) == ""


# ----------------------------------------------------------------------------
# README
# ----------------------------------------------------------------------------

README = (ROOT / "README.md").read_text()


def table_cells(text, heading):
    """First cells of the markdown table that follows a line starting with heading."""
    lines = text[text.index(heading):].splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("|"))
    cells = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells.append(line.split("|")[1].strip().strip("`"))
    return cells


def test_readme_gives_every_lacsa_command_in_its_table():
    from lacsa.__main__ import STAGES
    listed = table_cells(README, "| Command")
    assert listed == [f"lacsa {name}" for name in ("netlist", "layout", *STAGES)]


def test_readme_gives_every_make_target_that_runs_a_stage():
    phony = " ".join(line.split(":", 1)[1] for line in (ROOT / "Makefile").read_text().splitlines()
                     if line.startswith(".PHONY:")).split()
    listed = {cell.removeprefix("make ") for cell in table_cells(README, "| Target")}
    left_out = {"all", "netlist", "layout", "signoff", "test", "clean"}
    assert set(phony) - left_out == listed


def test_readme_says_which_python_runs_lacsa():
    assert ".venv/bin/python -m lacsa" in README and "system python" in README
