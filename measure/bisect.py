import math


class TripSearch:
    """Bisection for the input at which a decision turns from False to True.

    The caller asks for an input, decides it and records the answer, so the decisions of
    several searches can share one transient. Once the bracket is within resolution, the
    inputs one resolution either side of its middle are decided again, each after a decision
    of either sign. The result is then within resolution of the trip point whatever the
    previous decision was, and a trip point outside the window or a latch whose memory
    (hysteresis) exceeds half the resolution raises ValueError.
    """

    def __init__(self, low, high, resolution):
        if not (math.isfinite(low) and math.isfinite(high) and high > low):
            raise ValueError("need finite low < high, got %r and %r" % (low, high))
        if not (math.isfinite(resolution) and resolution > 0):
            raise ValueError("resolution must be positive, got %r" % resolution)
        self.low = low
        self.high = high
        self.resolution = resolution
        self.pending = None
        self.checks = None
        self.last = None

        halvings = 0
        width = high - low
        while width > resolution:
            width *= 0.5
            halvings += 1
        self.length = halvings + 4

    def next_input(self):
        """Input for the next decision, or None when the search is over."""
        if self.pending is not None:
            raise RuntimeError("the decision at %g has not been recorded" % self.pending)

        if self.checks is None:
            if self.high - self.low > self.resolution:
                self.pending = 0.5 * (self.low + self.high)
                return self.pending

            # each side after a decision of either sign, starting from the last one
            middle = 0.5 * (self.low + self.high)
            order = [True, False, False, True] if self.last else [False, True, True, False]
            self.checks = [(middle + self.resolution if expected else middle - self.resolution, expected)
                           for expected in order]

        if not self.checks:
            return None
        self.pending = self.checks[0][0]
        return self.pending

    def record(self, decision):
        if not isinstance(decision, bool):
            raise TypeError("decision must be a bool, got %r" % (decision,))
        if self.pending is None:
            raise RuntimeError("no input is waiting for a decision")
        value = self.pending
        self.pending = None

        if self.checks is None:
            if decision:
                self.high = value
            else:
                self.low = value
        else:
            _, expected = self.checks.pop(0)
            if decision != expected:
                raise ValueError(
                    "decision %s at %g after %s, expected %s: the trip point is outside the window "
                    "or the decision depends on the one before" % (decision, value, self.last, expected))
        self.last = decision

    @property
    def done(self):
        return self.checks == [] and self.pending is None

    @property
    def trip(self):
        if not self.done:
            raise RuntimeError("the search is not over")
        return 0.5 * (self.low + self.high)


def trip_point(decision, low, high, resolution):
    """Input at which decision(vin) turns from False to True, within resolution."""
    search = TripSearch(low, high, resolution)
    value = search.next_input()
    while value is not None:
        search.record(decision(value))
        value = search.next_input()
    return search.trip
