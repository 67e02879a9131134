"""Digital node histories printed by ngspice `eprint`."""

from pathlib import Path

import numpy as np

LEVELS = {"0": 0, "1": 1, "U": -1, "X": -1}


def read_events(path, names):
    """Event times and the level of every named node after each event (0, 1, or -1 for unknown)."""
    path = Path(path)
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Time or Step")
    except ValueError:
        raise ValueError(f"{path}: no eprint table") from None

    found = []
    row = start + 1
    while row < len(lines) and lines[row].strip():
        found.append(lines[row].strip())
        row += 1
    if found != list(names):
        raise ValueError(f"{path}: nodes {found} do not match the requested {list(names)}")

    times, levels = [], []
    for number, text in enumerate(lines[row:], row + 1):
        fields = text.split()
        if not fields:
            continue
        if fields[0].startswith("*"):
            break
        if len(fields) != len(names) + 1:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(names) + 1} expected")
        try:
            times.append(float(fields[0]))
        except ValueError:
            raise ValueError(f"{path}:{number}: time {fields[0]!r} is not a number") from None
        try:
            levels.append([LEVELS[field[0]] for field in fields[1:]])
        except KeyError:
            raise ValueError(f"{path}:{number}: unknown level in {fields[1:]}") from None

    if not times:
        raise ValueError(f"{path}: no events")
    times = np.array(times)
    if np.any(np.diff(times) < 0):
        raise ValueError(f"{path}: event times go backwards")
    levels = np.array(levels)
    return times, {name: levels[:, i] for i, name in enumerate(names)}


def rises(times, level):
    """Times where a node goes to 1 from any other level."""
    high = level == 1
    return times[1:][high[1:] & ~high[:-1]]


def falls(times, level):
    """Times where a node goes to 0 from any other level."""
    low = level == 0
    return times[1:][low[1:] & ~low[:-1]]


def value_at(times, bits, when):
    """Unsigned value of a bus (least significant bit first) after the last event at or before when."""
    index = np.searchsorted(times, when, side="right") - 1
    if index < 0:
        raise ValueError(f"no event at or before {when:.6e} s")
    value = 0
    for weight, level in enumerate(bits):
        if level[index] < 0:
            raise ValueError(f"bus bit {weight} is unknown at {when:.6e} s")
        value |= int(level[index]) << weight
    return value
