import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import line  # noqa: E402
import predecessor  # noqa: E402

PS = 1e-12
NS = 1e-9
BUFFER_DELAY = 400 * PS
COARSE = 2


def fine_delay(fine):
    """A segment near ss at coarse 2: 700 ps plus 1.5 ps a fine code."""
    return (700 + 1.5 * fine) * PS


def edges_of(schedule, delay_of_slot):
    """tap0 and tap1 edges of one segment on tap0 whose delay in slot n is delay_of_slot(n)."""
    rise = np.array([start + BUFFER_DELAY for start in schedule.starts])
    fall = np.array([start + high + BUFFER_DELAY for start, high in zip(schedule.starts, schedule.highs)])
    delays = np.array([delay_of_slot(n) for n in range(len(schedule.starts))])
    return [(rise, fall), (rise + delays, fall + delays)]


def measured(delay_of_slot):
    schedule, cases = predecessor.schedule(COARSE)
    records = line.measure(schedule, edges_of(schedule, delay_of_slot))
    return predecessor.delays(schedule, cases, records[0], COARSE), schedule, cases


def uniform(offsets=None):
    """Delay of the scheduled code in every slot, plus offsets {case: seconds} on the measured slots."""
    schedule, cases = predecessor.schedule(COARSE)
    extra = {cases[case]: value for case, value in (offsets or {}).items()}
    return lambda n: fine_delay(schedule.codes[0][n][1]) + extra.get(n, 0.0)


def test_schedule_holds_the_period_and_every_case():
    schedule, cases = predecessor.schedule(COARSE)
    assert schedule.parallel and len(schedule.codes) == 1
    assert schedule.periods[1:] == pytest.approx([line.LOCK_PERIOD] * (len(schedule.periods) - 1))
    assert len(cases) == len(predecessor.TARGETS) * len(predecessor.PREDECESSORS) * len(predecessor.SETTLES)
    column = schedule.codes[0]
    for (target, before, settle), slot in cases.items():
        load = slot - settle + 1
        # the first slot on the target follows the predecessor, and no other code comes between
        assert column[load - 1] == (COARSE, before)
        assert column[load:slot + 1] == [(COARSE, target)] * settle


def test_every_case_loads_with_a_full_quiet_interval():
    schedule, _ = predecessor.schedule(COARSE)
    longest = fine_delay(127)
    for n, (start, high) in enumerate(zip(schedule.starts, schedule.highs)):
        begin = max(start + BUFFER_DELAY + longest, schedule.windows[n][1])
        assert start + high + BUFFER_DELAY - begin >= line.MIN_LOAD


def test_equal_delays_give_no_spread():
    values, _, _ = measured(uniform())
    assert values[63, 32, 1] == pytest.approx(fine_delay(63), abs=1e-16)
    assert values[64, 96, 8] == pytest.approx(fine_delay(64), abs=1e-16)
    # 63 and 64 differ by a step, which is no spread
    assert predecessor.spread(values) == pytest.approx(0, abs=1e-16)


def test_settling_cases_read_their_own_slots():
    values, _, _ = measured(uniform({(64, 62, 1): 0.5 * PS, (63, 65, 8): -0.2 * PS}))
    assert values[64, 62, 1] - fine_delay(64) == pytest.approx(0.5 * PS, abs=1e-16)
    assert values[64, 62, 8] == pytest.approx(fine_delay(64), abs=1e-16)
    assert values[63, 65, 8] - fine_delay(63) == pytest.approx(-0.2 * PS, abs=1e-16)
    assert values[63, 65, 1] == pytest.approx(fine_delay(63), abs=1e-16)
    assert predecessor.spread(values) == pytest.approx(0.5 * PS, abs=1e-16)


@pytest.mark.parametrize("first, second", [(0.1 * PS, 0.35 * PS), (0.35 * PS, 0.1 * PS)])
def test_the_wider_target_sets_the_spread(first, second):
    values, _, _ = measured(uniform({(63, 32, 1): first, (64, 96, 8): -second}))
    assert predecessor.spread(values) == pytest.approx(max(first, second), abs=1e-16)


@pytest.mark.parametrize("case", [(63, 32, 1), (63, 96, 8)])
def test_a_high_and_a_low_case_make_one_width(case):
    # the high case lies before the low one in the transient, then after it
    values, _, _ = measured(uniform({case: 0.2 * PS, (63, 62, 8): -0.15 * PS}))
    assert predecessor.spread(values) == pytest.approx(0.35 * PS, abs=1e-16)


def test_a_code_that_did_not_load_fails():
    schedule, cases = predecessor.schedule(COARSE)
    records = line.measure(schedule, edges_of(schedule, uniform()))
    slot = cases[64, 65, 1]
    garbled = [(edge, "unknown" if schedule.starts[slot] <= edge < schedule.starts[slot + 1] else code, delay)
               for edge, code, delay in records[0]]
    with pytest.raises(ValueError):
        predecessor.delays(schedule, cases, garbled, COARSE)
    with pytest.raises(ValueError):
        predecessor.delays(schedule, cases, [], COARSE)
    # the same records read at another coarse code hold none of its codes
    with pytest.raises(ValueError):
        predecessor.delays(schedule, cases, records[0], COARSE + 1)


def test_missing_or_garbled_delays_fail():
    values, _, _ = measured(uniform())
    for broken in ({k: v for k, v in values.items() if k != (64, 32, 8)},
                   {**values, (65, 32, 1): fine_delay(65)},
                   {**values, (63, 62, 1): math.nan},
                   {**values, (63, 62, 1): -fine_delay(63)},
                   {**values, (63, 62, 1): "663.2"},
                   {}):
        with pytest.raises(ValueError):
            predecessor.spread(broken)


def test_run_prints_the_spread_and_every_case(monkeypatch, tmp_path):
    ceilings = []

    def simulate(header, netlist, folder, schedule, ceiling=line.STEP_CEILING, **_):
        ceilings.append(ceiling)
        line.PROFILE.append({"run": Path(folder).name, "ns": schedule.stop * 1e9, "timepoints": 1000, "cpu_s": 12.5})
        _, cases = predecessor.schedule(COARSE)
        offset = {cases[64, 96, 1]: 0.25 * PS}
        return line.measure(schedule, edges_of(schedule, lambda n: fine_delay(schedule.codes[0][n][1])
                                               + offset.get(n, 0.0)))

    monkeypatch.setattr(line, "simulate", simulate)
    monkeypatch.setattr(line, "PROFILE", [])
    printed = dict(text.split(" = ") for text in predecessor.run("h.sp", "n.sp", tmp_path / "predecessor", COARSE))
    assert ceilings == [line.FINE_STEP_CEILING]
    assert float(printed["predecessor_spread_ps"]) == pytest.approx(0.25, abs=1e-3)
    assert float(printed["predecessor_64_after_96_settle1_ps"]) == pytest.approx(fine_delay(64) / PS + 0.25, abs=1e-3)
    assert float(printed["predecessor_63_after_32_settle8_ps"]) == pytest.approx(fine_delay(63) / PS, abs=1e-3)
    assert len([name for name in printed if name.endswith("_ps")]) == 17
    assert printed["predecessor_cpu_s"] == "12.5" and printed["predecessor_timepoints"] == "1000"
