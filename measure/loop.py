import cmath
import math

from .wrdata import MeasureError


def tian_loop_gain(drive, sense, probe_current):
    """Loop gain T = (tv ti - 1) / (tv + ti + 2) from the two runs of a Tian probe.

    drive and sense are the voltages on either side of the series source in the voltage run
    (tv = -drive / sense), probe_current is the current through that source in the current run
    (ireturn = -probe_current, ti = -ireturn / (ireturn + 1)).
    """
    loop = []
    for driven, sensed, current in zip(drive, sense, probe_current, strict=True):
        returned = -current
        try:
            voltage_ratio = -driven / sensed

            # T multiplied through by (ireturn + 1), because ti is infinite where the whole
            # injected current returns and ireturn + 1 rounds to 0 in the data file
            numerator = -(returned * (voltage_ratio + 1) + 1)
            denominator = (voltage_ratio + 1) * (returned + 1) + 1
            loop.append(numerator / denominator)
        except ZeroDivisionError:
            raise MeasureError("Tian probe data divide by zero") from None
    return loop


def unwrapped_phase(values):
    """Phase in degrees, continuous from the first point, as ngspice's cph."""
    phases = []
    for value in values:
        phase = cmath.phase(value)
        if phases:
            last = phases[-1]
            phase -= 2 * math.pi * math.floor((phase - last) / (2 * math.pi) + 0.5)
        phases.append(phase)
    return [math.degrees(phase) for phase in phases]


def phase_margin(frequency, loop):
    """(crossover in Hz, phase there in degrees, margin in degrees) of a loop gain sweep.

    The crossover is the first fall of |loop| through 1, interpolated linearly in frequency as
    ngspice's meas does.
    """
    if len(frequency) != len(loop):
        raise MeasureError(f"{len(frequency)} frequencies for {len(loop)} loop gain points")
    if len(frequency) < 2:
        raise MeasureError("fewer than two frequency points")
    if not all(map(cmath.isfinite, loop)) or not all(map(math.isfinite, frequency)):
        raise MeasureError("loop gain or frequency is not finite")
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise MeasureError("frequency does not rise from point to point")

    gain = [abs(value) for value in loop]
    phase = unwrapped_phase(loop)
    if gain[0] <= 1:
        raise MeasureError(f"loop gain is {gain[0]:.4g} at {frequency[0]:.4g} Hz, not above 1")

    # the margin only means something for a loop with negative feedback at low frequency
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop phase is {phase[0]:.4g} deg at {frequency[0]:.4g} Hz, "
                           "the feedback is not negative there")

    crossings = [index for index in range(1, len(gain)) if (gain[index] <= 1) != (gain[index - 1] <= 1)]
    if not crossings:
        raise MeasureError(f"loop gain stays above 1 up to {frequency[-1]:.4g} Hz")
    if len(crossings) > 1:
        rise = frequency[crossings[1]]
        raise MeasureError(f"loop gain rises through 1 again near {rise:.4g} Hz, the margin at "
                           "the first crossover does not hold")

    index = crossings[0]
    fraction = (1 - gain[index - 1]) / (gain[index] - gain[index - 1])
    crossover = frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1])
    crossover_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return crossover, crossover_phase, 180 + crossover_phase
