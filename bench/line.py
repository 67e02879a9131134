#!/usr/bin/env python3
"""Line bench: segment delay against coarse and fine code at one corner, every tap loaded as in the loop."""

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import guard  # noqa: E402
import kit  # noqa: E402
import powerup  # noqa: E402

GUARD = guard.GUARD
FINE_MAX = 127
COARSE_MAX = 15
LOCK_PERIOD = 4e-9
TABLE_PERIOD = 6.4e-9
EDGE = 100e-12
STEP_CEILING = kit.STEP_CEILING
# at 20 ps single fine steps at -40 C scatter by about 0.5 ps, against 0.2 ps at 25 C
FINE_STEP_CEILING = 10e-12
BIT_EDGE = 30e-12
CHANGE_DELAY = 350e-12
LD_LEAD = 200e-12
LD_TRAIL = 200e-12
MIN_LOAD = 900e-12
NEIGHBOUR_SPREAD = 15e-12
WARM_SLOTS = 2
SETTLE_SLOTS = WARM_SLOTS + 1
LOAD_ROOM = 1.0e-9
FALL_ROOM = 0.6e-9
FINE_MARGIN = 1.05
SEGMENTS = 3
FINE_SEGMENTS = 4
TABLE_SEGMENT = 1
BIT_NAMES = [f"c{i}" for i in range(4)] + [f"f{i}" for i in range(7)]
UNKNOWN = "unknown"
LINE_SEGMENTS = 6
# about three time constants of the filter at ss from the operating point, and a second run
# from the extrapolated level where that was not enough
RAIL_SPAN = 48e-9
RAIL_RESTART_SPAN = 24e-9
RAIL_MIN_CYCLES = 4
RAIL_MEASURED = 2
RAIL_HOLD = 1e-3
SETTLED_STEP = 0.05e-3
# tap6 load of line.spice with each device's node count
TERMINATION = {"xdn": 4, "xdp": 4, "xdgn": 4, "xdgp": 4, "cw_dum": 2}


def supply(header):
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not found:
        raise SystemExit(f"no '.param vdd=' in {header}")
    return float(found[1])


def temperature(header):
    found = re.findall(r"^\.temp\s*=?\s*([0-9.eE+-]+)\s*$", Path(header).read_text(), re.M | re.I)
    if len(found) != 1:
        raise SystemExit(f"{len(found)} '.temp' lines in {header}, one is needed")
    return float(found[0])


def crossing(header, corner):
    """True where the header moves temperature or supply away from the kit's corner of that name.

    signoff keeps the corner's name at a crossing and changes only .temp and vdd, so the two are
    compared with the corner's own. An unknown corner name counts as no crossing, and every run is made.
    """
    temp, vdd = temperature(header), supply(header)
    if corner not in kit.CORNERS:
        return False
    nominal = kit.CORNERS[corner]
    return abs(temp - nominal["temp"]) > 1e-6 or abs(vdd - nominal["vdd"]) > 1e-6


def code_bits(code):
    coarse, fine = code
    if not (0 <= coarse <= COARSE_MAX and 0 <= fine <= FINE_MAX):
        raise ValueError(f"code {code} out of range")
    return [coarse >> i & 1 for i in range(4)] + [fine >> i & 1 for i in range(7)]


def delay_bound(code):
    """Segment delay above every setting of the limits file, (15, 127) at ss reads about 1.88 ns."""
    coarse, fine = code
    return 0.65e-9 + 0.09e-9 * coarse + 2e-12 * fine


# stimulus

class Schedule:
    """Reference slots, the ld-low windows between them and each segment's code for every slot.

    codes[k][n] times the edge of slot n in segment k. It is put on the bus just after slot n - 1's
    reference edge, before the first segment's output rises, so every segment loads it in its quiet
    interval after that edge and no quiet interval is cut by the ld-low window. The reference is high
    for highs[n] of slot n (half the period unless given), and the first `settle` slots are not measured.
    With `parallel` every segment takes its input from tap0 and its tap ends in the line's tap6 load,
    instead of forming a chain.
    """

    def __init__(self, codes, periods, highs=None, settle=SETTLE_SLOTS, parallel=False):
        self.codes = [list(map(tuple, column)) for column in codes]
        self.parallel = parallel
        self.periods = list(periods)
        self.highs = list(highs) if highs is not None else [period / 2 for period in self.periods]
        self.settle = settle
        if any(len(column) != len(self.periods) for column in self.codes) or len(self.highs) != len(self.periods):
            raise ValueError("every segment needs one code per slot")
        if not all(0 < high < period for high, period in zip(self.highs, self.periods)):
            raise ValueError("the reference must be high for part of every slot")
        self.starts = [1e-9]
        for period in self.periods[:-1]:
            self.starts.append(self.starts[-1] + period)
        self.stop = self.starts[-1] + self.periods[-1]
        self.changes = [start + CHANGE_DELAY for start in self.starts]
        self.windows = [(change - LD_LEAD - BIT_EDGE, change + BIT_EDGE + LD_TRAIL + BIT_EDGE)
                        for change in self.changes]

    def bus_code(self, segment, stretch):
        """Code on a segment's bus in the ld-high stretch that ends at window `stretch`."""
        return self.codes[segment][min(stretch, len(self.periods) - 1)]

    def high_stretches(self, segment):
        edges = [0.0] + [value for window in self.windows for value in window] + [np.inf]
        return [(edges[2 * n], edges[2 * n + 1], self.bus_code(segment, n)) for n in range(len(self.windows) + 1)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def reference_source(schedule, vdd):
    points = [(0, 0)]
    for start, high in zip(schedule.starts, schedule.highs):
        points += [(start, 0), (start + EDGE, vdd), (start + high, vdd), (start + high + EDGE, 0)]
    return pwl(points)


def load_enable_source(schedule, vdd):
    points = [(0, vdd)]
    for begin, end in schedule.windows:
        points += [(begin, vdd), (begin + BIT_EDGE, 0), (end - BIT_EDGE, 0), (end, vdd)]
    return pwl(points)


def bus_source(name, schedule, segment, bit, vdd):
    level = lambda code: vdd * code_bits(code)[bit]
    points = [(0, level(schedule.bus_code(segment, 0)))]
    for n, change in enumerate(schedule.changes):
        before, after = level(schedule.bus_code(segment, n)), level(schedule.bus_code(segment, n + 1))
        points += [(change, before), (change + BIT_EDGE, after)]
    return f"v{name} {name} 0 {pwl(points)}"


def deck(header, netlist, vdd, schedule, stimulus=None, ceiling=STEP_CEILING, segment_supply=None, filtered=None):
    """stimulus: ld and code bus source lines in place of the schedule's own.

    segment_supply puts the segments on a rail of their own at that voltage, as the line's filtered
    rail is in the loop; the other blocks stay on vdd. filtered, a start voltage or 0 for the
    operating point, feeds every segment through the line's filter scaled to their number, and the next
    segment takes the code of the last measured one.
    """
    rail = "vdd" if segment_supply is None else "vseg"
    if filtered is not None:
        rail = "vline"
    segments = len(schedule.codes)
    terminations = []
    if schedule.parallel:
        taps = [f"tap{k}" for k in range(segments + 1)]
        chain = [(k, "tap0", f"tap{k + 1}") for k in range(segments)]
        for k in range(1, segments + 1):
            terminations += termination_lines(f"tap{k}", f"t{k}", rail)
    else:
        taps = [f"tap{k}" for k in range(segments + 2)]
        chain = [(k, f"tap{k}", f"tap{k + 1}") for k in range(segments)] + [(None, f"tap{segments}", f"tap{segments + 1}")]
    inputs = (taps + ["0"] * 7)[:7]
    select = ["vdd"] + ["0"] * 6 + ["0"] * 6 + ["vdd"]
    lines = [
        "* line bench, segment delay per code with the loop's tap loads",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        kit.DECK_OPTIONS,
        "vsup vdd 0 {vdd}",
        *([] if segment_supply is None else [f"vsegment vseg 0 {segment_supply:.6g}"]),
        "",
        "* reference through 50 ohm",
        f"vref src 0 {reference_source(schedule, vdd)}",
        "rsrc src ref 50",
        "xref ref tap0 vdd 0 refbuf",
        "",
        "* Launch is held low without its buffer, star and div4. With cal low it reaches a segment only",
        "* through the off transmission gate of its input mux.",
        "vlaunch launch 0 0",
        "vcal cal 0 0",
        "",
        "* segments under test and the segments that follow them",
    ]
    for index, (k, source, drain) in enumerate(chain):
        if k is None and filtered is not None:
            k = segments - 1
        bus = " ".join(f"s{k}{name}" for name in BIT_NAMES) if k is not None else " ".join(["0"] * 11)
        lines.append(f"xs{index} {source} launch cal ld vdd {bus} {drain} {rail} 0 segment")
    if terminations:
        lines += ["", "* each measured tap ends in the line's own tap6 load", *terminations]
    if filtered is not None:
        lines += ["", f"* line filter for {len(chain)} of its {LINE_SEGMENTS} segments", *filter_lines(len(chain))]
        if filtered:
            lines.append(f".ic v(vline)={filtered:.6g}")
    lines += [
        "",
        "* each tap drives a channel of both detector muxes, a combiner input and 5 fF of routing",
        f"xpd {' '.join(inputs)} {' '.join(select)} 0 0 0 0 vdd q qb vdd 0 bbpd",
        f"xcomb {' '.join(inputs[:6])} lat latb vdd 0 combiner",
        "xdrv lat latb out vdd 0 outdrv",
        "cload out 0 200f",
        *[f"cw_{tap} {tap} 0 5f" for tap in taps],
        "",
        "* load enable and code buses",
    ]
    if stimulus is None:
        stimulus = [f"vld ld 0 {load_enable_source(schedule, vdd)}"]
        for k in range(segments):
            stimulus += [bus_source(f"s{k}{name}", schedule, k, bit, vdd) for bit, name in enumerate(BIT_NAMES)]
    lines += stimulus
    lines += [
        ".save " + " ".join(f"v({tap})" for tap in taps[:segments + 1]) + (" v(vline)" if filtered is not None else ""),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {schedule.stop:.6g} 0 {ceiling:.3g}",
        "rusage tranpoints",
        "wrdata waves.txt " + " ".join(f"v({tap})" for tap in taps[:segments + 1]),
        *(["wrdata rail.txt v(vline)"] if filtered is not None else []),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def filter_devices(path=ROOT / "spice" / "line.spice"):
    """Resistor and capacitor of the line's supply low-pass as templates with {name}, {high} and {low}."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() in ("xrf", "xcf"):
            found.setdefault(words[0].lower(), []).append(words)
    if [len(found.get(name, [])) for name in ("xrf", "xcf")] != [1, 1]:
        raise ValueError(f"{path}: expected one xrf and one xcf")
    resistor, capacitor = found["xrf"][0], found["xcf"][0]
    if resistor[1:3] != ["vdd", "vline"] or capacitor[1:5] != ["vss", "vline", "vss", "vss"]:
        raise ValueError(f"{path}: the filter is not vdd to vline with its capacitor to vss")
    return (" ".join(["{name}", "{high}", "{low}", *resistor[3:]]),
            " ".join(["{name}", "0", "{low}", "0", "0", *capacitor[5:]]))


def termination_lines(tap, prefix, rail, path=ROOT / "spice" / "line.spice"):
    """The line's tap6 load (a seventh segment's input channel and the gates behind it) on `tap`.

    Its devices and node names are read from line.spice, so the sweep's taps carry exactly the load
    of the line's last tap. Instance and inner node names get `prefix`.
    """
    nodes = {"tap6": tap, "vline": rail, "vss": "0"}
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() in TERMINATION:
            found.append(words)
    names = sorted(words[0].lower() for words in found)
    if names != sorted(TERMINATION):
        raise ValueError(f"{path}: expected one each of {', '.join(sorted(TERMINATION))}, found {names}")
    lines = []
    for words in found:
        count = TERMINATION[words[0].lower()]
        inner = [word for word in words[1:1 + count] if word not in nodes]
        if len(words) <= count + 1 or not any(word in nodes for word in words[1:1 + count]) or \
                any(word != "dum_x" for word in inner):
            raise ValueError(f"{path}: unexpected nodes on {words[0]}")
        mapped = [nodes.get(word, f"{prefix}_x") for word in words[1:1 + count]]
        lines.append(" ".join([f"{words[0]}_{prefix}", *mapped, *words[1 + count:]]))
    return lines


def filter_lines(segments, path=ROOT / "spice" / "line.spice"):
    """The line's filter for `segments` of its segments: the resistor in series LINE_SEGMENTS / segments
    times and the capacitor's multiplier cut by the same factor, so the rail keeps its drop and RC."""
    if segments <= 0 or LINE_SEGMENTS % segments:
        raise ValueError(f"{segments} segments do not divide the line's {LINE_SEGMENTS}")
    share = LINE_SEGMENTS // segments
    resistor, capacitor = filter_devices(path)
    found = re.search(r"\bm=(\d+)\b", capacitor)
    if not found or int(found[1]) % share:
        raise ValueError(f"{path}: the capacitor's multiplier does not divide by {share}")
    nodes = ["vdd"] + [f"vfilter{k}" for k in range(1, share)] + ["vline"]
    lines = [resistor.format(name=f"xrfilter{k}", high=nodes[k], low=nodes[k + 1]) for k in range(share)]
    lines.append(capacitor.replace(found[0], f"m={int(found[1]) // share}").format(name="xcfilter", low="vline"))
    return lines


# measurement

def crossings(t, v, level, rising):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if rising:
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def segment_records(in_rise, in_fall, out_rise, out_fall, stretches):
    """(input edge time, code in force, delay) for every rising input edge.

    A segment loads while its input and output are both high and ld is high. A quiet stretch of
    MIN_LOAD or more under ld loads the bus code; a shorter one with another code may leave a
    mixed code, so the code stays unknown until the next full load.
    """
    in_rise, in_fall, out_rise, out_fall = (np.sort(np.asarray(edges, float))
                                            for edges in (in_rise, in_fall, out_rise, out_fall))
    quiet = []
    for rise in out_rise:
        last_rise = in_rise[in_rise < rise]
        last_fall = in_fall[in_fall < rise]
        if not last_rise.size or (last_fall.size and last_fall[-1] > last_rise[-1]):
            continue
        ends = [edges[edges > rise][0] for edges in (in_fall, out_fall) if np.any(edges > rise)]
        if ends:
            quiet.append((rise, min(ends)))

    state, done, records = None, 0, []
    for index, edge in enumerate(in_rise):
        while done < len(quiet) and quiet[done][1] <= edge:
            begin, end = quiet[done]
            for high_begin, high_end, code in stretches:
                portion = min(end, high_end) - max(begin, high_begin)
                if portion >= MIN_LOAD:
                    state = code
                elif portion > 0 and code != state:
                    state = UNKNOWN
            done += 1
        limit = in_rise[index + 1] if index + 1 < len(in_rise) else np.inf
        outputs = out_rise[(out_rise > edge) & (out_rise < limit)]
        if outputs.size != 1:
            raise ValueError(f"{outputs.size} output edges follow the input edge at {edge:.6e} s")
        records.append((edge, state, outputs[0] - edge))
    return records


def tap_edges(path, vdd):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 3 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"unreadable waveforms in {path}")
    t = data[:, 0]
    half = vdd / 2
    return [(crossings(t, data[:, k], half, True), crossings(t, data[:, k], half, False))
            for k in range(1, data.shape[1])]


def measure(schedule, edges):
    """Delay records of every segment: {segment: [(edge time, code, delay)]}, settling slots dropped.

    The first regular slot follows a slow one, and its edge reads about 0.6 ps short at tt, so it
    is dropped as well.
    """
    begin = schedule.starts[min(schedule.settle, len(schedule.starts) - 1)]
    if len(edges) != len(schedule.codes) + 1:
        raise ValueError(f"{len(edges)} taps for {len(schedule.codes)} segments")
    result = {}
    for k in range(len(schedule.codes)):
        source = edges[0] if schedule.parallel else edges[k]
        records = segment_records(*source, *edges[k + 1], schedule.high_stretches(k))
        result[k] = [record for record in records if record[0] >= begin]
    return result


PROFILE = []


def simulate(header, netlist, folder, schedule, ceiling=STEP_CEILING, segment_supply=None, filtered=None):
    vdd = supply(header)
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = kit.run(deck(header, netlist, vdd, schedule, ceiling=ceiling, segment_supply=segment_supply,
                       filtered=filtered), folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    points = re.search(r"^Transient timepoints\s*=\s*(\d+)", log, re.M)
    if not points:
        raise RuntimeError(f"no transient timepoints in {folder}/deck.log")
    PROFILE.append({"run": folder.name, "ns": schedule.stop * 1e9, "timepoints": int(points[1]),
                    "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime})
    return measure(schedule, tap_edges(folder / "waves.txt", vdd))


# table: every segment on one code, the middle one measured

def warm_periods(count):
    """Slow first slots: the latches come out of the operating point on any code, and a long code
    leaves too short a quiet interval at 250 MHz to load the next one."""
    return [TABLE_PERIOD] * WARM_SLOTS + [None] * (count - WARM_SLOTS)


def table_schedule(codes, period=LOCK_PERIOD, bound=delay_bound, high=None):
    """One warm slot, one dropped slot, then one slot a code, in the order given.

    Every slot is low for half of period, as the loop holds its input low, because a segment reads
    longer the longer its input was low before the edge. A code too long to end its load in that
    time, which the loop at that period never holds, stays low until it has. The reference is high
    for the code's bound and a full load, or for `high` where that is given.
    """
    slots = [codes[0], codes[0], *codes]
    highs, periods = [TABLE_PERIOD / 2], [TABLE_PERIOD]
    for n, code in enumerate(slots[1:], 1):
        now, following = bound(code), bound(slots[min(n + 1, len(slots) - 1)])
        # The first segment loads the next code while this slot is high, and its falling edge
        # already takes that code. A shorter code would cut the second segment's load short and a
        # longer one would end it inside the next ld-low window, so the slot makes room for both.
        rise = high or now + LOAD_ROOM + max(0.0, now - following)
        low = max(period / 2, max(now, following) + FALL_ROOM)
        highs.append(rise)
        periods.append(rise + low)
    return Schedule([slots] * (TABLE_SEGMENT + 1), periods, highs, settle=2)


def sweep(header, netlist, folder, codes, slow=True, segment_supply=None, period=LOCK_PERIOD):
    """Delay of one segment for each (coarse, fine), its neighbours on the same code.

    One transient from the shortest code to the longest, each slot low for half of period. A code
    that does not load cleanly there is measured again in a second transient whose slots stay high
    for half of 6.4 ns. segment_supply, in volts, runs the segments on a rail of their own.
    """
    codes = list(dict.fromkeys(codes))
    ordered = sorted(codes, key=delay_bound)
    table = table_from(simulate(header, netlist, Path(folder) / "codes", table_schedule(ordered, period),
                                segment_supply=segment_supply), ordered, complete=False)
    remaining = [code for code in ordered if code not in table]
    if remaining and slow:
        records = simulate(header, netlist, Path(folder) / "long",
                           table_schedule(remaining, period, high=TABLE_PERIOD / 2), segment_supply=segment_supply)
        table.update(table_from(records, remaining))
    return {code: table[code] for code in codes if code in table}


def table_from(records, codes, complete=True):
    before = {round((edge + delay) * 1e13): (code, delay) for edge, code, delay in records[TABLE_SEGMENT - 1]}
    wanted = set(codes)
    table = {}
    for edge, code, delay in records[TABLE_SEGMENT]:
        if code not in wanted or code in table:
            continue
        neighbour, neighbour_delay = before.get(round(edge * 1e13), (None, None))
        if neighbour != code:
            continue
        if not 0 < delay < TABLE_PERIOD:
            raise RuntimeError(f"delay {delay} s out of range at code {code}")
        # both segments loaded the same code, so their delays differ only by their input edges
        if abs(delay - neighbour_delay) > NEIGHBOUR_SPREAD:
            if complete:
                raise RuntimeError(f"segments on code {code} differ by {(delay - neighbour_delay) * 1e12:.1f} ps")
            continue
        table[code] = delay
    missing = [code for code in codes if code not in table]
    if missing and complete:
        raise RuntimeError(f"no clean delay for codes {missing[:4]}")
    return {code: table[code] for code in codes if code in table}


# range codes on the line's filtered rail

def settled_value(means, spacing):
    """Final value of a first-order settling from three means `spacing` apart (Aitken).

    Means that move by less than SETTLED_STEP are taken as settled already, where the ratio of
    their differences is noise.
    """
    means = np.asarray(means, float)
    if spacing < 1 or means.size < 2 * spacing + 1:
        raise ValueError(f"{means.size} means for a spacing of {spacing}")
    first, middle, last = means[-1 - 2 * spacing], means[-1 - spacing], means[-1]
    if abs(last - middle) < SETTLED_STEP and abs(middle - first) < SETTLED_STEP:
        return float(last)
    ratio = (last - middle) / (middle - first) if middle != first else float("nan")
    if not 0 <= ratio < 0.9:
        raise ValueError(f"the rail is not settling geometrically (ratio {ratio:.3g})")
    return float(last + (last - middle) * ratio / (1 - ratio))


def rail_schedule(code, delay, span=RAIL_SPAN):
    """Cycles at the line's own period for the code, the first one long enough to load it.

    A 6.4 ns warm slot would draw less current than the line and lift the rail before the cycles
    start, so the first cycle is only stretched to a table slot's length where that is longer.
    """
    period = LINE_SEGMENTS * delay
    high = max(period / 2, delay_bound(code) + LOAD_ROOM)
    first = max(period, high + delay_bound(code) + FALL_ROOM)
    cycles = max(RAIL_MIN_CYCLES, int(np.ceil(span / period)))
    slots = [code] * (1 + cycles)
    return Schedule([slots] * (TABLE_SEGMENT + 1), [first] + [period] * cycles,
                    [high] + [period / 2] * cycles, settle=1)


def rail_figures(schedule, records, t, rail, code):
    """Delay of the measured segment and its rail over the last RAIL_MEASURED cycles, the rail's
    settled level, and the check that the rail held within RAIL_HOLD of it."""
    begin = schedule.starts[-RAIL_MEASURED]
    delays = [delay for edge, held, delay in records[TABLE_SEGMENT] if edge >= begin and held == code]
    if len(delays) != RAIL_MEASURED:
        raise RuntimeError(f"{len(delays)} clean edges of code {code} in the last {RAIL_MEASURED} cycles")
    means = cycle_means(schedule, t, rail)
    settled = settled_value(means, (len(means) - 1) // 2)
    held = means[-RAIL_MEASURED:]
    hold = rail_hold(held, settled)
    if hold > RAIL_HOLD:
        raise RuntimeError(f"the rail at code {code} lies {hold * 1e3:.2f} mV from its settled level")
    return {"delay": float(np.mean(delays)), "rail": float(np.mean(held)), "settled": settled, "hold": hold}


def cycle_means(schedule, t, rail):
    """Mean rail over each cycle after the first slot."""
    t = np.asarray(t, float)
    rail = np.asarray(rail, float)
    means = []
    for start, period in zip(schedule.starts[1:], schedule.periods[1:]):
        inside = (t >= start) & (t <= start + period)
        if np.count_nonzero(inside) < 2:
            raise RuntimeError(f"no rail samples in the cycle from {start:.4e} s")
        means.append(np.trapezoid(rail[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return means


def rail_settled(schedule, t, rail):
    means = cycle_means(schedule, t, rail)
    return settled_value(means, (len(means) - 1) // 2)


def rail_hold(held, settled):
    """Largest distance of the measured cycles' rail from its settled level."""
    held = np.asarray(held, float)
    if not held.size or not np.all(np.isfinite(held)) or not np.isfinite(settled):
        raise ValueError("no rail to judge")
    return float(np.max(np.abs(held - settled)))


def rail_delay(header, netlist, folder, code, delay):
    """Delay of one code with three segments on the line's filter at the line's own period.

    The rail falls from the operating point. Where it has not come within RAIL_HOLD of its
    extrapolated level by the last cycles, the run is repeated from that level.
    """
    vdd = supply(header)
    start, span = 0.0, RAIL_SPAN
    for attempt in range(2):
        schedule = rail_schedule(code, delay, span)
        run = Path(f"{folder}{attempt}")
        records = simulate(header, netlist, run, schedule, filtered=start)
        t, rail = read_rail(run / "rail.txt")
        try:
            result = rail_figures(schedule, records, t, rail, code)
        except RuntimeError:
            if attempt:
                raise
            start, span = rail_settled(schedule, t, rail), RAIL_RESTART_SPAN
            if not 0 < start < vdd:
                raise
            continue
        result["runs"] = attempt + 1
        return result


def read_rail(path):
    """Time and rail voltage columns of a rail run's wrdata file."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"unreadable rail in {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RuntimeError(f"unreadable rail in {path}")
    return data[:, 0], data[:, 1]


def range_on_rail(header, netlist, folder, table, guard=GUARD):
    """fmin and fmax with their codes' segments on the line's filtered rail, beside the table's own."""
    vdd = supply(header)
    result = {}
    for name, code in (("fmax", (0, guard)), ("fmin", (COARSE_MAX, FINE_MAX - guard))):
        run = rail_delay(header, netlist, Path(folder) / f"rail_{name}", code, table[code])
        result[f"{name}_mhz"] = 1e-6 / (LINE_SEGMENTS * run["delay"])
        result[f"{name}_ideal_mhz"] = 1e-6 / (LINE_SEGMENTS * table[code])
        result[f"rail_{name}_mv"] = run["rail"] * 1e3
        result[f"rail_drop_{name}_mv"] = (vdd - run["rail"]) * 1e3
        result[f"rail_hold_{name}_mv"] = run["hold"] * 1e3
        result[f"rail_runs_{name}"] = run["runs"]
    return result


# fine sweep at one coarse code, segments on tap0 staggered over the fine range

def fine_ranges(segments=FINE_SEGMENTS):
    """Overlapping fine ranges, so every step lies inside one segment's range."""
    bounds = np.linspace(0, FINE_MAX, segments + 1).round().astype(int)
    return [(int(bounds[k]), int(bounds[k + 1])) for k in range(segments)]


def fine_schedule(coarse, longest, period=LOCK_PERIOD):
    """One warm slot, one dropped slot, then one fine code a slot in each segment, all on tap0.

    longest is the longest delay expected in the sweep. The reference stays high for it and a full
    load, and low for half of period, as in a table slot.
    """
    ranges = fine_ranges()
    length = max(high - low for low, high in ranges) + 1
    columns = []
    for low, high in ranges:
        fines = [min(low + n, high) for n in range(length)]
        columns.append([(coarse, fines[0])] * 2 + [(coarse, fine) for fine in fines])
    high, low = longest + LOAD_ROOM, max(period / 2, longest + FALL_ROOM)
    count = len(columns[0])
    return Schedule(columns, [TABLE_PERIOD] + [high + low] * (count - 1),
                    [TABLE_PERIOD / 2] + [high] * (count - 1), settle=2, parallel=True)


def fine_delays(records, coarse):
    """{segment: {fine: delay}} of the clean records at one coarse code; repeats are averaged."""
    result = {}
    for segment, rows in records.items():
        collected = {}
        for _, code, delay in rows:
            if code in (None, UNKNOWN) or code[0] != coarse:
                continue
            collected.setdefault(code[1], []).append(delay)
        result[segment] = {fine: float(np.mean(values)) for fine, values in collected.items()}
    return result


def fine_steps(delays):
    """Every step fine -> fine + 1, each taken inside one segment, averaged where segments overlap."""
    steps = {}
    for per_fine in delays.values():
        for fine in per_fine:
            if fine + 1 in per_fine:
                steps.setdefault(fine, []).append(per_fine[fine + 1] - per_fine[fine])
    missing = [fine for fine in range(FINE_MAX) if fine not in steps]
    if missing:
        raise ValueError(f"no measured step from fine {missing[0]} ({len(missing)} missing)")
    return np.array([np.mean(steps[fine]) for fine in range(FINE_MAX)])


def step_figures(steps):
    steps = np.asarray(steps, float)
    if steps.shape != (FINE_MAX,) or not np.all(np.isfinite(steps)):
        raise ValueError(f"{FINE_MAX} finite steps are needed")
    mean = steps.sum() / FINE_MAX
    if mean <= 0:
        raise ValueError("the fine range does not lengthen the segment")
    worst = int(np.argmin(steps))
    return {"fine_step_min_lsb": steps[worst] / mean, "fine_step_min_at": worst, "fine_lsb_mean_ps": mean * 1e12}


# the loop's own line, for comparison

def top_deck(header, netlist, vdd, code, periods):
    bus = " ".join("vdd" if bit else "0" for bit in code_bits(code))
    select = ["vdd"] + ["0"] * 6 + ["0"] * 6 + ["vdd"] + ["0"] * 4 + ["vdd"]
    return "\n".join([
        "* kawa_top line at one code, codes and detector selects from sources",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {ROOT / 'spice' / 'line.spice'}",
        f".include {ROOT / 'spice' / 'kawa_top.spice'}",
        kit.DECK_OPTIONS,
        "vsup vdd 0 {vdd}",
        f"vref src 0 pulse(0 {{vdd}} 1n {EDGE:g} {EDGE:g} {LOCK_PERIOD / 2 - EDGE:g} {LOCK_PERIOD:g})",
        "rsrc src ref 50",
        "vcal cal 0 0",
        "vld ld 0 {vdd}",
        f"xcore ref out clk_core clk_phase q cal ld vdd {' '.join(select)}",
        "+ " + " ".join([bus] * 6),
        "+ vdd 0 kawa_top",
        "cload out 0 200f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {1e-9 + periods * LOCK_PERIOD:.6g} 0 {STEP_CEILING:.3g}",
        "wrdata waves.txt " + " ".join(f"v(xcore.tap{k})" for k in range(7)),
        ".endc",
        ".end",
        "",
    ])


def top_line(header, netlist, folder, code, periods=8):
    """Delay of each of the six segments of kawa_top for the last full edge, codes held from the start."""
    vdd = supply(header)
    kit.run(top_deck(header, netlist, vdd, code, periods), folder)
    data = np.loadtxt(Path(folder) / "waves.txt", skiprows=1, ndmin=2)
    rises = [crossings(data[:, 0], data[:, k], vdd / 2, True) for k in range(1, 8)]
    launch = rises[0][-3]
    delays = []
    for k in range(1, 7):
        after = rises[k][rises[k] > launch]
        if not after.size:
            raise RuntimeError(f"no tap{k} edge after the launch at {launch:.6e} s")
        delays.append(after[0] - launch)
        launch = after[0]
    return delays


# figures

def figures(table, guard=GUARD):
    low, high = guard, FINE_MAX - guard
    steps = [table[c + 1, 0] - table[c, 0] for c in range(COARSE_MAX)]
    overlaps = [(table[c, FINE_MAX] - table[c + 1, 0]) / steps[c] * 100 for c in range(COARSE_MAX)]
    lsbs = [(table[c, FINE_MAX] - table[c, 0]) / FINE_MAX for c in range(COARSE_MAX + 1)]
    return {
        "fmin_mhz": 1e-6 / (6 * table[COARSE_MAX, high]),
        "fmax_mhz": 1e-6 / (6 * table[0, low]),
        "overlap_pct": min(overlaps),
        "lsb_ps": max(lsbs) * 1e12,
        "step_ps": max(steps) * 1e12,
        "step_min_ps": min(steps) * 1e12,
        "monotonic": all(s > 0 for s in steps) and all(table[c, FINE_MAX] > table[c, 0] for c in range(COARSE_MAX + 1)),
    }


def lock_coarse(table, period_s, guard=GUARD):
    """Coarse code whose guarded fine range holds T/6, nearest its middle."""
    target = period_s / 6
    at = lambda c, fine: table[c, 0] + (table[c, FINE_MAX] - table[c, 0]) * fine / FINE_MAX
    fits = [c for c in range(COARSE_MAX + 1) if at(c, guard) <= target <= at(c, FINE_MAX - guard)]
    # where no code reaches T/6 (the range rows fail on their own), the nearest one is swept
    candidates = fits or range(COARSE_MAX + 1)
    coarse = min(candidates, key=lambda c: abs((table[c, 0] + table[c, FINE_MAX]) / 2 - target))
    return coarse, bool(fits)


def lock_codes(header, netlist, folder, period_s, guard=GUARD):
    """Coarse and fine code giving six segment delays of one period, and the fine LSB in seconds."""
    target = period_s / 6
    middle = FINE_MAX // 2 + 1
    # a code too long to load at 250 MHz is far beyond T/6 at any reference, so it is left out
    centres = sweep(header, netlist, Path(folder) / "centres", [(c, middle) for c in range(COARSE_MAX + 1)],
                    slow=False, period=period_s)
    if not centres:
        raise RuntimeError("no coarse code loaded at 250 MHz")
    coarse = min(centres, key=lambda code: abs(centres[code] - target))[0]

    ends = sweep(header, netlist, Path(folder) / "ends", [(coarse, 0), (coarse, FINE_MAX)], period=period_s)
    low, high = ends[coarse, 0], ends[coarse, FINE_MAX]
    lsb = (high - low) / FINE_MAX
    fine = (target - low) / lsb
    if not guard <= fine <= FINE_MAX - guard:
        raise RuntimeError(f"{target * 1e12:.1f} ps falls outside the guarded fine range of coarse {coarse}")

    # one secant step on the bank's slight bow
    guess = int(round(fine))
    point = sweep(header, netlist, Path(folder) / "refine", [(coarse, guess)], period=period_s)[coarse, guess]
    fine = min(max(round(guess + (target - point) / lsb), guard), FINE_MAX - guard)
    return coarse, int(fine), lsb


def write_table(path, table, coarse, anchored):
    with open(path, "w") as out:
        out.write("coarse,fine,delay_ps,source\n")
        rows = {code: (delay, "table") for code, delay in table.items()}
        rows.update({(coarse, fine): (delay, "fine sweep") for fine, delay in anchored.items()
                     if (coarse, fine) not in table})
        for (c, f), (delay, source) in sorted(rows.items()):
            out.write(f"{c},{f},{delay * 1e12:.3f},{source}\n")


def plot(table, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    coarse = list(range(COARSE_MAX + 1))
    for fine, style in ((0, "o-"), (FINE_MAX, "s-")):
        axis.plot(coarse, [table[c, fine] * 1e12 for c in coarse], style, ms=3, lw=1, label=f"fine {fine}")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("segment delay (ps)")
    axis.set_title(f"segment delay, {corner}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "design"))
    parser.add_argument("--plot", help="write delay against code to this png")
    parser.add_argument("--compare", metavar="COARSE,FINE",
                        help="only compare this code's delay with each segment of kawa_top's line")
    args = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} (or SIGNOFF_{name.upper()}) is required")

    started = time.time()
    folder = Path(args.dir)
    if args.compare:
        code = tuple(int(word) for word in args.compare.split(","))
        bench = sweep(args.header, args.netlist, folder / "bench", [code])[code]
        top = top_line(args.header, args.netlist, folder / "top", code)
        print(f"bench_ps = {bench * 1e12:.2f}")
        print("top_ps = " + " ".join(f"{delay * 1e12:.2f}" for delay in top))
        print(f"top_mean_ps = {np.mean(top) * 1e12:.2f}")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
        return 0
    codes = [(c, f) for c in range(COARSE_MAX + 1) for f in (0, FINE_MAX)]
    codes += [(0, GUARD), (COARSE_MAX, FINE_MAX - GUARD)]
    try:
        crossed = crossing(args.header, args.corner)
        table = sweep(args.header, args.netlist, folder / "line", sorted(codes))
        result = figures(table)
        # no range row is judged at a crossing, so the rail runs are left out there
        if crossed:
            result["fmin_ideal_mhz"] = result.pop("fmin_mhz")
            result["fmax_ideal_mhz"] = result.pop("fmax_mhz")
        else:
            result.update(range_on_rail(args.header, args.netlist, folder, table))
        coarse, reached = lock_coarse(table, LOCK_PERIOD)
        # the sweep's segments share a slower tap0 edge and can read a few ps longer than the table
        longest = FINE_MARGIN * max(table[coarse, 0], table[coarse, FINE_MAX])
        records = simulate(args.header, args.netlist, folder / "fine", fine_schedule(coarse, longest),
                           ceiling=FINE_STEP_CEILING)
        steps = fine_steps(fine_delays(records, coarse))
        result.update(step_figures(steps))
        started_up = powerup.run(args.header, args.netlist, folder / "powerup", table[0, GUARD])
        # predecessor reads this module's functions, so it is imported only here
        import predecessor
        predecessor_lines = [] if crossed else predecessor.run(args.header, args.netlist, folder / "predecessor",
                                                                coarse)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    # the sweep's absolute delays carry the neighbours' offsets, so the table anchors them at fine 0
    anchored = {0: table[coarse, 0]}
    for fine in range(FINE_MAX):
        anchored[fine + 1] = anchored[fine] + steps[fine]
    write_table(folder / "delay_table.csv", table, coarse, anchored)

    rails = ("fmin_mhz", "fmax_mhz", "rail_fmin_mv", "rail_fmax_mv", "rail_drop_fmin_mv", "rail_drop_fmax_mv",
             "rail_hold_fmin_mv", "rail_hold_fmax_mv")
    for name in ("fmin_mhz", "fmax_mhz", "overlap_pct", "fmin_ideal_mhz", "fmax_ideal_mhz",
                 "rail_fmin_mv", "rail_fmax_mv", "rail_drop_fmin_mv", "rail_drop_fmax_mv",
                 "rail_hold_fmin_mv", "rail_hold_fmax_mv", "lsb_ps", "step_ps", "step_min_ps",
                 "fine_step_min_lsb", "fine_lsb_mean_ps"):
        if not (crossed and name in rails):
            print(f"{name} = {result[name]:.4f}")
    print(f"crossing = {int(crossed)}")
    print(f"lock_coarse = {coarse}")
    print(f"lock_reached = {int(reached)}")
    print(f"fine_step_min_at = {result['fine_step_min_at']}")
    print(f"fine_end_error_ps = {(anchored[FINE_MAX] - table[coarse, FINE_MAX]) * 1e12:.3f}")
    print(f"monotonic = {int(result['monotonic'])}")
    powerup.report(started_up)
    if not crossed:
        print(f"rail_runs_fmax = {result['rail_runs_fmax']}")
        print(f"rail_runs_fmin = {result['rail_runs_fmin']}")
    for text in predecessor_lines:
        print(text)
    for run in PROFILE:
        print(f"{run['run']}_cpu_s = {run['cpu_s']:.1f}")
        print(f"{run['run']}_ns = {run['ns']:.1f}")
        print(f"{run['run']}_timepoints = {run['timepoints']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    if args.plot:
        plot(table, args.plot, args.corner)
    return 0 if result["monotonic"] else 1


if __name__ == "__main__":
    sys.exit(main())
