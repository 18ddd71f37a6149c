import cmath
import math

from measure.wrdata import MeasureError

# the fast path is fitted up to its -3 dB frequency, where one pole describes it
# the slow path's zero is read at this frequency, well below the fast pole and above the leak
SLOW_READ_HZ = 5e6
# the x capacitance is read where it carries a visible share of the input admittance
CX_BAND_HZ = (20e6, 200e6)
# the conveyor's pole is read from the phase over this band
CONVEY_BAND_HZ = (10e6, 300e6)


def interpolate(frequency, values, at):
    """Value at frequency at, linear in log frequency between the two neighbours."""
    if not frequency or len(frequency) != len(values):
        raise MeasureError("no sweep to read")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError("frequency does not rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    for index in range(1, len(frequency)):
        if frequency[index] >= at:
            low, high = frequency[index - 1], frequency[index]
            share = math.log(at / low) / math.log(high / low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def single_pole(frequency, response, top_hz):
    """Gain and pole of g / (1 + j f / f_p) fitted to a complex response up to top_hz.

    Each point between 5 and 85 degrees of lag gives the pole from its phase, and the median is kept;
    the gain is the median of the magnitudes with that pole divided out.
    """
    points = [(f, value) for f, value in zip(frequency, response)
              if f <= top_hz and math.radians(5) < -cmath.phase(value) < math.radians(85)]
    if len(points) < 3:
        raise MeasureError("fewer than 3 points between 5 and 85 degrees of lag")
    poles = sorted(f / math.tan(-cmath.phase(value)) for f, value in points)
    pole = poles[len(poles) // 2]
    gains = sorted(abs(value) * math.hypot(1, f / pole) for f, value in points)
    return gains[len(gains) // 2], pole


def minus_3db(frequency, magnitude):
    """First frequency where a falling magnitude crosses its first value over root 2."""
    level = magnitude[0] / math.sqrt(2)
    for index in range(1, len(frequency)):
        if magnitude[index] < level:
            low, high = magnitude[index - 1], magnitude[index]
            share = (low - level) / (low - high)
            return frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    raise MeasureError("the response never falls 3 dB")


def fast_path(frequency, g_fast):
    """g_hf and the fast pole f_f from the loop with the slow path held."""
    if len(frequency) != len(g_fast):
        raise MeasureError("fast path: frequency and admittance differ in length")
    if any(value.real <= 0 for value, f in zip(g_fast, frequency) if f < 1e6):
        raise MeasureError("fast path: the low-frequency transconductance is not positive")
    top = minus_3db(frequency, [abs(value) for value in g_fast])
    return single_pole(frequency, g_fast, top)


def slow_zero(frequency, g_all, g_fast, g_hf, f_f):
    """f_z, where the slow path's admittance, divided by the fast pole, equals g_hf."""
    slow = [total - fast for total, fast in zip(g_all, g_fast)]
    level = abs(interpolate(frequency, slow, SLOW_READ_HZ))
    return SLOW_READ_HZ * level * math.hypot(1, SLOW_READ_HZ / f_f) / g_hf


def loop_admittance(f, g_hf, f_z, f_f, g_dc):
    s = 2j * math.pi * f
    w_z, w_f = 2 * math.pi * f_z, 2 * math.pi * f_f
    w_l = w_z / max(g_dc / g_hf - 1, 1e-3)
    return g_hf * (1 + w_z / (s + w_l)) / (1 + s / w_f)


def x_capacitance(frequency, z_x, loop, r_pd, c_pd):
    """Capacitance at x besides the photodiode's, from the x impedance and the loop's admittance."""
    values = []
    for f, z in zip(frequency, z_x):
        if CX_BAND_HZ[0] <= f <= CX_BAND_HZ[1]:
            w = 2 * math.pi * f
            extra = 1 / z - 1 / r_pd - 1j * w * c_pd - loop(f)
            values.append(extra.imag / w)
    if len(values) < 3:
        raise MeasureError("fewer than 3 points in the x capacitance band")
    values.sort()
    return max(values[len(values) // 2], 0.0)


def conveyor_pole(frequency, conveyed):
    """Pole of the conveyor's x-to-z current transfer, from its phase against the low-frequency sign."""
    reference = conveyed[0]
    poles = []
    for f, value in zip(frequency, conveyed):
        if CONVEY_BAND_HZ[0] <= f <= CONVEY_BAND_HZ[1]:
            lag = -cmath.phase(value / reference)
            if lag > math.radians(1):
                poles.append(f / math.tan(min(lag, math.radians(89))))
    if len(poles) < 3:
        raise MeasureError("the conveyor shows less than 1 degree of lag in its band")
    poles.sort()
    return poles[len(poles) // 2]


def slope(x, y):
    """Least-squares slope of y against x."""
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("a slope needs two points or more")
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasureError("a slope over one x value")
    return sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread


def bit_weights(codes, offsets):
    """Weights of the six bits, each the offset step that its own bit makes against code 32."""
    by_code = dict(zip(codes, offsets))
    needed = [32, 33, 34, 36, 40, 48, 0]
    if sorted(by_code) != sorted(needed) or len(codes) != len(needed):
        raise MeasureError(f"trim codes {codes}, expected {needed}")
    weights = [by_code[32 + 2 ** bit] - by_code[32] for bit in range(5)]
    weights.append(by_code[32] - by_code[0])
    return weights


def noise_parts(frequency, spectrum, c_x, c_pd):
    """White input current, follower voltage and the bias lines' low-frequency current with its corner.

    in(f)^2 = in_white^2 + e_n^2 (2 pi f (c_pd + c_x))^2 + in_low^2 / (1 + (f / f_low)^2), read at
    1 MHz and 10 MHz for the first two terms and at the lowest frequency for the third.
    """
    if len(frequency) != len(spectrum) or len(frequency) < 3:
        raise MeasureError("noise needs three frequencies or more")
    if any(value <= 0 for value in spectrum):
        raise MeasureError("noise is not positive")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError("noise frequency does not rise")

    def capacitive(f):
        return (2 * math.pi * f * (c_pd + c_x)) ** 2

    # the low-frequency term still reaches 1 MHz, so the reading is repeated with it taken out
    low_f, high_f = 1e6, 1e7
    low, high = interpolate(frequency, spectrum, low_f) ** 2, interpolate(frequency, spectrum, high_f) ** 2
    plateau, corner = 0.0, frequency[0]
    for _ in range(4):
        def lorentzian(f):
            return plateau / (1 + (f / corner) ** 2)

        e_n_squared = max((high - lorentzian(high_f) - low + lorentzian(low_f))
                          / (capacitive(high_f) - capacitive(low_f)), 0.0)
        white_squared = low - lorentzian(low_f) - e_n_squared * capacitive(low_f)
        if white_squared <= 0:
            raise MeasureError("the follower's voltage noise leaves no white current noise at 1 MHz")
        excess = [value ** 2 - white_squared - e_n_squared * capacitive(f) for f, value in zip(frequency, spectrum)]
        plateau = excess[0]
        if plateau <= 0.05 * white_squared:
            return math.sqrt(white_squared), math.sqrt(e_n_squared), 0.0, frequency[0]
        for index in range(1, len(frequency)):
            if excess[index] < plateau / 2:
                before, after = excess[index - 1], excess[index]
                share = (before - plateau / 2) / (before - after)
                corner = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
                break
        else:
            raise MeasureError("the low-frequency noise does not fall to half within the sweep")
    return math.sqrt(white_squared), math.sqrt(e_n_squared), math.sqrt(plateau), corner
