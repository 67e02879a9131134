"""Combiner taps from refbuf and real segments on the lock code, each tap loaded as in kawa_top."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402
from measure import edges, waves  # noqa: E402

TAPS = 6
EDGE = 100e-12
START = 1e-9
WIRE = 5e-15
# a combiner input (2.0 fF) and an unselected detector channel (4.0 fF), crossings.md
OTHER_LOADS = 6e-15
FINE_MAX = 127
SPACING_LIMIT = 0.5e-12
DEFAULT_LSB = 1.2e-12
CELLS = ("refbuf.spice", "segment.spice", "bbpd.spice")
# ld is tied low, so the segments take their code only while reset holds their strobes open, from
# the operating point on
RESET_RELEASE = 0.1e-9

# first guesses at 250 MHz: ss_cold's code from this bench, ff_hot's the line bench's lock code
CROSSING_CODES = {"ss_cold": (0, 63), "ff_hot": (4, 72)}
CROSSING_TABLES = {"ss_cold": "ss", "ff_hot": "ff"}


def includes():
    return [f".include {ROOT / 'spice' / name}" for name in CELLS]


def code_nodes(coarse, fine, supply):
    if not (0 <= coarse <= 15 and 0 <= fine <= FINE_MAX):
        raise ValueError(f"code ({coarse}, {fine}) is outside the line")
    bits = [coarse >> i & 1 for i in range(4)] + [fine >> i & 1 for i in range(7)]
    return " ".join(supply if bit else "0" for bit in bits)


def lines(period, code, lead, vdd, high, supply="vdd_t"):
    """Netlist lines that drive tap0 to tap6 from segments on one code, each tap loaded as in kawa_top.

    Taps 1 to 6 come from a line whose first segment takes the reference through refbuf, so tap1
    to tap5 have the same driver, input edge and load and lie one segment delay apart. tap0 carries
    detector channel A and so has a slower edge than the others, which would lengthen segment 1;
    it comes instead from a segment of its own, on a source started lead after the line's, and
    drives a copy of the next segment. high is the source's high time, a number or a brace
    expression. The combiner on tap0 to tap5 is left to the caller.
    """
    coarse, fine = code
    bus = code_nodes(coarse, fine, supply)
    text = ["* segment reset, active low",
            f"vrst_t rst_t 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + EDGE / 2:g} {{vdd}})",
            "* reference through 50 ohm with 100 ps edges, one source for tap0 and one for the line"]
    for name, delay in (("tap", START + lead), ("line", START)):
        text += [f"vsrc_{name} src_{name} 0 pulse(0 {{vdd}} {delay:.9e} {EDGE:g} {EDGE:g} {high} {period:.9e})",
                 f"rsrc_{name} src_{name} ref_{name} 50"]
    text += ["", "* tap0",
             f"xref_tap ref_tap in_tap {supply} 0 refbuf",
             f"xtap0 in_tap 0 0 0 rst_t {bus} tap0 {supply} 0 segment",
             f"xnext0 tap0 0 0 0 rst_t {bus} next0 {supply} 0 segment",
             "cw_next0 next0 0 30f $ a tap's load, as on the other segment outputs",
             "", "* line input, loaded as an unselected tap: routing, a combiner input and a detector channel",
             f"xref_line ref_line line_in {supply} 0 refbuf",
             f"cw_line_in line_in 0 {1e15 * (WIRE + OTHER_LOADS):g}f",
             "", "* taps 1 to 6, each with the next segment, both detector channels and 5 fF of routing"]
    previous = "line_in"
    for k in range(1, TAPS + 1):
        text.append(f"xseg{k} {previous} 0 0 0 rst_t {bus} tap{k} {supply} 0 segment")
        previous = f"tap{k}"
    text += [f"cw_tap{k} tap{k} 0 {1e15 * WIRE:g}f" for k in range(TAPS + 1)]
    text += ["* detector channel A on tap0 and B on tap6, trim at mid code, as in the loop",
             "xpd " + " ".join(f"tap{k}" for k in range(TAPS + 1)) + " "
             + " ".join([supply] + ["0"] * 12 + [supply]) + f" 0 0 0 0 {supply} pd_q pd_qb {supply} 0 bbpd"]
    return text


def tap_rises(data, vdd):
    """Rising edges of tap0 to tap5 at half supply; a missing waveform raises."""
    rises = []
    for k in range(TAPS):
        name = f"v(tap{k})"
        if name not in data:
            raise ValueError(f"no waveform {name}")
        rises.append(edges.crossings(data["time"], data[name], vdd / 2, "rise"))
    return rises


def tap_errors(data, period, vdd, begin):
    """Rising-edge error of taps 1 to 5 against tap0 + k*period/6, one row per tap0 edge after begin.

    data holds "time" and v(tap0) to v(tap5). A tap edge missing from its window raises."""
    rises = tap_rises(data, vdd)
    starts = rises[0][rises[0] >= begin]
    if starts.size < 1:
        raise ValueError(f"no tap0 rising edge after {begin:.4e} s")
    rows = []
    for start in starts:
        row = []
        for k in range(1, TAPS):
            target = start + k * period / 6
            near = rises[k][np.abs(rises[k] - target) < period / 12]
            if near.size != 1:
                if target + period / 12 > data["time"][-1]:
                    row = None
                    break
                raise ValueError(f"{near.size} tap{k} rising edges near {target:.6e} s")
            row.append(near[0] - target)
        if row is not None:
            rows.append(row)
    if not rows:
        raise ValueError(f"no whole cycle of tap edges after {begin:.4e} s")
    return np.array(rows)


def first_rise(data, vdd, begin):
    """Time of tap0's first rising edge at half supply after begin."""
    if "v(tap0)" not in data:
        raise ValueError("no waveform v(tap0)")
    rises = edges.crossings(data["time"], data["v(tap0)"], vdd / 2, "rise")
    rises = rises[rises >= begin]
    if not rises.size:
        raise ValueError(f"no tap0 rising edge after {begin:.4e} s")
    return float(rises[0])


def segment_delays(data, vdd, begin):
    """Mean rising-edge delay of segments 1 to 5, tap k-1 to tap k at half supply, after begin."""
    rises = tap_rises(data, vdd)
    delays = []
    for k in range(1, TAPS):
        found = []
        for edge in rises[k - 1][rises[k - 1] >= begin]:
            later = rises[k][rises[k] > edge]
            following = rises[k - 1][rises[k - 1] > edge]
            if later.size and (not following.size or later[0] < following[0]):
                found.append(later[0] - edge)
        if not found:
            raise ValueError(f"no tap{k} edge follows a tap{k - 1} edge after {begin:.4e} s")
        delays.append(float(np.mean(found)))
    return np.array(delays)


def edge_times(data, vdd, begin):
    """Slowest 20 to 80 % rise and fall over tap0 to tap5 after begin."""
    low, high = 0.2 * vdd, 0.8 * vdd
    rise = fall = 0.0
    for k in range(TAPS):
        t, v = data["time"], data[f"v(tap{k})"]
        pairs = []
        for edge, first, second in (("rise", low, high), ("fall", high, low)):
            starts = edges.crossings(t, v, first, edge)
            ends = edges.crossings(t, v, second, edge)
            starts = starts[starts >= begin]
            times = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
            if not times:
                raise ValueError(f"no whole tap{k} {edge} after {begin:.4e} s")
            pairs.append(max(times))
        rise, fall = max(rise, pairs[0]), max(fall, pairs[1])
    return rise, fall


def start_code(corner, period):
    """(coarse, fine, lsb): the line table's code nearest period/6 and the fine step around it."""
    if corner in CROSSING_CODES and abs(period - 4e-9) < 1e-15:
        return (*CROSSING_CODES[corner], DEFAULT_LSB)
    process = CROSSING_TABLES.get(corner, corner)
    table = logic.read_table(ROOT / "tests" / "cases" / f"line_table_{process}.csv")
    delays = np.array(logic.interpolate(table)).reshape(16, FINE_MAX + 1) * 1e-12
    target = period / 6
    coarse, fine = np.unravel_index(np.argmin(np.abs(delays - target)), delays.shape)
    low, high = max(fine - 8, 0), min(fine + 8, FINE_MAX)
    lsb = (delays[coarse, high] - delays[coarse, low]) / (high - low)
    return int(coarse), int(fine), float(lsb) if lsb > 0 else DEFAULT_LSB


def next_fine(fine, delay, target, lsb):
    """The fine code whose delay should be nearest target, from one measured delay and the step."""
    if not lsb > 0:
        raise ValueError(f"fine step {lsb} is not positive")
    return int(min(max(fine + round((target - delay) / lsb), 0), FINE_MAX))


def read(path, count=TAPS):
    names = [f"v(tap{k})" for k in range(count)]
    data = waves.read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return data
