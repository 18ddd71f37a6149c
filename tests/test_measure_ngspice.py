import math
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import loop_figures, main, settle_figures, staircase_figures

CASES = Path(__file__).parent / "cases"

# values in loop_two_pole.sp, then the data file, figure, r2 and c2 of each run
GM1, R1, C1, GM2, CIN = 1e-3, 1e6, 3e-12, 1e-3, 0.1e-12
LOOP_RUNS = [
    ("pm_10pf_0.txt", "pm_deg", 1e3, 1.5e-12),
    ("pm_10pf_50u.txt", "pm_deg", 500.0, 1.5e-12),
    ("pm_2pf_0.txt", "pm_photodiode_deg", 1e3, 4e-12),
    ("pm_2pf_50u.txt", "pm_photodiode_deg", 500.0, 4e-12),
]


def run_deck(name, folder):
    deck = Path(shutil.copy(CASES / name, folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "error" not in log.lower(), log


def loop_margin(r2, c2):
    gain = GM1 * R1 * GM2 * r2
    first, second = 1 / (R1 * C1), 1 / (r2 * (c2 + CIN))
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain * gain))) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover / (2 * math.pi), margin


def figure_lines(out):
    lines = [line.split(" = ") for line in out.splitlines() if " = " in line]
    return [(name, float(value)) for name, value in lines]


@pytest.fixture(scope="module")
def loop_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    run_deck("loop_two_pole.sp", folder)
    return folder


@pytest.mark.parametrize("name, figure, r2, c2", LOOP_RUNS)
def test_two_pole_loop(loop_folder, name, figure, r2, c2):
    crossover, phase, margin = loop_figures(loop_folder / name)
    expected_crossover, expected_margin = loop_margin(r2, c2)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)


def test_pm_post(capsys, loop_folder):
    assert main(["pm"], {"SIGNOFF_DIR": str(loop_folder)}) == 0
    figures = [(name, value) for name, value in figure_lines(capsys.readouterr().out)
               if name.startswith("pm_")]
    assert [name for name, _ in figures] == [figure for _, figure, _, _ in LOOP_RUNS]
    for (_, value), (_, _, r2, c2) in zip(figures, LOOP_RUNS):
        assert value == pytest.approx(loop_margin(r2, c2)[1], abs=0.05)


def test_pm_post_garbled_run(capsys, loop_folder, tmp_path):
    for name, *_ in LOOP_RUNS:
        shutil.copy(loop_folder / name, tmp_path)
    text = (tmp_path / "pm_2pf_50u.txt").read_text().splitlines(keepends=True)
    (tmp_path / "pm_2pf_50u.txt").write_text("".join(text[:len(text) // 2]))
    assert main(["pm"], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    out = capsys.readouterr().out
    assert out.splitlines()[-1].startswith("error: ")

    # the run before the failed one must not be printed a second time in its place
    assert [name for name, _ in figure_lines(out) if name.startswith("pm_")] == [
        "pm_deg", "pm_deg", "pm_photodiode_deg"]


def test_startup_post(capsys, tmp_path):
    run_deck("startup_exponential.sp", tmp_path)
    assert settle_figures(tmp_path / "startup.txt") == pytest.approx(5e-6 * math.log(100), abs=25e-9)
    assert main(["startup"], {"SIGNOFF_DIR": str(tmp_path)}) == 0
    figures = figure_lines(capsys.readouterr().out)
    assert len(figures) == 1 and figures[0][0] == "settle_us"
    assert figures[0][1] == pytest.approx(5 * math.log(100), abs=0.025)


def test_trimdac_post(capsys, tmp_path):
    run_deck("trimdac_staircase.sp", tmp_path)
    expected = {"low_mv": -17.75, "high_mv": 16.9, "max_step_mv": 0.7, "min_step_mv": 0.4}
    assert staircase_figures(tmp_path / "trimdac.txt") == pytest.approx(expected, abs=1e-6)
    assert main(["trimdac"], {"SIGNOFF_DIR": str(tmp_path)}) == 0
    assert dict(figure_lines(capsys.readouterr().out)) == pytest.approx(expected, abs=1e-6)
