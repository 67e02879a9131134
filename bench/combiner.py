#!/usr/bin/env python3
"""Combiner and output driver testbench: six taps at exactly 60 degrees, output into 200 fF."""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402

# corner crossings beyond the three signoff corners: (process corner, supply, temperature)
CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40),
    "ff_hot": ("ff", 1.71, 125),
}

PERIOD = 4e-9
EDGE = 100e-12
SETTLE = 2 * PERIOD
WINDOW = 3 * PERIOD
CYCLES = 9
LOAD = 200e-15
DUTIES = [0.50, 0.45, 0.55]

LIMITS = {"duty_pct": (45.0, 55.0), "edge_ps": (0.0, 60.0), "pulse_ps": (70.0, 150.0)}


def header(corner):
    if corner in kit.CORNERS:
        return kit.header(corner), kit.CORNERS[corner]["vdd"]
    if corner not in CROSSINGS:
        raise SystemExit(f"unknown corner {corner!r}; known: {', '.join([*kit.CORNERS, *CROSSINGS])}")
    process, vdd, temp = CROSSINGS[corner]
    text = kit.header(process)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)
    return text, vdd


def diffusion(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def inverter(name, out, inp, wn, supply="vdd_t"):
    return [f"x{name}p {out} {inp} {supply} {supply} sky130_fd_pr__pfet_01v8 w={2 * wn:g} l=0.15 {diffusion(2 * wn)}",
            f"x{name}n {out} {inp} 0 0 sky130_fd_pr__nfet_01v8 w={wn:g} l=0.15 {diffusion(wn)}"]


def deck(corner):
    models, vdd = header(corner)
    lines = ["* combiner and output driver testbench", models, ".options method=trap",
             f".include {ROOT / 'spice/combiner.spice'}", f".include {ROOT / 'spice/outdrv.spice'}",
             ".param duty=0.5", "",
             "vtap vdd_t 0 {vdd}", "vcomb vdd_c 0 {vdd}", "vdrv vdd_o 0 {vdd}", ""]

    # taps: 50 ohm source with 100 ps edges, then the segment output pair
    for k in range(6):
        delay = 1e-9 + k * PERIOD / 6
        lines += [f"vsrc{k} src{k} 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:g} {EDGE:g} {{duty*{PERIOD:g}-{EDGE:g}}} {PERIOD:g})",
                  f"rsrc{k} src{k} in{k} 50"]
        lines += inverter(f"ob{k}", f"ob{k}", f"in{k}", 0.42)
        lines += inverter(f"tp{k}", f"tap{k}", f"ob{k}", 1.26)
        lines += [f"cob{k} ob{k} 0 1.5f", f"cseg{k} tap{k} 0 4f", f"cother{k} tap{k} 0 6f"]
    # tap0 reaches the combiner through a zero-volt probe for its input charge
    lines += ["vprobe tap0 t0 0"] + [f"vwire{k} tap{k} t{k} 0" for k in range(1, 6)]
    lines += ["", "xcomb t0 t1 t2 t3 t4 t5 q qb vdd_c 0 combiner", "xdrv q qb y vdd_o 0 outdrv",
              f"cload y 0 {LOAD:g}", ""]

    measures = []
    stop = SETTLE + WINDOW + 2e-9
    control = [".control"]
    for run, duty in enumerate(DUTIES):
        tag = f"_{run}"
        control += [f"alterparam duty={duty}", "reset", f"tran 1p {stop:.4g} 0 4p"]
        names = []
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        for n in range(1, CYCLES + 2):
            names += [f"r{n}{tag}", f"f{n}{tag}"]
            control += [f"meas tran r{n}{tag} when v(y)={half:g} rise={n} td={SETTLE:g}",
                        f"meas tran f{n}{tag} when v(y)={half:g} fall={n} td={SETTLE:g}"]
        for n in range(1, CYCLES + 1):
            names += [f"tr{n}{tag}", f"tf{n}{tag}"]
            control += [f"meas tran tr{n}{tag} trig v(y) val={low:g} rise={n} td={SETTLE:g} "
                        f"targ v(y) val={high:g} rise={n} td={SETTLE:g}",
                        f"meas tran tf{n}{tag} trig v(y) val={high:g} fall={n} td={SETTLE:g} "
                        f"targ v(y) val={low:g} fall={n} td={SETTLE:g}"]
        for k in range(6):
            names += [f"pw{k}{tag}"]
            # the window opens shortly before this channel's own tap edge
            start = SETTLE + 0.7e-9 + k * PERIOD / 6
            control += [f"meas tran pw{k}{tag} trig v(xcomb.pn{k}) val={half:g} fall=1 td={start:.6g} "
                        f"targ v(xcomb.pn{k}) val={half:g} rise=1 td={start:.6g}"]
        end = SETTLE + WINDOW
        names += [f"icomb{tag}", f"idrv{tag}", f"qin{tag}", f"taphigh{tag}"]
        control += [f"meas tran icomb{tag} avg i(vcomb) from={SETTLE:g} to={end:g}",
                    f"meas tran idrv{tag} avg i(vdrv) from={SETTLE:g} to={end:g}",
                    f"meas tran qin{tag} integ i(vprobe) from={SETTLE + 0.7e-9:g} to={SETTLE + 1.5e-9:g}",
                    f"meas tran taphigh{tag} trig v(t0) val={half:g} rise=1 td={SETTLE:g} "
                    f"targ v(t0) val={half:g} fall=1 td={SETTLE:g}"]
        control += [f"print {name}" for name in names]
        measures.append((duty, names))
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", vdd, measures


def read(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, flags=re.M)
        if not found:
            raise SystemExit(f"measure {name} missing from the ngspice log")
        values[name] = float(found[-1])
    return values


def evaluate(values, tag, vdd):
    rises = [values[f"r{n}{tag}"] for n in range(1, CYCLES + 2)]
    falls = [values[f"f{n}{tag}"] for n in range(1, CYCLES + 2)]
    duties = []
    for n in range(CYCLES):
        after = [f for f in falls if rises[n] < f < rises[n + 1]]
        if len(after) != 1:
            raise SystemExit(f"output cycle {n + 1}{tag}: {len(after)} falling edges between two rising edges")
        duties.append(100 * (after[0] - rises[n]) / (rises[n + 1] - rises[n]))
    periods = [rises[n + 1] - rises[n] for n in range(CYCLES)]
    return {
        "tap0_duty_pct": 100 * values[f"taphigh{tag}"] / PERIOD,
        "duty_min_pct": min(duties), "duty_max_pct": max(duties),
        "period_min_ps": 1e12 * min(periods), "period_max_ps": 1e12 * max(periods),
        "rise_max_ps": 1e12 * max(values[f"tr{n}{tag}"] for n in range(1, CYCLES + 1)),
        "fall_max_ps": 1e12 * max(values[f"tf{n}{tag}"] for n in range(1, CYCLES + 1)),
        "pulse_min_ps": 1e12 * min(values[f"pw{k}{tag}"] for k in range(6)),
        "pulse_max_ps": 1e12 * max(values[f"pw{k}{tag}"] for k in range(6)),
        "power_comb_mw": -1e3 * values[f"icomb{tag}"] * vdd,
        "power_drv_mw": -1e3 * values[f"idrv{tag}"] * vdd,
        "tap_load_ff": 1e15 * values[f"qin{tag}"] / vdd,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss, ff, ss_cold or ff_hot")
    parser.add_argument("--ref-mhz", type=float, default=250.0, help="reference frequency, 200 to 250")
    parser.add_argument("--folder", default=None, help="run folder (default build/combiner/CORNER_MHZ)")
    args = parser.parse_args()
    global PERIOD, SETTLE, WINDOW
    PERIOD = 1e-6 / args.ref_mhz
    SETTLE, WINDOW = 2 * PERIOD, 3 * PERIOD
    folder = Path(args.folder or ROOT / "build/combiner" / f"{args.corner}_{args.ref_mhz:g}")

    text, vdd, measures = deck(args.corner)
    try:
        log = kit.run(text, folder)
    except RuntimeError as error:
        raise SystemExit(f"combiner bench at {args.corner}: {error}") from None
    results, failures = [], []
    for run, (duty, names) in enumerate(measures):
        figures = evaluate(read(log, names), f"_{run}", vdd)
        figures = {"corner": args.corner, "source_duty_pct": 100 * duty, **figures}
        results.append(figures)
        checks = {"duty_min_pct": "duty_pct", "duty_max_pct": "duty_pct", "rise_max_ps": "edge_ps",
                  "fall_max_ps": "edge_ps", "pulse_min_ps": "pulse_ps", "pulse_max_ps": "pulse_ps"}
        for key, limit in checks.items():
            low, high = LIMITS[limit]
            if not low <= figures[key] <= high:
                failures.append(f"{args.corner} tap duty {100 * duty:.0f} %: {key} {figures[key]:.2f} "
                                f"outside {low:g} to {high:g}")

    # the reference duty must not reach the output
    spread = max(r["duty_max_pct"] for r in results) - min(r["duty_min_pct"] for r in results)
    if spread > 0.5:
        failures.append(f"{args.corner}: output duty moves {spread:.2f} % with the tap duty")

    (folder / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    keys = list(results[0])
    print(" ".join(keys))
    for figures in results:
        print(" ".join(f"{figures[key]:.2f}" if isinstance(figures[key], float) else str(figures[key])
                       for key in keys))
    for failure in failures:
        print("FAIL", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
