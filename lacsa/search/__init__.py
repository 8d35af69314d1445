# ----------------------------------------------------------------------------
# __init__.py    Two-stage sizing search of latch_sa
# ----------------------------------------------------------------------------

from .allowance import Centre, resized, scaled_junction
from .margins import OFFSET_BOUND_MV, Row, SearchError, least_slack, rows
from .space import (CELL, GROUPS, LENGTHS, STEP, TWO_FINGER, WIDEST, Region, area_of, grid_of, groups_of,
                    known_point, least_width, suggest, with_groups)
