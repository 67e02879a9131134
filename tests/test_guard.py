import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import guard  # noqa: E402

PACKAGE = """package kawa_pkg;
    localparam int GUARD = {guard};
    localparam int GEAR_STEPS = {gear};
    localparam int TRIM_LIMIT = GUARD - 2 - GEAR_STEPS;
endpackage
"""


def write(tmp_path, text):
    path = tmp_path / "kawa_pkg.sv"
    path.write_text(text)
    return path


def test_values_follow_the_package(tmp_path):
    values = guard.read(write(tmp_path, PACKAGE.format(guard=17, gear=3)))
    assert values == {"GUARD": 17, "GEAR_STEPS": 3, "TRIM_LIMIT": 12}


def test_project_package_is_consistent():
    assert guard.TRIM_LIMIT == guard.GUARD - 2 - guard.GEAR_STEPS
    assert guard.read() == {"GUARD": guard.GUARD, "GEAR_STEPS": guard.GEAR_STEPS, "TRIM_LIMIT": guard.TRIM_LIMIT}


def test_missing_package_fails(tmp_path):
    with pytest.raises(OSError):
        guard.read(tmp_path / "absent.sv")


@pytest.mark.parametrize("text", [
    PACKAGE.format(guard="twelve", gear=4),
    PACKAGE.format(guard=12, gear=4) + "    localparam int GUARD = 14;\n",
    PACKAGE.format(guard=12, gear=4).replace("GUARD - 2 - GEAR_STEPS", "GUARD - 6"),
    PACKAGE.format(guard=6, gear=4),
    "",
])
def test_garbled_package_fails(tmp_path, text):
    with pytest.raises(ValueError):
        guard.read(write(tmp_path, text))
