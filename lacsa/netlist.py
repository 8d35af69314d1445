# ----------------------------------------------------------------------------
# netlist.py    Render the schematic netlist from a sizing
# ----------------------------------------------------------------------------

from pathlib import Path

import jinja2

from . import sizing as sizings
from .tech import GRID

TEMPLATES = Path(__file__).parent / "templates"


def micrometres(value):
    """A size on the grid, written exactly (0.175, never 0.17 or 0.18)."""
    return f"{round(value / GRID) * GRID:.3f}"


def render(sizing, cell="latch_sa", sizing_path="sizing/latch_sa.json"):
    sizings.check(sizing, cell, sizing_path)
    form = sizings.topology(cell)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["um"] = micrometres
    template = environment.get_template(form.template)
    return template.render(
        cell=cell,
        devices=sizing["devices"],
        nets=form.nets,
        method=sizing.get("method", "not stated"),
        sizing_path=sizing_path,
    )
