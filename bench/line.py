#!/usr/bin/env python3
"""Line bench: segment delay against coarse and fine code at one corner."""

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import kit  # noqa: E402

GUARD = 12
FINE_MAX = 127
COARSE_MAX = 15
PERIOD = 5e-9
MEASURE_FROM = "5n"


def supply(header):
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not found:
        raise SystemExit(f"no '.param vdd=' in {header}")
    return float(found[1])


def code_sources(coarse, fine, vdd):
    bits = [(f"c{i}", coarse >> i & 1) for i in range(4)] + [(f"f{i}", fine >> i & 1) for i in range(7)]
    return [(name, vdd * bit) for name, bit in bits]


def deck(header, netlist, vdd, codes):
    """One session: every (coarse, fine) pair is a separate transient of the same circuit."""
    half = vdd / 2
    lines = [
        "* line bench, segment delay per code",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        ".options method=trap rshunt=1e12",
        "vsup vdd 0 {vdd}",
        # first high phase is long so the latches load from any start state before the measured edge
        f"vref src 0 pwl(0 0 0.3n 0 0.4n {vdd} 4n {vdd} 4.1n 0 5.3n 0 5.4n {vdd} 7.8n {vdd} 7.9n 0)",
        "rsrc src refin 50",
        "xref refin tap0 vdd 0 refbuf",
        "xlaunch refin launch vdd 0 refbuf",
        "vcal cal 0 0",
        "vld ld 0 {vdd}",
        "xs1 tap0 launch cal ld 0 0 0 0 0 0 0 0 0 0 0 tap1 vdd 0 segment",
        "xs2 tap1 launch cal ld c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 tap2 vdd 0 segment",
        "",
        "* tap loads: combiner input, two pd channels, wire",
    ]
    for tap in ("tap0", "tap1", "tap2"):
        lines += [
            f"xcp_{tap} cmb_{tap} {tap} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xcn_{tap} cmb_{tap} {tap} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
            f"cpda_{tap} {tap} 0 2f",
            f"cpdb_{tap} {tap} 0 2f",
            f"cw_{tap} {tap} 0 5f",
        ]
    lines += [
        "* the launch buffer also feeds div4 and four more arms of the star",
        "cdiv launch 0 2f",
        "ccal launch 0 28f",
        "* tap2 feeds a third segment's input mux",
        "xnp1 next_p tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62",
        "xnp2 next_x 0 next_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62",
        "xnn2 next_x vdd next_n 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
        "xnn1 next_n tap2 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
        "cnext next_x 0 6f",
    ]
    lines += [f"v{name} {name} 0 0" for name, _ in code_sources(0, 0, vdd)]
    lines += [".control", "set noaskquit"]
    for coarse, fine in codes:
        for name, value in code_sources(coarse, fine, vdd):
            lines.append(f"alter v{name} dc={value:g}")
        lines += [
            "let dseg = -1",
            "tran 20p 9n",
            f"meas tran dseg trig v(tap1) val={half:g} rise=1 td={MEASURE_FROM} targ v(tap2) val={half:g} rise=1 td={MEASURE_FROM}",
            f"echo RESULT {coarse} {fine} $&dseg",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(header, netlist, folder, codes):
    log = kit.run(deck(header, netlist, supply(header), codes), folder)
    table = {}
    for coarse, fine, value in re.findall(r"^RESULT (\d+) (\d+) (\S+)", log, re.M):
        delay = float(value)
        if not 0 < delay < PERIOD:
            raise RuntimeError(f"delay measure failed at coarse {coarse} fine {fine}: {value}")
        table[int(coarse), int(fine)] = delay
    missing = [code for code in codes if code not in table]
    if missing:
        raise RuntimeError(f"no delay for codes {missing[:4]} in {folder}")
    return table


def figures(table, guard=GUARD):
    low, high = guard, FINE_MAX - guard
    steps = [table[c + 1, 0] - table[c, 0] for c in range(COARSE_MAX)]
    overlaps = [(table[c, FINE_MAX] - table[c + 1, 0]) / steps[c] * 100 for c in range(COARSE_MAX)]
    lsbs = [(table[c, FINE_MAX] - table[c, 0]) / FINE_MAX for c in range(COARSE_MAX + 1)]
    return {
        "fmin_mhz": 1e-6 / (6 * table[COARSE_MAX, high]),
        "fmax_mhz": 1e-6 / (6 * table[0, low]),
        "overlap_pct": min(overlaps),
        "lsb_ps": max(lsbs) * 1e12,
        "step_ps": max(steps) * 1e12,
        "step_min_ps": min(steps) * 1e12,
        "monotonic": all(s > 0 for s in steps) and all(table[c, FINE_MAX] > table[c, 0] for c in range(COARSE_MAX + 1)),
    }


def lock_codes(header, netlist, folder, period_s, guard=GUARD):
    """Coarse and fine code giving six segment delays of one period, and the fine LSB in seconds."""
    target = period_s / 6
    middle = FINE_MAX // 2 + 1
    centres = sweep(header, netlist, Path(folder) / "centres", [(c, middle) for c in range(COARSE_MAX + 1)])
    coarse = min(range(COARSE_MAX + 1), key=lambda c: abs(centres[c, middle] - target))

    ends = sweep(header, netlist, Path(folder) / "ends", [(coarse, 0), (coarse, FINE_MAX)])
    low, high = ends[coarse, 0], ends[coarse, FINE_MAX]
    lsb = (high - low) / FINE_MAX
    fine = (target - low) / lsb
    if not guard <= fine <= FINE_MAX - guard:
        raise RuntimeError(f"{target * 1e12:.1f} ps falls outside the guarded fine range of coarse {coarse}")

    # one secant step on the bank's slight bow
    guess = int(round(fine))
    point = sweep(header, netlist, Path(folder) / "refine", [(coarse, guess)])[coarse, guess]
    fine = min(max(round(guess + (target - point) / lsb), guard), FINE_MAX - guard)
    return coarse, int(fine), lsb


def plot(table, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    coarse = list(range(COARSE_MAX + 1))
    for fine, style in ((0, "o-"), (FINE_MAX, "s-")):
        axis.plot(coarse, [table[c, fine] * 1e12 for c in coarse], style, ms=3, lw=1, label=f"fine {fine}")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("segment delay (ps)")
    axis.set_title(f"segment delay, {corner}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "design"))
    parser.add_argument("--plot", help="write delay against code to this png")
    args = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} (or SIGNOFF_{name.upper()}) is required")

    started = time.time()
    codes = [(c, f) for c in range(COARSE_MAX + 1) for f in (0, FINE_MAX)]
    codes += [(0, GUARD), (COARSE_MAX, FINE_MAX - GUARD)]
    try:
        table = sweep(args.header, args.netlist, Path(args.dir) / "line", codes)
    except (RuntimeError, OSError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    with open(Path(args.dir) / "delay_table.csv", "w") as out:
        out.write("coarse,fine,delay_ps\n")
        for (coarse, fine), delay in sorted(table.items()):
            out.write(f"{coarse},{fine},{delay * 1e12:.3f}\n")
    result = figures(table)
    for name in ("fmin_mhz", "fmax_mhz", "overlap_pct", "lsb_ps", "step_ps", "step_min_ps"):
        print(f"{name} = {result[name]:.3f}")
    print(f"monotonic = {int(result['monotonic'])}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    if args.plot:
        plot(table, args.plot, args.corner)
    return 0 if result["monotonic"] else 1


if __name__ == "__main__":
    sys.exit(main())
