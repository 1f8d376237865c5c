# ----------------------------------------------------------------------------
# measure.py: figures derived from bench readings
# ----------------------------------------------------------------------------

import math


class MeasureError(ValueError):
    pass


def _currents(values, what):
    values = list(values)
    if not values:
        raise MeasureError(f"no {what} current was read")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{what} current {value!r} is not a positive number")
    return values


# A folding source weaker than the tail starves its node while the pair
# steers, which cuts the slew current below the tail current.
def fold_excess(folding, tail):
    """Weakest folding current less the tail current, in their unit."""
    folding = _currents(folding, "folding")
    tail, = _currents([tail], "tail")
    return min(folding) - tail
