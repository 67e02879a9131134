"""Block benches at one corner and the model parameters fitted to them."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "bench", ROOT / "tools"):
    sys.path.insert(0, str(folder))

import line  # noqa: E402
import pdrace  # noqa: E402

from . import fit  # noqa: E402


def measure(header, netlist, folder, period, race=None, span=None, coarse=None):
    """Fitted line and detector at this corner; race is a preset_trim result to reuse, if any.

    The fine bits are measured at the coarse code where the search ends at period, or at coarse
    when it is given. With span, a pair of periods, every coarse code where the search can end
    between them is measured as well.
    """
    folder = Path(folder)
    if race is None:
        race = pdrace.preset_trim(header, netlist, folder / "pdrace")
    bracket, steps = pdrace.SPANS["final"]
    detector = fit.fit_detector(race, resolution=2 * bracket / 2 ** steps * 1e-12)

    # coarse bits, then the codes where the search can end
    table = line.sweep(header, netlist, folder / "line_coarse", fit.coarse_codes())
    estimate = fit.fit_coarse(table)
    end = fit.search_coarse(estimate, period) if coarse is None else coarse
    low, high = end, end
    if span:
        low, high = (fit.search_coarse(estimate, bound) for bound in sorted(span))
    codes = [(c, 0) for c in range(min(low, end), max(high, end) + 2) if c <= fit.COARSE_MAX]
    if coarse is None:
        codes.append((end, fit.GUARD))
    codes = [code for code in codes if code not in table]
    if codes:
        table.update(line.sweep(header, netlist, folder / "line_ends", codes))

    # the search runs at the guard code and the bit weights underestimate multi-bit codes, so
    # it can end one code lower than the estimate
    if coarse is None and end > 0 and table[end, fit.GUARD] >= period / 6:
        end -= 1
        if (end, 0) not in table:
            table.update(line.sweep(header, netlist, folder / "line_below", [(end, 0)]))

    # fine bits where the search ends
    codes = [code for code in fit.fine_codes(end) if code not in table]
    if codes:
        table.update(line.sweep(header, netlist, folder / "line_fine", codes))
    return {"line": fit.fit_line(table, end), "detector": detector, "pd_trim": race["pd_trim"],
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
