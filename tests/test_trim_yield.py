import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import trim_yield  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402
from trim.search import TrimResult  # noqa: E402
from trim_yield import Draw, YieldError  # noqa: E402

CASES = Path(__file__).parent / "cases"

# unequal weights, so a bit read from the wrong code shows
WEIGHTS_MV = [0.61, 1.27, 2.38, 5.02, 9.71, 19.9]
VOS_MV = 1.7


def staircase(code):
    bits = [code >> bit & 1 for bit in range(6)]
    return VOS_MV + WEIGHTS_MV[5] * (bits[5] - 1) + sum(weight * bit for weight, bit in zip(WEIGHTS_MV[:5], bits))


def write_trimdac(path, codes):
    lines = [" trim_code offset_mv"] + [f" {float(code):.10e} {staircase(code):.10e}" for code in codes]
    path.write_text("\n".join(lines) + "\n")
    return path


# bit weights

@pytest.mark.parametrize("codes", [list(range(64)), list(reversed(range(64))),
                                   [(37 * code) % 64 for code in range(64)]])
def test_weights_of_a_known_staircase(codes):
    offsets = [staircase(code) for code in codes]
    assert trim_yield.bit_weights(codes, offsets) == pytest.approx(WEIGHTS_MV)


@pytest.mark.parametrize("codes", [list(range(64)), list(reversed(range(64)))])
def test_weights_from_a_file(tmp_path, codes):
    path = write_trimdac(tmp_path / "trimdac.txt", codes)
    assert trim_yield.read_weights(path) == pytest.approx(WEIGHTS_MV, abs=1e-9)


@pytest.mark.parametrize("codes, offsets, message", [
    (list(range(63)), [0.0] * 63, "codes are not 0 to 63"),
    (list(range(63)) + [62], [0.0] * 64, "codes are not 0 to 63"),
    ([code + 0.5 for code in range(64)], [0.0] * 64, "not a whole number"),
    (list(range(64)), [0.0] * 63 + [float("nan")], "not finite"),
    (list(range(64)), [0.0] * 63, "against 63 offsets"),
])
def test_weights_refuse_a_bad_staircase(codes, offsets, message):
    with pytest.raises(YieldError, match=message):
        trim_yield.bit_weights(codes, offsets)


@pytest.mark.parametrize("name, error", [
    ("measure_trimdac_63_codes.txt", YieldError),
    ("measure_trimdac_header_only.txt", MeasureError),
    ("measure_trimdac_overflow.txt", MeasureError),
    ("no_such_file.txt", MeasureError),
])
def test_garbled_trimdac_file_fails(name, error):
    with pytest.raises(error):
        trim_yield.read_weights(CASES / name)


# yield and worst draw

def draw(index, after, code=30, before=2.0):
    return Draw(index, {"vos": before * 1e-3, "iz0": 0.0}, TrimResult(code, before, after, 8))


DRAWS = [draw(0, 0.12), draw(1, -0.31), draw(2, 0.55, code=12), draw(3, -0.31),
         Draw(4, {"vos": 0.0, "iz0": 0.0}, failure="op_code32.sp: ngspice exited with 1"),
         draw(5, 0.5), draw(6, -0.62, code=63)]


@pytest.mark.parametrize("draws", [DRAWS, list(reversed(DRAWS))])
def test_yield_and_worst_draw_in_any_order(draws):
    assert sorted(draw.index for draw in trim_yield.passed(draws)) == [0, 1, 3, 5]
    assert trim_yield.worst_draw(draws).index == 6


@pytest.mark.parametrize("draws", [[draw(0, -0.4), draw(1, 0.4)], [draw(1, 0.4), draw(0, -0.4)]])
def test_worst_draw_tie_takes_the_full_key(draws):
    assert trim_yield.worst_draw(draws).index == 1


@pytest.mark.parametrize("draws", [[draw(2, 0.3), draw(7, 0.3)], [draw(7, 0.3), draw(2, 0.3)]])
def test_worst_draw_of_equal_results_is_the_first(draws):
    assert trim_yield.worst_draw(draws).index == 2


def test_failures_keep_their_reason():
    reasons = {draw.index: trim_yield.failure_reason(draw) for draw in DRAWS}
    assert reasons[4] == "op_code32.sp: ngspice exited with 1"
    assert "beyond 0.5 mV at code 12" in reasons[2]
    assert "end of the code range" in reasons[6]
    assert reasons[5] == ""


def test_no_trimmed_draw_fails():
    with pytest.raises(YieldError):
        trim_yield.worst_draw([Draw(0, {}, failure="no result")])


# integrator error

def test_integrator_error_by_hand():
    error = trim_yield.integrator_error_v(0.1e-6)
    assert error == pytest.approx(3.875e-3)
    assert trim_yield.swing_share(error) == pytest.approx(0.00775)
    assert trim_yield.SWING_V == pytest.approx(0.5)


# transistor run outputs

def test_figure_of_a_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("offset_before_mv = -2.3125\noffset_after_mv = 0.11\n")
    assert trim_yield.read_figure(path, "offset_before_mv") == pytest.approx(-2.3125)


@pytest.mark.parametrize("text", ["", "offset_after_mv = 0.1\n", "offset_before_mv = nan\n",
                                  "offset_before_mv = 1.2 mV\n", "offset_before_mv = 1\noffset_before_mv = 2\n"])
def test_garbled_figure_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(YieldError):
        trim_yield.read_figure(path, "offset_before_mv")


def test_missing_log_fails(tmp_path):
    with pytest.raises(YieldError, match="cannot read"):
        trim_yield.read_figure(tmp_path / "run.log", "z_offset_ua")


PARAMETERS = (".param vdd=3.3 yv=1.5 y_ref=1.5 i_supply=0.7m\n"
              + "".join(f".param {name}=1.5e-3\n" for name in trim_yield.PARAMETERS) + ".temp 27\n")


def test_model_parameters(tmp_path):
    path = tmp_path / "model_parameters.spice"
    path.write_text(PARAMETERS)
    parameters = trim_yield.read_parameters(path)
    assert sorted(parameters) == sorted(trim_yield.PARAMETERS)
    assert parameters["iz0"] == pytest.approx(1.5e-3)


@pytest.mark.parametrize("text, message", [
    (PARAMETERS.replace(".param iz0=1.5e-3\n", ""), "no value for iz0"),
    (PARAMETERS.replace("w3=1.5e-3", "w3=1.5e-3x"), "not a number"),
    (PARAMETERS.replace(".temp 27", ".temp 125"), "expected 3.3 V and 27 C"),
    (PARAMETERS.replace(".temp 27\n", ""), "expected 3.3 V and 27 C"),
    (PARAMETERS + "garbage\n", "not a .param line"),
])
def test_garbled_model_parameters_fail(tmp_path, text, message):
    path = tmp_path / "model_parameters.spice"
    path.write_text(text)
    with pytest.raises(YieldError, match=message):
        trim_yield.read_parameters(path)


OUTPUT = """\
trim tt mismatch: offset_before_mv=-4.4917..5.2311(sigma 2.33), trim_code=20..45(sigma 4.1)
zoffset tt mismatch: 2 of 25 runs failed: ngspice error; see build/yield/zoffset/spec/zoffset/tt_sample_3/run.log
model tt: vos_mv=-0.0077665, iz0_ua=-0.0093176
"""


def test_printed_figures():
    assert trim_yield.printed_figure(OUTPUT, "trim tt mismatch", "offset_before_mv") == (-4.4917, 5.2311, 2.33)
    assert trim_yield.printed_figure(OUTPUT, "model tt", "iz0_ua") == pytest.approx(-0.0093176)


@pytest.mark.parametrize("label, name", [("zoffset tt mismatch", "z_offset_ua"),
                                         ("trimdac tt mismatch", "low_mv"),
                                         ("trim tt mismatch", "offset_after_mv")])
def test_failed_or_missing_group_fails(label, name):
    with pytest.raises(YieldError):
        trim_yield.printed_figure(OUTPUT, label, name)


def test_folders_must_match_what_signoff_printed():
    values = list(numpy.linspace(-4.4917, 5.2311, 25))
    sigma = f"{numpy.std(values, ddof=1):.3g}"
    text = f"trim tt mismatch: offset_before_mv=-4.4917..5.2311(sigma {sigma})\n"
    trim_yield.check_spread(values, text, "trim tt mismatch", "offset_before_mv")
    with pytest.raises(YieldError, match="signoff printed"):
        trim_yield.check_spread(values[:-1] + [5.3], text, "trim tt mismatch", "offset_before_mv")


# record

def test_record_lists_every_failing_draw(tmp_path):
    transistors = trim_yield.Transistors([1.0, -2.0, 0.5], numpy.array([WEIGHTS_MV, WEIGHTS_MV, WEIGHTS_MV]),
                                         [0.1, -0.05, 0.02])
    nominal = {"vos": 0.0, "iz0": 1e-8, **{f"w{bit}": weight * 1e-3 for bit, weight in enumerate(WEIGHTS_MV)}}
    record = {"revision": ("1234abc", False), "date": "2000-01-01", "transistors": transistors,
              "nominal": nominal, "draws": DRAWS, "config": Path("build/yield/ccii_yield.toml"),
              "schematics": ("trimdac, zclamp", "trimdac, zclamp")}
    path = tmp_path / "trim_yield.rst"
    trim_yield.write_record(record, path)
    text = path.read_text()
    assert "Written by tools/trim_yield.py (``make yield``) on 2000-01-01 at revision 1234abc" in text
    assert "4 of 7 draws (57.1 %)" in text
    assert "1 of the draws failed to simulate" in text
    assert "The worst draw is 0006, trimmed to code 63" in text
    failing = text.split("Failing draws")[1]
    for index in ("0002", "0004", "0006"):
        assert f"   * - {index}" in failing
    assert "ngspice exited with 1" in failing
