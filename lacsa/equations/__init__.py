# ----------------------------------------------------------------------------
# __init__.py    Estimates of the latch from the device tables
# ----------------------------------------------------------------------------


class EstimateError(ValueError):
    pass


def largest(items, key, what):
    """The item of the largest key, the first of equal ones; EstimateError when there is none."""
    chosen = None
    for item in items:
        if chosen is None or key(item) > key(chosen):
            chosen = item
    if chosen is None:
        raise EstimateError(f"no {what} to pick from")
    return chosen
