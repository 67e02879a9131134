#!/usr/bin/env python3
"""Segment-to-segment delay difference under the kit's mismatch models, and the fine guard it sets."""

import argparse
import csv
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import guard  # noqa: E402
import kit  # noqa: E402
import line  # noqa: E402

SEEDS = range(1, 11)
SLOTS = 5
GEAR = guard.GEAR_STEPS
SIGMAS = 4
MARGIN_LSB = 2


def run(deck, folder, seed):
    """kit.run with the seed set before the netlist is read, because agauss is drawn while parsing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.SPICEINIT + (f"set rndseed={seed}\n" if seed else "")
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    bad = [text for text in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!", text)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [f'exit {done.returncode}'])[0]}")


def segment_delays(header, netlist, folder, code, seed):
    """Delay of each segment under test for the last edge, all in one transient."""
    vdd = line.supply(header)
    schedule = line.Schedule([[code] * SLOTS] * line.SEGMENTS,
                             [given or line.LOCK_PERIOD for given in line.warm_periods(SLOTS)])
    run(line.deck(header, netlist, vdd, schedule), folder, seed)
    records = line.measure(schedule, line.tap_edges(Path(folder) / "waves.txt", vdd))
    delays = []
    for k in range(line.SEGMENTS):
        clean = [delay for _, loaded, delay in records[k] if loaded == code]
        if len(clean) < 2:
            raise RuntimeError(f"segment {k} loaded {code} on fewer than two edges (seed {seed})")
        delays.append(clean[-1])
    return np.array(delays)


def difference_sigma(deviations):
    """Sigma of the delay difference of two segments of one die.

    deviations[s][k] is segment k's delay on seed s less the nominal delay of that position, so the
    positions' own loads cancel. Within a seed the segments scatter about the die mean with
    sigma_segment; a difference of two has sqrt(2) of it.
    """
    values = np.asarray(deviations, float)
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] < 2 or not np.all(np.isfinite(values)):
        raise ValueError("at least two seeds of at least two finite segment delays are needed")
    centred = values - values.mean(axis=1, keepdims=True)
    sigma_segment = np.sqrt((centred ** 2).sum() / (values.shape[0] * (values.shape[1] - 1)))
    return np.sqrt(2) * sigma_segment


def guard(sigma_lsb):
    return int(np.ceil(SIGMAS * sigma_lsb + MARGIN_LSB + GEAR))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(kit.CORNERS))
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--coarse", type=int, required=True)
    parser.add_argument("--fine", type=int, required=True)
    parser.add_argument("--lsb-ps", type=float, required=True, help="mean fine step at this code")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    args = parser.parse_args()
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    code = (args.coarse, args.fine)

    nominal_header = folder / "nominal.spice"
    nominal_header.write_text(kit.header(args.corner))
    mismatch_header = folder / "mismatch.spice"
    mismatch_header.write_text(kit.header(args.corner, mismatch=True))

    nominal = segment_delays(nominal_header, args.netlist, folder / "nominal", code, None)
    rows = []
    for seed in list(SEEDS)[:args.seeds]:
        delays = segment_delays(mismatch_header, args.netlist, folder / f"seed{seed}", code, seed)
        rows.append(delays)
        print(f"seed {seed}: " + " ".join(f"{d * 1e12:.2f}" for d in delays) + " ps", flush=True)
    deviations = np.array(rows) - nominal
    sigma = difference_sigma(deviations)
    sigma_lsb = sigma * 1e12 / args.lsb_ps
    with open(folder / "segment_delays.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["seed"] + [f"segment{k}_ps" for k in range(line.SEGMENTS)])
        writer.writerow(["nominal"] + [f"{d * 1e12:.3f}" for d in nominal])
        for seed, delays in zip(SEEDS, rows):
            writer.writerow([seed] + [f"{d * 1e12:.3f}" for d in delays])
    print("nominal: " + " ".join(f"{d * 1e12:.2f}" for d in nominal) + " ps")
    print(f"sigma_difference_ps = {sigma * 1e12:.3f}")
    print(f"sigma_difference_lsb = {sigma_lsb:.3f}")
    print(f"guard_codes = {guard(sigma_lsb)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
