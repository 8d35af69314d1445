# ----------------------------------------------------------------------------
# space.py    Search space, trust region and known points
# ----------------------------------------------------------------------------

import copy
import math

from .. import layout, sizing, topology
from ..tech import GRID, MIN_GATE_WIDTH
from .margins import SearchError

CELL = "latch_sa"
FORM = topology.find(CELL)

# Devices sized alike. Mtop and Mbottom are drawn as two fingers, so their
# width moves on twice the grid and starts where a finger reaches the kit's
# least width.
GROUPS = {
    "pass":   ("Mpass", "MpassBar"),
    "up":     ("Mup", "MupBar"),
    "down":   ("Mdown", "MdownBar"),
    "top":    ("Mtop",),
    "bottom": ("Mbottom",),
    "outp":   ("MoutP", "MoutbP"),
    "outn":   ("MoutN", "MoutbN"),
}
TWO_FINGER = ("top", "bottom")
FINGERS    = 2

WIDEST  = 5.0                                    # um
LENGTHS = (0.15, 0.18, 0.2, 0.25, 0.35, 0.5)     # um
STEP    = 1.5                                    # widest move from a trust region's centre


def least_width(group):
    return FINGERS * MIN_GATE_WIDTH if group in TWO_FINGER else MIN_GATE_WIDTH


def grid_of(group):
    return FINGERS * GRID if group in TWO_FINGER else GRID


def snapped(value, step=GRID):
    return round(round(value / step) * step, 3)


# ----------------------------------------------------------------------------
# Sizings of groups
# ----------------------------------------------------------------------------

def with_groups(base, groups):
    """A checked sizing: base with each group at its (w, l), widths on the group's grid."""
    found = copy.deepcopy(base)
    for group, (width, length) in groups.items():
        for role in GROUPS[group]:
            found["devices"][role]["w"] = snapped(width, grid_of(group))
            found["devices"][role]["l"] = snapped(length)
    found = sizing.check(found, CELL)
    layout.devices_of(found)
    return found


def groups_of(sized):
    """{group: (w, l)} of a sizing whose matched devices share their sizes."""
    devices = sized["devices"]
    found = {}
    for group, roles in GROUPS.items():
        sizes = {(devices[role]["w"], devices[role]["l"]) for role in roles}
        if len(sizes) > 1:
            raise SearchError(f"{' and '.join(roles)} are sized apart, so the group {group} has no one size")
        found[group] = sizes.pop()
    return found


def area_of(sized):
    """(area, width, height) of the floorplan of a sizing, without drawing it."""
    width, height = layout.floorplan(sized)
    return width * height, width, height


def known_point(path, base, option="--enqueue"):
    """{group: (w, l)} of a sizing file given to option, checked as the layout would draw it."""
    try:
        found = sizing.load(path, CELL)
        layout.devices_of(found)
    except (sizing.SizingError, layout.LayoutError) as error:
        raise SearchError(f"{option} {error}") from None
    groups = groups_of(found)
    with_groups(base, groups)
    return groups


def same(first, second):
    return all(abs(first[group][0] - second[group][0]) < 1e-6 and abs(first[group][1] - second[group][1]) < 1e-6
               for group in GROUPS)


# ----------------------------------------------------------------------------
# Trust region
# ----------------------------------------------------------------------------

class Region:
    """Widths within a factor of step of a centre's, on each group's grid and in the search's range."""

    def __init__(self, centre, step=STEP):
        if not (math.isfinite(step) and 1.0 < step <= STEP):
            raise SearchError(f"a trust-region step of {step:g}: it must lie above 1 and at most {STEP:g}")
        self.centre, self.step = dict(centre), step

    def bounds(self, group):
        """(least, most) width of a group on its grid inside the region."""
        grid = grid_of(group)
        width = self.centre[group][0]
        least = max(least_width(group), math.ceil(width / self.step / grid - 1e-9) * grid)
        most = min(WIDEST, math.floor(width * self.step / grid + 1e-9) * grid)
        return round(least, 3), round(max(least, most), 3)

    def lengths(self, group):
        """The centre's length of a group and its neighbours in LENGTHS.

        A free choice of all six lengths would let a trial jump from the
        centre's 0.2 um to 0.5 um, far outside the region that its widths keep.
        """
        length = self.centre[group][1]
        if length not in LENGTHS:
            return (length,)
        index = LENGTHS.index(length)
        return LENGTHS[max(0, index - 1):index + 2]

    def holds(self, groups):
        """True when every width and length of groups lies in the region."""
        for group, (width, length) in groups.items():
            least, most = self.bounds(group)
            if not least - 1e-9 <= width <= most + 1e-9 or length not in self.lengths(group):
                return False
        return True

    def check(self, groups):
        for group, (width, _) in groups.items():
            least, most = self.bounds(group)
            if not least - 1e-9 <= width <= most + 1e-9:
                raise SearchError(f"{group} at {width:g} um moves more than a factor of {self.step:g} from "
                                  f"the centre's {self.centre[group][0]:g} um")
        return groups


# ----------------------------------------------------------------------------
# Optuna parameters
# ----------------------------------------------------------------------------

def on_grid(value, group, least, most):
    """value snapped to the group's grid and kept in [least, most]."""
    return min(most, max(least, snapped(value, grid_of(group))))


def suggest(trial, region=None):
    """{group: (w, l)} of an Optuna trial: widths on a log scale, lengths from LENGTHS."""
    groups = {}
    for group in GROUPS:
        least, most = region.bounds(group) if region else (least_width(group), WIDEST)
        if most > least:
            width = on_grid(trial.suggest_float(f"w_{group}", least, most, log=True), group, least, most)
        else:
            width = least
        length = trial.suggest_categorical(f"l_{group}", region.lengths(group) if region else LENGTHS)
        groups[group] = (width, length)
    return groups


def parameters(groups):
    """Optuna parameters of {group: (w, l)}."""
    found = {}
    for group, (width, length) in groups.items():
        found[f"w_{group}"] = width
        found[f"l_{group}"] = length
    return found
