#!/usr/bin/env python3
"""Combiner and output driver testbench: six taps at exactly 60 degrees, output into 200 fF."""

import argparse
import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))
import kit  # noqa: E402
import taps  # noqa: E402

# corner crossings beyond the three signoff corners: (process corner, supply, temperature)
CROSSINGS = {
    "ss_cold": ("ss", 1.71, -40),
    "ff_hot": ("ff", 1.71, 125),
}

PERIOD = 4e-9
EDGE = 100e-12
SETTLE = 2 * PERIOD
# tap0's first rising edge in a period, about one segment after the source edge
PHASE = 1.2e-9 + PERIOD / 6
WINDOW = 3 * PERIOD
CYCLES = 9
LOAD = 200e-15
DUTIES = [0.50, 0.45, 0.55]
CALIBRATION_PASSES = 4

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


def deck(corner, code, lead, duty=0.5, calibration=False):
    models, vdd = header(corner)
    lines = ["* combiner and output driver testbench", models, ".options method=trap rshunt=1e12 klu",
             *taps.includes(), f".include {ROOT / 'spice/combiner.spice'}", f".include {ROOT / 'spice/outdrv.spice'}",
             f".param duty={duty:g}", "",
             "vtap vdd_t 0 {vdd}", "vcomb vdd_c 0 {vdd}", "vdrv vdd_o 0 {vdd}", ""]
    lines += taps.lines(PERIOD, code, lead, vdd, f"{{duty*{PERIOD:.9e}-{EDGE:g}}}")

    # tap0 reaches the combiner through a zero-volt probe for its input charge
    lines += ["", "vprobe tap0 t0 0"] + [f"vwire{k} tap{k} t{k} 0" for k in range(1, 6)]
    lines += ["", "xcomb t0 t1 t2 t3 t4 t5 q qb vdd_c 0 combiner", "xdrv q qb y vdd_o 0 outdrv",
              f"cload y 0 {LOAD:g}", ""]
    tap_vectors = " ".join(f"v(tap{k})" for k in range(6))

    if calibration:
        stop = 2 * PERIOD + 2.5e-9
        control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.4g} 0 4p",
                   f"wrdata taps.txt {tap_vectors}", "quit", ".endc", ".end"]
        return "\n".join(lines + control) + "\n", vdd, []

    measures = []
    stop = SETTLE + WINDOW + 2e-9
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    tag = "_0"
    control += [f"tran 1p {stop:.4g} 0 4p", f"wrdata taps{tag}.txt {tap_vectors}"]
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
        start = SETTLE + PHASE - 0.3e-9 + k * PERIOD / 6
        control += [f"meas tran pw{k}{tag} trig v(xcomb.pn{k}) val={half:g} fall=1 td={start:.6g} "
                    f"targ v(xcomb.pn{k}) val={half:g} rise=1 td={start:.6g}"]
    end = SETTLE + WINDOW
    names += [f"icomb{tag}", f"idrv{tag}", f"qin{tag}", f"taphigh{tag}"]
    control += [f"meas tran icomb{tag} avg i(vcomb) from={SETTLE:g} to={end:g}",
                f"meas tran idrv{tag} avg i(vdrv) from={SETTLE:g} to={end:g}",
                f"meas tran qin{tag} integ i(vprobe) from={SETTLE + PHASE - 0.3e-9:g} "
                f"to={SETTLE + PHASE + PERIOD / 3:g}",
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


def calibration_pass(corner, code, lead, duty, run):
    """Spacings tap k-1 to tap k of the second cycle, k = 1 to 5, and tap0's time in that cycle."""
    text, vdd, _ = deck(corner, code, lead, duty, calibration=True)
    try:
        kit.run(text, run)
        data = taps.read(run / "taps.txt")
        first = taps.first_rise(data, vdd, 0.0)
        phase = taps.first_rise(data, vdd, first + PERIOD / 2)
        spacings = taps.segment_delays(data, vdd, phase - 10e-12)
    except (RuntimeError, ValueError, OSError) as error:
        raise SystemExit(f"combiner bench at {corner}, calibration: {error}") from None
    print(f"{run.name}: code {code}, tap0 to tap1 {1e12 * spacings[0]:.2f} ps, "
          "segments 2 to 5 " + " ".join(f"{1e12 * value:.2f}" for value in spacings[1:]) + " ps")
    return spacings, phase - PERIOD


def calibrate(corner, folder):
    """Lock code at 50 % tap duty, then each duty's segment delay, tap0 time and tap0 lead.

    Segments 2 to 5 give the line's delay, which steers the fine code toward T/6, and tap0's lead
    moves by its spacing's error against that delay. The segment delay moves with the tap duty
    by up to 0.2 ps at ss, -40 C, so each duty gets its own period and lead."""
    coarse, fine, lsb = taps.start_code(corner, PERIOD)
    target = PERIOD / 6
    lead = -target
    tried = {}
    for attempt in range(CALIBRATION_PASSES):
        spacings, phase = calibration_pass(corner, (coarse, fine), lead, 0.5, folder / f"calibration{attempt}")
        delay = float(spacings[1:].mean())
        lead += spacings[0] - delay
        tried[fine] = spacings[1:], phase
        if len(tried) > 1:
            nearest = sorted(tried, key=lambda code: abs(code - fine))[:2]
            low, high = sorted(nearest)
            step = (tried[high][0].mean() - tried[low][0].mean()) / (high - low)
            if step > 0:
                lsb = step
        best = taps.next_fine(fine, delay, target, lsb)
        if best in tried:
            best = min((fine, best), key=lambda code: abs(tried[code][0].mean() - target))
        if best == fine:
            break
        fine = best
    else:
        raise SystemExit(f"combiner bench at {corner}: the code did not settle in {CALIBRATION_PASSES} passes")

    # the coarse code is not searched, so a start code whose fine range misses T/6 stops here
    if abs(tried[fine][0].mean() - target) > 0.01 * target:
        raise SystemExit(f"combiner bench at {corner}: code ({coarse}, {fine}) gives {1e12 * tried[fine][0].mean():.1f} ps, "
                         f"more than 1 % off T/6 = {1e12 * target:.1f} ps")
    settings = {0.5: (*tried[fine], lead)}
    for duty in DUTIES:
        if duty not in settings:
            spacings, phase = calibration_pass(corner, (coarse, fine), lead, duty,
                                               folder / f"calibration_duty{100 * duty:.0f}")
            settings[duty] = (spacings[1:], phase, lead + spacings[0] - float(spacings[1:].mean()))
    return (coarse, fine), settings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss, ff, ss_cold or ff_hot")
    parser.add_argument("--ref-mhz", type=float, default=250.0, help="reference frequency, 200 to 250")
    parser.add_argument("--folder", default=None, help="run folder (default build/combiner/CORNER_MHZ)")
    args = parser.parse_args()
    global PERIOD, SETTLE, WINDOW, PHASE
    PERIOD = 1e-6 / args.ref_mhz
    SETTLE, WINDOW = 2 * PERIOD, 3 * PERIOD
    folder = Path(args.folder or ROOT / "build/combiner" / f"{args.corner}_{args.ref_mhz:g}")

    # each duty's period is six segment delays, so the taps lie exactly 60 degrees apart
    code, settings = calibrate(args.corner, folder)
    results, failures = [], []
    for duty in DUTIES:
        delays, PHASE, lead = settings[duty]
        PERIOD = 6 * float(delays.mean())
        SETTLE, WINDOW = 2 * PERIOD, 3 * PERIOD
        run = folder / f"duty{100 * duty:.0f}"
        text, vdd, measures = deck(args.corner, code, lead, duty)
        try:
            log = kit.run(text, run)
        except RuntimeError as error:
            raise SystemExit(f"combiner bench at {args.corner}: {error}") from None
        (_, names), = measures
        figures = evaluate(read(log, names), "_0", vdd)
        try:
            data = taps.read(run / "taps_0.txt")
            spacing = np.abs(taps.tap_errors(data, PERIOD, vdd, SETTLE)).max()
            tap_rise, tap_fall = taps.edge_times(data, vdd, SETTLE)
        except (ValueError, OSError) as error:
            raise SystemExit(f"combiner bench at {args.corner}: {error}") from None
        figures = {"corner": args.corner, "source_duty_pct": 100 * duty, **figures,
                   "ref_mhz": 1e-6 / PERIOD, "code": f"{code[0]}/{code[1]}",
                   "segment_spread_ps": 1e12 * float(delays.max() - delays.min()),
                   "spacing_error_ps": 1e12 * spacing, "tap_rise_ps": 1e12 * tap_rise,
                   "tap_fall_ps": 1e12 * tap_fall}
        results.append(figures)
        checks = {"duty_min_pct": "duty_pct", "duty_max_pct": "duty_pct", "rise_max_ps": "edge_ps",
                  "fall_max_ps": "edge_ps", "pulse_min_ps": "pulse_ps", "pulse_max_ps": "pulse_ps"}
        for key, limit in checks.items():
            low, high = LIMITS[limit]
            if not low <= figures[key] <= high:
                failures.append(f"{args.corner} tap duty {100 * duty:.0f} %: {key} {figures[key]:.2f} "
                                f"outside {low:g} to {high:g}")
        # the figures hold for taps at 60 degrees only
        if spacing > taps.SPACING_LIMIT:
            failures.append(f"{args.corner} tap duty {100 * duty:.0f} %: a tap lies {1e12 * spacing:.2f} ps "
                            f"off k*T/6, more than {1e12 * taps.SPACING_LIMIT:g} ps")

    # the reference duty must not reach the output
    spread = max(r["duty_max_pct"] for r in results) - min(r["duty_min_pct"] for r in results)
    if spread > 0.5:
        failures.append(f"{args.corner}: output duty moves {spread:.2f} % with the tap duty")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps({"results": results, "cpu_s": cpu}, indent=1) + "\n")
    keys = list(results[0])
    print(" ".join(keys))
    for figures in results:
        print(" ".join(f"{figures[key]:.2f}" if isinstance(figures[key], float) else str(figures[key])
                       for key in keys))
    print(f"cpu_s {cpu:.0f}")
    for failure in failures:
        print("FAIL", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
