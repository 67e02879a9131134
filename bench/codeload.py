#!/usr/bin/env python3
"""Code loading: a skewed code bus across the strobe close and across the fall of ld, on transistors."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402
import line  # noqa: E402

PERIOD = line.LOCK_PERIOD
TESTED = 1
COLUMNS = 2
NEIGHBOUR_FINE = 64
BIT_STEP = 30e-12
BIT_EDGE = 20e-12
REVERT_AFTER = 600e-12
LD_REOPEN = 400e-12
TOLERANCE_LSB = 0.5
CLOSE_OFFSETS = [-450e-12, -300e-12, -200e-12, -120e-12, -60e-12, 0.0, 100e-12]
LD_OFFSETS = [-300e-12, -150e-12, -60e-12, 0.0, 60e-12, 200e-12]


def transitions(coarse):
    return [((coarse, 31), (coarse, 32)), ((coarse, 63), (coarse, 64)), ((coarse, 127), (coarse + 1, 0))]


def changed_bits(old, new):
    """Bits that differ, least significant fine bit first, coarse bits last."""
    order = [4, 5, 6, 7, 8, 9, 10, 0, 1, 2, 3]
    old_bits, new_bits = line.code_bits(old), line.code_bits(new)
    return [bit for bit in order if old_bits[bit] != new_bits[bit]]


def plan(coarse):
    """One period per entry: (kind, old, new, offset). The entry's outcome times the next period's edge."""
    entries = [("settle", (coarse, 0), (coarse, 0), 0.0)] * line.WARM_SLOTS
    entries.append(("reference", (coarse, 0), (coarse, 0), 0.0))
    for old, new in transitions(coarse):
        entries += [("reference", old, old, 0.0), ("reference", new, new, 0.0), ("reference", old, old, 0.0)]
        entries += [("close", old, new, offset) for offset in CLOSE_OFFSETS]
        entries += [("ld", old, new, offset) for offset in LD_OFFSETS]
    entries.append(("settle", (coarse, 0), (coarse, 0), 0.0))
    return entries


def stimulus(entries, starts, phases, vdd):
    """ld and the tested segment's bus; phases hold the quiet interval (start, close) after each edge."""
    quiet_begin, close = phases
    ld = [(0, vdd)]
    bits = {bit: [(0, vdd * line.code_bits(entries[0][1])[bit])] for bit in range(11)}

    def move(bit, when, value):
        last = bits[bit][-1][1]
        bits[bit] += [(when, last), (when + BIT_EDGE, value)]

    for entry, start in zip(entries, starts):
        kind, old, new, offset = entry
        old_bits, new_bits = line.code_bits(old), line.code_bits(new)
        t_close = start + close
        if kind in ("settle", "reference"):
            for bit in range(11):
                if bits[bit][-1][1] != vdd * old_bits[bit]:
                    move(bit, start + quiet_begin - 300e-12, vdd * old_bits[bit])
            continue
        # every bit is at the old code here; the changed ones move one by one
        anchor = t_close if kind == "close" else start + (quiet_begin + close) / 2
        for order, bit in enumerate(changed_bits(old, new)):
            move(bit, anchor + offset + order * BIT_STEP, vdd * new_bits[bit])
        if kind == "ld":
            ld += [(anchor - BIT_EDGE, vdd), (anchor, 0), (t_close + LD_REOPEN, 0), (t_close + LD_REOPEN + BIT_EDGE, vdd)]
        for bit in changed_bits(old, new):
            move(bit, t_close + REVERT_AFTER, vdd * old_bits[bit])
    lines = [f"vld ld 0 {line.pwl(ld)}"]
    for k in range(COLUMNS):
        for bit, name in enumerate(line.BIT_NAMES):
            node = f"s{k}{name}"
            if k == TESTED:
                lines.append(f"v{node} {node} 0 {line.pwl(bits[bit])}")
            else:
                level = vdd * line.code_bits((entries[0][1][0], NEIGHBOUR_FINE))[bit]
                lines.append(f"v{node} {node} 0 {level:g}")
    return lines


def periods(count):
    return [given or PERIOD for given in line.warm_periods(count)]


def phase_run(header, netlist, folder, coarse, vdd):
    """Quiet interval of the tested segment, relative to the reference edge, from a short plain run."""
    codes = [(coarse, NEIGHBOUR_FINE)] * 5
    schedule = line.Schedule([codes] * COLUMNS, periods(len(codes)))
    kit.run(line.deck(header, netlist, vdd, schedule), folder)
    edges = line.tap_edges(Path(folder) / "waves.txt", vdd)
    start = schedule.starts[3]
    out_rise = edges[TESTED + 1][0]
    in_fall = edges[TESTED][1]
    begin = out_rise[out_rise > start][0] - start
    end = in_fall[in_fall > start + begin][0] - start
    return begin, end


def classify(delay, old_delay, new_delay, lsb):
    if abs(delay - old_delay) <= TOLERANCE_LSB * lsb:
        return "old"
    if abs(delay - new_delay) <= TOLERANCE_LSB * lsb:
        return "new"
    return "mixed"


def results(entries, starts, edges):
    in_rise = edges[TESTED][0]
    out_rise = edges[TESTED + 1][0]
    delays = []
    for n in range(len(entries) - 1):
        edge = in_rise[(in_rise > starts[n + 1]) & (in_rise < starts[n + 1] + PERIOD)]
        if edge.size != 1:
            raise RuntimeError(f"{edge.size} input edges in period {n + 1}")
        out = out_rise[(out_rise > edge[0]) & (out_rise < edge[0] + PERIOD)]
        if out.size != 1:
            raise RuntimeError(f"{out.size} output edges after the input edge of period {n + 1}")
        delays.append(out[0] - edge[0])

    references = {}
    for (kind, old, _, _), delay in zip(entries, delays):
        if kind == "reference":
            references.setdefault(old, []).append(delay)
    spread = max(np.ptp(values) for values in references.values())
    references = {code: float(np.mean(values)) for code, values in references.items()}
    coarse = entries[0][1][0]
    lsb = (references[coarse, 127] - references[coarse, 0]) / 127
    rows = []
    for (kind, old, new, offset), delay in zip(entries, delays):
        if kind not in ("close", "ld"):
            continue
        outcome = classify(delay, references[old], references[new], lsb)
        rows.append({"kind": kind, "old": old, "new": new, "offset_ps": offset * 1e12,
                     "delay_ps": delay * 1e12, "from_old_lsb": (delay - references[old]) / lsb,
                     "outcome": outcome})
    return rows, lsb, spread


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--coarse", type=int, default=1)
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give --header, --netlist and --dir")
    vdd = line.supply(args.header)
    folder = Path(args.dir)

    quiet_begin, close = phase_run(args.header, args.netlist, folder / "phase", args.coarse, vdd)
    entries = plan(args.coarse)
    schedule = line.Schedule([[(args.coarse, 0)] * len(entries)] * COLUMNS, periods(len(entries)))
    lines = stimulus(entries, schedule.starts, (quiet_begin, close), vdd)
    kit.run(line.deck(args.header, args.netlist, vdd, schedule, lines), folder / "trials")
    rows, lsb, spread = results(entries, schedule.starts, line.tap_edges(folder / "trials" / "waves.txt", vdd))

    print(f"quiet_interval_ps = {quiet_begin * 1e12:.1f} to {close * 1e12:.1f} after the reference edge")
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"reference_spread_ps = {spread * 1e12:.3f}")
    for row in rows:
        print(f"{row['kind']:5s} {row['old']} -> {row['new']} first bit {row['offset_ps']:+6.0f} ps: "
              f"{row['delay_ps']:.2f} ps, {row['from_old_lsb']:+.2f} LSB from old, {row['outcome']}")
    for kind in ("close", "ld"):
        mixed = sum(row["outcome"] == "mixed" for row in rows if row["kind"] == kind)
        print(f"mixed_{kind} = {mixed}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
