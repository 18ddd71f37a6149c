import math

from .wrdata import MeasureError

CODES = 64
MIDDLE = 32


def trim_steps(offsets):
    """Reach and step sizes of the trim DAC from the offset at every code, in mV.

    Steps are taken in the direction the whole staircase moves, so a falling staircase gives the
    same steps as its mirror image, while low_mv and high_mv keep their signs.
    """
    if len(offsets) != CODES:
        raise MeasureError(f"{len(offsets)} offsets, expected one for each of {CODES} codes")
    if not all(map(math.isfinite, offsets)):
        raise MeasureError("an offset is not finite")
    span = offsets[-1] - offsets[0]
    if span == 0:
        raise MeasureError("the offset at the last code equals the one at code 0")
    direction = math.copysign(1.0, span)
    steps = [direction * (later - earlier) for earlier, later in zip(offsets, offsets[1:])]
    return {
        "low_mv": offsets[0] - offsets[MIDDLE],
        "high_mv": offsets[-1] - offsets[MIDDLE],
        "max_step_mv": max(steps),
        "min_step_mv": min(steps),
    }
