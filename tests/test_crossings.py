import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossings  # noqa: E402

OUTPUT = """\
rx ss_cold_y145: rx_ohm=20.539, rx_ohm=18.824
rx ss_cold_y155: rx_ohm=99
row rx, met on the schematic: 20.53937 Ohm (at most 30) at ss_cold_y145
row current_gain, missed on the schematic: -0.9 A/A (at least -1.01, at most -0.99) at ss_cold_y145
Not a sign-off.
"""


def test_parse_takes_its_own_corner_and_every_row():
    figures, rows = crossings.parse("rx", "ss_cold_y145", OUTPUT)
    assert figures == ["rx_ohm=20.539, rx_ohm=18.824"]
    assert rows[0].startswith("rx, met on")
    assert rows[1].startswith("current_gain, missed on")
    assert len(rows) == 2


def test_parse_keeps_fixed_conditions():
    text = "trimdac ss_hot temp=27 vdd=3.3: max_step_mv=0.66\ntrimdac ss_hot_bcs: max_step_mv=9\n"
    figures, _ = crossings.parse("trimdac", "ss_hot", text)
    assert figures == ["temp=27 vdd=3.3 max_step_mv=0.66"]


def test_parse_of_other_bench_finds_no_figure():
    figures, _ = crossings.parse("ai", "ss_cold_y145", OUTPUT)
    assert figures == []


def fake_run(stdout, returncode):
    def run(command, capture_output, text):
        return subprocess.CompletedProcess(command, returncode, stdout, "ngspice: Error: something")
    return run


def test_missed_row_keeps_its_figures(monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", fake_run(OUTPUT, 1))
    _, results = crossings.run_bench("rx", [{"name": "ss_cold_y145"}])
    corner, figures, rows = results[0]
    assert figures and not any(row.startswith("no figure") for row in rows)


def test_run_without_figures_is_flagged(monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", fake_run("", 1))
    _, results = crossings.run_bench("rx", [{"name": "ss_cold_y145"}])
    corner, figures, rows = results[0]
    assert figures == []
    assert rows[0].startswith("no figure printed (exit 1)")
    assert "ngspice: Error" in rows[0]
