"""Model parameters from the line bench and the detector race at one corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import guard  # noqa: E402
import numpy as np  # noqa: E402

COARSE_BITS = 4
COARSE_MAX = (1 << COARSE_BITS) - 1
FINE_BITS = 7
GUARD = guard.GUARD
TRIM_MID = 16
FINE_MAX = 127


# CAL races each segment against segment 1 at fine 64 before the trims are centred, so a raw trip
# lies within 64 +/- 2 TRIM_LIMIT. Both sides of every carry into bit 4 and above within one code
# more of that are measured at the lock coarse code, so each group of 16 codes there that shares the
# upper bits is measured at both ends.
CARRY_BIT = 4
CAL_REACH = 2 * guard.TRIM_LIMIT + 2


def carry_points(reach=CAL_REACH):
    """Fine codes on both sides of every carry into bit CARRY_BIT and above within 64 +/- reach."""
    window = range(max(64 - reach, 0), min(64 + reach, FINE_MAX) + 1)
    carries = [f for f in window if f + 1 in window and (f ^ (f + 1)) >> CARRY_BIT]
    return tuple(sorted({code for f in carries for code in (f, f + 1)}))


FINE_POINTS = carry_points()


def table_codes():
    """Codes of a full line table: every coarse code at both ends of the fine range."""
    return [(c, f) for c in range(COARSE_MAX + 1) for f in (0, FINE_MAX)]


def lock_codes(centre):
    """Codes a model run measures around the lock coarse code centre.

    Both ends of the fine range at centre and its two neighbours, where the loop searches and
    re-centres, the fine points inside the range at centre, and both ends of the coarse range at fine
    0 for the codes in between."""
    if not 0 <= centre <= COARSE_MAX:
        raise ValueError(f"coarse code {centre} is outside the line")
    around = [c for c in (centre - 1, centre, centre + 1) if 0 <= c <= COARSE_MAX]
    codes = [(0, 0), (COARSE_MAX, 0)] + [(c, f) for c in around for f in (0, FINE_MAX)]
    codes += [(centre, f) for f in FINE_POINTS]
    return list(dict.fromkeys(codes))


def filled(table, centre):
    """A full table and the fine curve at centre from the measured codes.

    An unmeasured coarse code takes its fine-0 delay by linear interpolation between measured codes
    and the fine range of the nearest measured code (the lower of two at equal distance). The curve
    at centre is linear between its measured fine codes. Every measured code keeps its delay."""
    lows = sorted(c for (c, f) in table if f == 0)
    highs = sorted(c for (c, f) in table if f == FINE_MAX and (c, 0) in table)
    if not lows or not highs or (centre, 0) not in table or (centre, FINE_MAX) not in table:
        raise ValueError(f"the table lacks the ends of coarse {centre} or any fine range")
    full = {}
    for c in range(COARSE_MAX + 1):
        low = table.get((c, 0), float(np.interp(c, lows, [table[m, 0] for m in lows])))
        nearest = min(highs, key=lambda m: (abs(m - c), m))
        full[c, 0] = low
        full[c, FINE_MAX] = table.get((c, FINE_MAX), low + table[nearest, FINE_MAX] - table[nearest, 0])
    curve = fine_curve({f: delay for (c, f), delay in table.items() if c == centre})
    return full, curve


def fine_curve(points):
    """Delay at every fine code from the fine codes measured at one coarse code.

    The curve is exact at each measured code and straight between neighbouring ones. Within CAL's
    reach both sides of every carry into bit 4 and above are measured, so a carry moves the curve
    there by its measured step and a wrong upper bit weight reaches every code with that bit. Only
    bits 0 to 3 change between two measured codes there, and the curve runs backwards only where
    the measured codes do. Outside it the curve is straight across one carry of bit 4."""
    needed = (0, *FINE_POINTS, FINE_MAX)
    missing = [f for f in needed if f not in points]
    if missing:
        raise ValueError(f"no delay at fine codes {missing}")
    measured = sorted(f for f in points if 0 <= f <= FINE_MAX)
    values = [points[f] for f in measured]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a fine delay is not finite")
    return {f: points[f] if f in points else float(np.interp(f, measured, values)) for f in range(FINE_MAX + 1)}


def code_line(table, fine_coarse, curve=None):
    """Per-code line from the table codes and the fine curve measured at fine_coarse.

    curve holds the delay at every fine code of fine_coarse, or None for a straight line between
    its ends. Its ends are replaced by the table's own delays, which are measured in a chain as the
    loop runs, so the model follows the table at every measured code.
    """
    missing = [code for code in table_codes() if code not in table]
    if missing:
        raise ValueError(f"no table delay for codes {missing[:4]} ({len(missing)} missing)")
    low = [table[c, 0] for c in range(COARSE_MAX + 1)]
    high = [table[c, FINE_MAX] for c in range(COARSE_MAX + 1)]
    if curve is None:
        curve = {f: low[fine_coarse] + (high[fine_coarse] - low[fine_coarse]) * f / FINE_MAX
                 for f in range(FINE_MAX + 1)}
    absent = [f for f in range(FINE_MAX + 1) if f not in curve]
    if absent:
        raise ValueError(f"no fine delay at coarse {fine_coarse} for fine {absent[:4]} ({len(absent)} missing)")
    measured = [low[fine_coarse]] + [curve[f] for f in range(1, FINE_MAX)] + [high[fine_coarse]]
    if not all(math.isfinite(value) for value in low + high + measured):
        raise ValueError("a table or fine delay is not finite")
    shape = [value - measured[0] for value in measured]

    # bit weights, and how far each coarse code lies from the sum of its bits, for the figures
    coarse = [low[1 << j] - low[0] for j in range(COARSE_BITS)]
    corrections = {c: low[c] - low[0] - sum(w for j, w in enumerate(coarse) if c >> j & 1)
                   for c in range(1, COARSE_MAX + 1) if c & (c - 1)}
    return {"low": low, "high": high, "shape": shape, "fine_coarse": fine_coarse, "base": low[0],
            "coarse": coarse, "corrections": corrections, "fine": [shape[1 << i] for i in range(FINE_BITS)]}


def measured_codes(line):
    """Measured delay of every code the per-code line was built from."""
    if "measured" in line:
        return {tuple(int(part) for part in code.split(",")): delay for code, delay in line["measured"].items()}
    coarse = line["fine_coarse"]
    codes = {(c, 0): line["low"][c] for c in range(COARSE_MAX + 1)}
    codes.update({(c, FINE_MAX): line["high"][c] for c in range(COARSE_MAX + 1)})
    codes.update({(coarse, f): line["low"][coarse] + line["shape"][f] for f in range(1, FINE_MAX)})
    return codes


def range_change(line, coarse):
    """Fine range of a coarse code less that of the code where the fine curve was measured."""
    return (line["high"][coarse] - line["low"][coarse]) - line["shape"][FINE_MAX]


def segment_delay(line, coarse, fine):
    """Delay of one segment at (coarse, fine).

    A per-code line gives D(c, f) = D(c, 0) + F(f) + (R(c) - R(c*)) * f / 127, where F is the fine
    curve at c* less its delay at fine 0 and R(c) the fine range of c. A line of bit weights alone
    (base, coarse, fine and corrections, as the loop bench's tests give it) adds them up.
    """
    if "shape" in line:
        return line["low"][coarse] + line["shape"][fine] + range_change(line, coarse) * fine / FINE_MAX
    return (line["base"] + sum(w for j, w in enumerate(line["coarse"]) if coarse >> j & 1)
            + line.get("corrections", {}).get(coarse, 0.0) + sum(w for i, w in enumerate(line["fine"]) if fine >> i & 1))


def table_error(model, measured):
    """Largest |model - measured| over the measured codes; a code the model lacks fails."""
    if not measured:
        raise ValueError("no measured code to compare")
    missing = [code for code in measured if code not in model]
    if missing:
        raise ValueError(f"no model delay for codes {sorted(missing)[:4]} ({len(missing)} missing)")
    worst = max(measured, key=lambda code: abs(model[code] - measured[code]))
    return abs(model[worst] - measured[worst]), worst


def search_coarse(line, period, fine=0):
    """Highest coarse code whose delay at fine lies below a sixth of the period (0 if none)."""
    below = [c for c in range(COARSE_MAX + 1) if segment_delay(line, c, fine) < period / 6]
    return max(below, default=0)


def fit_detector(race, resolution):
    """Trip skew at trim code 0 and its step per code, from the races at codes 0 and 16."""
    trip0 = race["trip_code0_ps"] * 1e-12
    step = (race["trip_before_ps"] - race["trip_code0_ps"]) * 1e-12 / TRIM_MID
    predicted = trip0 + step * race["pd_trim"]
    # a trim that was predicted and not raced has no residual
    after = race.get("trip_after_ps")
    return {"trip0": trip0, "step": step, "resolution": resolution,
            "trim_residual": None if after is None else after * 1e-12 - predicted}
