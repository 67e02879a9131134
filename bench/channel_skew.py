#!/usr/bin/env python3
"""Channel skew of the combiner: six taps exactly 60 degrees apart through refbuf, output through outdrv into 200 fF."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))
import kit  # noqa: E402
import line  # noqa: E402
from measure import channel_skew  # noqa: E402

PERIOD = 4e-9
EDGE = 100e-12
START = 0.5e-9
WIRE = 5e-15
LOAD = 200e-15
CYCLES = 3
# at 1 ps the tt skew did not move and every delay moved alike by 0.03 ps (channel-skew.md)
STEP_CEILING = 2e-12
OPTIONS = ".options method=trap rshunt=1e12 klu"
# detector trim at mid code, no channel selected in either mux
TRIM = (0, 0, 0, 0, 1)
WAVES = "waves.txt"


def source_edges(period=PERIOD):
    """Half-supply time of each source's first rising edge, tap k at k T/6."""
    return [START + k * period / 6 + EDGE / 2 for k in range(channel_skew.CHANNELS)]


def deck(header, netlist, vdd, period=PERIOD, step=STEP_CEILING, cycles=CYCLES):
    lines = ["* combiner channel skew", f".include {header}", f".include {netlist}",
             *[f".include {ROOT / 'spice' / name}" for name in ("refbuf.spice", "outdrv.spice", "bbpd.spice")],
             OPTIONS, "", "vsup vdd 0 {vdd}", ""]

    # taps
    high = period / 2 - EDGE
    for k, edge in enumerate(source_edges(period)):
        lines += [f"* tap{k}",
                  f"vsrc{k} src{k} 0 pulse(0 {{vdd}} {edge - EDGE / 2:.12e} {EDGE:g} {EDGE:g} {high:.12e} {period:.12e})",
                  f"rsrc{k} src{k} ref{k} 50",
                  f"xref{k} ref{k} t{k} vdd 0 refbuf",
                  f"cw_tap{k} t{k} 0 {1e15 * WIRE:g}f",
                  *line.termination_lines(f"t{k}", f"next{k}", "vdd")]

    # one channel of each detector mux on every tap, none of them selected
    selects = " ".join(["0"] * 14)
    trim = " ".join("vdd" if bit else "0" for bit in TRIM)
    lines += ["", f"xpd t0 t1 t2 t3 t4 t5 0 {selects} {trim} pd_q pd_qb vdd 0 bbpd"]

    lines += ["", "xdut t0 t1 t2 t3 t4 t5 q qb vdd 0 combiner", "xdrv q qb y vdd 0 outdrv", f"cload y 0 {LOAD:g}"]

    stop = START + (cycles + 1) * period + period / 8
    vectors = " ".join([f"v(t{k})" for k in range(channel_skew.CHANNELS)] + ["v(y)"])
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:g} {stop:.6g} 0 {step:g}", f"wrdata {WAVES} {vectors}", "rusage totcputime",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply(header):
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not found:
        raise SystemExit(f"no '.param vdd=' in {header}")
    return float(found[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "design"))
    parser.add_argument("--step", type=float, default=STEP_CEILING, help="time step ceiling, s")
    args = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} (or SIGNOFF_{name.upper()}) is required")

    folder = Path(args.dir)
    vdd = supply(args.header)
    try:
        kit.run(deck(Path(args.header).resolve(), Path(args.netlist).resolve(), vdd, step=args.step), folder)
        result = channel_skew.measure(folder / WAVES, vdd, PERIOD, source_edges(), begin=START + PERIOD,
                                      cycles=CYCLES)
    except (RuntimeError, ValueError, OSError) as error:
        raise SystemExit(f"channel skew bench at {args.corner}: {error}") from None
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"channel_skew_ps = {1e12 * result['skew']:.4f}")
    print(f"set_spread_ps = {1e12 * result['set_spread']:.4f}")
    print(f"reset_spread_ps = {1e12 * result['reset_spread']:.4f}")
    for k, delay in enumerate(result["delays"]):
        print(f"delay_ch{k}_ps = {1e12 * delay:.4f}")
    for k, offset in enumerate(result["tap_offsets"]):
        print(f"tap_delay_ch{k}_ps = {1e12 * offset:.4f}")
    offsets = result["tap_offsets"]
    print(f"tap_spread_ps = {1e12 * (offsets.max() - offsets.min()):.4f}")
    print(f"cycle_spread_max_ps = {1e12 * result['edge_spread'].max():.4f}")
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
