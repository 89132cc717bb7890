"""Threshold search by bisection of a simulated input."""

import math

from tarmon.waveform import MeasurementError


class BracketError(MeasurementError):
    pass


def bisect(asserted, low, high, resolution, max_steps=40):
    """Find the input at which a decision changes.

    asserted(x) is True where the input x lies on the low side of the threshold
    (the flag asserts), False on the high side. The search needs asserted(low)
    True and asserted(high) False, and returns the middle of the last bracket
    together with the number of decisions it used.
    """
    if not (low < high) or resolution <= 0:
        raise ValueError("bisect needs low < high and a positive resolution")
    if not asserted(low):
        raise BracketError(f"not asserted at the low end {low:.6g}")
    if asserted(high):
        raise BracketError(f"asserted at the high end {high:.6g}")
    steps = 2
    while high - low > resolution:
        if steps >= max_steps:
            raise MeasurementError(f"no convergence in {max_steps} steps")
        middle = 0.5 * (low + high)
        if asserted(middle):
            low = middle
        else:
            high = middle
        steps += 1
    return 0.5 * (low + high), steps


def steps_needed(span, resolution):
    return 2 + max(0, math.ceil(math.log2(span / resolution)))


def verdict(decisions):
    """Two or more decisions at one input: asserted if any of them asserted.

    Near the threshold the two may disagree, and either side is then within
    the resolution of the search.
    """
    decisions = list(decisions)
    if not decisions:
        raise MeasurementError("no decision was read")
    return any(decisions)


def search(asserted, centre, near, far, resolution, max_steps=40):
    """Bisect from a bracket of centre +- near, widened by doubling while a bracket check fails.

    A failed check at one end makes that end the new opposite end, since its
    verdict is known; no bracket wider than centre +- far is tried. Each level
    is read once.
    """
    if not (0 < near <= far) or resolution <= 0:
        raise ValueError("search needs 0 < near <= far and a positive resolution")
    verdicts = {}

    def read(level):
        if level not in verdicts:
            if len(verdicts) >= max_steps:
                raise MeasurementError(f"no convergence in {max_steps} steps")
            verdicts[level] = bool(asserted(level))
        return verdicts[level]

    # low end
    width = near
    low, high = centre - width, None
    while not read(low):
        if width >= far:
            raise BracketError(f"not asserted at the low end {low:.6g}")
        high = low
        width = min(2 * width, far)
        low = centre - width

    # high end
    if high is None:
        width = near
        high = centre + width
        while read(high):
            if width >= far:
                raise BracketError(f"asserted at the high end {high:.6g}")
            low = high
            width = min(2 * width, far)
            high = centre + width

    level, _ = bisect(read, low, high, resolution, max_steps=max_steps)
    return level, len(verdicts)
