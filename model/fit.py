"""Model parameters from the line bench and the detector race at one corner."""

COARSE_BITS = 4
COARSE_MAX = (1 << COARSE_BITS) - 1
FINE_BITS = 7
FINE_LOW_GROUP = 4
GUARD = 12
TRIM_MID = 16
FINE_MAX = 127


def coarse_codes():
    """Codes that give the base delay and each coarse bit's weight."""
    return [(0, 0)] + [(1 << j, 0) for j in range(COARSE_BITS)]


def fine_codes(coarse):
    """Codes that give the fine bits' weights at one coarse code."""
    return [(coarse, f) for f in [0, (1 << FINE_LOW_GROUP) - 1] + [1 << i for i in range(FINE_LOW_GROUP, FINE_BITS)]]


def additive(line, coarse):
    return line["base"] + sum(w for j, w in enumerate(line["coarse"]) if coarse >> j & 1)


def fit_coarse(table):
    """Base delay, coarse bit weights and per-code corrections, with every fine weight at zero.

    Every coarse code measured at fine 0 beyond the single bits gets a correction, its measured
    delay less the sum of its bit weights, because the select network does not add up exactly.
    """
    line = {"base": table[0, 0], "coarse": [table[1 << j, 0] - table[0, 0] for j in range(COARSE_BITS)],
            "fine": [0.0] * FINE_BITS}
    line["corrections"] = {coarse: table[coarse, 0] - additive(line, coarse)
                           for (coarse, fine) in sorted(table) if fine == 0 and coarse & (coarse - 1)}
    return line


def fit_line(table, fine_coarse):
    """Segment delay as bit weights and corrections, with the fine bits measured at fine_coarse.

    The four smallest fine bits are measured together and split in binary, because the smallest
    moves the delay by about a picosecond, near the resolution of the bench's measure.
    """
    line = fit_coarse(table)
    reference = table[fine_coarse, 0]
    group = table[fine_coarse, (1 << FINE_LOW_GROUP) - 1] - reference
    line["fine"] = [group * (1 << i) / ((1 << FINE_LOW_GROUP) - 1) for i in range(FINE_LOW_GROUP)]
    line["fine"] += [table[fine_coarse, 1 << i] - reference for i in range(FINE_LOW_GROUP, FINE_BITS)]
    line["fine_coarse"] = fine_coarse
    return line


def segment_delay(line, coarse, fine):
    """Delay of one segment at (coarse, fine) under the fitted weights."""
    return (additive(line, coarse) + line.get("corrections", {}).get(coarse, 0.0)
            + sum(w for i, w in enumerate(line["fine"]) if fine >> i & 1))


def search_coarse(line, period, fine=0):
    """Highest coarse code whose delay at fine lies below a sixth of the period (0 if none)."""
    below = [c for c in range(COARSE_MAX + 1) if segment_delay(line, c, fine) < period / 6]
    return max(below, default=0)


def fit_detector(race, resolution):
    """Trip skew at trim code 0 and its step per code, from the races at codes 0 and 16."""
    trip0 = race["trip_code0_ps"] * 1e-12
    step = (race["trip_before_ps"] - race["trip_code0_ps"]) * 1e-12 / TRIM_MID
    predicted = trip0 + step * race["pd_trim"]
    return {"trip0": trip0, "step": step, "resolution": resolution,
            "trim_residual": race["trip_after_ps"] * 1e-12 - predicted}
