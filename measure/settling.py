import math

from .wrdata import MeasureError

# the supply counts as ramped once it is this close to its final value, relative
SUPPLY_TOLERANCE = 1e-6


def check_time(time):
    if len(time) < 2:
        raise MeasureError("fewer than two time points")
    if not all(map(math.isfinite, time)):
        raise MeasureError("time is not finite")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("time does not rise from point to point")


def ramp_end(time, supply):
    """First time at which the supply has reached its final value."""
    check_time(time)
    if len(supply) != len(time):
        raise MeasureError(f"{len(supply)} supply points for {len(time)} time points")
    final = supply[-1]
    if final == 0:
        raise MeasureError("the supply ends at 0 V")
    for moment, level in zip(time, supply):
        if abs(level - final) <= SUPPLY_TOLERANCE * abs(final):
            return moment
    raise MeasureError("the supply never reaches its final value")


def settling_time(time, outside, start):
    """Time from start to the first sample after the last one outside the window.

    The result is negative where the signal settled before start. Still outside at the end of
    the run is an error.
    """
    check_time(time)
    if len(outside) != len(time):
        raise MeasureError(f"{len(outside)} window flags for {len(time)} time points")
    if outside[-1]:
        raise MeasureError(f"not settled at the end of the run ({time[-1]:.4g} s)")
    last = max((index for index, flag in enumerate(outside) if flag), default=None)
    settled = time[0] if last is None else time[last + 1]
    return settled - start


def outside_window(signal, target, window):
    if len(signal) != len(target):
        raise MeasureError(f"{len(signal)} signal points for {len(target)} target points")
    return [abs(value - aim) > window for value, aim in zip(signal, target)]
