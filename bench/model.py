#!/usr/bin/env python3
"""Loop model at one corner: line and detector benches, the fit, then a cold start from reset."""

import argparse
import json
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the model package goes first, ahead of this script's own name
for folder in (ROOT / "bench", ROOT / "tools", ROOT):
    sys.path.insert(0, str(folder))

import kit  # noqa: E402
from model import blocks, run  # noqa: E402

OFFSETS = (12e-12, -12e-12, 12e-12, -12e-12, 12e-12, -12e-12)
CELLS = ("refbuf", "segment", "bbpd", "div4", "combiner", "outdrv")


def corner_files(corner, folder, temp=None):
    """Header and netlist for a run outside signoff, at temp (C) in place of the corner's own."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    text = kit.header(corner)
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+$", f".temp {temp:g}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"the {corner} header has {count} .temp lines")
    header.write_text(text)
    netlist = folder / "netlist.sp"
    netlist.write_text("".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in CELLS))
    return header, netlist


def sweep(parameters, frequencies, folder):
    rows = []
    for mhz in frequencies:
        result, reason = run.cold_start(parameters, 1e-6 / mhz, OFFSETS, folder / f"cold_{mhz:g}")
        rows.append({"fref_mhz": mhz, **result, "reason": reason})
        print(f"{mhz:g} MHz: cold_lock {result['cold_lock']}, lock {result['lock_time_ns']:.0f} ns, "
              f"cal_fail {result['cal_fail']}" + (f", {reason}" if reason else ""), flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--fref-mhz", type=float, default=float(os.environ.get("SIGNOFF_FREF_MHZ", 250)))
    parser.add_argument("--temp", type=float, help="temperature (C) for a run outside signoff")
    parser.add_argument("--sweep", nargs=3, type=float, metavar=("FIRST", "LAST", "STEP"),
                        help="cold start over this reference range in MHz, fitted once at its middle")
    args = parser.parse_args()
    if not args.dir:
        parser.error("give --dir, or run under signoff")
    folder = Path(args.dir).resolve()
    if not args.header:
        if not args.corner:
            parser.error("give --header and --netlist, or --corner")
        args.header, args.netlist = corner_files(args.corner, folder, args.temp)
    elif args.temp is not None:
        parser.error("--temp needs --corner in place of --header")
    started = time.time()

    if args.sweep:
        first, last = args.sweep[:2]
        parameters = blocks.measure(args.header, args.netlist, folder, 2e-6 / (first + last),
                                    span=(1e-6 / first, 1e-6 / last))
    else:
        parameters = blocks.measure(args.header, args.netlist, folder, 1e-6 / args.fref_mhz, corner=args.corner)
    error, worst, check_cpu = run.table_error(parameters["line"], folder / "table_check")
    parameters["cpu_s"]["table_check"] = check_cpu
    (folder / "fit.json").write_text(json.dumps(parameters, indent=1))
    print(f"table_error_ps = {error * 1e12:.4g}")
    print(f"table_error_code = {worst[0]} {worst[1]}")
    for name, value in blocks.figures(parameters).items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters["cpu_s"].items():
        print(f"{name}_cpu_s = {value:.1f}")
    for name, value in parameters["simulated_ns"].items():
        print(f"{name}_ns = {value:.1f}")
    if parameters["races"] is not None:
        print(f"pdrace_races = {parameters['races']}")

    if args.sweep:
        first, last, step = args.sweep
        count = int(round((last - first) / step)) + 1
        rows = sweep(parameters, [round(first + i * step, 3) for i in range(count)], folder)
        (folder / "coldlock.json").write_text(json.dumps({"corner": args.corner, "rows": rows}, indent=1))
        print(f"cold_lock_count = {sum(row['cold_lock'] for row in rows)}")
        print(f"cold_lock_runs = {len(rows)}")
    else:
        result, reason = run.cold_start(parameters, 1e-6 / args.fref_mhz, OFFSETS, folder / "cold")
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
        if reason:
            verdict = "locked" if result["cold_lock"] else "failed"
            print(f"cold start at {args.fref_mhz:g} MHz {verdict}: {reason}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
