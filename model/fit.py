"""Model parameters from the line bench and the detector race at one corner."""

COARSE_BITS = 4
FINE_BITS = 7
FINE_LOW_GROUP = 3
TRIM_MID = 16
FINE_MAX = 127


def line_codes(fine_coarse):
    """Codes the line bench measures: each coarse bit at fine 0, and the fine bits at fine_coarse."""
    codes = [(0, 0)] + [(1 << j, 0) for j in range(COARSE_BITS)]
    fine = [0, (1 << FINE_LOW_GROUP) - 1] + [1 << i for i in range(FINE_LOW_GROUP, FINE_BITS)]
    return codes + [(fine_coarse, f) for f in fine if (fine_coarse, f) not in codes]


def fit_line(table, fine_coarse):
    """Base delay and binary weights of a segment.

    The three smallest fine bits are measured together and split 1:2:4, because each moves the
    delay by about a picosecond, near the resolution of the bench's measure.
    """
    base = table[0, 0]
    coarse = [table[1 << j, 0] - base for j in range(COARSE_BITS)]
    reference = table[fine_coarse, 0]
    group = table[fine_coarse, (1 << FINE_LOW_GROUP) - 1] - reference
    fine = [group * (1 << i) / ((1 << FINE_LOW_GROUP) - 1) for i in range(FINE_LOW_GROUP)]
    fine += [table[fine_coarse, 1 << i] - reference for i in range(FINE_LOW_GROUP, FINE_BITS)]
    predicted = base + sum(w for j, w in enumerate(coarse) if fine_coarse >> j & 1)
    return {"base": base, "coarse": coarse, "fine": fine, "fine_coarse": fine_coarse,
            "coarse_residual": reference - predicted}


def segment_delay(line, coarse, fine):
    """Delay of one segment at (coarse, fine) under the fitted weights."""
    return (line["base"] + sum(w for j, w in enumerate(line["coarse"]) if coarse >> j & 1)
            + sum(w for i, w in enumerate(line["fine"]) if fine >> i & 1))


def search_coarse(line, period):
    """Highest coarse code whose fine-0 delay lies below a sixth of the period (0 if none)."""
    below = [c for c in range(1 << COARSE_BITS) if segment_delay(line, c, 0) < period / 6]
    return max(below, default=0)


def fit_detector(race, resolution):
    """Trip skew at trim code 0 and its step per code, from the races at codes 0 and 16."""
    trip0 = race["trip_code0_ps"] * 1e-12
    step = (race["trip_before_ps"] - race["trip_code0_ps"]) * 1e-12 / TRIM_MID
    predicted = trip0 + step * race["pd_trim"]
    return {"trip0": trip0, "step": step, "resolution": resolution,
            "trim_residual": race["trip_after_ps"] * 1e-12 - predicted}
