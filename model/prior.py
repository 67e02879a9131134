"""Detector trips and guard-code delays seen at each corner, used only to centre the first races,
size the line slots and guess the end code. A wrong guess costs further races or a further line
transient and moves no figure beyond its resolution."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import guard  # noqa: E402

COARSE_MAX = 15
GUARD = guard.GUARD
# a slot sized to 1.2 times the expected delay still holds a full load; 2 ps a fine code is above
# the fine LSB at every corner
MARGIN = 1.2
FINE_PS = 2.0

# trip at trim code 0 and trim step (ps), from the repeated-cycle races at codes 0 and 16 with the
# tail precharge and the twin at code 19 (bench/pdrace.py at tt, ss and ff, commit 1b55de0, runs P3
# to P5 of doc/notes/bbpd-precharge.md)
TRIPS = {"tt": (-37.9, 2.51), "ss": (-48.1, 2.99), "ff": (-34.0, 2.11)}

# first coarse code and the segment delays (ps) at fine 27 from it up, interpolated between fine 16
# and 32 of the line tables (tools/line_tables.py --corners C on the segment of commit 7b35d5e,
# tests/cases/line_table_C.csv); the tables of the latch change at commit 0122d39 differ from
# those by 0.52 ps at most
GUARD_DELAYS = {
    "tt": (2, [575.0, 631.0, 679.1, 732.1, 785.3, 841.4, 885.2]),
    "ss": (0, [601.3, 676.5, 746.2, 821.8, 895.5, 969.8]),
    "ff": (7, [649.5, 682.2, 721.3, 762.7, 805.9, 837.5]),
}


def end_guess(corner, period):
    """Coarse code where the search at the guard code should end, or None where the prior can't tell."""
    if corner not in GUARD_DELAYS:
        return None
    first, delays = GUARD_DELAYS[corner]
    below = [first + index for index, delay in enumerate(delays) if delay * 1e-12 < period / 6]
    if not below:
        return 0 if first == 0 else None
    if below[-1] == first + len(delays) - 1 < COARSE_MAX:
        return None
    return below[-1]


def delay_bound(corner, code):
    """A bound on the segment delay at code (s) from the prior, or None outside it."""
    first, delays = GUARD_DELAYS.get(corner, (0, []))
    coarse, fine = code
    if not first <= coarse < first + len(delays):
        return None
    return MARGIN * (delays[coarse - first] + FINE_PS * (fine - GUARD)) * 1e-12
