import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table  # noqa: E402
from datasheet_table import TableError, read_values, table, typical, worst  # noqa: E402

BOTH = {"name": "gain", "min": -1.01, "max": -0.99}
LOW = {"name": "margin", "min": 45}
HIGH = {"name": "noise", "max": 10}


@pytest.mark.parametrize("row, points, expected", [
    (LOW, [("tt", 50.0), ("ss_hot", 37.1), ("ff_cold", 40.7)], ("ss_hot", 37.1)),
    (HIGH, [("tt", 6.0), ("ss_hot", 6.5)], ("ss_hot", 6.5)),
    (BOTH, [("tt", -1.0001), ("ss_hot", -0.9995), ("ff_cold", -1.0089)], ("ff_cold", -1.0089)),
    (BOTH, [("tt", -1.0001), ("ss_hot", -0.9905), ("ff_cold", -1.0089)], ("ss_hot", -0.9905)),
])
def test_worst_in_both_orders(row, points, expected):
    assert worst(row, points) == expected
    assert worst(row, points[::-1]) == expected


def test_typical_is_the_tt_values():
    assert typical([("tt", 19.0), ("ss_hot", 28.1), ("tt", 20.7)]) == "19 to 20.7"
    assert typical([("tt temp=27 vdd=3.3", 0.62), ("ss_hot temp=27 vdd=3.3", 0.66)]) == "0.62"
    assert typical([("ss_hot", 6.5)]) == "not run at tt"


def write_csv(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        read_values(tmp_path / "none.csv")
    with pytest.raises(TableError, match="not a number"):
        read_values(write_csv(tmp_path / "values.csv", ["rx,tt,19.x,Ohm,schematic"]))
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(TableError, match="not a values.csv"):
        read_values(tmp_path / "other.csv")


def test_missed_row_needs_a_reason(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("ccii:spec:margin  37 deg at ss_hot, three attempts\n")
    monkeypatch.setattr(datasheet_table, "PENDING", pending)
    text = table([LOW, HIGH], {"margin": [("ss_hot", 37.0)], "noise": [("ss_hot", 6.5)]}, "a run")
    assert "37 deg at ss_hot, three attempts" in text
    pending.write_text("")
    with pytest.raises(TableError, match="not on the pending list"):
        table([LOW], {"margin": [("ss_hot", 37.0)]}, "a run")


def test_row_without_a_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_table, "PENDING", tmp_path / "pending")
    (tmp_path / "pending").write_text("")
    with pytest.raises(TableError, match="no value"):
        table([LOW], {}, "a run")
