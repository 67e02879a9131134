"""Block benches at one corner and the model parameters fitted to them."""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "bench", ROOT / "tools"):
    sys.path.insert(0, str(folder))

import line  # noqa: E402
import pdrace  # noqa: E402

from . import divider, fit, prior, race as detector_race  # noqa: E402


# coarse code to measure around when the corner has no prior, and the moves allowed from it
FIRST_GUESS = 4
CENTRE_ATTEMPTS = 4


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweep(header, netlist, folder, codes, period, segment_supply=None, corner=None):
    """line.sweep, with slots sized to the corner's prior where it has one.

    Every slot is low for half of period, the reference period the run models. The codes are
    measured from the shortest to the longest, so each code change is small. A code that does not
    load cleanly in its slot is measured again by line.sweep itself.
    """
    bound = lambda code: prior.delay_bound(corner, code) or line.delay_bound(code)
    if not any(prior.delay_bound(corner, code) for code in codes):
        return line.sweep(header, netlist, folder, codes, segment_supply=segment_supply, period=period)
    codes = list(dict.fromkeys(codes))
    ordered = sorted(codes, key=bound)
    records = line.simulate(header, netlist, Path(folder) / "codes", line.table_schedule(ordered, period, bound),
                            segment_supply=segment_supply)
    table = line.table_from(records, ordered, complete=False)
    remaining = [code for code in ordered if code not in table]
    if remaining:
        table.update(line.sweep(header, netlist, Path(folder) / "bound", remaining, segment_supply=segment_supply,
                                period=period))
    return {code: table[code] for code in codes if code in table}


def timed_sweep(name, cpu, simulated, header, netlist, folder, codes, period, segment_supply, corner=None):
    started, first = children_cpu(), len(line.PROFILE)
    table = sweep(header, netlist, Path(folder) / name, codes, period, segment_supply=segment_supply, corner=corner)
    cpu[name] = children_cpu() - started
    simulated[name] = sum(run["ns"] for run in line.PROFILE[first:])
    return table


def measure(header, netlist, folder, period, race=None, span=None, coarse=None, segment_supply=None,
            corner=None):
    """Per-code line and fitted detector at this corner; race is a preset_trim result to reuse, if any.

    One table transient measures the codes around the coarse code where the search at the guard
    code should end at period (at coarse when it is given, at the middle of span, a pair of periods,
    when that is given), and the model is exact at each of them. Where the fitted search ends
    elsewhere, that code's neighbourhood is measured in a further transient. segment_supply, in
    volts, runs the measured segments on a rail of their own, as the line's filtered rail is in the
    loop. corner names the prior that centres the race brackets, sizes the line slots and guesses
    the lock coarse code.
    """
    folder = Path(folder)
    cpu, simulated = {}, {}
    started = children_cpu()
    if race is None:
        race = detector_race.trips(header, netlist, folder / "pdrace", prior.TRIPS.get(corner))
        cpu["pdrace"] = children_cpu() - started
    bracket, steps = pdrace.SPANS["final"]
    detector = fit.fit_detector(race, resolution=2 * bracket / 2 ** steps * 1e-12)

    started = children_cpu()
    divider_delays = divider.measure(header, netlist, folder / "div4")
    cpu["div4"] = children_cpu() - started

    # the codes around the lock coarse code, again around wherever the fitted search ends instead
    middle = period if not span else sum(span) / 2
    centre = coarse if coarse is not None else prior.lock_guess(corner, middle, fit.GUARD)
    if centre is None:
        centre = FIRST_GUESS
    table = {}
    for attempt in range(CENTRE_ATTEMPTS):
        codes = [code for code in fit.lock_codes(centre) if code not in table]
        if codes:
            table.update(timed_sweep(f"line_table{attempt}", cpu, simulated, header, netlist, folder, codes,
                                     middle, segment_supply, corner))
        missing = [code for code in fit.lock_codes(centre) if code not in table]
        if missing:
            raise RuntimeError(f"no delay for codes {missing}")
        full, curve = fit.filled(table, centre)
        line_fit = fit.code_line(full, centre, curve)
        found = coarse if coarse is not None else fit.search_coarse(line_fit, middle, fit.GUARD)
        if found == centre:
            break
        centre = found
    else:
        raise RuntimeError(f"the fitted search does not settle on one coarse code (last {centre})")
    line_fit["measured"] = {f"{c},{f}": delay for (c, f), delay in sorted(table.items())}
    return {"line": line_fit, "detector": detector, "divider": divider_delays, "pd_trim": race["pd_trim"], "cpu_s": cpu,
            "simulated_ns": simulated, "races": race.get("races"),
            "table": {f"{c},{f}": delay for (c, f), delay in sorted(table.items())}}


def figures(parameters):
    line_fit, detector = parameters["line"], parameters["detector"]
    values = {"line_base_ps": line_fit["base"] * 1e12, "fine_coarse": line_fit["fine_coarse"],
               "coarse_correction_ps": max([abs(v) for v in line_fit["corrections"].values()], default=0) * 1e12,
               "fine_lsb_ps": line_fit["shape"][fit.FINE_MAX] / fit.FINE_MAX * 1e12}
    steps = [high - low for low, high in zip(line_fit["low"], line_fit["low"][1:])]
    values.update({"coarse_step_min_ps": min(steps) * 1e12, "coarse_step_max_ps": max(steps) * 1e12})
    values.update({f"coarse_bit{j}_ps": w * 1e12 for j, w in enumerate(line_fit["coarse"])})
    values.update({f"fine_bit{i}_ps": w * 1e12 for i, w in enumerate(line_fit["fine"])})
    values.update({"trip_code0_ps": detector["trip0"] * 1e12, "trim_step_ps": detector["step"] * 1e12,
                    "pd_trim": parameters["pd_trim"]})
    values.update({f"div4_{name}_ps": delay * 1e12 for name, delay in parameters["divider"].items()})
    if detector["trim_residual"] is not None:
        values["trim_residual_ps"] = detector["trim_residual"] * 1e12
    return values
