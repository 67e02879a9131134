#!/usr/bin/env python3
"""Code loading on transistors: a skewed code bus across the strobe close and the fall of ld (strobe),
or moving at the rise of clk_core with ld gated by div4's phase, as the logic drives it (core)."""

import argparse
import os
import re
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

CORE_COLUMNS = 3
CORE_TESTED = (1, 2)
CORE_SETTLE = 2
CORE_PRE_CYCLES = 3
CLOCK_MATCH = 5e-12
LD_CELL = "sky130_fd_sc_hd__and2_2"
BITS_SAVED = [f"s1{name}" for name in line.BIT_NAMES]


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


# core timing: segments 2 and 3 of a chain on lock-length codes, div4 from its own launch buffer

def core_codes(coarse):
    """Bus code of every core cycle. Each code of a trial is also held for a cycle, which gives its
    references with ld low and with ld high."""
    codes = [(coarse, 31)] * CORE_SETTLE
    for old, new in transitions(coarse):
        if codes[-1] != old:
            codes.append(old)
        codes += [new, new, old, old]
    return codes


def standard_cell(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    text = Path(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not found:
        raise SystemExit(f"no {name} in the standard cell library")
    return found[0]


def core_stimulus(codes, rises, vdd, first):
    """div4 and the logic's ld gate, the fixed first segment and the two tested buses.

    rises holds the predicted clk_core rise of every cycle; the bus moves at it, one bit every
    BIT_STEP, with no clock-to-output delay.
    """
    lines = [
        "* div4 on a launch buffer of its own, loaded as the launch net of kawa_top",
        "xdivbuf ref divlaunch vdd 0 refbuf",
        "cw_divlaunch divlaunch 0 24f",
        "xcalin0 vdd divlaunch vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=6",
        "xcalin1 0 divlaunch 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=6",
        "xdiv divlaunch clk_core clk_phase vdd 0 div4",
        "cw_clk_core clk_core 0 10f",
        "cw_clk_phase clk_phase 0 5f",
        "",
        "* ld as the logic makes it: load_q high, and with clk_phase",
        standard_cell(LD_CELL),
        "vload load 0 {vdd}",
        f"xldgate clk_phase load 0 0 vdd vdd ld {LD_CELL}",
        "cw_ld ld 0 20f",
        "",
    ]
    bits = {bit: [(0, vdd * line.code_bits(codes[0])[bit])] for bit in range(11)}
    for old, new, rise in zip(codes, codes[1:], rises[1:]):
        for order, bit in enumerate(changed_bits(old, new)):
            last = bits[bit][-1][1]
            when = rise + order * BIT_STEP
            bits[bit] += [(when, last), (when + BIT_EDGE, vdd * line.code_bits(new)[bit])]
    for k in range(CORE_COLUMNS):
        for bit, name in enumerate(line.BIT_NAMES):
            node = f"s{k}{name}"
            if k in CORE_TESTED:
                lines.append(f"v{node} {node} 0 {line.pwl(bits[bit])}")
            else:
                lines.append(f"v{node} {node} 0 {vdd * line.code_bits(first)[bit]:g}")
    return lines


def core_deck(header, netlist, vdd, period, codes, rises, first):
    # div4 first rises three to four periods after the start, so the run is that much longer
    slots = 4 * len(codes) + 6
    schedule = line.Schedule([[first] * slots] * CORE_COLUMNS, [period] * slots)
    text = line.deck(header, netlist, vdd, schedule, core_stimulus(codes, rises, vdd, first))
    extra = ["v(ld)", "v(clk_core)", "v(clk_phase)"] + [f"v({node})" for node in BITS_SAVED]
    text = text.replace(".save ", ".save " + " ".join(extra) + " ", 1)
    return text.replace(".endc", "wrdata timing.txt " + " ".join(extra) + "\n.endc", 1)


def read_timing(path, vdd):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    names = ["ld", "clk_core", "clk_phase"] + BITS_SAVED
    if data.shape[0] < 10 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"unreadable timing waveforms in {path}")
    t = data[:, 0]
    signals = {name: data[:, n + 1] for n, name in enumerate(names)}
    edges = {name: (line.crossings(t, v, vdd / 2, True), line.crossings(t, v, vdd / 2, False))
             for name, v in signals.items()}
    return edges


def clock_rises(edges, count):
    rises = edges["clk_core"][0]
    if rises.size < count:
        raise RuntimeError(f"{rises.size} clk_core rises, {count} needed")
    return rises


def predicted_rises(pre_rises, period, cycles):
    """clk_core rise of each cycle, the first one at least a period after the reference starts."""
    first = pre_rises[pre_rises > 1e-9 + period][0]
    return [first + 4 * period * n for n in range(cycles)]


def quiet_at(tap_edges, column, when):
    """Time from the column's output rise to `when` and from `when` to its input fall, or None."""
    in_rise, in_fall = tap_edges[column]
    out_rise = tap_edges[column + 1][0]
    began = out_rise[out_rise <= when]
    if not began.size:
        return None
    begin = began[-1]
    rose = in_rise[in_rise < begin]
    fell = in_fall[in_fall > when]
    if not rose.size or not fell.size or np.any((in_fall > rose[-1]) & (in_fall < when)):
        return None
    return when - begin, fell[0] - when


def core_results(codes, rises, period, tap_edges, timing):
    """Per trial cycle and tested column: the code in force on each of the cycle's four edges.

    The edges are the reference edges from the one before the clk_core rise. The first two must
    carry the old code, the last one the new, and none a mixed code. The segment's delay can move
    with the level of ld, so every edge is compared with references of its code taken in held
    cycles at the same level of ld. shifts holds, per segment and held code, the delay with ld high
    less the delay with ld low, in LSB.
    """
    tap0 = tap_edges[0][0]
    ld_rise, ld_fall = timing["ld"]

    def ld_high(when):
        rose, fell = ld_rise[ld_rise < when], ld_fall[ld_fall < when]
        return bool(rose.size) and (not fell.size or rose[-1] > fell[-1])

    passes = {k: [] for k in CORE_TESTED}
    for n, rise in enumerate(rises):
        launched = tap0[tap0 < rise][-1]
        for j in range(4):
            edge = launched + j * period
            for k in CORE_TESTED:
                inputs = tap_edges[k][0]
                entry = inputs[(inputs > edge) & (inputs < edge + period / 2)]
                if entry.size != 1:
                    raise RuntimeError(f"{entry.size} edges into column {k} after {edge:.4e} s")
                outputs = tap_edges[k + 1][0]
                exit_ = outputs[(outputs > entry[0]) & (outputs < entry[0] + period / 2)]
                if exit_.size != 1:
                    raise RuntimeError(f"{exit_.size} edges out of column {k} after {entry[0]:.4e} s")
                passes[k].append((n, j, ld_high(entry[0]), exit_[0] - entry[0]))

    references = {k: {} for k in CORE_TESTED}
    for k in CORE_TESTED:
        for n, j, high, delay in passes[k]:
            if n >= 1 and codes[n] == codes[n - 1]:
                references[k].setdefault((codes[n], high), []).append(delay)
        references[k] = {key: float(np.mean(values)) for key, values in references[k].items()}

    def reference(k, code, high):
        if (code, high) not in references[k]:
            raise RuntimeError(f"column {k}: no held reference of {code} with ld {'high' if high else 'low'}")
        return references[k][code, high]

    coarse = codes[0][0]
    rows = []
    shifts = {}
    for k in CORE_TESTED:
        lsb = (reference(k, (coarse, 64), True) - reference(k, (coarse, 32), True)) / 32
        if not 0.2e-12 < lsb < 5e-12:
            raise RuntimeError(f"column {k}: LSB of {lsb * 1e12:.3f} ps")
        held = sorted({code for code, _ in references[k]})
        shifts[k + 1] = {code: (reference(k, code, True) - reference(k, code, False)) / lsb for code in held}
        for n, j, high, delay in passes[k]:
            if n < CORE_SETTLE or codes[n] == codes[n - 1]:
                continue
            old, new = codes[n - 1], codes[n]
            old_delay, new_delay = reference(k, old, high), reference(k, new, high)
            outcome = classify(delay, old_delay, new_delay, lsb)
            wanted = {0: ("old",), 1: ("old",), 3: ("new",)}.get(j, ("old", "new"))
            rows.append({"segment": k + 1, "cycle": n, "edge": j, "ld_high": high, "old": old, "new": new,
                         "delay_ps": delay * 1e12, "from_old_lsb": (delay - old_delay) / lsb,
                         "outcome": outcome, "pass": outcome in wanted, "lsb_ps": lsb * 1e12})

    margins = []
    ld_rise, ld_fall = timing["ld"]
    for n in range(CORE_SETTLE, len(codes)):
        if codes[n] == codes[n - 1]:
            continue
        rise = rises[n]
        moved = changed_bits(codes[n - 1], codes[n])
        crossings = []
        for bit in moved:
            name = f"s1{line.BIT_NAMES[bit]}"
            both = np.concatenate(timing[name])
            near = both[(both > rise - period / 2) & (both < rise + period)]
            if near.size != 1:
                raise RuntimeError(f"{near.size} crossings of {name} near the clk_core rise at {rise:.4e} s")
            crossings.append(near[0])
        fell = ld_fall[ld_fall < min(crossings)]
        rose = ld_rise[ld_rise > max(crossings)]
        if not fell.size or not rose.size:
            raise RuntimeError(f"no ld edge around cycle {n}")
        margins.append({"cycle": n, "fall_to_first_bit_ps": (min(crossings) - fell[-1]) * 1e12,
                        "last_bit_to_rise_ps": (rose[0] - max(crossings)) * 1e12,
                        "clk_to_first_bit_ps": (min(crossings) - rise) * 1e12,
                        "fall_to_clk_ps": (rise - fell[-1]) * 1e12, "clk_to_rise_ps": (rose[0] - rise) * 1e12})
    return rows, margins, shifts


def run_core(header, netlist, folder, vdd, period, coarse, first_fine):
    first = (coarse, first_fine)
    codes = core_codes(coarse)

    # the divider starts from its operating point, so a short run finds its phase
    pre_codes = [codes[0]] * CORE_PRE_CYCLES
    pre_rises = [0.0] * CORE_PRE_CYCLES
    pre = Path(folder) / "phase"
    kit.run(core_deck(header, netlist, vdd, period, pre_codes, pre_rises, first), pre)
    rises = predicted_rises(clock_rises(read_timing(pre / "timing.txt", vdd), 2), period, len(codes))

    trials = Path(folder) / "trials"
    kit.run(core_deck(header, netlist, vdd, period, codes, rises, first), trials)
    timing = read_timing(trials / "timing.txt", vdd)
    measured = clock_rises(timing, len(codes))
    for rise in rises:
        if np.min(np.abs(measured - rise)) > CLOCK_MATCH:
            raise RuntimeError(f"clk_core did not rise at the predicted {rise:.4e} s")
    taps = line.tap_edges(trials / "waves.txt", vdd)
    quiet = {k + 1: quiet_at(taps, k, rises[CORE_SETTLE]) for k in CORE_TESTED}
    rows, margins, shifts = core_results(codes, rises, period, taps, timing)
    return quiet, rows, margins, shifts


def main_core(args, vdd, folder):
    period = 1 / args.frequency
    quiet, rows, margins, shifts = run_core(args.header, args.netlist, folder, vdd, period, args.coarse,
                                            args.first_fine)
    print(f"period_ps = {period * 1e12:.1f}")
    for segment, position in quiet.items():
        if position is None:
            print(f"segment{segment}_quiet_at_clk_core = 0")
        else:
            print(f"segment{segment}_quiet_at_clk_core = 1, {position[0] * 1e12:.1f} ps after its output rise, "
                  f"{position[1] * 1e12:.1f} ps before its input fall")
    for row in rows:
        print(f"segment {row['segment']} cycle {row['cycle']} edge {row['edge']} ld {int(row['ld_high'])} "
              f"{row['old']} -> {row['new']}: "
              f"{row['delay_ps']:.2f} ps, {row['from_old_lsb']:+.2f} LSB from old, {row['outcome']}"
              f"{'' if row['pass'] else ' FAIL'}")
    for margin in margins:
        print(f"cycle {margin['cycle']}: ld fall to first bit {margin['fall_to_first_bit_ps']:.1f} ps, "
              f"last bit to ld rise {margin['last_bit_to_rise_ps']:.1f} ps, "
              f"clk_core to first bit {margin['clk_to_first_bit_ps']:.1f} ps, "
              f"ld fall to clk_core {margin['fall_to_clk_ps']:.1f} ps, clk_core to ld rise {margin['clk_to_rise_ps']:.1f} ps")
    for segment in quiet:
        lsb = next(row["lsb_ps"] for row in rows if row["segment"] == segment)
        print(f"segment{segment}_lsb_ps = {lsb:.3f}")
        values = list(shifts[segment].values())
        print(f"segment{segment}_ld_shift_lsb = {min(values):+.2f} to {max(values):+.2f} over {len(values)} codes")
    print(f"ld_shift_max_lsb = {max(abs(v) for codes in shifts.values() for v in codes.values()):.2f}")
    print(f"mixed_core = {sum(row['outcome'] == 'mixed' for row in rows)}")
    print(f"failed_core = {sum(not row['pass'] for row in rows)}")
    print(f"fall_to_first_bit_min_ps = {min(m['fall_to_first_bit_ps'] for m in margins):.1f}")
    print(f"last_bit_to_rise_min_ps = {min(m['last_bit_to_rise_ps'] for m in margins):.1f}")
    exercised = all(position is not None for position in quiet.values())
    return 0 if exercised and all(row["pass"] for row in rows) else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--coarse", type=int, default=1)
    parser.add_argument("--mode", choices=("core", "strobe"), default="core")
    parser.add_argument("--frequency", type=float, default=250e6, help="reference (core mode)")
    parser.add_argument("--first-fine", type=int, default=64, help="fine code of segment 1 (core mode)")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        parser.error("give --header, --netlist and --dir")
    vdd = line.supply(args.header)
    folder = Path(args.dir)
    if args.mode == "core":
        status = main_core(args, vdd, folder)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
        return status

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
