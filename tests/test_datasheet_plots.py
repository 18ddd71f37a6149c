import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import datasheet_plots  # noqa: E402
from datasheet_plots import DatasheetError, Run  # noqa: E402

OUTPUT = """\
pm tt: crossover=4.7911e+07..1.761e+08, phase_at_crossover=-140.8..-124.08, pm_deg=55.394..55.916, pm_photodiode_deg=39.204..40.962
row phase_margin, met on the schematic: 55.3939 deg (at least 50) at tt; 2 values from 55.394 to 55.916
pm ss_hot: pm_deg=54.392..55.46
Not a sign-off. Schematic of convey_bias, trimdac, zclamp, follower_load; runs in build/datasheet/pm_tt/spec
"""


def sweep(low, high, per_decade):
    points = round(per_decade * math.log10(high / low))
    return [low * 10 ** (index / per_decade) for index in range(points + 1)]


def test_figures_keep_ranges_and_conditions():
    figures = datasheet_plots.parse_figures("pm", "tt", OUTPUT)
    assert set(figures) == {""}
    assert figures[""]["pm_deg"] == (55.394, 55.916)
    assert figures[""]["crossover"] == (4.7911e7, 1.761e8)
    trim = datasheet_plots.parse_figures("trimdac", "tt", "trimdac tt temp=27 vdd=3.3: low_mv=-19.736\n")
    assert trim == {"temp=27 vdd=3.3": {"low_mv": (-19.736, -19.736)}}


def test_garbled_figure_fails():
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet_plots.parse_figures("pm", "tt", "pm tt: pm_deg=nan\n")


def test_run_without_its_figures_fails(tmp_path):
    run = Run("pm", "tt", tmp_path)
    with pytest.raises(DatasheetError, match="no figure printed"):
        datasheet_plots.check_run(run, "ngspice: error\n")
    with pytest.raises(DatasheetError, match="no figure pm_photodiode_deg"):
        datasheet_plots.check_run(run, "pm tt: pm_deg=55\nNot a sign-off. Schematic of trimdac; runs in x\n")


def test_drawn_cell_from_its_schematic_fails(tmp_path):
    text = "pm tt: pm_deg=55, pm_photodiode_deg=39\nNot a sign-off. Schematic of fcs_gain, trimdac; runs in x\n"
    with pytest.raises(DatasheetError, match="fcs_gain simulated from the schematic"):
        datasheet_plots.check_run(Run("pm", "tt", tmp_path), text)


def test_bandwidth_of_one_pole():
    frequency = sweep(1e4, 2e9, 40)
    transfer = [-1 / (1 + 1j * f / 120e6) for f in frequency]
    f_3db, level = datasheet_plots.bandwidth(frequency, transfer)
    assert f_3db == pytest.approx(120e6, rel=2e-3)
    assert level == pytest.approx(-3.0103, abs=1e-3)


def test_plotted_reading_against_printed_figure():
    datasheet_plots.agree("margin", 55.9, (55.394, 55.916))
    datasheet_plots.agree("bandwidth", 300.19e6 * (1 + 1e-4) / 1e6, (300.19, 300.19))
    with pytest.raises(DatasheetError, match="plotted 54"):
        datasheet_plots.agree("margin", 54.0, (55.394, 55.916))


def test_read_times_of_the_channel_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("meas tran zbefore find v(z) at=245n\nmeas tran zafter find v(z) at=401n\n")
    assert datasheet_plots.read_times(deck) == pytest.approx({"zbefore": 245e-9, "zafter": 401e-9})
    deck.write_text("meas tran zbefore find v(z) at=245n\n")
    with pytest.raises(DatasheetError, match="zafter"):
        datasheet_plots.read_times(deck)


def test_cells_side_by_side_at_one_scale():
    lefts = datasheet_plots.placements([(41.8, 75.3), (58.6, 79.8), (136.0, 114.9)], 30)
    assert lefts == pytest.approx([0, 71.8, 160.4])
