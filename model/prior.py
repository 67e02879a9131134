"""Detector trips and segment delays seen at each corner, used only to centre the first races and
size the line slots. A wrong prior costs further races or a further line transient and moves no
figure beyond its resolution."""

# a slot sized to 1.2 times the expected delay still holds a full load
MARGIN = 1.2

# trip at trim code 0 and trim step (ps), from the repeated-cycle races at codes 0 and 16 with the
# tail precharge and the twin at code 19 (bench/pdrace.py at tt, ss and ff, commit 1b55de0, runs P3
# to P5 of doc/notes/bbpd-precharge.md)
TRIPS = {"tt": (-37.9, 2.51), "ss": (-48.1, 2.99), "ff": (-34.0, 2.11)}

# segment delays (ps) at fine 0 and fine 127 of every coarse code, from the line tables of commit
# a6931a5 (tests/cases/line_table_C.csv)
LINE_ENDS = {
    "tt": ([433.8, 489.2, 541.0, 597.1, 645.4, 698.7, 751.9, 807.9, 852.0, 907.0, 958.4, 1014.1, 1059.5, 1112.5,
            1164.3, 1220.1],
           [588.3, 642.5, 695.2, 750.3, 799.0, 852.5, 904.8, 960.7, 1004.7, 1057.3, 1110.5, 1166.2, 1209.7, 1264.4,
            1316.2, 1371.0]),
    "ss": ([558.1, 635.1, 705.2, 779.9, 853.7, 928.6, 999.5, 1073.0, 1139.0, 1209.9, 1282.4, 1356.8, 1422.6, 1496.4,
            1567.4, 1641.9],
           [754.4, 829.2, 898.8, 974.6, 1046.9, 1121.8, 1191.9, 1266.1, 1331.2, 1406.5, 1475.8, 1549.5, 1615.1, 1689.1,
            1759.7, 1832.9]),
    "ff": ([337.2, 377.9, 419.5, 460.9, 495.5, 534.2, 576.3, 619.8, 653.1, 695.7, 736.4, 778.3, 811.5, 847.1, 886.7,
            934.6],
           [463.4, 505.1, 544.9, 589.5, 619.9, 659.5, 699.8, 745.8, 779.1, 818.2, 858.5, 903.3, 935.7, 977.7, 1017.4,
            1057.9]),
}
FINE_MAX = 127


def delay_bound(corner, code):
    """A bound on the segment delay at code (s) from the prior, or None without one."""
    if corner not in LINE_ENDS:
        return None
    coarse, fine = code
    low, high = (ends[coarse] for ends in LINE_ENDS[corner])
    return MARGIN * (low + (high - low) * fine / FINE_MAX) * 1e-12


def lock_guess(corner, period, guard):
    """Coarse code where the search at the guard code should end, from the prior, or None without one."""
    if corner not in LINE_ENDS:
        return None
    low, high = LINE_ENDS[corner]
    below = [c for c in range(len(low)) if (low[c] + (high[c] - low[c]) * guard / FINE_MAX) * 1e-12 < period / 6]
    return max(below, default=0)
