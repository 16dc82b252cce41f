import math


def trip_point(decision, low, high, resolution):
    """Input at which decision(vin) turns from False to True, within resolution.

    decision must be False at low and True at high; otherwise the trip point is not
    bracketed and ValueError is raised.
    """
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise ValueError("need finite low < high, got %r and %r" % (low, high))
    if not resolution > 0:
        raise ValueError("resolution must be positive, got %r" % resolution)

    if _checked(decision, low):
        raise ValueError("decision is already true at the low end %g" % low)
    if not _checked(decision, high):
        raise ValueError("decision is still false at the high end %g" % high)

    while high - low > resolution:
        middle = 0.5 * (low + high)
        if _checked(decision, middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def _checked(decision, vin):
    answer = decision(vin)
    if not isinstance(answer, bool):
        raise TypeError("decision must return a bool, got %r" % (answer,))
    return answer
