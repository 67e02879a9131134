#!/usr/bin/env python3
"""Temperature ramp of the loop model: per-code lines measured at three temperatures, a cold start
at the first, then a ramp to the last while the logic tracks, and the largest single-tap error of
every re-centre."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "bench", ROOT / "tools", ROOT):
    sys.path.insert(0, str(folder))

from model import deck, events, fit, run  # noqa: E402

SEGMENTS = deck.SEGMENTS
WEIGHT_BITS = 6
GROUP = 16
# decisions after a coarse change that count as its re-centre
RECENTRE_DECISIONS = 64


def load_fit(path):
    parameters = json.loads(Path(path).read_text())
    line = parameters["line"]
    line["corrections"] = {int(code): value for code, value in line.get("corrections", {}).items()}
    for key in ("low", "high", "shape", "fine_coarse"):
        if key not in line:
            raise ValueError(f"{path}: no per-code line ({key} missing)")
    if "divider" not in parameters:
        raise ValueError(f"{path}: no divider delays")
    return parameters


def drift_stages(lines):
    """Stages that add w_j * (D_j+1 - D_j) for each interval j between the lines, w_j in WEIGHT_BITS bits.

    The difference is taken at the middle code of each group of 16 fine codes, so the added delay
    moves in steps of 16 fine codes. Index = coarse + 16 * (fine >> 4) + 128 * weight bit.
    """
    stages, keys = [], []
    groups = (fit.FINE_MAX + 1) // GROUP
    for j, (cold, hot) in enumerate(zip(lines, lines[1:])):
        middles = [GROUP * g + GROUP // 2 for g in range(groups)]
        change = [fit.segment_delay(hot, c, f) - fit.segment_delay(cold, c, f)
                  for f in middles for c in range(fit.COARSE_MAX + 1)]
        for b in range(WEIGHT_BITS):
            key = f"w{j}_{b}"
            scale = (1 << b) / ((1 << WEIGHT_BITS) - 1)
            stages.append((f"t{j}_{b}", [f"c{i}" for i in range(4)] + ["f4", "f5", "f6", key],
                           [0.0] * len(change) + [value * scale for value in change]))
            keys.append(key)
    return stages, keys


def temperature(t, temps, start, duration):
    return float(np.interp(t, [start, start + duration], [temps[0], temps[-1]]))


def weight_codes(theta, temps, segment):
    """Weight code of every interval for one segment; the segments step a sixth of a code apart."""
    top = (1 << WEIGHT_BITS) - 1
    codes = []
    for low, high in zip(temps, temps[1:]):
        weight = min(max((theta - low) / (high - low), 0.0), 1.0)
        codes.append(min(top, int(np.floor(weight * top + (segment + 0.5) / SEGMENTS))))
    return codes


def drift_source(temps, start, duration, step):
    """d_source text of every segment's weight bits, a row wherever one of them changes."""
    rows, last = [], None
    for t in np.arange(0.0, start + duration + step, step):
        theta = temperature(t, temps, start, duration)
        bits = []
        for k in range(SEGMENTS):
            for code in weight_codes(theta, temps, k):
                bits += [code >> b & 1 for b in range(WEIGHT_BITS)]
        if bits != last:
            rows.append(f"{t:.12g} " + " ".join(f"{bit}s" for bit in bits))
            last = bits
    return "\n".join(rows) + "\n"


def tap_errors(taps, period, after):
    """(tap0 time, largest |tap_k - tap0 - k T/6| over k = 1..6, its k) for every traced launch."""
    rows = []
    for start in taps[0][taps[0] > after]:
        time, worst = start, (0.0, 0)
        for k in range(1, SEGMENTS + 1):
            later = taps[k][taps[k] > time]
            if not later.size or later[0] - time >= period / 2:
                break
            time = later[0]
            error = time - start - k * period / SEGMENTS
            if abs(error) > abs(worst[0]):
                worst = (error, k)
        else:
            rows.append((start, *worst))
    if not rows:
        raise ValueError("no launch traces through the taps")
    return np.array(rows)


def recentres(times, levels, nets, after):
    """(time, segment, coarse before, coarse after, fine before, fine after) of every coarse change."""
    found = []
    for k in range(1, SEGMENTS + 1):
        coarse = sum(levels[n] << j for j, n in enumerate(run.bus(nets, f"coarse{k}", deck.COARSE_BITS)))
        fine = sum(levels[n] << i for i, n in enumerate(run.bus(nets, f"fine{k}", deck.FINE_BITS)))
        moved = np.flatnonzero((np.diff(coarse) != 0) & (times[1:] > after)) + 1
        for index in moved:
            # the fine bus moves on the same clock edge; read both a nanosecond later
            later = np.searchsorted(times, times[index] + 1e-9)
            found.append((times[index], k, int(coarse[index - 1]), int(coarse[later - 1]),
                          int(fine[index - 1]), int(fine[later - 1])))
    return sorted(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fits", nargs=3, required=True, metavar="FIT",
                        help="fit.json of bench/model.py at the three temperatures, coldest first")
    parser.add_argument("--temps", nargs=3, type=float, required=True, metavar="C")
    parser.add_argument("--fref-mhz", type=float, default=250)
    parser.add_argument("--start-us", type=float, default=6.0, help="ramp start, after the cold lock")
    parser.add_argument("--ramp-us", type=float, default=40.0)
    parser.add_argument("--hold-us", type=float, default=2.0)
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    if not args.temps[0] < args.temps[1] < args.temps[2]:
        parser.error("temperatures must rise")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    period = 1e-6 / args.fref_mhz
    fits = [load_fit(path) for path in args.fits]
    lines = [parameters["line"] for parameters in fits]
    start, duration = args.start_us * 1e-6, args.ramp_us * 1e-6
    stop = deck.RESET_RELEASE + start + duration + args.hold_us * 1e-6

    # model at the coldest line, drifting to the others
    stages, keys = drift_stages(lines)
    (folder / "drift.txt").write_text(drift_source(args.temps, deck.RESET_RELEASE + start, duration, 4 * period))
    run.write_preset(folder / "preset.hex", 0, [run.GUARD] * SEGMENTS, 16, [0] * SEGMENTS, track=False)
    text = deck.build(fits[0], period, [0.0] * SEGMENTS, stop, run.record_nodes(),
                      drift={"stages": stages, "keys": keys})
    cpu = run.simulate(text, folder)

    times, levels, nets, taps = run.trace(folder, period)
    starts, missing = run.phases(times, levels, nets, deck.RESET_RELEASE)
    if missing:
        raise RuntimeError(f"the sequence never reached {missing}")
    lock = levels[nets["lock"]]
    rises = events.rises(times, lock)
    rises = rises[rises > starts["TRACK"]]
    if not rises.size:
        raise RuntimeError("the lock flag never rose")
    locked = rises[0]
    ramp_start = deck.RESET_RELEASE + start
    if locked > ramp_start:
        raise RuntimeError(f"lock rose at {locked * 1e6:.2f} us, after the ramp started")
    falls = events.falls(times, lock)
    lol = events.rises(times, levels[nets["lol"]])

    errors = tap_errors(taps, period, locked)
    before = errors[errors[:, 0] < ramp_start]
    print(f"lock_time_ns = {(locked - deck.RESET_RELEASE) * 1e9:.1f}")
    print(f"lock_falls = {int(np.sum(falls > locked))}")
    print(f"lol_rises = {lol.size}")
    print(f"tap_error_before_ramp_ps = {np.max(np.abs(before[:, 1])) * 1e12:.2f}")

    window = RECENTRE_DECISIONS * 4 * period
    worst = None
    changes = recentres(times, levels, nets, starts["TRACK"] + period)
    for when, k, old, new, fine_old, fine_new in changes:
        inside = errors[(errors[:, 0] >= when) & (errors[:, 0] < when + window)]
        if not inside.size:
            continue
        index = int(np.argmax(np.abs(inside[:, 1])))
        error, tap = inside[index, 1], int(inside[index, 2])
        theta = temperature(when, args.temps, ramp_start, duration)
        lock_high = events.value_at(times, [lock], inside[index, 0])
        print(f"recentre at {when * 1e6:.3f} us, {theta:.1f} C: segment {k} coarse {old} -> {new}, "
              f"fine {fine_old} -> {fine_new}, largest tap error {error * 1e12:+.2f} ps at tap {tap}, "
              f"lock {lock_high}")
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, k, old, new, theta, tap, lock_high)
    print(f"recentres = {len(changes)}")
    if worst is None:
        print("no re-centre in the ramp")
    else:
        error, k, old, new, theta, tap, lock_high = worst
        print(f"recentre_tap_error_ps = {abs(error) * 1e12:.2f}")
        print(f"recentre_tap_error_case = segment {k} coarse {old} -> {new} at {theta:.1f} C, tap {tap}, "
              f"lock {lock_high}")
    print(f"ramp_tap_error_ps = {np.max(np.abs(errors[:, 1])) * 1e12:.2f}")
    print(f"model_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as error:
        print(f"temperature ramp failed: {error}", file=sys.stderr)
        sys.exit(1)
