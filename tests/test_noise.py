import shutil
from pathlib import Path

import pytest

from measure import MeasureError, main
from measure.noise import contributions, describe, device_totals, instance_path, read_raw, read_subcircuits

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "noise_known.raw"

# noise_known.raw: 1.7 pA/rtHz at the input, a transfer of 2000 V/A, and three devices of 1.2, 0.9 and 0.8
EXPECTED = [("n.xcore.x1.nsg13_hv_nmos", 1.2e-12), ("rshunt", 0.9e-12), ("n.xcore.x2.nr1", 0.8e-12)]


def test_known_contributions():
    parts, total = contributions(read_raw(KNOWN))
    assert total == pytest.approx(1.7e-12, rel=1e-9)
    assert [name for name, _ in parts] == [name for name, _ in EXPECTED]
    for (_, value), (_, expected) in zip(parts, EXPECTED):
        assert value == pytest.approx(expected, rel=1e-6)


def test_totals_leave_out_components():
    names = read_raw(KNOWN)
    assert sorted(device_totals(names)) == sorted(f"onoise_{name}" for name, _ in EXPECTED)


def test_repeated_name_is_kept_apart():
    vectors = read_raw(KNOWN)
    assert vectors["onoise_n.xcore.x1.nsg13_hv_nmos_flicker"] == [0.0]
    assert vectors["onoise_n.xcore.x1.nsg13_hv_nmos_flicker (2)"] == [1e-10]


def swapped(text, first, second):
    """The raw text with the values of two variables exchanged."""
    head, values = text.split("Values:\n")
    lines = values.splitlines()
    lines[first], lines[second] = "\t" + lines[second].strip(), "\t" + lines[first].strip()
    return head + "Values:\n" + "\n".join(lines) + "\n"


def test_largest_first_in_both_orders(tmp_path):
    # the first device and the resistor exchange their values, so the order of the file is reversed
    path = tmp_path / "swapped.raw"
    path.write_text(swapped(KNOWN.read_text(), 2, 7))
    parts, _ = contributions(read_raw(path))
    assert [name for name, _ in parts] == ["rshunt", "n.xcore.x1.nsg13_hv_nmos", "n.xcore.x2.nr1"]
    assert parts[0][1] == pytest.approx(1.2e-12, rel=1e-6)


def edited(tmp_path, old, new):
    path = tmp_path / "case.raw"
    text = KNOWN.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    # a device left out: the rest no longer add up to the input noise
    ("\t7\tonoise_rshunt\tvoltage-density", "\t7\tother_rshunt\tvoltage-density", "add up"),
    # the output noise twice the devices' own
    ("\t3.400000000000000e-09", "\t6.800000000000000e-09", "add up"),
    ("\t1.600000000000000e-09\n\t1.800000000000000e-09", "\t1.6e-09x\n\t1.800000000000000e-09", "not a value"),
    ("No. Points: 1", "No. Points: 2", "values"),
    ("No. Variables: 9", "No. Variables: nine", "count"),
    ("Values:\n", "", "Values"),
    ("\t1\tinoise_spectrum\tcurrent-density", "\t1\tinput_spectrum\tcurrent-density", "inoise_spectrum"),
    (" 0\t1.000000000000000e+06", " 0\t2.000000000000000e+06", "1 %"),
    ("\t8\tonoise_spectrum\tvoltage-density", "\t9\tonoise_spectrum\tvoltage-density", "variable line"),
])
def test_garbled_raw_fails(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=message):
        contributions(read_raw(edited(tmp_path, old, new)))


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(KNOWN.read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasureError, match="values"):
        read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_device_described_from_its_cell():
    cells = read_subcircuits([(CASES / "noise_cell.sp").read_text()])
    assert instance_path("n.xcore.x1.nsg13_hv_nmos") == ["xcore", "x1"]
    assert describe(["xcore", "x1"], cells) == "sg13_hv_nmos w=20u l=2u ng=4 m=1 nets s g vss vss"
    assert describe(["xcore", "x2"], cells) == "rppd w=2u l=40u m=1 nets s vss vss"
    assert describe(["rshunt"], cells) == "1meg nets out 0"
    assert describe(["xcore", "x9"], cells) == "not found in the netlist"


def test_bench_prints_the_list(capsys, tmp_path):
    shutil.copy(KNOWN, tmp_path / "noise_parts.raw")
    shutil.copy(CASES / "noise_cell.sp", tmp_path / "run.sp")
    assert main(["noise"], {"SIGNOFF_DIR": str(tmp_path)}) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "3 of 3 devices, 100 % of the noise power" in lines[0]
    assert lines[1].split()[:2] == ["1.200", "xcore.x1"]
    assert lines[2].split()[:2] == ["0.900", "rshunt"]


def test_bench_without_raw_prints_no_list(capsys, tmp_path):
    assert main(["noise"], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert capsys.readouterr().out.startswith("error:")
