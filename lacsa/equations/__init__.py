# ----------------------------------------------------------------------------
# __init__.py    Estimates of the latch from the device tables
# ----------------------------------------------------------------------------


class EstimateError(ValueError):
    pass
