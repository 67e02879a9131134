"""Block benches at one corner and the model parameters fitted to them."""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "bench", ROOT / "tools"):
    sys.path.insert(0, str(folder))

import line  # noqa: E402
import pdrace  # noqa: E402

from . import fit  # noqa: E402


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(header, netlist, folder, period, race=None, span=None, coarse=None, segment_supply=None):
    """Fitted line and detector at this corner; race is a preset_trim result to reuse, if any.

    The fine bits are measured at the coarse code where the search ends at period, or at coarse
    when it is given. With span, a pair of periods, every coarse code where the search can end
    between them is measured as well. segment_supply, in volts, runs the measured segments on a
    rail of their own, as the line's filtered rail is in the loop.
    """
    folder = Path(folder)
    cpu = {}
    started = children_cpu()
    if race is None:
        race = pdrace.preset_trim(header, netlist, folder / "pdrace")
        cpu["pdrace"] = children_cpu() - started
    bracket, steps = pdrace.SPANS["final"]
    detector = fit.fit_detector(race, resolution=2 * bracket / 2 ** steps * 1e-12)

    # estimate of the end code
    started = children_cpu()
    table = line.sweep(header, netlist, folder / "line_estimate", fit.estimate_codes(),
                       segment_supply=segment_supply)
    cpu["line_estimate"] = children_cpu() - started
    missing = [code for code in fit.estimate_codes() if code not in table]
    if missing:
        raise RuntimeError(f"no delay for the estimate codes {missing}")
    end = fit.estimate_end(table, period) if coarse is None else coarse
    extra = []
    if span:
        low, high = (fit.estimate_end(table, bound) for bound in sorted(span))
        extra = [(c, 0) for c in range(low, high + 2) if c <= fit.COARSE_MAX]

    # the codes at the end, then again wherever the fitted search ends elsewhere
    for attempt in range(3):
        codes = [code for code in fit.end_codes(end) + extra if code not in table]
        if codes:
            started = children_cpu()
            table.update(line.sweep(header, netlist, folder / f"line_end{attempt}", codes,
                                      segment_supply=segment_supply))
            cpu[f"line_end{attempt}"] = children_cpu() - started
        missing = [code for code in codes if code not in table]
        if missing:
            raise RuntimeError(f"no delay for codes {missing}")
        line_fit = fit.fit_line(table, end)
        found = fit.search_coarse(line_fit, period, fit.GUARD)
        if coarse is not None or found == end:
            break
        end = found
    else:
        raise RuntimeError(f"the fitted search does not settle on one coarse code (last {end})")
    return {"line": line_fit, "detector": detector, "pd_trim": race["pd_trim"], "cpu_s": cpu,
            "table": {f"{c},{f}": delay for (c, f), delay in sorted(table.items())}}


def figures(parameters):
    line_fit, detector = parameters["line"], parameters["detector"]
    values = {"line_base_ps": line_fit["base"] * 1e12, "fine_coarse": line_fit["fine_coarse"],
               "coarse_correction_ps": max([abs(v) for v in line_fit["corrections"].values()], default=0) * 1e12,
               "fine_lsb_ps": sum(line_fit["fine"]) / fit.FINE_MAX * 1e12}
    values.update({f"coarse_bit{j}_ps": w * 1e12 for j, w in enumerate(line_fit["coarse"])})
    values.update({f"fine_bit{i}_ps": w * 1e12 for i, w in enumerate(line_fit["fine"])})
    values.update({"trip_code0_ps": detector["trip0"] * 1e12, "trim_step_ps": detector["step"] * 1e12,
                    "trim_residual_ps": detector["trim_residual"] * 1e12, "pd_trim": parameters["pd_trim"]})
    return values
