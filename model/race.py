"""Detector trips at trim codes 0 and 16 for the model fit, from pdrace's own race deck.

Each race reads q after pdrace.CYCLES reference edges at its skew, as pdrace's own races do.
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "bench", ROOT / "tools"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import kit  # noqa: E402
import pdrace  # noqa: E402

# half-width (ps) and races of each bisection, all resolving 0.78 ps as pdrace's low and mid do
NARROW = (3.125, 3)
WIDE = {label: pdrace.SPANS[label] for label in ("low", "mid")}
LABELS = {"low": 0, "mid": pdrace.MID_CODE}


def bisection(label, span, steps, vdd, race):
    """Control lines: bisect the skew at trim `code` within span (ps) of `centre`."""
    return pdrace.bisection(label, vdd, span, steps, race)


def search(label, centre, vdd, race):
    """Control lines for one trim code: a narrow bracket, and the wide one when the trip lies outside it.

    centre is an expression in ps, or None for the wide bracket alone.
    """
    span, steps = WIDE[label]
    wide_centre = f"{pdrace.LOW_CENTRE_PS}e-12" if label == "low" else f"trip_low + {pdrace.MID_OFFSET_PS}e-12"
    text = f"let code = {LABELS[label]}\n"
    if centre is None:
        return text + f"let centre = {wide_centre}\n" + bisection(label, span, steps, vdd, race)
    text += f"let centre = {centre}\n" + bisection(label, *NARROW, vdd, race)
    # a trip in the outer cell of the bracket may lie beyond it
    cell = 2 * NARROW[0] / 2 ** NARROW[1]
    return text + f"""if (lo - first_lo < {cell / 2}e-12) | (first_hi - hi < {cell / 2}e-12)
let centre = {wide_centre}
{bisection(label + "_wide", span, steps, vdd, race)}
end
"""


def control(vdd, prior=None, race=None):
    """Control block that races codes 0 and 16; prior is (trip at code 0, trim step) in ps."""
    race = pdrace.race(vdd) if race is None else race
    low = None if prior is None else f"{prior[0]}e-12"
    mid = None if prior is None else f"trip_low + {pdrace.MID_CODE * prior[1]}e-12"
    return "\n".join([".control", search("low", low, vdd, race), "let trip_low = (lo + hi) / 2",
                      search("mid", mid, vdd, race), ".endc", ".end", ""])


def deck(header, netlist, vdd, prior=None):
    """pdrace's circuit with the control block above."""
    text = pdrace.deck(header, netlist, vdd)
    if text.count("\n.control\n") != 1:
        raise RuntimeError("pdrace's deck has no single control block")
    return text[:text.index("\n.control\n") + 1] + control(vdd, prior)


def parse(log):
    """Trip (code, skew in ps) at codes 0 and 16 and the number of races, from a race log."""
    for label, width in re.findall(r"^race_undecided (\w+) (\S+)", log, re.M):
        if float(width) > pdrace.UNDECIDED_PS * 1e-12:
            raise RuntimeError(f"latch left undecided in the {label} search with a {float(width) * 1e12:.1f} ps bracket")
    found, races = {}, 0
    for label, code, low, high, first_low, first_high in re.findall(
            r"^trip (\w+) (\S+) (\S+) (\S+) (\S+) (\S+)", log, re.M):
        low, high, first_low, first_high = (float(value) * 1e12 for value in (low, high, first_low, first_high))
        outside = min(abs(low - first_low), abs(high - first_high)) < 1e-3
        found[label] = (int(round(float(code))), (low + high) / 2, outside, first_low, first_high)
        races += round(math.log2((first_high - first_low) / (high - low)))
    trips = {}
    for label in LABELS:
        chosen = f"{label}_wide" if f"{label}_wide" in found else label
        if chosen not in found:
            raise RuntimeError("race log incomplete")
        code, trip, outside, first_low, first_high = found[chosen]
        if outside:
            raise RuntimeError(f"trip skew of {chosen} lies outside {first_low:.2f} to {first_high:.2f} ps")
        trips[label] = (code, trip)
    if trips["mid"][1] <= trips["low"][1]:
        raise RuntimeError(f"the trip does not rise from code 0 to {pdrace.MID_CODE}")
    return trips, races


def predicted_trim(trip_low, trip_mid):
    """Trim code nearest zero skew on the line through the two trips, as pdrace predicts it."""
    slope = (trip_mid - trip_low) / pdrace.MID_CODE
    if slope <= 0:
        return pdrace.MID_CODE
    return min(max(math.floor(0.5 - trip_low / slope), 0), pdrace.CODES - 1)


def trips(header, netlist, folder, prior=None):
    """Race result in pdrace's form, with the trim predicted and not raced (trip_after_ps is None)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    vdd, extra = pdrace.vdd_of(header.read_text())
    header_lines = str(header)
    if extra:
        (folder / "supply.sp").write_text(extra)
        header_lines = f"{header}\n.include {folder / 'supply.sp'}"
    log = kit.run(deck(header_lines, Path(netlist).resolve(), vdd, prior), folder)
    found, races = parse(log)
    low, mid = found["low"][1], found["mid"][1]
    return {"pd_trim": predicted_trim(low, mid), "trip_before_ps": round(mid, 2), "trip_after_ps": None,
            "trip_code0_ps": round(low, 2), "races": races}
