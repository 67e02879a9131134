#!/usr/bin/env python3
"""Power-up of kawa_top's line: every code latch starts on the longest code, the reset input is
asserted for two reference periods at 250 MHz, and each segment must hold the reset code after it."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "bench", ROOT / "tools", ROOT):
    sys.path.insert(0, str(folder))

import guard  # noqa: E402
import kit  # noqa: E402
import line  # noqa: E402
import startup  # noqa: E402
from measure import edges, waves  # noqa: E402

SEGMENTS = 6
PERIOD = 4e-9
EDGE = 100e-12
REFERENCE_START = 1e-9
START_CODE = (15, 127)
RESET_CODE = (0, guard.GUARD)
# The latches hold the start code on their own feedback for a nanosecond, with the first reference
# edge already in the line, before the reset is asserted.
ASSERT_AT = 2e-9
RESET_PERIODS = 2
RELEASE_AT = ASSERT_AT + RESET_PERIODS * PERIOD
# read the latches once the strobes have closed after release, and again at the end
RELEASE_READ = RELEASE_AT + EDGE + 0.5e-9
STOP = RELEASE_AT + 2 * PERIOD
# a stored bit counts as held within 5 % of the supply of its rail
MARGIN = 0.05
# The deck's rail still falls from the operating point and its loads are kawa_top's, so a segment
# reads 5 to 11 ps longer than the table. A coarse step or fine bit 6 moves it by 40 ps or more.
DELAY_TOLERANCE = 25e-12
BITS = [f"cs{i}" for i in range(4)] + [f"fs{i}" for i in range(7)]
RAIL = "xcore.xline.vline"


def latch_node(segment, bit):
    return f"xcore.xline.xseg{segment}.{bit}"


def latch_ic(code, vdd):
    """.ic lines that put every code latch of the line on code."""
    bits = line.code_bits(code)
    return [".ic " + " ".join(f"v({latch_node(k, name)})={vdd * level:g}" for name, level in zip(BITS, bits))
            for k in range(1, SEGMENTS + 1)]


def vectors():
    """Saved vectors: the taps, the line's rail and every code latch's storage node."""
    latches = [latch_node(k, name) for k in range(1, SEGMENTS + 1) for name in BITS]
    return [f"v(xcore.tap{k})" for k in range(SEGMENTS + 1)] + [f"v({RAIL})"] + [f"v({node})" for node in latches]


def deck(header, netlist, vdd):
    bus = " ".join("vdd" if bit else "0" for bit in line.code_bits(RESET_CODE))
    select = ["vdd"] + ["0"] * 6 + ["0"] * 6 + ["vdd"] + ["0"] * 4 + ["vdd"]
    return "\n".join([
        "* line power-up: code latches on the longest code, reset asserted for two reference periods",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {ROOT / 'spice' / 'line.spice'}",
        f".include {ROOT / 'spice' / 'kawa_top.spice'}",
        kit.DECK_OPTIONS,
        "vsup vdd 0 {vdd}",
        f"vref src 0 pulse(0 {{vdd}} {REFERENCE_START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        "rsrc src ref 50",
        "vcal cal 0 0",
        "",
        "* ld stays low, so only the reset can load a code",
        "vld ld 0 0",
        f"vrstn rstn 0 {line.pwl([(0, vdd), (ASSERT_AT, vdd), (ASSERT_AT + EDGE, 0), (RELEASE_AT, 0), (RELEASE_AT + EDGE, vdd)])}",
        f"xcore ref out clk_core clk_phase q cal ld rstn {' '.join(select)}",
        "+ " + " ".join([bus] * SEGMENTS),
        "+ vdd 0 kawa_top",
        "cload out 0 200f",
        "",
        "* the power-up state under test",
        *latch_ic(START_CODE, vdd),
        *startup.startup_ic(vdd),
        ".save " + " ".join(vectors()),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {STOP:g} 0 {kit.STEP_CEILING:g}",
        "rusage tranpoints",
        "wrdata powerup.txt " + " ".join(vectors()),
        ".endc",
        ".end",
        "",
    ])


# measurement

def read(path):
    """Waveforms of a power-up run; a file without every saved vector, or with a value that is
    not finite, raises."""
    data = waves.read_wrdata(path, names=vectors())
    if data["time"].size < 10 or not all(np.all(np.isfinite(values)) for values in data.values()):
        raise ValueError(f"{path}: too short or not finite")
    return data


def sample(data, name, when):
    """Value of one vector at a time inside the run."""
    if name not in data:
        raise ValueError(f"no waveform {name}")
    t = data["time"]
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:.4e} s lies outside the run ({t[0]:.4e} to {t[-1]:.4e} s)")
    return float(np.interp(when, t, data[name]))


def read_code(levels, rail, vdd, margin=MARGIN):
    """(coarse, fine) of eleven stored levels, or None where any bit is off its rail.

    A 1 may sit anywhere from the segment's rail to the supply, because a bus at vdd drives the
    node through an open strobe."""
    levels = np.asarray(levels, float)
    if levels.shape != (len(BITS),) or not np.all(np.isfinite(levels)):
        raise ValueError(f"{len(BITS)} finite latch levels are needed")
    if not (np.isfinite(rail) and np.isfinite(vdd) and 0 < rail <= vdd):
        raise ValueError(f"rail {rail} V and supply {vdd} V are not a segment's rails")
    band = margin * vdd
    bits = []
    for level in levels:
        if abs(level) <= band:
            bits.append(0)
        elif rail - band <= level <= vdd + band:
            bits.append(1)
        else:
            return None
    coarse = sum(bit << i for i, bit in enumerate(bits[:4]))
    fine = sum(bit << i for i, bit in enumerate(bits[4:]))
    return coarse, fine


def codes_at(data, when, vdd):
    """Code held by every segment's latches at one time, None for a segment with a bit off its rail."""
    rail = sample(data, f"v({RAIL})", when)
    return [read_code([sample(data, f"v({latch_node(k, name)})", when) for name in BITS], rail, vdd)
            for k in range(1, SEGMENTS + 1)]


def load_time(data, vdd, code=RESET_CODE, margin=MARGIN):
    """Time from the assertion of reset until every latch of the line holds code for good while reset
    is held, nan where they never do."""
    t = data["time"]
    window = (t >= ASSERT_AT) & (t <= RELEASE_AT)
    rail = data[f"v({RAIL})"]
    band = margin * vdd
    held = np.ones(t.shape, bool)
    for k in range(1, SEGMENTS + 1):
        for name, bit in zip(BITS, line.code_bits(code)):
            name = f"v({latch_node(k, name)})"
            if name not in data:
                raise ValueError(f"no waveform {name}")
            level = data[name]
            held &= (rail - band <= level) & (level <= vdd + band) if bit else np.abs(level) <= band
    failing = np.flatnonzero(window & ~held)
    if not np.any(window & held):
        return float("nan")
    if not failing.size:
        return 0.0
    if failing[-1] + 1 >= t.size or not window[failing[-1] + 1]:
        return float("nan")
    return float(t[failing[-1] + 1] - ASSERT_AT)


def line_delays(data, vdd, after):
    """Delay of each segment for the first edge that enters the line after `after`, nan from a tap
    whose edge never came (a segment left on a long code)."""
    rises = []
    for k in range(SEGMENTS + 1):
        name = f"v(xcore.tap{k})"
        if name not in data:
            raise ValueError(f"no waveform {name}")
        rises.append(edges.crossings(data["time"], data[name], vdd / 2, "rise"))
    launch = rises[0][rises[0] > after]
    if not launch.size:
        raise ValueError(f"no tap0 rise after {after:.4e} s")
    edge, delays = launch[0], []
    for k in range(1, SEGMENTS + 1):
        following = rises[k][rises[k] > edge]
        if not following.size:
            return delays + [float("nan")] * (SEGMENTS + 1 - k)
        delays.append(float(following[0] - edge))
        edge = following[0]
    return delays


def figures(data, vdd, expected):
    """Segments holding the reset code after release, checked on the latches and on the delay.

    expected is the line table's delay at the reset code. A start state that is not the longest
    code on every segment means the deck did not test what it claims, and raises."""
    if not (np.isfinite(expected) and expected > 0):
        raise ValueError(f"expected delay {expected!r} is not a delay")
    start = codes_at(data, ASSERT_AT, vdd)
    if any(code != START_CODE for code in start):
        raise ValueError(f"the latches started on {start}, not on {START_CODE}")
    released = codes_at(data, RELEASE_READ, vdd)
    final = codes_at(data, data["time"][-1], vdd)
    delays = line_delays(data, vdd, RELEASE_AT + EDGE)
    errors = [delay - expected for delay in delays]
    latches = [a == RESET_CODE and b == RESET_CODE for a, b in zip(released, final)]
    held = [latch and abs(error) <= DELAY_TOLERANCE for latch, error in zip(latches, errors)]
    # a missing delay is the worst error, so nan carries through
    return {"loaded": sum(held), "latches_held": sum(latches), "released": released, "final": final, "delays": delays,
            "delay_error": float(np.max(np.abs(errors))), "load_time": load_time(data, vdd)}


def run(header, netlist, folder, expected):
    """Run the power-up deck in folder and return its figures with the run's CPU seconds."""
    vdd = line.supply(header)
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    kit.run(deck(header, netlist, vdd), folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = figures(read(folder / "powerup.txt"), vdd, expected)
    result["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return result


def report(result):
    print(f"powerup_loaded = {result['loaded']}")
    print(f"powerup_delay_error_ps = {result['delay_error'] * 1e12:.2f}")
    print(f"powerup_load_ns = {result['load_time'] * 1e9:.3f}")
    print(f"powerup_latches_held = {result['latches_held']}")
    for k, (code, delay) in enumerate(zip(result["final"], result["delays"]), start=1):
        print(f"powerup_segment{k}_delay_ps = {delay * 1e12:.2f}")
        if code != RESET_CODE:
            print(f"power-up: segment {k} latches read {'a bit off its rail' if code is None else code}",
                  file=sys.stderr)
    print(f"powerup_cpu_s = {result['cpu_s']:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give --header, --netlist and --dir")
    folder = Path(args.dir)
    try:
        expected = line.sweep(args.header, args.netlist, folder / "table", [RESET_CODE])[RESET_CODE]
        result = run(args.header, args.netlist, folder / "powerup", expected)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"power-up bench failed: {error}", file=sys.stderr)
        return 1
    print(f"table_delay_ps = {expected * 1e12:.2f}")
    report(result)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0 if result["loaded"] == SEGMENTS else 1


if __name__ == "__main__":
    sys.exit(main())
