# ----------------------------------------------------------------------------
# tech.py    sky130 grid and device limits
# ----------------------------------------------------------------------------

GRID            = 0.005   # um
MIN_GATE_WIDTH  = 0.42    # difftap.2
MIN_GATE_LENGTH = 0.15    # poly.1a


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
