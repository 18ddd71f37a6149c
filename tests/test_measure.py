import math
import shutil
from pathlib import Path

import pytest

from measure import (MeasureError, largest_gain, loop_figures, main, outside_window, phase_margin, ramp_end,
                     read_columns, settle_figures, settling_time, staircase_figures,
                     tian_loop_gain, trim_steps)

CASES = Path(__file__).parent / "cases"


# two-pole loop

def two_pole(gain, first_pole_hz, second_pole_hz):
    def loop(frequency):
        s = 1j * frequency
        return gain / ((1 + s / first_pole_hz) * (1 + s / second_pole_hz))
    return loop


def two_pole_margin(gain, first_pole_hz, second_pole_hz):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (first_pole_hz * second_pole_hz) ** 2
    b = 1 / first_pole_hz ** 2 + 1 / second_pole_hz ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain * gain))) / (2 * a)
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / first_pole_hz) + math.atan(crossover / second_pole_hz))
    return crossover, margin


def sweep(start, stop, points_per_decade=40):
    count = round(math.log10(stop / start) * points_per_decade)
    return [start * 10 ** (index / points_per_decade) for index in range(count + 1)]


LOOPS = [(1000, 50e3, 100e6), (1000, 50e3, 40e6), (300, 10e3, 5e6), (1e5, 300, 200e6)]


@pytest.mark.parametrize("gain, first, second", LOOPS)
def test_two_pole_margin(gain, first, second):
    frequency = sweep(1e2, 3e9)
    loop = two_pole(gain, first, second)
    crossover, phase, margin = phase_margin(frequency, [loop(value) for value in frequency])
    expected_crossover, expected_margin = two_pole_margin(gain, first, second)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert phase == pytest.approx(margin - 180)
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)


def test_margin_below_zero():
    # three coincident poles: phase -180 deg at sqrt(3) times the pole, gain 10 / 8 there
    frequency = sweep(1e3, 1e10)
    loop = [10 / (1 + 1j * value / 1e6) ** 3 for value in frequency]
    crossover, _, margin = phase_margin(frequency, loop)
    expected = math.sqrt(10 ** (2 / 3) - 1) * 1e6
    assert crossover == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(expected / 1e6)), abs=0.1)
    assert margin < 0


def test_falling_frequency_fails():
    frequency = sweep(1e2, 3e9)[::-1]
    loop = two_pole(*LOOPS[0])
    with pytest.raises(MeasureError, match="does not rise"):
        phase_margin(frequency, [loop(value) for value in frequency])


def test_rising_crossover_fails():
    # a high-pass loop crosses unity upwards, which is no crossover of a feedback loop
    frequency = sweep(1e2, 1e9)
    loop = [100 * (1j * value / 1e6) / (1 + 1j * value / 1e6) for value in frequency]
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(frequency, loop)


def test_no_crossover_fails():
    frequency = sweep(1e2, 1e6)
    loop = two_pole(*LOOPS[0])
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(frequency, [loop(value) for value in frequency])


def test_second_crossing_fails():
    # a resonance at 500 MHz with a Q of 100 lifts the gain above 1 again
    frequency = sweep(1e2, 3e9, 400)
    loop = two_pole(*LOOPS[0])
    resonance = [1 / (1 - (value / 500e6) ** 2 + 1j * value / 500e6 / 100) for value in frequency]
    with pytest.raises(MeasureError, match="again"):
        phase_margin(frequency, [loop(value) * peak for value, peak in zip(frequency, resonance)])


def test_positive_feedback_fails():
    frequency = sweep(1e2, 3e9)
    loop = two_pole(*LOOPS[0])
    with pytest.raises(MeasureError, match="not negative"):
        phase_margin(frequency, [-loop(value) for value in frequency])


def test_nan_in_loop_fails():
    frequency = sweep(1e2, 3e9)
    loop = [two_pole(*LOOPS[0])(value) for value in frequency]
    loop[10] = complex(math.nan, 0)
    with pytest.raises(MeasureError, match="not finite"):
        phase_margin(frequency, loop)


# tian probe

def test_tian_formula():
    voltage_ratio, current_ratio = 40 - 30j, 2e3 + 5e2j
    expected = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)

    # the probe quantities that give these ratios
    returned = -current_ratio / (current_ratio + 1)
    loop = tian_loop_gain([-voltage_ratio], [1.0], [-returned])
    assert loop[0] == pytest.approx(expected, rel=1e-12)


def test_tian_whole_current_returns():
    # ti is infinite, and T reduces to tv
    loop = tian_loop_gain([-1.0], [1e-3 + 1e-3j], [1.0])
    assert loop[0] == pytest.approx(1 / (1e-3 + 1e-3j))


def test_tian_zero_sense_fails():
    with pytest.raises(MeasureError, match="divide by zero"):
        tian_loop_gain([-1.0], [0j], [0.5])


# settling

def exponential(time, final, start, step, tau):
    return [final + step * math.exp(-max(moment - start, 0) / tau) for moment in time]


def startup_case(x_step=0.1, x_tau=5e-6, z_step=-0.2, z_tau=3e-6, points=6000, stop=60e-6):
    time = [stop * index / points for index in range(1, points + 1)]
    supply = [3.3 * min(moment / 10e-6, 1.0) for moment in time]
    x = exponential(time, 1.5, 10e-6, x_step, x_tau)
    z = exponential(time, 1.25, 10e-6, z_step, z_tau)
    return time, supply, x, [1.5] * len(time), z, [1.25] * len(time)


def settle(time, supply, x, y, z, vrst):
    outside = [first or second for first, second
               in zip(outside_window(x, y, 1e-3), outside_window(z, vrst, 5e-3))]
    return settling_time(time, outside, ramp_end(time, supply))


# (x step, z step, time to enter both windows after the ramp)
SETTLING = [
    (0.1, -0.2, 5e-6 * math.log(100)),
    (-0.1, -0.2, 5e-6 * math.log(100)),
    (0.1, 0.2, 5e-6 * math.log(100)),
    (0.002, -0.2, 3e-6 * math.log(40)),
    (0.002, 0.2, 3e-6 * math.log(40)),
]


@pytest.mark.parametrize("x_step, z_step, expected", SETTLING)
def test_exponential_settling(x_step, z_step, expected):
    case = startup_case(x_step=x_step, z_step=z_step)
    measured = settle(*case)
    spacing = case[0][1] - case[0][0]
    assert expected <= measured < expected + spacing


def test_ramp_end():
    time, supply, *_ = startup_case()
    assert ramp_end(time, supply) == pytest.approx(10e-6)


def test_not_settled_fails():
    with pytest.raises(MeasureError, match="not settled"):
        settle(*startup_case(x_tau=20e-6))


def test_settled_before_ramp_end():
    time, supply, x, y, z, vrst = startup_case()
    assert settle(time, supply, y, y, vrst, vrst) < 0


def test_falling_time_fails():
    time, supply, x, y, z, vrst = startup_case()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError, match="does not rise"):
        settle(time, supply, x, y, z, vrst)


# trim staircase

def staircase(step=0.55, wide=(20, 0.7), narrow=(40, 0.4)):
    steps = [step] * 63
    steps[wide[0]], steps[narrow[0]] = wide[1], narrow[1]
    offsets = [-17.6]
    for size in steps:
        offsets.append(offsets[-1] + size)
    return offsets


def test_rising_staircase():
    offsets = staircase()
    figures = trim_steps(offsets)
    assert figures["max_step_mv"] == pytest.approx(0.7)
    assert figures["min_step_mv"] == pytest.approx(0.4)
    assert figures["low_mv"] == pytest.approx(-(31 * 0.55 + 0.7))
    assert figures["high_mv"] == pytest.approx(30 * 0.55 + 0.4)


def test_falling_staircase():
    figures = trim_steps([-offset for offset in staircase()])
    assert figures["max_step_mv"] == pytest.approx(0.7)
    assert figures["min_step_mv"] == pytest.approx(0.4)
    assert figures["low_mv"] == pytest.approx(31 * 0.55 + 0.7)
    assert figures["high_mv"] == pytest.approx(-(30 * 0.55 + 0.4))


def test_backward_step():
    figures = trim_steps(staircase(narrow=(40, -0.3)))
    assert figures["min_step_mv"] == pytest.approx(-0.3)


@pytest.mark.parametrize("offsets", [staircase()[:63], staircase() + [20.0], [1.0] * 64])
def test_wrong_staircase_fails(offsets):
    with pytest.raises(MeasureError):
        trim_steps(offsets)


def test_nan_offset_fails():
    offsets = staircase()
    offsets[7] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        trim_steps(offsets)


# data files and the post script

def test_read_complex_columns():
    columns = read_columns(CASES / "measure_pm_short.txt", ["frequency", "drive", "i(vinject)"])
    assert columns["frequency"][0] == pytest.approx(1e4)
    assert isinstance(columns["drive"][0], complex)
    assert columns["drive"][0] == pytest.approx(-9.9999434214e-01 + 5.1428648442e-06j)


@pytest.mark.parametrize("case, reader, message", [
    ("measure_pm_nan.txt", loop_figures, "'nan' is not a number"),
    ("measure_startup_truncated.txt", settle_figures, "no newline"),
    ("measure_startup_short_row.txt", settle_figures, "fields"),
    ("measure_trimdac_header_only.txt", staircase_figures, "no data line"),
    ("measure_trimdac_63_codes.txt", staircase_figures, "codes are not 0 to 63"),
    ("measure_trimdac_overflow.txt", staircase_figures, "out of range"),
    ("measure_startup_no_header.txt", settle_figures, "not a header"),
    ("measure_pm_short.txt", loop_figures, "no vector sweep"),
    ("measure_pm_two_grids.txt", loop_figures, "different frequencies"),
])
def test_garbled_file_fails(case, reader, message):
    with pytest.raises(MeasureError, match=message):
        reader(CASES / case)


def test_empty_file_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        settle_figures(tmp_path / "startup.txt")


def run_main(capsys, bench, folder):
    code = main([bench], {"SIGNOFF_DIR": str(folder)})
    return code, capsys.readouterr().out


@pytest.mark.parametrize("bench, figures", [
    ("pm", ["pm_deg", "pm_photodiode_deg", "crossover", "phase_at_crossover"]),
    ("startup", ["settle_us"]),
    ("trimdac", ["low_mv", "high_mv", "max_step_mv", "min_step_mv"]),
])
def test_missing_file_prints_no_figure(capsys, tmp_path, bench, figures):
    code, out = run_main(capsys, bench, tmp_path)
    assert code == 1
    assert out.splitlines()[-1].startswith("error: ")
    assert "No such file" in out
    assert not any(line.startswith(figure) for line in out.splitlines() for figure in figures)


@pytest.mark.parametrize("bench, case", [
    ("startup", "measure_startup_truncated.txt"),
    ("trimdac", "measure_trimdac_header_only.txt"),
])
def test_garbled_file_prints_no_figure(capsys, tmp_path, bench, case):
    shutil.copy(CASES / case, tmp_path / f"{bench}.txt")
    code, out = run_main(capsys, bench, tmp_path)
    assert code == 1
    assert out.startswith("error: ")
    assert " = " not in out


def test_no_folder(capsys):
    assert main(["startup"], {}) == 2
    assert capsys.readouterr().out.startswith("error: ")


def test_unknown_bench():
    assert main(["rx"], {"SIGNOFF_DIR": "."}) == 2


# local loops of the cmloop bench

def write_loop(path, probe, loops):
    # with the whole injected current returned (i = 1) the tian formula reduces to -drive / sense
    lines = [f"frequency sweep drive drive sense sense i({probe}) i({probe})"]
    for index, loop in enumerate(loops):
        frequency = 1e3 * 10 ** (index / 20)
        drive = -loop
        lines.append(f"{frequency:.10e} {frequency:.10e} {drive.real:.10e} {drive.imag:.10e} "
                     f"1 0 1 0")
    path.write_text("\n".join(lines) + "\n")


def positive_loop(gain, pole_hz, count=100):
    return [-gain / (1 + 1j * 1e3 * 10 ** (index / 20) / pole_hz) for index in range(count)]


@pytest.mark.parametrize("gain", [0.47, 0.2])
def test_largest_gain_of_a_positive_loop(tmp_path, gain):
    write_loop(tmp_path / "loop.txt", "vgm", positive_loop(gain, 1e6))
    assert largest_gain(tmp_path / "loop.txt", "vgm") == pytest.approx(gain, rel=1e-6)


def test_largest_gain_finds_a_late_peak(tmp_path):
    # a resonance near the end of the sweep must not be missed
    loops = positive_loop(0.3, 1e6)
    loops[-3] = -0.9 + 0.1j
    write_loop(tmp_path / "loop.txt", "vgm", loops)
    assert largest_gain(tmp_path / "loop.txt", "vgm") == pytest.approx(abs(-0.9 + 0.1j))


def test_largest_gain_wrong_probe_fails(tmp_path):
    write_loop(tmp_path / "loop.txt", "vcm", positive_loop(0.5, 1e6))
    with pytest.raises(MeasureError, match=r"i\(vgm\)"):
        largest_gain(tmp_path / "loop.txt", "vgm")


def test_cmloop_missing_file_prints_no_figure(capsys, tmp_path):
    code, out = run_main(capsys, "cmloop", tmp_path)
    assert code == 1
    assert out.splitlines()[-1].startswith("error: ")
    assert "cm_pm_deg" not in out and "cgm_loop_gain" not in out


def test_cmloop_margin_from_two_pole_data(capsys, tmp_path):
    # dark and 50 uA files differ in their second pole and gain, so each must be read from its own file
    frequency = [1e3 * 10 ** (index / 20) for index in range(131)]
    poles = {"0": 100e6, "50u": 30e6}
    for light, second in poles.items():
        loop = two_pole(1000, 50e3, second)
        for probe in ("cm", "rn", "rp", "lv"):
            write_loop(tmp_path / f"cmloop_{probe}_{light}.txt", f"v{probe}", [loop(value) for value in frequency])
    write_loop(tmp_path / "cmloop_gm_0.txt", "vgm", positive_loop(0.47, 1e6))
    write_loop(tmp_path / "cmloop_gm_50u.txt", "vgm", positive_loop(0.52, 1e6))
    code, out = run_main(capsys, "cmloop", tmp_path)
    assert code == 0
    margins = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("cm_pm_deg")]
    expected = [two_pole_margin(1000, 50e3, poles[light])[1] for light in ("0",) * 4 + ("50u",) * 4]
    assert margins == pytest.approx(expected, abs=0.2)
    assert expected[0] - expected[4] > 10
    gains = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("cgm_loop_gain")]
    assert gains == pytest.approx([0.47, 0.52], abs=0.005)
