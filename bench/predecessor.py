"""Delay of one code after different predecessors and settling times, at the loop's own period."""

import math

import line

TARGETS = (63, 64)
PREDECESSORS = (32, 62, 65, 96)
SETTLES = (1, 8)
# periods each predecessor is held before its target is loaded
HOLD = 1


def schedule(coarse, period=line.LOCK_PERIOD):
    """One segment on tap0 at fixed reference periods: a warm slot, then for every predecessor and
    target the predecessor for HOLD periods and the target for the longest settling.

    Returns the schedule and {(target, predecessor, settle): slot}. Settling s is the s-th edge after
    the target's load, so 1 is the first edge on the new code, as the compared edge of CAL is.
    """
    codes, cases = [], {}
    for before in PREDECESSORS:
        for target in TARGETS:
            codes += [(coarse, before)] * HOLD
            first = len(codes) + 1
            codes += [(coarse, target)] * max(SETTLES)
            cases.update({(target, before, settle): first + settle - 1 for settle in SETTLES})
    slots = [codes[0], *codes]
    periods = [line.TABLE_PERIOD] + [period] * len(codes)
    return line.Schedule([slots], periods, settle=1, parallel=True), cases


def delays(run, cases, records, coarse):
    """{case: delay} from the measured segment's records; a case whose slot has no edge on its
    own code fails."""
    found = {}
    for edge, code, delay in records:
        slot = max(n for n, start in enumerate(run.starts) if start <= edge)
        found[slot] = (code, delay)
    result = {}
    for case, slot in cases.items():
        code, delay = found.get(slot, (None, None))
        if code != (coarse, case[0]):
            raise ValueError(f"slot {slot} of fine {case[0]} after fine {case[1]} holds code {code}")
        result[case] = delay
    return result


def spread(values):
    """Largest max - min of one target's delays over every predecessor and settling."""
    wanted = {(target, before, settle) for target in TARGETS for before in PREDECESSORS for settle in SETTLES}
    if set(values) != wanted:
        missing, extra = sorted(wanted - set(values)), sorted(set(values) - wanted)
        raise ValueError(f"predecessor cases missing {missing[:2]}, unexpected {extra[:2]}")
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError("every predecessor delay must be a positive finite number")
    widths = []
    for target in TARGETS:
        group = [value for (held, _, _), value in values.items() if held == target]
        widths.append(max(group) - min(group))
    return max(widths)


def run(header, netlist, folder, coarse):
    """Lines to print: the spread and every delay, from one transient at the line's lock coarse code."""
    plan, cases = schedule(coarse)
    # at the tables' 20 ps ceiling the time step alone moved single edges by 0.2 ps at ss and 0.5 ps at ff
    records = line.simulate(header, netlist, folder, plan, ceiling=line.FINE_STEP_CEILING)
    values = {case: float(delay) for case, delay in delays(plan, cases, records[0], coarse).items()}
    lines = [f"predecessor_spread_ps = {spread(values) * 1e12:.3f}"]
    for (target, before, settle), value in sorted(values.items()):
        lines.append(f"predecessor_{target}_after_{before}_settle{settle}_ps = {value * 1e12:.3f}")

    # run as a script, line.py holds a PROFILE of its own, so this transient's cost is printed here
    cost = line.PROFILE[-1]
    lines += [f"predecessor_cpu_s = {cost['cpu_s']:.1f}", f"predecessor_ns = {cost['ns']:.1f}",
              f"predecessor_timepoints = {cost['timepoints']}"]
    return lines
