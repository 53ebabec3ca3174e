# ----------------------------------------------------------------------------
# test_kit_rules.py  LU.b and wide-line spacing on known layouts
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from rule_layouts import CASES, draw  # noqa: E402

SCRIPT = ROOT / "layout" / "kit_rules.py"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    return found


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(tmp_path, name):
    boxes, expected = CASES[name]
    result = run(draw(tmp_path / f"{name}.gds", boxes))
    found = figures(result.stdout)
    for figure, count in expected.items():
        assert found[figure] == count, result.stdout + result.stderr
    assert result.returncode == (1 if any(expected.values()) else 0)


def test_missing_gds(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_unreadable_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    result = run(path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
