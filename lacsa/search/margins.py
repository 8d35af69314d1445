# ----------------------------------------------------------------------------
# margins.py    Rows of the sizing search and their scaled margins
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import predict, project


class SearchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners and margins
# ----------------------------------------------------------------------------

# The corners that bounded each row in the extracted signoff runs of the hand
# sizing. sf at 1.98 V and 125 C held the winning node lowest.
SENSE_CORNERS = ("ss_lv_cold", "ss_lv_hot", "sf_hv_hot", "ff_hv_hot", "fs_hv_hot")

# The offset estimate, times its calibration, is held at 13.5 mV: at a true
# sigma of 13.5 mV, 500 samples read at most 14.2 mV with 95 % probability.
OFFSET_BOUND_MV = 13.5

# row: (figure, corners, margin); the offset's margin follows from its bound
# and its limit, and row 6c is scaled by row 6's limit.
HELD = {
    "delay":             ("sense.delay_ps",          ("ss_lv_cold", "ss_lv_hot"),  0.10),
    "offset":            ("estimate.offset_mv",      ("ss_lv_cold",),              None),
    "vsense":            ("sense.vsense_ratio",      ("ss_lv_cold", "sf_hv_hot"),  0.10),
    "aged_vsense":       ("aged.vsense_ratio",       ("ss_lv_cold",),              0.10),
    "energy":            ("sense.energy_fj",         ("ff_hv_hot", "fs_hv_hot"),   0.05),
    "leakage":           ("leak.idle_na",            ("ff_hv_hot",),               0.50),
    "aged_delay":        ("aged.delay_increase_pct", ("ss_lv_cold",),              0.20),
    "aged_never_faster": ("aged.min_increase_pct",   ("ss_lv_cold",),              0.0),
}

# Measured and written for every trial, never held
REPORTED = {
    "restoration": ("sense.restore_ratio", SENSE_CORNERS),
}

SCALED_BY = {"aged_never_faster": "aged_delay"}


@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str       # bench.figure
    corners: tuple
    limit:   float
    upper:   bool      # the limit is a maximum
    margin:  float     # scaled margin that the search keeps
    scale:   float     # what a distance from the limit is divided by
    held:    bool = True

    def scaled(self, value):
        """Distance of value inside the limit over the row's scale; negative outside."""
        if not math.isfinite(value):
            raise SearchError(f"row {self.name}: {value} is not a number")
        inside = self.limit - value if self.upper else value - self.limit
        return inside / self.scale

    def slack(self, value):
        """Scaled margin left over the row's own margin; negative where the row misses it."""
        return self.scaled(value) - self.margin

    def holds(self, value):
        return self.slack(value) >= 0


def least_slack(rows, values):
    """(row, slack) of least slack over {row: value} of held rows, the first row on a tie; (None, inf) for none."""
    found, least = None, math.inf
    for name, value in values.items():
        row = rows[name]
        if not row.held:
            continue
        slack = row.slack(value)
        if slack < least:
            found, least = name, slack
    return found, least


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def spec_rows(*paths):
    """{name: [[spec]] entry} of the configuration files."""
    found = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SearchError(f"{path}: no rows can be read ({error})") from None
        for entry in data.get("spec", []):
            found[entry.get("name")] = entry
    return found


def limit_of(entries, name, where):
    entry = entries.get(name)
    if entry is None:
        raise SearchError(f"no row {name} in {where}")
    if ("max" in entry) == ("min" in entry):
        raise SearchError(f"row {name} needs one limit, max or min")
    upper = "max" in entry
    value = entry["max"] if upper else entry["min"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"row {name}: limit {value!r} is not a number")
    return float(value), upper


def rows(limits=predict.LIMITS, config=project.default("signoff/latch_sa.toml")):
    """{name: Row} of the held and the reported rows, limits from the specification and the own rows."""
    entries = spec_rows(limits, config)
    where = f"{project.shown(limits)} or {project.shown(config)}"
    read = {name: limit_of(entries, name, where) for name in (*HELD, *REPORTED)}

    found = {}
    for name, (figure, corners, margin) in HELD.items():
        limit, upper = read[name]
        scale = abs(read[SCALED_BY[name]][0]) if name in SCALED_BY else abs(limit)
        if scale == 0:
            raise SearchError(f"row {name}: a limit of 0 has no scale")
        if margin is None:
            margin = (limit - OFFSET_BOUND_MV) / scale
            if margin < 0:
                raise SearchError(f"row {name}: the limit of {limit:g} lies under the search's bound of "
                                  f"{OFFSET_BOUND_MV:g}")
        found[name] = Row(name, figure, corners, limit, upper, margin, scale)
    for name, (figure, corners) in REPORTED.items():
        limit, upper = read[name]
        found[name] = Row(name, figure, corners, limit, upper, 0.0, abs(limit), held=False)
    return found
