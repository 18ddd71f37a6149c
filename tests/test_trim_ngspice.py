import os
import shutil
from pathlib import Path

import pytest

from trim import LogError, SimulationError, prepare_dir, read_offset, run_ngspice
from trim.bench import temperature_line

CASES = Path(__file__).parent / "cases"


def copy_deck(name, workdir):
    prepare_dir(workdir)
    return Path(shutil.copy(CASES / name, workdir))


def offset_line(log):
    return [line for line in log.read_text().splitlines() if line.startswith("offset_mv")]


def test_good_deck(tmp_path):
    log = run_ngspice(copy_deck("trim_good.sp", tmp_path))
    assert read_offset(log, 27.0) == pytest.approx(0.1)
    assert offset_line(log) == offset_line(CASES / "trim_good.log")


@pytest.mark.parametrize("name", [
    "trim_unknown_subckt.sp",
    "trim_missing_vector.sp",
    "trim_timestep.sp",
    "trim_speed_of_light.sp",
    "trim_two_offsets.sp",
    "trim_nan.sp",
])
def test_failing_deck(tmp_path, name):
    deck = copy_deck(name, tmp_path)
    with pytest.raises((SimulationError, LogError)):
        read_offset(run_ngspice(deck))


def test_timeout(tmp_path):
    with pytest.raises(SimulationError, match="no result within"):
        run_ngspice(copy_deck("trim_slow.sp", tmp_path), timeout=1)


def write_header(path, seed=7):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the PDK"
    models = Path(root, "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib")
    path.write_text(f".lib {models} mos_tt_mismatch\n.option seed={seed}\n.temp 27\n"
                    ".param vdd=3.3\n")
    return path


def run_probe(workdir, header, circuit, override=""):
    workdir.mkdir()
    prepare_dir(workdir)
    deck = workdir / "probe.sp"
    deck.write_text(f"probe\n.include {header}\n{override}\n{circuit[0]}\n.control\n"
                    f"set num_threads=1\nop\nlet offset_mv = {circuit[1]}\nprint offset_mv\n"
                    ".endc\n.end\n")
    return run_ngspice(deck)


# 1 mA into 1 kOhm with tc1 = 1 %/K reads 0 mV at 27 C
RESISTOR = ("ir 0 r 1m\nr1 r 0 1k tc1=0.01", "(v(r)-1)*1000")


@pytest.mark.parametrize("temperature, offset", [(None, 0.0), (-40.0, -670.0), (125.0, 980.0)])
def test_temperature_override(tmp_path, temperature, offset):
    header = write_header(tmp_path / "header.spice")
    log = run_probe(tmp_path / "run", header, RESISTOR, temperature_line(temperature))
    expected = 27.0 if temperature is None else temperature
    assert read_offset(log, expected) == pytest.approx(offset, abs=1e-3)


def test_options_temp_does_not_override(tmp_path):
    header = write_header(tmp_path / "header.spice")
    log = run_probe(tmp_path / "run", header, RESISTOR, ".options temp=-40")
    assert read_offset(log, 27.0) == pytest.approx(0.0, abs=1e-3)


PAIR = ("vdd vdd 0 {vdd}\n"
        "id1 vdd d1 10u\nxm1 d1 d1 0 0 sg13_hv_nmos w=1u l=0.5u\n"
        "id2 vdd d2 10u\nxm2 d2 d2 0 0 sg13_hv_nmos w=1u l=0.5u", "(v(d1)-v(d2))*1000")


def test_mismatch_repeats_with_seed(tmp_path):
    header = write_header(tmp_path / "header.spice")
    first = run_probe(tmp_path / "first", header, PAIR)
    second = run_probe(tmp_path / "second", header, PAIR)
    explicit = run_probe(tmp_path / "explicit", header, PAIR, temperature_line(27.0))
    assert offset_line(first) == offset_line(second) == offset_line(explicit)
    assert abs(read_offset(first, 27.0)) > 0.01

    other = run_probe(tmp_path / "other", write_header(tmp_path / "other.spice", seed=8), PAIR)
    assert offset_line(other) != offset_line(first)
