import os
import sys
from pathlib import Path

from .loop import phase_margin, tian_loop_gain
from .noise import print_noise
from .settling import outside_window, ramp_end, settling_time
from .staircase import CODES, trim_steps
from .wrdata import MeasureError, read_columns

# pm: data file of each load and photocurrent, with the figure it gives
LOOP_RUNS = (
    ("pm_deg", "pm_10pf_0.txt"),
    ("pm_deg", "pm_10pf_50u.txt"),
    ("pm_photodiode_deg", "pm_2pf_0.txt"),
    ("pm_photodiode_deg", "pm_2pf_50u.txt"),
)

# startup: x must be within 1 mV of y, and z within 5 mV of vrst
X_WINDOW_V = 1e-3
Z_WINDOW_V = 5e-3


def tian_file(path, probe):
    """Frequency and loop gain from the two injection runs of one probe in a wrdata file."""
    current = f"i({probe})"
    columns = read_columns(path, ["frequency", "sweep", "drive", "sense", current])
    frequency = columns["frequency"]
    if any(isinstance(value, complex) for value in frequency + columns["sweep"]):
        raise MeasureError(f"{path}: frequency is complex")
    if any(abs(first - second) > 1e-6 * first for first, second in zip(frequency, columns["sweep"])):
        raise MeasureError(f"{path}: the two injection runs have different frequencies")
    try:
        return frequency, tian_loop_gain(columns["drive"], columns["sense"], columns[current])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def loop_figures(path, probe="vinject"):
    frequency, loop = tian_file(path, probe)
    try:
        return phase_margin(frequency, loop)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def largest_gain(path, probe):
    _, loop = tian_file(path, probe)
    return max(abs(value) for value in loop)


def settle_figures(path):
    names = ["time", "v(vdd)", "v(x)", "v(y)", "v(z)", "v(vrst)"]
    columns = read_columns(path, names)
    if any(isinstance(value, complex) for name in names for value in columns[name]):
        raise MeasureError(f"{path}: a transient vector is complex")
    try:
        time = columns["time"]
        start = ramp_end(time, columns["v(vdd)"])
        x_outside = outside_window(columns["v(x)"], columns["v(y)"], X_WINDOW_V)
        z_outside = outside_window(columns["v(z)"], columns["v(vrst)"], Z_WINDOW_V)
        outside = [x_flag or z_flag for x_flag, z_flag in zip(x_outside, z_outside)]
        return settling_time(time, outside, start)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def staircase_figures(path):
    columns = read_columns(path, ["trim_code", "offset_mv"])
    if columns["trim_code"] != [float(code) for code in range(CODES)]:
        raise MeasureError(f"{path}: codes are not 0 to {CODES - 1} in order")
    try:
        return trim_steps(columns["offset_mv"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def print_pm(folder):
    for figure, name in LOOP_RUNS:
        crossover, phase, margin = loop_figures(folder / name)
        print(f"{Path(name).stem}: crossover {crossover / 1e6:.6g} MHz")
        print(f"crossover = {crossover:.6e}")
        print(f"phase_at_crossover = {phase:.6g}")
        print(f"{figure} = {margin:.6g}")


def print_startup(folder):
    settle = settle_figures(folder / "startup.txt")
    if settle < 0:
        print("settled before the supply reached its final value")
        settle = 0.0
    print(f"settle_us = {settle * 1e6:.6g}")


def print_trimdac(folder):
    for name, value in staircase_figures(folder / "trimdac.txt").items():
        print(f"{name} = {value:.6g}")


# cmloop: the two negative-feedback local loops give a margin; the constant-gm cell is a positive
# loop whose gain stays below 1, so its largest gain is printed instead
LOCAL_LOOPS = ("cm", "rn", "rp", "lv")
POSITIVE_LOOPS = ("gm",)
LIGHTS = ("0", "50u")


def print_cmloop(folder):
    for light in LIGHTS:
        for probe in LOCAL_LOOPS:
            crossover, phase, margin = loop_figures(folder / f"cmloop_{probe}_{light}.txt", f"v{probe}")
            print(f"{probe} loop, photocurrent {light}: crossover {crossover / 1e6:.6g} MHz")
            print(f"cm_pm_deg = {margin:.6g}")
        for probe in POSITIVE_LOOPS:
            print(f"cgm_loop_gain = {largest_gain(folder / f'cmloop_{probe}_{light}.txt', f'v{probe}'):.6g}")


BENCHES = {"pm": print_pm, "startup": print_startup, "trimdac": print_trimdac, "cmloop": print_cmloop,
           "noise": print_noise}


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    if not environ.get("SIGNOFF_DIR"):
        print("error: SIGNOFF_DIR is not set")
        return 2
    try:
        BENCHES[argv[0]](Path(environ["SIGNOFF_DIR"]))
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0
