#!/usr/bin/env python3
"""Segment delay spread under the kit's mismatch models at one corner, and the fine guard it sets."""

import argparse
import csv
import math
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
import guard as package  # noqa: E402
import kit  # noqa: E402
import line  # noqa: E402

CELLS = ["refbuf", "segment", "bbpd", "div4", "combiner", "outdrv"]
SEEDS = range(1, 11)
SLOTS = 5
LINE_SEGMENTS = 6
SIGMAS = 4
COLD_LOCK_PS = 12.0
SEARCH_CODES = 1
MARGIN_CODES = 2
GEAR = package.GEAR_STEPS
CEILING = line.FINE_STEP_CEILING
COLUMNS = ["corner", "coarse", "fine", "lsb_ps", "seed"]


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
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!"
                        r"|Too many iterations without convergence", text)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [f'exit {done.returncode}'])[0]}")


def segment_delays(header, netlist, folder, code, seed):
    """Delay of each segment of the chain for the last edge, all in one transient."""
    vdd = line.supply(header)
    schedule = line.Schedule([[code] * SLOTS] * line.SEGMENTS,
                             [given or line.LOCK_PERIOD for given in line.warm_periods(SLOTS)])
    run(line.deck(header, netlist, vdd, schedule, ceiling=CEILING), folder, seed)
    records = line.measure(schedule, line.tap_edges(Path(folder) / "waves.txt", vdd))
    delays = []
    for k in range(line.SEGMENTS):
        clean = [delay for _, loaded, delay in records[k] if loaded == code]
        if len(clean) < 2:
            raise RuntimeError(f"segment {k + 1} loaded {code} on fewer than two edges (seed {seed})")
        delays.append(clean[-1])
    return np.array(delays)


# statistics

def segment_sigma(deviations):
    """Sigma of one segment's delay about the mean of its die.

    deviations[s][k] is segment k's delay on seed s less the nominal delay of that position, so the
    positions' own loads cancel. Each seed is one die, and its segments are pooled about their own
    mean with (segments - 1) degrees of freedom.
    """
    values = np.asarray(deviations, float)
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] < 2 or not np.all(np.isfinite(values)):
        raise ValueError("at least two seeds of at least two finite segment delays are needed")
    centred = values - values.mean(axis=1, keepdims=True)
    return math.sqrt((centred ** 2).sum() / (values.shape[0] * (values.shape[1] - 1)))


def difference_sigma(deviations):
    return math.sqrt(2) * segment_sigma(deviations)


def deviation_sigma(deviations, segments=LINE_SEGMENTS):
    """Sigma of a segment's offset from the mean of the six segments of its die, which the centred trim removes."""
    return math.sqrt(1 - 1 / segments) * segment_sigma(deviations)


def guard(window_codes):
    return window_codes + SEARCH_CODES + MARGIN_CODES + GEAR


def sizing(deviations, lsb_ps):
    """Figures of one corner from deviations in seconds and the lock code's mean fine step in ps."""
    if not lsb_ps > 0:
        raise ValueError(f"fine step {lsb_ps} ps is not positive")
    difference = difference_sigma(deviations) * 1e12
    deviation = deviation_sigma(deviations) * 1e12
    window_ps = max(SIGMAS * deviation, COLD_LOCK_PS)
    window = math.ceil(window_ps / lsb_ps - 1e-9)
    return {
        "sigma_segment_ps": segment_sigma(deviations) * 1e12,
        "sigma_difference_ps": difference,
        "sigma_difference_lsb": difference / lsb_ps,
        "sigma_deviation_ps": deviation,
        "sigma_deviation_lsb": deviation / lsb_ps,
        "window_mismatch_ps": SIGMAS * deviation,
        "window_cold_lock_ps": COLD_LOCK_PS,
        "window_ps": window_ps,
        "window_codes": window,
        "guard_codes": guard(window),
    }


# run files

def write_delays(path, corner, code, lsb_ps, nominal, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS + [f"segment{k + 1}_ps" for k in range(len(nominal))])
        prefix = [corner, code[0], code[1], f"{lsb_ps:.4f}"]
        writer.writerow(prefix + ["nominal"] + [f"{d * 1e12:.3f}" for d in nominal])
        for seed, delays in rows:
            writer.writerow(prefix + [seed] + [f"{d * 1e12:.3f}" for d in delays])


def read_delays(path):
    """Corner, lock code, fine step (ps), nominal delays and {seed: delays} (s) of one run's file."""
    with open(path, newline="") as source:
        table = list(csv.reader(source))
    if not table or table[0][:len(COLUMNS)] != COLUMNS or len(table[0]) < len(COLUMNS) + 2:
        raise ValueError(f"{path}: not a segment delay file")
    width = len(table[0])
    rows = table[1:]
    if any(len(row) != width for row in rows):
        raise ValueError(f"{path}: ragged row")
    settings = {tuple(row[:4]) for row in rows}
    if len(settings) != 1:
        raise ValueError(f"{path}: more than one corner, code or fine step")
    corner, coarse, fine, lsb = settings.pop()
    nominal, seeds = None, {}
    for row in rows:
        try:
            delays = np.array([float(value) for value in row[len(COLUMNS):]]) * 1e-12
        except ValueError:
            raise ValueError(f"{path}: unreadable delay in row {row[4]}") from None
        if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
            raise ValueError(f"{path}: delay out of range in row {row[4]}")
        if row[4] == "nominal":
            if nominal is not None:
                raise ValueError(f"{path}: two nominal rows")
            nominal = delays
        elif re.fullmatch(r"\d+", row[4]) and int(row[4]) not in seeds:
            seeds[int(row[4])] = delays
        else:
            raise ValueError(f"{path}: bad or repeated seed {row[4]!r}")
    if nominal is None:
        raise ValueError(f"{path}: no nominal row")
    return {"corner": corner, "code": (int(coarse), int(fine)), "lsb_ps": float(lsb),
            "nominal": nominal, "seeds": seeds}


def corner_sizing(run):
    deviations = np.array([run["seeds"][seed] for seed in sorted(run["seeds"])]) - run["nominal"]
    return sizing(deviations, run["lsb_ps"])


def combined(runs):
    """The guard of every corner, and the one constant that covers them all."""
    if not runs:
        raise ValueError("no corner to combine")
    corners = [run["corner"] for run in runs]
    if len(set(corners)) != len(corners):
        raise ValueError(f"corner given twice: {corners}")
    per_corner = {run["corner"]: corner_sizing(run) for run in runs}
    worst = max(per_corner, key=lambda corner: (per_corner[corner]["guard_codes"], corner))
    return per_corner, worst


def report(corner, code, lsb_ps, figures):
    print(f"corner = {corner}")
    print(f"lock_code = {code[0]},{code[1]}")
    print(f"lsb_ps = {lsb_ps:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


def simulate(args, folder):
    netlist = Path(args.netlist) if args.netlist else folder / "netlist.sp"
    if not args.netlist:
        netlist.write_text("".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in CELLS))
    nominal_header = folder / "nominal.spice"
    nominal_header.write_text(kit.header(args.corner))
    mismatch_header = folder / "mismatch.spice"
    mismatch_header.write_text(kit.header(args.corner, mismatch=True))

    coarse, fine, lsb = line.lock_codes(nominal_header, netlist, folder / "lock", line.LOCK_PERIOD)
    code = (coarse, fine)
    lsb_ps = lsb * 1e12
    print(f"lock code {coarse},{fine}, fine step {lsb_ps:.4f} ps", flush=True)

    nominal = segment_delays(nominal_header, netlist, folder / "nominal", code, None)
    print("nominal: " + " ".join(f"{d * 1e12:.2f}" for d in nominal) + " ps", flush=True)
    rows = []
    for seed in list(SEEDS)[:args.seeds]:
        delays = segment_delays(mismatch_header, netlist, folder / f"seed{seed}", code, seed)
        rows.append((seed, delays))
        print(f"seed {seed}: " + " ".join(f"{d * 1e12:.2f}" for d in delays) + " ps", flush=True)
    path = folder / "segment_delays.csv"
    write_delays(path, args.corner, code, lsb_ps, nominal, rows)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS))
    parser.add_argument("--netlist", help="cells to include; default the schematics under spice/")
    parser.add_argument("--dir")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--combine", nargs="+", metavar="CSV",
                        help="size the guard from the segment_delays.csv of earlier runs instead of simulating")
    args = parser.parse_args()

    try:
        if args.combine:
            runs = [read_delays(path) for path in args.combine]
        else:
            if not (args.corner and args.dir):
                parser.error("--corner and --dir are needed to simulate")
            folder = Path(args.dir)
            folder.mkdir(parents=True, exist_ok=True)
            runs = [read_delays(simulate(args, folder))]
        per_corner, worst = combined(runs)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"segment mismatch bench failed: {error}", file=sys.stderr)
        return 1

    for run in runs:
        report(run["corner"], run["code"], run["lsb_ps"], per_corner[run["corner"]])
    if len(runs) > 1:
        print(f"guard_corner = {worst}")
        print(f"guard_codes_all = {per_corner[worst]['guard_codes']}")
    if not args.combine:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
