"""Block benches at one corner and the model parameters fitted to them."""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "bench", ROOT / "tools"):
    sys.path.insert(0, str(folder))

import line  # noqa: E402
import pdrace  # noqa: E402

from . import fit, prior, race as detector_race  # noqa: E402


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def table_schedule(codes, bound):
    """line.table_schedule with every slot sized to bound(code) in place of line.delay_bound."""
    slots = [codes[0], codes[0], *codes]
    highs, periods = [line.TABLE_PERIOD / 2], [line.TABLE_PERIOD]
    for code in slots[1:]:
        high, low = bound(code) + line.LOAD_ROOM, bound(code) + line.FALL_ROOM
        highs.append(high)
        periods.append(high + low)
    return line.Schedule([slots] * (line.TABLE_SEGMENT + 1), periods, highs, settle=2)


def sweep(header, netlist, folder, codes, segment_supply=None, corner=None):
    """line.sweep, with slots sized to the corner's prior where it has one.

    A code that does not load cleanly in its slot is measured again by line.sweep itself.
    """
    bound = lambda code: prior.delay_bound(corner, code) or line.delay_bound(code)
    if not any(prior.delay_bound(corner, code) for code in codes):
        return line.sweep(header, netlist, folder, codes, segment_supply=segment_supply)
    codes = list(dict.fromkeys(codes))
    records = line.simulate(header, netlist, Path(folder) / "codes", table_schedule(codes, bound),
                            segment_supply=segment_supply)
    table = line.table_from(records, codes, complete=False)
    remaining = [code for code in codes if code not in table]
    if remaining:
        table.update(line.sweep(header, netlist, Path(folder) / "bound", remaining, segment_supply=segment_supply))
    return {code: table[code] for code in codes if code in table}


def timed_sweep(name, cpu, simulated, header, netlist, folder, codes, segment_supply, corner=None):
    started, first = children_cpu(), len(line.PROFILE)
    table = sweep(header, netlist, Path(folder) / name, codes, segment_supply=segment_supply, corner=corner)
    cpu[name] = children_cpu() - started
    simulated[name] = sum(run["ns"] for run in line.PROFILE[first:])
    return table


def measure(header, netlist, folder, period, race=None, span=None, coarse=None, segment_supply=None,
            corner=None):
    """Fitted line and detector at this corner; race is a preset_trim result to reuse, if any.

    The fine bits are measured at the coarse code where the search ends at period, or at coarse
    when it is given. With span, a pair of periods, every coarse code where the search can end
    between them is measured as well. segment_supply, in volts, runs the measured segments on a
    rail of their own, as the line's filtered rail is in the loop. corner names the prior that
    centres the race brackets and guesses the end code, so the estimate transient is skipped.
    """
    folder = Path(folder)
    cpu, simulated = {}, {}
    started = children_cpu()
    if race is None:
        race = detector_race.trips(header, netlist, folder / "pdrace", prior.TRIPS.get(corner))
        cpu["pdrace"] = children_cpu() - started
    bracket, steps = pdrace.SPANS["final"]
    detector = fit.fit_detector(race, resolution=2 * bracket / 2 ** steps * 1e-12)

    table = {}
    end = prior.end_guess(corner, period) if coarse is None and not span else None
    if end is None:
        table = timed_sweep("line_estimate", cpu, simulated, header, netlist, folder, fit.estimate_codes(),
                            segment_supply)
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
        codes = [code for code in dict.fromkeys([(0, 0)] + fit.end_codes(end) + extra) if code not in table]
        if codes:
            table.update(timed_sweep(f"line_end{attempt}", cpu, simulated, header, netlist, folder, codes,
                                     segment_supply, corner))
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
            "simulated_ns": simulated, "races": race.get("races"),
            "table": {f"{c},{f}": delay for (c, f), delay in sorted(table.items())}}


def figures(parameters):
    line_fit, detector = parameters["line"], parameters["detector"]
    values = {"line_base_ps": line_fit["base"] * 1e12, "fine_coarse": line_fit["fine_coarse"],
               "coarse_correction_ps": max([abs(v) for v in line_fit["corrections"].values()], default=0) * 1e12,
               "fine_lsb_ps": sum(line_fit["fine"]) / fit.FINE_MAX * 1e12}
    values.update({f"coarse_bit{j}_ps": w * 1e12 for j, w in enumerate(line_fit["coarse"])})
    values.update({f"fine_bit{i}_ps": w * 1e12 for i, w in enumerate(line_fit["fine"])})
    values.update({"trip_code0_ps": detector["trip0"] * 1e12, "trim_step_ps": detector["step"] * 1e12,
                    "pd_trim": parameters["pd_trim"]})
    if detector["trim_residual"] is not None:
        values["trim_residual_ps"] = detector["trim_residual"] * 1e12
    return values
