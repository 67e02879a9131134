#!/usr/bin/env python3
"""Null the bang-bang phase detector's skew with its trim code, from a race of tap0 against tap6."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit  # noqa: E402

CODES = 32
MID_CODE = 16
# half-width of the bisection bracket (ps) and races for each trip; low and mid resolve 0.78 ps,
# final and next 0.39 ps around the trip predicted from low and mid, and the two trips at code 16
# that are compared resolve 0.1 ps
SPANS = {"low": (50.0, 7), "mid": (25.0, 6), "final": (3.125, 4), "next": (3.125, 4),
         "repeated": (1.5625, 5), "single": (12.5, 8)}
# the low bracket runs from -75 to +25 ps, because the trip at code 0 lies near -50 ps at ss and -40 C
LOW_CENTRE_PS = -25.0
# the mid bracket is centred this far above the trip at code 0 (16 steps of 2.1 to 3.0 ps)
MID_OFFSET_PS = 35.0
# largest difference between the single-race and the repeated-cycle trip at code 16
HISTORY_PS = 0.5
UNDECIDED_PS = 2.0
PERIOD_NS = 4.0
EDGE_NS = 0.15
SAMPLE_NS = 1.75
# q is read on the last of this many reference edges, all at the race's skew
CYCLES = 2


def shaper(name, source, out):
    """50 ohm feed and a reference buffer, whose last stage is the segment output pair."""
    return "\n".join([
        f"r{name} {source} {name}_in 50",
        f"x{name}buf {name}_in {out} vdd 0 refbuf",
    ])


def tap_loads(name, tap):
    """What the top level hangs on a tap besides the detector: the next segment and a combiner input."""
    fine = " ".join("vdd" if bit == 6 else "0" for bit in range(7))
    return "\n".join([
        f"x{name}seg {tap} 0 0 vdd vdd 0 0 0 0 {fine} {name}_next vdd 0 segment",
        f"x{name}comb {tap} 0 0 0 0 0 {name}_set {name}_reset vdd 0 combiner",
        f"cw_{name} {tap} 0 5f",
    ])


def race(vdd, cycles=None):
    """Control lines: one race at skew mid, leaving q and qb of the last reference edge in qn and qbn.

    The race runs `cycles` reference periods from the operating point at the same skew (CYCLES by
    default, 1 for a single race). The skew and the trim code are set with alter, which keeps the
    parsed circuit between races.
    """
    cycles = CYCLES if cycles is None else cycles
    if cycles < 1:
        raise ValueError("a race needs at least one reference edge")
    sample = (cycles - 1) * PERIOD_NS + SAMPLE_NS
    wave = f"0 {vdd} $&delay 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n"
    return f"""  let delay = {EDGE_NS}e-9 + mid
  alter @vs6[pulse] = [ {wave} ]
  tran 10p {sample + 0.05:g}n 0 {kit.STEP_CEILING:.3g}
  meas tran qv find v(q) at={sample:g}n
  meas tran qbv find v(qb) at={sample:g}n
  set qs = "$&qv"
  set qbs = "$&qbv"
  setplot const
  destroy all
  let qn = $qs
  let qbn = $qbs
"""


def bisection(label, vdd, span=None, steps=None, race_lines=None):
    """Control lines: bisect the skew at trim code `code` around `centre` until q flips.

    span (ps) and steps default to the label's own in SPANS, race_lines to the race of race(vdd).
    """
    if span is None:
        span, steps = SPANS[label]
    if race_lines is None:
        race_lines = race(vdd)
    bits = "".join(f"let level = {vdd} * (floor(code / {2 ** j}) - 2 * floor(code / {2 ** (j + 1)}))\n"
                   f"alter @vk{j}[dc] = $&level\n" for j in range(5))
    return f"""
{bits}let lo = centre - {span}e-12
let hi = centre + {span}e-12
let first_lo = lo
let first_hi = hi
let step = 0
while step < {steps}
  let mid = (lo + hi) / 2
{race_lines}  if abs(qn - qbn) < {0.5 * vdd}
    let width = hi - lo
    echo "race_undecided {label} $&width $&qn $&qbn"
  end
  if qn > qbn
    let lo = mid
  else
    let hi = mid
  end
  let step = step + 1
end
echo "trip {label} $&code $&lo $&hi $&first_lo $&first_hi"
"""


def compare_lines(vdd, race_lines=None, single_lines=None):
    """Control lines: the trip at code 16 again in repeated cycles and in single races, both finely."""
    single_lines = race(vdd, 1) if single_lines is None else single_lines
    return f"""
* the same trip in repeated cycles and from the operating point, which differ only in history
let code = {MID_CODE}
let centre = trip_mid
{bisection("repeated", vdd, race_lines=race_lines)}
let centre = trip_mid
{bisection("single", vdd, race_lines=single_lines)}
"""


def control(vdd, compare=False, race_lines=None, single_lines=None):
    """Control block of the trim search; race_lines and single_lines replace the races of race(vdd)."""
    return f""".control
let code = 0
let centre = {LOW_CENTRE_PS}e-12
{bisection("low", vdd, race_lines=race_lines)}
let trip_low = (lo + hi) / 2
let code = {MID_CODE}
let centre = trip_low + {MID_OFFSET_PS}e-12
{bisection("mid", vdd, race_lines=race_lines)}
let trip_mid = (lo + hi) / 2
let slope = (trip_mid - trip_low) / {MID_CODE}

* the trip is near linear in the code, so the code nearest zero skew is predicted from the two trips
let code = {MID_CODE}
if slope > 0
  let code = floor(0.5 - trip_low / slope)
end
if code < 0
  let code = 0
end
if code > {CODES - 1}
  let code = {CODES - 1}
end
echo "guess $&code"
let centre = trip_low + code * slope
{bisection("final", vdd, race_lines=race_lines)}
let trip_final = (lo + hi) / 2

* the neighbour towards zero only when the final trip is more than half a step out
let other = code + 1
if trip_final > 0
  let other = code - 1
end
if abs(trip_final) > slope / 2
  if other >= 0
    if other < {CODES}
      let centre = trip_final + (other - code) * slope
      let code = other
      {bisection("next", vdd, race_lines=race_lines)}
    end
  end
end
{compare_lines(vdd, race_lines, single_lines) if compare else ""}.endc
.end
"""


def deck(header, netlist, vdd, compare=False):
    select = " ".join(["vdd" if i == 0 else "0" for i in range(7)] + ["vdd" if i == 6 else "0" for i in range(7)])
    static = "\n".join(f"rt{i} t{i} 0 50\ncw_t{i} t{i} 0 10f" for i in range(1, 6))
    code_bits = "\n".join(f"vk{j} k{j} 0 0" for j in range(5))
    stop = (CYCLES - 1) * PERIOD_NS + SAMPLE_NS + 0.05
    return f"""* bbpd race of tap0 against tap6
.include {header}
.include {netlist}
{kit.DECK_OPTIONS}
* direct iteration fails at ss and the gmin ladder after it took 10 s a race; gmin stepping from
* the start takes under a second
.options noopiter
vdd vdd 0 {{vdd}}

* reference edge on tap0 and its delayed copy on tap6
vs0 s0 0 pulse(0 {{vdd}} {EDGE_NS}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)
vs6 s6 0 pulse(0 {{vdd}} {EDGE_NS}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)
{shaper("h0", "s0", "t0")}
{shaper("h6", "s6", "t6")}
{tap_loads("l0", "t0")}
{tap_loads("l6", "t6")}
{static}

* trim code
{code_bits}

xpd t0 t1 t2 t3 t4 t5 t6 {select} k0 k1 k2 k3 k4 q qb vdd 0 bbpd
cw_q q 0 3f
cw_qb qb 0 3f
.tran 10p {stop:g}n 0 {kit.STEP_CEILING:.3g}

{control(vdd, compare)}"""


def parse(log):
    # a race within a few tenths of a ps of the trip can stay metastable past the sample, so an
    # undecided latch fails the run only while the bracket is still wide
    for label, width in re.findall(r"^race_undecided (\w+) (\S+)", log, re.M):
        if float(width) > UNDECIDED_PS * 1e-12:
            raise RuntimeError(f"latch left undecided in the {label} search with a {float(width) * 1e12:.1f} ps bracket")
    trips = {}
    for label, code, low, high, first_low, first_high in re.findall(
            r"^trip (\w+) (\S+) (\S+) (\S+) (\S+) (\S+)", log, re.M):
        low, high, first_low, first_high = (float(value) * 1e12 for value in (low, high, first_low, first_high))
        if min(abs(low - first_low), abs(high - first_high)) < 1e-3:
            raise RuntimeError(f"trip skew of {label} lies outside {first_low:.2f} to {first_high:.2f} ps")
        trips[label] = (int(round(float(code))), (low + high) / 2)
    found = re.search(r"^guess (\S+)", log, re.M)
    if not found or not {"low", "mid", "final"} <= trips.keys():
        raise RuntimeError("race log incomplete")
    if trips["mid"][1] <= trips["low"][1]:
        raise RuntimeError(f"the trip does not rise from code 0 to {MID_CODE}")
    return trips


def nearest(trips):
    """The predicted code or its neighbour towards zero, whichever trips nearer zero skew."""
    candidates = [trips["final"]] + ([trips["next"]] if "next" in trips else [])
    return min(candidates, key=lambda item: abs(item[1]))


def vdd_of(header_text):
    found = re.search(r"^\.param\s+vdd\s*=\s*\{?([0-9.eE+-]+)", header_text, re.M)
    if found:
        return float(found[1]), ""
    if "SIGNOFF_VDD" in os.environ:
        value = float(os.environ["SIGNOFF_VDD"])
        return value, f".param vdd={value}\n"
    raise RuntimeError("no supply level in the header or SIGNOFF_VDD")


def preset_trim(header, netlist, folder, compare=False):
    """Race tap0 against tap6 and return the trim code that puts the trip skew nearest zero.

    With compare, the trip at code 16 is also bisected finely in repeated cycles and in single
    races from the operating point.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    vdd, extra = vdd_of(header.read_text())
    if extra:
        (folder / "supply.sp").write_text(extra)
        header_lines = f"{header}\n.include {folder / 'supply.sp'}"
    else:
        header_lines = str(header)
    log = kit.run(deck(header_lines, Path(netlist).resolve(), vdd, compare), folder)
    return summary(parse(log), compare)


def summary(trips, compare=False):
    """Trim code and trips (ps) of a parsed log; with compare, the single-race trip less the repeated one."""
    code, after = nearest(trips)
    result = {"pd_trim": code, "trip_before_ps": round(trips["mid"][1], 2), "trip_after_ps": round(after, 2),
              "trip_code0_ps": round(trips["low"][1], 2),
              "trim_step_ps": round((trips["mid"][1] - trips["low"][1]) / MID_CODE, 3)}
    if compare:
        if not {"repeated", "single"} <= trips.keys():
            raise RuntimeError("race log incomplete")
        result.update(trip_repeated_ps=round(trips["repeated"][1], 2), trip_single_ps=round(trips["single"][1], 2),
                      history_ps=round(trips["single"][1] - trips["repeated"][1], 2))
    return result


CROSSINGS = {"ss_cold": ("ss", 1.71, -40), "ff_hot": ("ff", 1.71, 125)}


def corner_header(corner):
    """Kit header for a signoff corner or one of the crossings of supply and temperature."""
    if corner in kit.CORNERS:
        return kit.header(corner)
    if corner not in CROSSINGS:
        raise SystemExit(f"unknown corner {corner!r}; known: {', '.join([*kit.CORNERS, *CROSSINGS])}")
    process, vdd, temp = CROSSINGS[corner]
    text = re.sub(r"^\.temp .*$", f".temp {temp}", kit.header(process), flags=re.M)
    return re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", help="write the kit header for this corner (tt, ss, ff, ss_cold, ff_hot) "
                                         "when no header is given")
    parser.add_argument("--no-compare", action="store_true",
                        help="skip the fine trips at code 16 in repeated cycles and in single races")
    args = parser.parse_args()
    if args.header is None and args.corner:
        folder = Path(args.dir or ROOT / "build" / "pdrace" / args.corner)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.sp").write_text(corner_header(args.corner))
        args.header, args.dir = str(folder / "header.sp"), str(folder)
        if not args.netlist:
            cells = ["refbuf", "segment", "combiner", "bbpd"]
            (folder / "cells.sp").write_text("".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in cells))
            args.netlist = str(folder / "cells.sp")
    if not (args.header and args.netlist and args.dir):
        parser.error("needs --header, --netlist and --dir (or SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = preset_trim(args.header, args.netlist, args.dir, compare=not args.no_compare)
    except (RuntimeError, OSError) as error:
        print(f"pdrace: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in result.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.0f}")
    if "history_ps" in result and abs(result["history_ps"]) > HISTORY_PS:
        print(f"pdrace: the single-race trip differs from the repeated-cycle trip by {result['history_ps']} ps, "
              f"more than {HISTORY_PS} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
