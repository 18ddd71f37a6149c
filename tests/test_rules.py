"""layout/rules.py on the gds cases that tools/make_rule_cases.py writes into tests/cases/"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PYTHON = sys.executable


@pytest.fixture(scope="module", autouse=True)
def cases():
    # the cases are written afresh, gds is never committed
    subprocess.run([PYTHON, str(ROOT / "tools" / "make_rule_cases.py"), str(CASES)], check=True, timeout=120)


def run(*names):
    paths = [str(CASES / f"rules_{name}.gds") if not name.startswith("/") else name for name in names]
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "rules.py"), *paths],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def farthest(output):
    found = re.findall(r"farthest N\+ outside a well ([0-9.]+) um", output)
    assert len(found) == 1, output
    return float(found[0])


def test_lub_known_distance():
    code, output = run("lub_legal")
    assert code == 0, output
    assert 9.95 <= farthest(output) <= 10.1


def test_lub_over_limit_fails():
    code, output = run("lub_far")
    assert code == 1
    assert 24.9 <= farthest(output) <= 25.1
    assert "beyond 20 um" in output


@pytest.mark.parametrize("name", ["lub_near_far", "lub_far_near"])
def test_lub_takes_the_farthest_in_either_order(name):
    code, output = run(name)
    assert code == 0, output
    assert 12.95 <= farthest(output) <= 13.1


def test_lub_ignores_n_plus_in_a_well():
    code, output = run("lub_in_well")
    assert code == 0, output
    assert "no N+ outside a well" in output


@pytest.mark.parametrize("name,rule,fails", [
    ("m1_legal", "Metal1 space 0.22", False),
    ("m1_close", "Metal1 space 0.22", True),
    ("m1_narrow", "Metal1 space 0.22", False),
    ("m1_short", "Metal1 space 0.22", False),
    ("m2_legal", "Metal2 space 0.24", False),
    ("m2_close", "Metal2 space 0.24", True),
    ("m3_wide_legal", "Metal3 space 0.6", False),
    ("m3_wide_close", "Metal3 space 0.6", True),
    ("tm2_legal", "TopMetal2 space 5", False),
    ("tm2_close", "TopMetal2 space 5", True),
])
def test_wide_metal_spacing(name, rule, fails):
    code, output = run(name)
    line = next(line for line in output.splitlines() if rule in line)
    assert code == (1 if fails else 0), output
    assert ("violations" in line) == fails, line


def test_one_violation_fails_a_run_of_several_files():
    code, output = run("m1_legal", "m2_close", "lub_legal")
    assert code == 1
    assert output.strip().endswith("rules: FAIL")


@pytest.mark.parametrize("name,says", [
    ("/nonexistent/cell.gds", "cannot read"),
    ("garbled", "cannot read"),
    ("no_activ", "no Activ"),
])
def test_unreadable_input_fails(name, says):
    code, output = run(name)
    assert code == 1
    assert says in output


def test_no_file_given_fails():
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "rules.py")], capture_output=True, text=True)
    assert result.returncode != 0
