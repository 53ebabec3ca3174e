# ----------------------------------------------------------------------------
# test_check_rules.py  Known answers for the LU.b and wide-line checks
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
SCRIPT = os.path.join(ROOT, "layout", "check_rules.py")


def run(path):
    result = subprocess.run([PYTHON, SCRIPT, str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    subprocess.run([PYTHON, os.path.join(ROOT, "tests", "cases", "rule_layouts.py"), str(folder)],
                   check=True)
    return folder


def figure(text, rule, pattern):
    line = next(line for line in text.splitlines() if line.startswith(rule + " "))
    return re.search(pattern, line).group(1)


def tie_um(text):
    return float(figure(text, "LU.b", r"worst N\+ to tie\s+([0-9.inf]+) um"))


def violations(text, rule):
    return int(figure(text, rule, r"violations (\d+)"))


# ---- LU.b -----------------------------------------------------------------------

def test_tie_near_passes(cases):
    code, text = run(cases / "tie_near.gds")
    assert code == 0, text
    assert abs(tie_um(text) - 14.0) < 0.2


def test_tie_far_fails(cases):
    code, text = run(cases / "tie_far.gds")
    assert code != 0
    assert abs(tie_um(text) - 29.0) < 0.2


@pytest.mark.parametrize("name", ["tie_two_far_first", "tie_two_near_first"])
def test_tie_worst_of_two(cases, name):
    code, text = run(cases / (name + ".gds"))
    assert code == 0, text
    assert abs(tie_um(text) - (19.0 ** 2 + 4.0 ** 2) ** 0.5) < 0.2


def test_tie_in_well_not_judged(cases):
    code, text = run(cases / "tie_far_in_well.gds")
    assert code == 0, text
    assert tie_um(text) == 0.0


def test_tie_needs_contact(cases):
    code, text = run(cases / "tie_without_contact.gds")
    assert code != 0
    assert tie_um(text) == float("inf")


# ---- Wide-line spacing ---------------------------------------------------------

@pytest.mark.parametrize("name, rule, bad", [
    ("m1_wide_space_ok", "M1.e", False),
    ("m1_wide_space_bad", "M1.e", True),
    ("m1_wide_short_run", "M1.e", False),
    ("m1_narrow_lines", "M1.e", False),
    ("m1_huge_space_bad", "M1.f", True),
    ("m2_wide_space_ok", "M2.e", False),
    ("m2_wide_space_bad", "M2.e", True),
    ("tm2_wide_space_ok", "TM2.bR", False),
    ("tm2_wide_space_bad", "TM2.bR", True),
])
def test_wide_spacing(cases, name, rule, bad):
    code, text = run(cases / (name + ".gds"))
    assert (code != 0) == bad, text
    assert (violations(text, rule) > 0) == bad, text


def test_wide_spacing_closest(cases):
    _, text = run(cases / "m1_wide_space_bad.gds")
    assert abs(float(figure(text, "M1.e", r"closest\s+([0-9.]+) um")) - 0.20) < 0.001


# ---- Bad inputs ----------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    code, text = run(tmp_path / "absent.gds")
    assert code != 0
    assert "no layout" in text


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    code, text = run(path)
    assert code != 0
    assert "can't read" in text
