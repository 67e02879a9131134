#!/usr/bin/env python3
"""Fine steps of one segment over a window of fine codes, at a short time step ceiling."""

import argparse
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

# a 20 ps ceiling scatters single delays by up to 3 ps at ff; 10 ps repeats to 0.01 ps
STEP_CEILING = 10e-12
CELLS = ["refbuf", "segment", "bbpd", "div4", "combiner", "outdrv"]
FINE_MAX = line.FINE_MAX


def fine_codes(low, high):
    """Both ends of the fine range for the mean step, then every code of the window in order."""
    if not 0 <= low < high <= FINE_MAX:
        raise ValueError(f"fine window {low} to {high} is not inside 0 to {FINE_MAX}")
    return [0] + list(range(low, high + 1)) + [FINE_MAX]


def schedule(coarse, low, high):
    fines = fine_codes(low, high)
    slots = [(coarse, fines[0])] * line.SETTLE_SLOTS + [(coarse, fine) for fine in fines] + [(coarse, fines[-1])]
    periods = [given or line.LOCK_PERIOD for given in line.warm_periods(len(slots))]
    return line.Schedule([slots], periods)


def with_ceiling(deck, ceiling):
    text, count = re.subn(r"^(tran \S+ \S+ 0 )\S+$", rf"\g<1>{ceiling:.3g}", deck, flags=re.M)
    if count != 1:
        raise RuntimeError(f"expected one tran line in the line deck, found {count}")
    return text


def header_text(corner, temp=None, vdd=None):
    text = kit.header(corner)
    if temp is not None:
        text = re.sub(r"^\.temp .*$", f".temp {temp:g}", text, flags=re.M)
    if vdd is not None:
        text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd:g}", text, flags=re.M)
    return text


def code_delays(records, coarse):
    """{fine: delay} of the records that hold a known code at this coarse code, repeats averaged."""
    collected = {}
    for _, code, delay in records:
        if code in (None, line.UNKNOWN):
            continue
        if code[0] != coarse:
            raise ValueError(f"record at coarse {code[0]} in a sweep of coarse {coarse}")
        collected.setdefault(code[1], []).append(delay)
    return {fine: float(np.mean(values)) for fine, values in collected.items()}


def step_figures(delays, low, high):
    """Smallest step of the window over the mean step of the whole fine range."""
    missing = [fine for fine in fine_codes(low, high) if fine not in delays]
    if missing:
        raise ValueError(f"no clean delay at fine {missing[0]} ({len(missing)} missing)")
    values = [delays[fine] for fine in range(low, high + 1)]
    if not np.all(np.isfinite(values)):
        raise ValueError("a delay is not finite")
    mean = (delays[FINE_MAX] - delays[0]) / FINE_MAX
    if mean <= 0:
        raise ValueError("the fine range does not lengthen the segment")
    steps = np.diff(values)
    worst = int(np.argmin(steps))
    return {"step_min_lsb": steps[worst] / mean, "step_min_at": low + worst, "lsb_ps": mean * 1e12,
            "steps": steps / mean}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(kit.CORNERS))
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V in place of the corner's")
    parser.add_argument("--coarse", type=int, required=True)
    parser.add_argument("--low", type=int, default=0)
    parser.add_argument("--high", type=int, default=FINE_MAX)
    parser.add_argument("--ceiling", type=float, default=STEP_CEILING, help="time step ceiling in s")
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="folder of the cells")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()

    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(args.corner, args.temp, args.vdd))
    cells = folder / "cells.spice"
    cells.write_text("".join((Path(args.spice) / f"{cell}.spice").read_text() + "\n" for cell in CELLS))

    try:
        sweep = schedule(args.coarse, args.low, args.high)
        vdd = line.supply(header)
        kit.run(with_ceiling(line.deck(header, cells, vdd, sweep), args.ceiling), folder)
        records = line.measure(sweep, line.tap_edges(folder / "waves.txt", vdd))[0]
        delays = code_delays(records, args.coarse)
        result = step_figures(delays, args.low, args.high)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"fine bank bench failed: {error}", file=sys.stderr)
        return 1

    with open(folder / "steps.csv", "w") as out:
        out.write("fine,delay_ps,step_lsb\n")
        for fine in range(args.low, args.high + 1):
            step = result["steps"][fine - args.low] if fine < args.high else float("nan")
            out.write(f"{fine},{delays[fine] * 1e12:.3f},{step:.4f}\n")
    print(f"step_min_lsb = {result['step_min_lsb']:.4f}")
    print(f"step_min_at = {result['step_min_at']}")
    print(f"lsb_ps = {result['lsb_ps']:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
