"""The fine guard, gear and trim limit, read from the logic's package so that no bench or model
holds a copy."""

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "kawa_pkg.sv"


def read(path=PACKAGE):
    """GUARD, GEAR_STEPS and TRIM_LIMIT of the package at path, as integers."""
    text = Path(path).read_text()
    values = {}
    for name in ("GUARD", "GEAR_STEPS"):
        found = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: expected one integer localparam {name}, found {len(found)}")
        values[name] = int(found[0])
    limit = re.findall(r"^\s*localparam\s+int\s+TRIM_LIMIT\s*=\s*GUARD\s*-\s*2\s*-\s*GEAR_STEPS\s*;", text, re.M)
    if len(limit) != 1:
        raise ValueError(f"{path}: TRIM_LIMIT is not GUARD - 2 - GEAR_STEPS")
    values["TRIM_LIMIT"] = values["GUARD"] - 2 - values["GEAR_STEPS"]
    if not 0 < values["TRIM_LIMIT"] < values["GUARD"] < 64:
        raise ValueError(f"{path}: guard {values['GUARD']} and gear {values['GEAR_STEPS']} leave no trim window")
    return values


_values = read()
GUARD = _values["GUARD"]
GEAR_STEPS = _values["GEAR_STEPS"]
TRIM_LIMIT = _values["TRIM_LIMIT"]
