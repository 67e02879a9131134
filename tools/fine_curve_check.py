#!/usr/bin/env python3
"""The model's fine curve at its lock coarse code against the line bench's fine sweep of every fine code."""

import argparse
import json
import math
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the model package goes first, ahead of bench/model.py
for folder in (ROOT / "tools", ROOT / "bench", ROOT):
    sys.path.insert(0, str(folder))

import numpy as np  # noqa: E402

import kit  # noqa: E402
import line  # noqa: E402
from model import blocks  # noqa: E402

FINE_MAX = line.FINE_MAX
CELLS = ("refbuf", "segment", "bbpd", "div4", "combiner", "outdrv")


def checked(values, name):
    values = [float(value) for value in values]
    if len(values) != FINE_MAX + 1 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name}: {FINE_MAX + 1} finite delays are needed")
    return np.array(values)


def anchored(start, steps):
    """Delay at every fine code: start at fine 0 plus the sum of the steps below each code."""
    steps = np.asarray(steps, float)
    if steps.shape != (FINE_MAX,) or not np.all(np.isfinite(steps)) or not math.isfinite(start):
        raise ValueError(f"a finite start and {FINE_MAX} finite steps are needed")
    return np.concatenate([[start], start + np.cumsum(steps)])


def curve_error(model, reference):
    """Largest |model - reference| over every fine code (s) and the code where it lies."""
    difference = checked(model, "model") - checked(reference, "reference")
    worst = int(np.argmax(np.abs(difference)))
    return float(abs(difference[worst])), worst


def shape_error(model, reference, measured):
    """curve_error once the difference at the measured codes is taken out, straight between them.

    At a measured code the model holds the table's delay, so what is left there is the table and
    the sweep disagreeing; what is left between measured codes is the curve's own error.
    """
    codes = sorted(set(measured))
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != FINE_MAX:
        raise ValueError("the measured codes must include both ends of the fine range")
    difference = checked(model, "model") - checked(reference, "reference")
    residual = difference - np.interp(np.arange(FINE_MAX + 1), codes, difference[codes])
    worst = int(np.argmax(np.abs(residual)))
    return float(abs(residual[worst])), worst


def model_curve(fit):
    """Delay at every fine code of the model's lock coarse code, and the fine codes it measured there."""
    line_fit = fit["line"]
    coarse = int(line_fit["fine_coarse"])
    low = line_fit["low"][coarse]
    curve = [low + value for value in line_fit["shape"]]
    measured = sorted(int(code.split(",")[1]) for code in line_fit["measured"] if int(code.split(",")[0]) == coarse)
    return coarse, checked(curve, "model"), measured


def write_steps(path, steps, coarse):
    with open(path, "w") as out:
        out.write("coarse,fine,step_ps\n")
        for fine, step in enumerate(steps):
            out.write(f"{coarse},{fine},{step * 1e12:.6f}\n")


def read_steps(path, coarse):
    """Steps fine -> fine + 1 (s) of a steps.csv written at coarse; another coarse code fails."""
    rows = [row.split(",") for row in Path(path).read_text().split("\n")[1:] if row.strip()]
    if len(rows) != FINE_MAX or any(len(row) != 3 for row in rows):
        raise ValueError(f"{path}: {FINE_MAX} rows of coarse, fine and step are needed")
    if any(int(row[0]) != coarse for row in rows) or [int(row[1]) for row in rows] != list(range(FINE_MAX)):
        raise ValueError(f"{path}: not the steps of every fine code at coarse {coarse}")
    return np.array([float(row[2]) * 1e-12 for row in rows])


def corner_files(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(kit.header(corner))
    netlist = folder / "netlist.sp"
    netlist.write_text("".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in CELLS))
    return header, netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", required=True, help="fit.json of a model bench run")
    parser.add_argument("--corner", required=True, help="corner of that run")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--fref-mhz", type=float, default=250, help="reference of that run")
    parser.add_argument("--table", action="store_true",
                        help="also measure every fine code in one table transient, as the model measures its codes")
    parser.add_argument("--steps", help="steps.csv of an earlier check at the same corner and coarse code, "
                        "in place of a new sweep")
    args = parser.parse_args()
    started = time.time()
    folder = Path(args.dir).resolve()
    period = 1e-6 / args.fref_mhz
    fit = json.loads(Path(args.fit).read_text())
    coarse, model, measured = model_curve(fit)
    header, netlist = corner_files(args.corner, folder)

    # the line bench's fine sweep, anchored at the table's fine 0 as the line bench anchors it
    if args.steps:
        steps = read_steps(args.steps, coarse)
    else:
        longest = line.FINE_MARGIN * max(model[0], model[FINE_MAX])
        records = line.simulate(header, netlist, folder / "fine", line.fine_schedule(coarse, longest, period),
                                ceiling=line.FINE_STEP_CEILING)
        steps = line.fine_steps(line.fine_delays(records, coarse))
        write_steps(folder / "steps.csv", steps, coarse)
    sweep = anchored(model[0], steps)
    lsb = (model[FINE_MAX] - model[0]) / FINE_MAX

    error, code = curve_error(model, sweep)
    shape, shape_code = shape_error(model, sweep, measured)
    at_measured = max(measured, key=lambda f: abs(model[f] - sweep[f]))
    with open(folder / "curve.csv", "w") as out:
        out.write("fine,model_ps,sweep_ps\n")
        for f in range(FINE_MAX + 1):
            out.write(f"{f},{model[f] * 1e12:.4f},{sweep[f] * 1e12:.4f}\n")
    print(f"fine_coarse = {coarse}")
    print(f"fine_lsb_ps = {lsb * 1e12:.4f}")
    print(f"fine_curve_error_ps = {error * 1e12:.3f}")
    print(f"fine_curve_error_lsb = {error / lsb:.3f}")
    print(f"fine_curve_error_code = {code}")
    print(f"fine_measured_error_lsb = {abs(model[at_measured] - sweep[at_measured]) / lsb:.3f}")
    print(f"fine_measured_error_code = {at_measured}")
    print(f"fine_shape_error_lsb = {shape / lsb:.3f}")
    print(f"fine_shape_error_code = {shape_code}")
    print(f"fine_end_error_ps = {(sweep[FINE_MAX] - model[FINE_MAX]) * 1e12:.3f}")
    if args.table:
        codes = [(coarse, f) for f in range(FINE_MAX + 1)]
        table = blocks.sweep(header, netlist, folder / "table", codes, period, corner=args.corner)
        missing = [code for code in codes if code not in table]
        if missing:
            raise RuntimeError(f"no table delay for fine codes {[f for _, f in missing][:4]}")
        reference = [table[code] for code in codes]
        error, code = curve_error(model, reference)
        shape, shape_code = shape_error(model, reference, measured)
        print(f"table_curve_error_lsb = {error / lsb:.3f}")
        print(f"table_curve_error_code = {code}")
        print(f"table_shape_error_lsb = {shape / lsb:.3f}")
        print(f"table_shape_error_code = {shape_code}")
        print(f"table_backward_steps = {int(np.sum(np.diff(reference) < 0))}")
        with open(folder / "table.csv", "w") as out:
            out.write("fine,model_ps,table_ps\n")
            for f in range(FINE_MAX + 1):
                out.write(f"{f},{model[f] * 1e12:.4f},{reference[f] * 1e12:.4f}\n")
    print(f"model_backward_steps = {int(np.sum(np.diff(model) < 0))}")
    print(f"sweep_backward_steps = {int(np.sum(np.diff(sweep) < 0))}")
    for run in line.PROFILE:
        print(f"{run['run']}_cpu_s = {run['cpu_s']:.1f}")
        print(f"{run['run']}_ns = {run['ns']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError, KeyError) as error:
        print(f"fine curve check failed: {error}", file=sys.stderr)
        sys.exit(1)
