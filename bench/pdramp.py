#!/usr/bin/env python3
"""Trip skew of the bang-bang detector with tap6 ramped against tap0, up and then down in one transient."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "tools", ROOT):
    sys.path.insert(0, str(folder))
import kit  # noqa: E402
from pdrace import shaper, tap_loads  # noqa: E402
from measure import edges, waves  # noqa: E402

PERIOD_NS = 4.0
EDGE_NS = 0.3
RISE_PS = 100.0
HIGH_NS = PERIOD_NS / 2 - 0.1
# q is read about 0.6 ns before the core clock would take it, which is the stricter test of a slow latch
SAMPLE_NS = 2.05
SETTLE_CYCLES = 2
# staircase that finds the trip for the ramp, falling from +LOCATE_SPAN_PS
LOCATE_SPAN_PS = 12.0
LOCATE_STEP_PS = 3.0
RACE_SPAN_PS = 25.0
RACES = 8
PROBES = ("tap0", "tap6", "q", "qb", "sn", "rn")
CODES = 32
# the code moves this long after each source edge, once the taps have fallen, so it has settled
# before the next rising edge of path A
CODE_CHANGE_NS = 2.6
SWEEP_PROBES = ("tap0", "clk")
CROSSINGS = {"ss_cold": ("ss", 1.71, -40), "ff_hot": ("ff", 1.71, 125)}


def schedule(span_ps, step_ps):
    """Skew offsets (ps) of every cycle and the index range of the up and down ramps."""
    if not span_ps > 0 or not step_ps > 0 or step_ps > span_ps:
        raise ValueError(f"span {span_ps} ps and step {step_ps} ps do not make a ramp")
    count = int(round(2 * span_ps / step_ps))
    up = -span_ps + step_ps * np.arange(count + 1)
    down = up[::-1]
    offsets = np.concatenate([[0.0], np.full(SETTLE_CYCLES, -span_ps), up, down])
    start = 1 + SETTLE_CYCLES
    return offsets, slice(start, start + up.size), slice(start + up.size, offsets.size)


def staircase(span_ps, step_ps):
    """Skew offsets (ps) falling in equal steps after a few cycles at the top, and the falling part."""
    offsets, _, down = schedule(span_ps, step_ps)
    stairs = np.concatenate([np.full(SETTLE_CYCLES, span_ps), offsets[down]])
    return stairs, slice(SETTLE_CYCLES, stairs.size)


def tap6_source(offsets, vdd):
    """Edges of tap6's source, each offset from tap0's by centre plus its own ramp value."""
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        rise = (EDGE_NS + cycle * PERIOD_NS) * 1e-9 + offset * 1e-12
        fall = rise + RISE_PS * 1e-12 + HIGH_NS * 1e-9
        for time, level in ((rise, 0.0), (rise + RISE_PS * 1e-12, vdd), (fall, vdd), (fall + RISE_PS * 1e-12, 0.0)):
            points.append(f"{{{time:.9e}+centre}} {level:g}")
    lines = [f"vs6 s6 0 pwl({points[0]}"]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    return "\n".join(lines)


RAMP_CONTROL = """run
let sn = v(xpd.sn)
let rn = v(xpd.rn)
let tap0 = v(t0)
let tap6 = v(t6)
wrdata ramp.txt {probes}
echo "ramp done"
""".format(probes=" ".join(PROBES))


def race_control(vdd, races, span_ps):
    """Bisection of the trip over races that each start from the operating point, as the trim race does."""
    sample_ns = EDGE_NS + SAMPLE_NS
    return f"""let lo = {-span_ps}e-12
let hi = {span_ps}e-12
let race = 0
while race < {races}
  let mid = (lo + hi) / 2
  alterparam centre = $&mid
  reset
  run
  meas tran qv find v(q) at={sample_ns}n
  meas tran qbv find v(qb) at={sample_ns}n
  set qs = "$&qv"
  set qbs = "$&qbv"
  setplot const
  destroy all
  let qn = $qs
  let qbn = $qbs
  if abs(qn - qbn) < {0.5 * vdd}
    echo "race_undecided"
  end
  if qn > qbn
    let lo = mid
  else
    let hi = mid
  end
  let race = race + 1
end
echo "race_bracket $&lo $&hi"
"""


def deck(header, netlist, vdd, code, offsets, centre_ps, control=RAMP_CONTROL):
    select = " ".join(["vdd" if i == 0 else "0" for i in range(7)] + ["vdd" if i == 6 else "0" for i in range(7)])
    static = "\n".join(f"rt{i} t{i} 0 50\ncw_t{i} t{i} 0 10f" for i in range(1, 6))
    trim = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(5))
    stop_ns = (offsets.size - 1) * PERIOD_NS + EDGE_NS + SAMPLE_NS + 0.1
    return f"""* bbpd trip with a ramped tap6 skew
.include {header}
.include {netlist}
.options method=trap
.options rshunt=1e12
.param centre={centre_ps:.4f}p
vdd vdd 0 {vdd}

* tap0 from a fixed edge, tap6 from the ramped one
vs0 s0 0 pulse(0 {vdd} {EDGE_NS}n {RISE_PS}p {RISE_PS}p {HIGH_NS}n {PERIOD_NS}n)
{tap6_source(offsets, vdd)}
{shaper("h0", "s0", "t0")}
{shaper("h6", "s6", "t6")}
{tap_loads("l0", "t0")}
{tap_loads("l6", "t6")}
{static}

xpd t0 t1 t2 t3 t4 t5 t6 {select} {trim} q qb vdd 0 bbpd
cw_q q 0 3f
cw_qb qb 0 3f
.tran 10p {stop_ns:.3f}n

.control
{control}.endc
.end
"""


def flip(skews, decisions, before):
    """Midpoint of the skews around the single change of decision, which must leave `before`."""
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if skews.size < 2 or skews.size != decisions.size or not np.all(np.isfinite(skews)):
        raise ValueError("a ramp needs at least two finite skews, one decision each")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if decisions[0] != before or decisions[-1] == before:
        raise RuntimeError(f"the ramp from {skews[0]:.2f} to {skews[-1]:.2f} ps does not cross the trip")
    if changes.size != 1:
        listed = ", ".join(f"{skews[index + 1]:.2f}" for index in changes)
        raise RuntimeError(f"decision changes {changes.size} times in one ramp, at {listed} ps")
    index = changes[0]
    return (skews[index] + skews[index + 1]) / 2


def trips(skews, decisions, up, down):
    """Trip skew (ps) of the rising ramp, where q leaves 1, and of the falling one, where it leaves 0."""
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if np.any(np.diff(skews[up]) <= 0) or np.any(np.diff(skews[down]) >= 0):
        raise ValueError("the up ramp must rise and the down ramp fall")
    trip_up = flip(skews[up], decisions[up], 1)
    trip_down = flip(skews[down], decisions[down], 0)
    return {"trip_up_ps": trip_up, "trip_down_ps": trip_down, "hysteresis_ps": trip_up - trip_down}


def kickback(delays, decisions, cycles):
    """Mean tap delay after a q = 1 decision less that after a q = 0, over the given cycles (ps)."""
    delays = np.asarray(delays, dtype=float)
    previous = np.asarray(decisions)[np.asarray(cycles) - 1]
    chosen = delays[np.asarray(cycles)]
    if not np.any(previous == 1) or not np.any(previous == 0):
        raise RuntimeError("kickback needs cycles after both decisions")
    return float(np.mean(chosen[previous == 1]) - np.mean(chosen[previous == 0]))


def decide(data, vdd, cycles):
    """Tap crossings and the decision of every cycle, read where the core clock would take q."""
    t = data["time"]
    half = vdd / 2
    tap0 = edges.crossings(t, data["tap0"], half, "rise")
    tap6 = edges.crossings(t, data["tap6"], half, "rise")
    if tap0.size != cycles or tap6.size != cycles:
        raise RuntimeError(f"{tap0.size} tap0 and {tap6.size} tap6 edges for {cycles} cycles")
    samples = (EDGE_NS + SAMPLE_NS + PERIOD_NS * np.arange(cycles)) * 1e-9
    q = np.interp(samples, t, data["q"])
    qb = np.interp(samples, t, data["qb"])
    undecided = np.flatnonzero(np.abs(q - qb) < half)
    if undecided.size:
        raise RuntimeError(f"q undecided at the sample in cycles {undecided.tolist()}")
    return tap0, tap6, samples, (q > qb).astype(int)


def analyse(data, vdd, centre_ps, offsets, up, down):
    """Trips, tap delays against the previous decision and latch resolution over the ramp."""
    t = data["time"]
    cycles = offsets.size
    tap0, tap6, samples, decisions = decide(data, vdd, cycles)
    source0 = (EDGE_NS * 1e-9 + RISE_PS * 0.5e-12) + PERIOD_NS * 1e-9 * np.arange(cycles)
    source6 = source0 + (centre_ps + offsets) * 1e-12

    # time from tap0 to the first half-supply split of the flop outputs
    split = np.abs(data["sn"] - data["rn"])
    resolve = np.empty(cycles)
    for cycle in range(cycles):
        after = np.flatnonzero((t > tap0[cycle]) & (split > vdd / 2))
        if not after.size or t[after[0]] > samples[cycle]:
            raise RuntimeError(f"flop unresolved at the sample in cycle {cycle}")
        resolve[cycle] = t[after[0]] - tap0[cycle]

    skews = centre_ps + offsets
    result = trips(skews, decisions, up, down)
    tap_skews = (tap6 - tap0) * 1e12
    ramp = np.arange(up.start, down.stop)
    result.update({
        "centre_ps": centre_ps,
        "kickback_tap0_ps": kickback((tap0 - source0) * 1e12, decisions, ramp),
        "kickback_tap6_ps": kickback((tap6 - source6) * 1e12, decisions, ramp),
        "resolve_max_ns": float(resolve[ramp].max()) * 1e9,
        "resolve_typical_ns": float(np.median(resolve[ramp])) * 1e9,
    })
    if _monotonic(tap_skews, up, down):
        tap_trips = trips(tap_skews, decisions, up, down)
        result["tap_trip_up_ps"] = tap_trips["trip_up_ps"]
        result["tap_trip_down_ps"] = tap_trips["trip_down_ps"]
    return result, decisions, tap_skews


def _monotonic(values, up, down):
    return bool(np.all(np.diff(values[up]) > 0) and np.all(np.diff(values[down]) < 0))


def loop_cycles(data, vdd, period, start, stop):
    """Reference cycles of a loop run from start to stop (s): time, tap skew (ps), q, core clock taken, fine sum."""
    t = data["time"]
    half = vdd / 2
    tap0 = edges.crossings(t, data["tap0"], half, "rise")
    tap6 = edges.crossings(t, data["tap6"], half, "rise")
    clock = edges.crossings(t, data["clk_core"], half, "rise")
    tap0 = tap0[(tap0 >= start) & (tap0 < stop)]
    if tap0.size < 8 or tap6.size < 2 or clock.size < 2:
        raise RuntimeError("too few tap or core clock edges in the loop waves")
    rows = []
    for edge_time in tap0:
        nearest = tap6[np.argmin(np.abs(tap6 - edge_time))]
        if abs(nearest - edge_time) > period / 2:
            raise RuntimeError(f"no tap6 edge within half a period of tap0 at {edge_time * 1e9:.2f} ns")
        taken = bool(np.any((clock > edge_time) & (clock < edge_time + period)))
        level = np.interp(edge_time + 0.375 * period, t, data["q"])
        rows.append((edge_time, (nearest - edge_time) * 1e12, int(level > half), taken,
                     float(np.interp(edge_time, t, data["fine_sum"]))))
    return rows


def high_time(t, clock, vdd):
    """Median high time of the core clock (s)."""
    rises = edges.crossings(t, clock, vdd / 2, "rise")
    falls = edges.crossings(t, clock, vdd / 2, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise RuntimeError("no whole high phase of the core clock")
    return float(np.median(widths))


def core_cycles(rows):
    """Reference cycles grouped by the core clock edge that takes the last one's q."""
    cycles, group = [], []
    for row in rows:
        group.append(row)
        if row[3]:
            cycles.append(group)
            group = []
    table = []
    for previous, group in zip(cycles, cycles[1:]):
        table.append({"time": group[0][0], "fine_sum": group[0][4], "step": int(np.sign(group[0][4] - previous[0][4])),
                      "skews": [row[1] for row in group], "decisions": [row[2] for row in group]})
    if not table:
        raise RuntimeError("no whole core cycle in the loop waves")
    return table


def dead_band(table):
    """Trip bracket of the sampled edges (ps) and, for each fine sum reached both ways, the sampled
    skew when reached from above less that when reached from below."""
    ones = [row["skews"][-1] for row in table if row["decisions"][-1] == 1]
    zeros = [row["skews"][-1] for row in table if row["decisions"][-1] == 0]
    if not ones or not zeros:
        raise RuntimeError("the loop waves hold sampled decisions of one sign only")
    by_code = {}
    for row in table:
        if row["step"]:
            by_code.setdefault(row["fine_sum"], {}).setdefault(row["step"], []).append(row["skews"][-1])
    gaps = {code: float(np.mean(steps[-1]) - np.mean(steps[1])) for code, steps in sorted(by_code.items())
            if 1 in steps and -1 in steps}
    return {"trip_low_ps": max(ones), "trip_high_ps": min(zeros), "direction_gap_ps": gaps}


def followed(table):
    """Core cycles whose code step has the sign of the q taken at the end of the cycle before, and the count."""
    pairs = list(zip(table, table[1:]))
    matches = sum(1 for before, after in pairs if after["step"] == 2 * before["decisions"][-1] - 1)
    return matches, len(pairs)


def code_sources(codes, vdd):
    """PWL sources of the five trim bits, code codes[n] from cycle n on."""
    lines = []
    for bit in range(5):
        points = [f"0 {vdd if (codes[0] >> bit) & 1 else 0:g}"]
        for cycle in range(1, len(codes)):
            before = vdd if (codes[cycle - 1] >> bit) & 1 else 0
            after = vdd if (codes[cycle] >> bit) & 1 else 0
            if before != after:
                change = (cycle - 1) * PERIOD_NS + EDGE_NS + CODE_CHANGE_NS
                points += [f"{change:.3f}n {before:g}", f"{change + 0.05:.3f}n {after:g}"]
        lines.append(f"vk{bit} k{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


SWEEP_CONTROL = """run
let tap0 = v(t0)
let clk = v(xpd.clk)
wrdata sweep.txt {probes}
echo "sweep done"
""".format(probes=" ".join(SWEEP_PROBES))


def sweep_codes():
    """Trim code of every cycle: code 0 while the deck settles, then one cycle at each code."""
    return [0] * SETTLE_CYCLES + list(range(CODES))


def sweep_deck(header, netlist, vdd, codes):
    """The ramp deck with tap6 on tap0's edge and the trim code stepped once a cycle."""
    text = deck(header, netlist, vdd, 0, np.zeros(len(codes)), 0.0, control=SWEEP_CONTROL)
    fixed = " 0 0 0 0 0 q qb vdd 0 bbpd"
    if text.count(fixed) != 1:
        raise RuntimeError("the ramp deck has no single detector line")
    text = text.replace(fixed, " k0 k1 k2 k3 k4 q qb vdd 0 bbpd")
    return text.replace("\n.tran ", f"\n* trim code, one a cycle\n{code_sources(codes, vdd)}\n.tran ", 1)


def code_delays(data, vdd, codes):
    """Delay (ps) from tap0 to the flop clock at half supply for each code, the last cycle of each."""
    t = data["time"]
    tap0 = edges.crossings(t, data["tap0"], vdd / 2, "rise")
    clock = edges.crossings(t, data["clk"], vdd / 2, "rise")
    if tap0.size != len(codes) or clock.size != len(codes):
        raise RuntimeError(f"{tap0.size} tap0 and {clock.size} clock edges for {len(codes)} cycles")
    delays = (clock - tap0) * 1e12
    if np.any(delays <= 0) or np.any(delays > PERIOD_NS * 1e3 / 2):
        raise RuntimeError("a clock edge is not paired with its tap0 edge")
    found = {}
    for code, delay in zip(codes, delays):
        found[code] = float(delay)
    return found


def steps(delays):
    """Step (ps) from each code to the next; a code that does not add delay fails."""
    codes = sorted(delays)
    if codes != list(range(CODES)):
        raise RuntimeError(f"delays for codes {codes[:3]}... instead of 0 to {CODES - 1}")
    values = np.diff([delays[code] for code in codes])
    flat = [code + 1 for code, value in enumerate(values) if value <= 0]
    if flat:
        raise RuntimeError(f"the trim does not step up at codes {flat}")
    return {"step_min_ps": float(values.min()), "step_max_ps": float(values.max()),
            "step_mean_ps": float(values.mean()), "range_ps": float(delays[CODES - 1] - delays[0]),
            "step_min_code": int(np.argmin(values)) + 1}


def code_sweep(header, netlist, folder, codes=None):
    """Per-code steps of the trim at the flop clock, every code in one transient."""
    codes = sweep_codes() if codes is None else codes
    header = Path(header).resolve()
    vdd = vdd_of(header.read_text())
    log = kit.run(sweep_deck(header, Path(netlist).resolve(), vdd, codes), folder)
    if not re.search(r"^sweep done", log, re.M):
        raise RuntimeError(f"the deck in {folder} stopped before its waves were written")
    data = waves.read_wrdata(Path(folder) / "sweep.txt", names=SWEEP_PROBES)
    return steps(code_delays(data, vdd, codes))


def vdd_of(header_text):
    found = re.search(r"^\.param\s+vdd\s*=\s*\{?([0-9.eE+-]+)", header_text, re.M)
    if not found:
        raise RuntimeError("no supply level in the header")
    return float(found[1])


def corner_header(corner):
    if corner in kit.CORNERS:
        return kit.header(corner)
    if corner not in CROSSINGS:
        raise SystemExit(f"unknown corner {corner!r}; known: {', '.join([*kit.CORNERS, *CROSSINGS])}")
    process, vdd, temp = CROSSINGS[corner]
    text = re.sub(r"^\.temp .*$", f".temp {temp}", kit.header(process), flags=re.M)
    return re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)


def simulate(header, netlist, folder, code, offsets, centre_ps):
    """One transient of the given skews; returns the supply and the waves."""
    header = Path(header).resolve()
    vdd = vdd_of(header.read_text())
    log = kit.run(deck(header, Path(netlist).resolve(), vdd, code, offsets, centre_ps), folder)
    if not re.search(r"^ramp done", log, re.M):
        raise RuntimeError(f"the deck in {folder} stopped before its waves were written")
    return vdd, waves.read_wrdata(Path(folder) / "ramp.txt", names=PROBES)


def ramp(header, netlist, folder, code, span_ps, step_ps):
    """Trip found on a falling staircase, then the fine ramp up and down around it."""
    folder = Path(folder).resolve()
    stairs, falling = staircase(LOCATE_SPAN_PS, LOCATE_STEP_PS)
    vdd, data = simulate(header, netlist, folder / "locate", code, stairs, 0.0)
    decisions = decide(data, vdd, stairs.size)[3]
    centre = flip(stairs[falling], decisions[falling], 0)

    offsets, up, down = schedule(span_ps, step_ps)
    vdd, data = simulate(header, netlist, folder / "ramp", code, offsets, centre)
    return analyse(data, vdd, centre, offsets, up, down)


def parse_race(log, span_ps):
    """Midpoint of the race bracket (ps); an undecided race, a missing line or a trip at the span end fails."""
    if re.search(r"^race_undecided", log, re.M):
        raise RuntimeError("a race left the latch undecided")
    found = re.search(r"^race_bracket (\S+) (\S+)\s*$", log, re.M)
    if not found:
        raise RuntimeError("race log incomplete")
    low, high = float(found[1]) * 1e12, float(found[2]) * 1e12
    if min(abs(low + span_ps), abs(high - span_ps)) < 1e-3:
        raise RuntimeError(f"race trip lies outside +/-{span_ps} ps")
    return (low + high) / 2


def race(header, netlist, folder, code):
    """Trip of single races from the operating point, bisected over +/-RACE_SPAN_PS."""
    header = Path(header).resolve()
    vdd = vdd_of(header.read_text())
    text = deck(header, Path(netlist).resolve(), vdd, code, np.zeros(1), 0.0,
                control=race_control(vdd, RACES, RACE_SPAN_PS))
    return parse_race(kit.run(text, folder), RACE_SPAN_PS)


def loop_report(path, corner, window):
    names = ("ref", "tap0", "tap6", "out", "lock", "vdd", "isup", "clk_core", "q", "fine_sum")
    try:
        data = waves.read_wrdata(path, names=names)
        rows = loop_cycles(data, kit.CORNERS[corner]["vdd"], PERIOD_NS * 1e-9, window[0] * 1e-9, window[1] * 1e-9)
        table = core_cycles(rows)
        band = dead_band(table)
        high = high_time(data["time"], data["clk_core"], kit.CORNERS[corner]["vdd"])
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"pdramp: {error}", file=sys.stderr)
        return 1
    for row in table:
        skews = " ".join(f"{skew:7.2f}" for skew in row["skews"])
        print(f"{row['time'] * 1e9:8.2f} ns  fine_sum {row['fine_sum']:5.0f} {row['step']:+d}  skews {skews}  "
              f"q {''.join(map(str, row['decisions']))}")
    matches, count = followed(table)
    print(f"core_clock_high_ns = {high * 1e9:.3f}")
    print(f"steps_following_q = {matches} of {count}")
    print(f"trip_low_ps = {band['trip_low_ps']:.3f}")
    print(f"trip_high_ps = {band['trip_high_ps']:.3f}")
    for code, gap in band["direction_gap_ps"].items():
        print(f"direction_gap_ps {code:.0f} = {gap:.3f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss, ff, ss_cold or ff_hot")
    parser.add_argument("--code", type=int, default=16, help="detector trim code")
    parser.add_argument("--span", type=float, default=2.5, help="ramp reach either side of the staircase trip (ps)")
    parser.add_argument("--step", type=float, default=0.5, help="skew step a reference cycle (ps)")
    parser.add_argument("--race", action="store_true",
                        help="bisect the trip with single races from the operating point instead of ramping")
    parser.add_argument("--sweep", action="store_true",
                        help="step the trim through every code, tap6 on tap0's edge, and time path A to the flop clock")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--waves", help="read a loop run's waves.txt instead of simulating")
    parser.add_argument("--window", type=float, nargs=2, default=(200.0, 500.0), metavar=("FROM", "TO"),
                        help="time window of the loop waves (ns)")
    args = parser.parse_args()
    if args.waves:
        return loop_report(args.waves, args.corner, args.window)
    if not 0 <= args.code < 32:
        parser.error("the trim code lies in 0 to 31")
    folder = Path(args.dir or ROOT / "build" / "pdramp" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corner_header(args.corner))
    cells = ["refbuf", "segment", "combiner", "bbpd"]
    (folder / "cells.sp").write_text("".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in cells))
    try:
        if args.sweep:
            result = code_sweep(folder / "header.sp", folder / "cells.sp", folder / "sweep")
        elif args.race:
            result = {"race_trip_ps": race(folder / "header.sp", folder / "cells.sp", folder / "race", args.code)}
        else:
            result, _, _ = ramp(folder / "header.sp", folder / "cells.sp", folder, args.code, args.span, args.step)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pdramp: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
