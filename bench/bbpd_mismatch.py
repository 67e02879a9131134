#!/usr/bin/env python3
"""Delay difference of two channels of one detector mux, with every channel of a copy timed in one transient."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402

CHANNELS = 7
COPIES = 3
WINDOW_NS = 2.5
EDGE_NS = 0.6
MUXES = {"a": "clk", "b": "din"}
TRIM_MID = 16


def select_source(name, channel, vdd):
    """One-hot select, high in window channel + 1, and channel 0 also in the warm-up window 0."""
    first = 0 if channel == 0 else channel + 1
    rise = first * WINDOW_NS + 0.1
    fall = (channel + 2) * WINDOW_NS + 0.05
    return f"v{name} {name} 0 pwl(0 0 {rise:.3f}n 0 {rise + 0.05:.3f}n {vdd} {fall:.3f}n {vdd} {fall + 0.05:.3f}n 0)"


def deck(header, netlists, vdd, seed, copies=COPIES):
    code = [("vdd" if (TRIM_MID >> bit) & 1 else "0") for bit in range(5)]
    lines = ["* bbpd channel delay difference, every channel of a copy in one transient",
             f".include {header}"] + [f".include {path}" for path in netlists]
    lines += [".options method=trap"] + ([f".options seed={seed}"] if seed is not None else [])
    lines += [f"vdd vdd 0 {vdd}",
              f"vs s 0 pulse(0 {vdd} {EDGE_NS}n 100p 100p 0.7n {WINDOW_NS}n)"]
    lines += [select_source(f"sel{channel}", channel, vdd) for channel in range(CHANNELS)]
    selects = " ".join(f"sel{channel}" for channel in range(CHANNELS))
    for copy in range(copies):
        # every tap of a copy on one buffered edge, so only the channels differ; two buffers share the
        # fourteen channel inputs, so the edge is as fast as on a loaded tap of the line
        lines += [f"r{copy} s h{copy} 50",
                  f"xh{copy} h{copy} t{copy} vdd 0 refbuf",
                  f"xj{copy} h{copy} t{copy} vdd 0 refbuf",
                  f"x{copy} {' '.join([f't{copy}'] * CHANNELS)} {selects} {selects} {' '.join(code)} "
                  f"q{copy} qb{copy} vdd 0 bbpd"]
    stop = (CHANNELS + 1) * WINDOW_NS
    saved = " ".join(f"v(t{copy}) v(x{copy}.clk) v(x{copy}.din)" for copy in range(copies))
    lines += [f".save {saved}", f".tran 1p {stop}n 0 5p", ".control", "run"]
    half = vdd / 2
    for copy in range(copies):
        for mux, node in MUXES.items():
            for channel in range(CHANNELS):
                edge = channel + 2
                lines.append(f"meas tran d_{copy}_{mux}_{channel} trig v(t{copy}) val={half} rise={edge} "
                             f"targ v(x{copy}.{node}) val={half} rise={edge}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, copies=COPIES):
    """Delays in s as an array [copy, mux, channel]; a missing or failed measure raises."""
    found = {}
    for name, value in re.findall(r"^(d_\d+_[ab]_\d+)\s*=\s*(\S+)", log, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise RuntimeError(f"unreadable measure {name} = {value}") from None
    delays = np.empty((copies, len(MUXES), CHANNELS))
    for copy in range(copies):
        for index, mux in enumerate(MUXES):
            for channel in range(CHANNELS):
                name = f"d_{copy}_{mux}_{channel}"
                if name not in found or not math.isfinite(found[name]) or not 0 < found[name] < 1e-9:
                    raise RuntimeError(f"measure {name} missing or out of range")
                delays[copy, index, channel] = found[name]
    return delays


def statistics(delays):
    """Sigma of a two-channel difference per mux and pooled, from delays [copy, mux, channel].

    Each copy's own mean and each channel's mean over all copies are removed, so what is left is
    the channel mismatch alone, with (copies - 1) * (channels - 1) degrees of freedom per mux.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 3 or delays.shape[0] < 2 or delays.shape[2] < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("need finite delays for at least two copies and two channels")
    copies, muxes, channels = delays.shape
    systematic = delays.mean(axis=0)
    residual = delays - delays.mean(axis=2, keepdims=True) - (systematic - systematic.mean(axis=1, keepdims=True))
    dof = (copies - 1) * (channels - 1)
    result = {"copies": copies, "dof_per_mux": dof}
    pooled = 0.0
    for index, mux in enumerate(MUXES):
        variance = float((residual[:, index, :] ** 2).sum()) / dof
        pooled += variance
        result[f"diff_sigma_{mux}_ps"] = math.sqrt(2 * variance) * 1e12
        result[f"systematic_{mux}_ps"] = float(np.ptp(systematic[index])) * 1e12
    sigma = math.sqrt(2 * pooled / muxes) * 1e12
    spread = 1.96 / math.sqrt(2 * dof * muxes)
    result.update(diff_sigma_ps=sigma, diff_sigma_low_ps=sigma * (1 - spread), diff_sigma_high_ps=sigma * (1 + spread),
                  diff_sigma_worst_ps=max(result[f"diff_sigma_{mux}_ps"] for mux in MUXES),
                  delay_ps=float(delays.mean()) * 1e12)
    # a segment's trim error is half the difference of its tap's (A + B) sum and tap1's
    sums = delays.sum(axis=1)
    trim = (sums[:, 2:] - sums[:, 1:2]) / 2
    trim = trim - trim.mean(axis=0)
    result["trim_error_sigma_ps"] = float(np.sqrt((trim ** 2).sum() / ((copies - 1) * trim.shape[1]))) * 1e12
    return result


def measure(corner, seeds, folder, copies=COPIES, mismatch=True, netlist=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(kit.header(corner, mismatch=mismatch))
    vdd = kit.CORNERS[corner]["vdd"]
    netlists = [ROOT / "spice" / "refbuf.spice", Path(netlist or ROOT / "spice" / "bbpd.spice").resolve()]
    runs = []
    for seed in seeds:
        run = folder / f"seed{seed}"
        log = kit.run(deck(folder / "header.sp", netlists, vdd, seed if mismatch else None, copies), run)
        runs.append(parse(log, copies))
    return np.concatenate(runs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss", choices=sorted(kit.CORNERS))
    parser.add_argument("--seeds", default="1,2,3,4,5,6,7,8,9,10", help="comma-separated ngspice seeds, one deck each")
    parser.add_argument("--copies", type=int, default=COPIES)
    parser.add_argument("--nominal", action="store_true", help="no mismatch models, one deck (numerical floor)")
    parser.add_argument("--netlist", help="detector netlist (default spice/bbpd.spice)")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    seeds = [0] if args.nominal else [int(word) for word in args.seeds.split(",") if word]
    folder = Path(args.dir or ROOT / "build" / "bbpd_mismatch" / args.corner)
    try:
        delays = measure(args.corner, seeds, folder, args.copies, mismatch=not args.nominal, netlist=args.netlist)
        result = statistics(delays)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"bbpd_mismatch: {error}", file=sys.stderr)
        return 1
    print(f"corner = {args.corner}")
    print(f"seeds = {'none' if args.nominal else ','.join(map(str, seeds))}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
