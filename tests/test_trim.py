import re
import shutil
from pathlib import Path

import pytest

from trim import (LogError, TrimResult, deck_name, format_figures, main, read_offset,
                  render_deck, run_sample, search_code, worst_sample)
from trim import bench as trim_bench
from trim.nodeset import write_nodeset

CASES = Path(__file__).parent / "cases"
EPSILON = 1e-9


def linear(offset0, step, calls=None):
    def measure(code):
        assert 0 <= code <= 63
        if calls is not None:
            calls.append(code)
        return offset0 + step * (code - 32)

    return measure


# sar search

RECOVERY = [
    (3.1, 0.55, 26),
    (-2.3, 0.55, 36),
    (0.0, 0.55, 32),
    (0.4, 0.55, 31),
    (-7.77, 0.55, 46),
    (12.0, 0.55, 10),
    (-16.2, 0.55, 61),
    (4.3, 1.0, 28),
    (-9.6, 1.0, 42),
    (0.2, 1.0, 32),
]


@pytest.mark.parametrize("offset0, step, code", RECOVERY)
def test_search_recovers_offset(offset0, step, code):
    result = search_code(linear(offset0, step))
    assert result.code == code
    assert abs(result.offset_after_mv) <= step / 2 + EPSILON
    assert result.offset_before_mv == pytest.approx(offset0)


# a search with its sign swapped must fail the assert above
@pytest.mark.parametrize("offset0, step, code", [case for case in RECOVERY if case[0]])
def test_search_catches_swapped_sign(offset0, step, code):
    result = search_code(linear(offset0, -step))
    assert result.code != code
    assert abs(result.offset_after_mv) > step / 2 + EPSILON


@pytest.mark.parametrize("offset0, code", [(25.0, 0), (-25.0, 63)])
def test_search_clamps_at_range_ends(offset0, code):
    assert search_code(linear(offset0, 0.55)).code == code


@pytest.mark.parametrize("target", range(64))
def test_search_measures_at_most_nine_points(target):
    calls = []
    result = search_code(linear(0.55 * (32 - target) + 0.1, 0.55, calls))
    assert calls[0] == 32
    assert len(calls) == len(set(calls)) == result.measurements
    assert len(calls) <= 9


# worst sample

def sample(after):
    return TrimResult(code=32, offset_before_mv=1.0, offset_after_mv=after, measurements=8)


def test_worst_sample_any_order():
    small, large = sample(0.1), sample(-0.3)
    assert worst_sample([small, large]) is large
    assert worst_sample([large, small]) is large

    negative, positive = sample(-0.25), sample(0.2)
    assert worst_sample([negative, positive]) is negative
    assert worst_sample([positive, negative]) is negative

    low, high = sample(-0.3), sample(0.3)
    assert worst_sample([low, high]) is worst_sample([high, low])


def test_worst_sample_needs_samples():
    with pytest.raises(ValueError):
        worst_sample([])


# log reader

def test_good_log():
    assert read_offset(CASES / "trim_good.log") == pytest.approx(0.1)
    assert read_offset(CASES / "trim_good.log", 27.0) == pytest.approx(0.1)


def test_log_at_wrong_temperature():
    with pytest.raises(LogError, match="expected -40 C"):
        read_offset(CASES / "trim_good.log", -40.0)


@pytest.mark.parametrize("name", [
    "trim_missing.log",
    "trim_empty.log",
    "trim_no_offset.log",
    "trim_two_offsets.log",
    "trim_complex.log",
    "trim_nan.log",
    "trim_speed_of_light.log",
    "trim_missing_vector.log",
    "trim_unknown_subckt.log",
    "trim_missing_model.log",
    "trim_timestep.log",
])
def test_bad_log_raises(name):
    with pytest.raises(LogError):
        read_offset(CASES / name)


def test_garbled_value(tmp_path):
    text = (CASES / "trim_good.log").read_text()
    for value in ("1.0000O0e-01", "nan", "inf", "1_000", ""):
        log = tmp_path / "garbled.log"
        log.write_text(text.replace("1.000000e-01", value))
        with pytest.raises(LogError):
            read_offset(log)


# deck

def test_deck_names():
    assert deck_name(5) == "op_code05.sp"
    assert deck_name(47, -40.0) == "op_code47_tm40.sp"
    assert deck_name(47, 125.0) == "op_code47_t125.sp"


def test_deck_drives_the_code():
    deck = render_deck(37, "/signoff/header.spice", "/signoff/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "trim operating point"
    assert lines[1:3] == [".include /signoff/header.spice", ".include /signoff/cells.spice"]
    assert "xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core" in lines
    levels = {line.split()[0]: line.split()[3] for line in lines if re.match(r"vt\d ", line)}
    assert levels == {"vt5": "{vdd}", "vt4": "0", "vt3": "0", "vt2": "{vdd}", "vt1": "0",
                      "vt0": "{vdd}"}
    assert not any(line.startswith(".temp") for line in lines)
    assert "$" not in deck


def test_deck_temperature_follows_the_includes():
    lines = render_deck(0, "/h.spice", "/n.spice", -40.0).splitlines()
    last_include = max(index for index, line in enumerate(lines) if line.startswith(".include"))
    assert lines[last_include + 1] == ".temp -40"


def test_deck_rejects_bad_code():
    with pytest.raises(ValueError):
        render_deck(64, "/h.spice", "/n.spice")


# sample procedure and figures

def test_run_sample_and_figures():
    temperatures = []

    def measure(code, temperature):
        temperatures.append(temperature)
        drift = 0.0 if temperature is None else 0.004 * (temperature - 27.0)
        return -6.2 + 0.55 * (code - 32) + drift

    result = run_sample(measure)
    assert result.code == 43
    assert result.offset_after_mv == pytest.approx(-0.15)
    assert result.drift_mv == pytest.approx(0.418)
    assert temperatures[-2:] == [-40.0, 125.0]
    assert temperatures.count(None) == result.measurements

    text = format_figures(result)
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in text.splitlines())
    assert list(figures) == ["offset_before_mv", "offset_after_mv", "drift_mv", "trim_code"]
    assert float(figures["offset_before_mv"]) == pytest.approx(-6.2)
    assert float(figures["offset_after_mv"]) == pytest.approx(-0.15)
    assert figures["trim_code"] == "43"


def test_command_needs_environment(capsys):
    assert main({}) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER" in captured.err


def test_command_fails_on_missing_header(tmp_path, capsys):
    environ = {"SIGNOFF_HEADER": str(tmp_path / "none.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run")}
    assert main(environ) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_singular_first_attempt_recovered_by_stepping():
    assert read_offset(CASES / "trim_singular_recovered.log", 27.0) == pytest.approx(2.813477)


def test_singular_matrix_not_recovered_fails():
    with pytest.raises(LogError, match="singular matrix"):
        read_offset(CASES / "trim_singular_unrecovered.log", 27.0)


def test_singular_first_attempt_recovered_by_transient_fallback():
    assert read_offset(CASES / "trim_singular_recovered_transient.log", 27.0) == pytest.approx(-0.0595868)


def test_singular_then_transient_fallback_failing_fails(tmp_path):
    text = (CASES / "trim_singular_recovered_transient.log").read_text()
    broken = text.replace("Note: Transient op finished successfully", "Warning: Transient op failed")
    path = tmp_path / "op.log"
    path.write_text(broken)
    with pytest.raises(LogError, match="singular matrix"):
        read_offset(path, 27.0)


# starting guess of the later decks

def test_nodeset_from_an_operating_point(tmp_path):
    out = write_nodeset(CASES / "trim_op.raw", tmp_path / "nodeset.inc")
    assert out.read_text().splitlines() == [".nodeset v(vdd)=3.3", ".nodeset v(xcore.xbias.vb2)=2.25123457",
                                            ".nodeset v(x)=1.49987654"]


@pytest.mark.parametrize("old, new", [
    ("\t1.499876543210000e+00", "\t1.4998x"),
    ("No. Points: 1", "No. Points: 2"),
    ("No. Variables: 5", "No. Variables: 6"),
    ("Values:\n", ""),
    ("\t1.499876543210000e+00", "\tnan"),
])
def test_garbled_operating_point_fails(tmp_path, old, new):
    text = (CASES / "trim_op.raw").read_text()
    assert old in text
    (tmp_path / "op.raw").write_text(text.replace(old, new))
    with pytest.raises(LogError):
        write_nodeset(tmp_path / "op.raw", tmp_path / "nodeset.inc")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(LogError, match="cannot read"):
        write_nodeset(tmp_path / "none.raw", tmp_path / "nodeset.inc")


def test_deck_with_nodeset_includes_it_last():
    lines = render_deck(32, "/h.spice", "/n.spice", None, None, "/w/nodeset.inc", save_raw=True).splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[-1] == ".include /w/nodeset.inc"
    assert "write op_code32.raw all" in lines


def test_later_decks_at_the_trim_temperature_start_from_the_first(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, timeout=None):
        decks.append(deck.read_text())
        shutil.copy(CASES / "trim_op.raw", deck.with_suffix(".raw"))
        log = deck.with_suffix(".log")
        temperature = -40 if "_tm40" in deck.name else 27
        log.write_text(f"Doing analysis at TEMP = {temperature}.000000 and TNOM = 27.000000\n"
                       "offset_mv = 1.000000e-01\n")
        return log

    monkeypatch.setattr(trim_bench, "run_ngspice", fake_run)
    measure = trim_bench.make_measure("/h.spice", "/n.spice", tmp_path, 27.0)
    measure(32)
    measure(48)
    measure(48, -40.0)
    assert "nodeset.inc" not in decks[0]
    assert "write op_code32.raw all" in decks[0]
    assert "write" not in decks[1] and "write" not in decks[2]
    assert f".include {tmp_path / 'nodeset.inc'}" in decks[1]
    assert "nodeset.inc" not in decks[2]
