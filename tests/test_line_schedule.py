import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import line  # noqa: E402

PS = 1e-12
NS = 1e-9
BUFFER_DELAY = 150 * PS
CODES = [(0, 0), (0, 12), (0, 127), (7, 0), (15, 115), (15, 127)]


def linear_delay(code):
    """A line near the ss corner: 560 ps plus 82 ps a coarse code and 1.5 ps a fine code."""
    return (560 + 82 * code[0] + 1.5 * code[1]) * PS


def edges_of(schedule, delay_of):
    """Tap edges of a chain whose segments hold the scheduled code of every slot."""
    rise = [np.array([start + BUFFER_DELAY for start in schedule.starts])]
    fall = [np.array([start + high + BUFFER_DELAY for start, high in zip(schedule.starts, schedule.highs)])]
    for column in schedule.codes:
        delays = np.array([delay_of(code) for code in column])
        rise.append(rise[-1] + delays)
        fall.append(fall[-1] + delays)
    return list(zip(rise, fall))


def quiet_after_window(schedule, delay_of, segment):
    """Quiet time of a segment under ld after each slot's window, from the slot timing alone."""
    room = []
    for n, (start, high) in enumerate(zip(schedule.starts, schedule.highs)):
        delay = delay_of(schedule.codes[segment][n])
        begin = max(start + BUFFER_DELAY + (segment + 1) * delay, schedule.windows[n][1])
        room.append(start + high + BUFFER_DELAY + segment * delay - begin)
    return room


@pytest.mark.parametrize("period", [4 * NS, 5 * NS])
def test_table_slots_hold_half_the_period(period):
    schedule = line.table_schedule(CODES, period)
    assert schedule.settle == 2
    assert schedule.periods[0] == pytest.approx(line.TABLE_PERIOD)
    slots = [CODES[0], *CODES, CODES[-1]]
    for n, (high, length) in enumerate(zip(schedule.highs[2:], schedule.periods[2:]), 1):
        now, following = line.delay_bound(slots[n]), line.delay_bound(slots[n + 1])
        assert high == pytest.approx(now + line.LOAD_ROOM + max(0.0, now - following))
        assert length - high == pytest.approx(max(period / 2, max(now, following) + line.FALL_ROOM))
    # every code the loop can hold at that period is low for exactly half of it
    lows = [length - high for high, length in zip(schedule.highs[2:], schedule.periods[2:])]
    assert lows[:3] == pytest.approx([period / 2] * 3)
    # (15, 127) cannot end its load in 2 ns, so its slot stays low until it has
    assert lows[-1] == pytest.approx(line.delay_bound((15, 127)) + line.FALL_ROOM)
    assert lows[-1] > period / 2


def test_table_slot_before_a_longer_code_holds_both():
    short, long = (0, 0), (15, 0)
    for codes in ([short, long], [long, short]):
        schedule = line.table_schedule(codes)
        now, following = line.delay_bound(codes[0]), line.delay_bound(codes[1])
        high, length = schedule.highs[2], schedule.periods[2]
        assert high == pytest.approx(now + line.LOAD_ROOM + max(0.0, now - following))
        assert length - high == pytest.approx(max(line.LOCK_PERIOD / 2, line.delay_bound(long) + line.FALL_ROOM))
        # the second segment loads from its output rise to the first segment's fall at the next code
        assert high + following - 2 * now >= line.LOAD_ROOM - 1e-15


def test_every_table_code_loads_and_reads_back():
    schedule = line.table_schedule(CODES)
    for segment in range(line.TABLE_SEGMENT + 1):
        assert min(quiet_after_window(schedule, linear_delay, segment)[1:]) >= line.MIN_LOAD
    records = line.measure(schedule, edges_of(schedule, linear_delay))
    table = line.table_from(records, CODES)
    assert table == {code: pytest.approx(linear_delay(code), abs=1e-15) for code in CODES}


def test_a_code_beyond_its_bound_leaves_the_next_code_unknown():
    too_long = (7, 0)

    def delay_of(code):
        # its slot then leaves less than a full load for the next code
        return line.delay_bound(code) + 0.3 * NS if code == too_long else linear_delay(code)

    schedule = line.table_schedule(CODES)
    records = line.measure(schedule, edges_of(schedule, delay_of))
    table = line.table_from(records, CODES, complete=False)
    assert table[too_long] == pytest.approx(delay_of(too_long), abs=1e-15)
    assert (15, 115) not in table
    assert table[15, 127] == pytest.approx(linear_delay((15, 127)), abs=1e-15)
    with pytest.raises(RuntimeError):
        line.table_from(records, CODES)


def test_long_rerun_stays_high_longer_and_low_for_half_the_period():
    schedule = line.table_schedule(CODES[:3], line.LOCK_PERIOD, high=line.TABLE_PERIOD / 2)
    assert schedule.highs[1:] == pytest.approx([line.TABLE_PERIOD / 2] * (len(schedule.periods) - 1))
    lows = [length - high for high, length in zip(schedule.highs, schedule.periods)]
    assert lows[1:] == pytest.approx([line.LOCK_PERIOD / 2] * (len(schedule.periods) - 1))


def test_sweep_runs_from_the_shortest_code_at_its_period(monkeypatch):
    schedules = []
    monkeypatch.setattr(line, "simulate", lambda *args, **options: schedules.append(args[3]))
    monkeypatch.setattr(line, "table_from", lambda records, codes, complete=True: {code: 1.0 for code in codes})
    codes = [(15, 127), (0, 127), (1, 0), (0, 0)]
    assert list(line.sweep("h", "n", "/nonexistent", codes, period=5 * NS)) == codes
    assert schedules[0].codes[line.TABLE_SEGMENT][2:] == [(0, 0), (1, 0), (0, 127), (15, 127)]
    lows = [length - high for high, length in zip(schedules[0].highs, schedules[0].periods)]
    assert lows[2] == pytest.approx(2.5 * NS)


def parallel_edges_of(schedule, delay_of):
    """Tap edges of segments that all take their input from tap0."""
    rise = np.array([start + BUFFER_DELAY for start in schedule.starts])
    fall = np.array([start + high + BUFFER_DELAY for start, high in zip(schedule.starts, schedule.highs)])
    edges = [(rise, fall)]
    for column in schedule.codes:
        delays = np.array([delay_of(code) for code in column])
        edges.append((rise + delays, fall + delays))
    return edges


@pytest.mark.parametrize("longest", [0.62 * NS, 0.78 * NS, 1.2 * NS])
def test_fine_slots_leave_a_full_load_and_a_falling_edge(longest):
    schedule = line.fine_schedule(3, longest)
    assert schedule.parallel
    high, period = schedule.highs[2], schedule.periods[2]
    assert high == pytest.approx(longest + line.LOAD_ROOM)
    assert period - high == pytest.approx(line.LOCK_PERIOD / 2)
    for n, (start, high) in enumerate(zip(schedule.starts[2:], schedule.highs[2:]), 2):
        # every segment is quiet from its output edge to the fall of tap0
        begin = max(start + BUFFER_DELAY + longest, schedule.windows[n][1])
        assert start + high + BUFFER_DELAY - begin >= line.MIN_LOAD
        if n + 1 < len(schedule.starts):
            assert start + high + BUFFER_DELAY < schedule.windows[n + 1][0]


def test_parallel_segments_load_every_fine_code():
    schedule = line.fine_schedule(3, 0.78 * NS)
    fixed = lambda code: 0.78 * NS
    records = line.measure(schedule, parallel_edges_of(schedule, fixed))
    assert len(records) == line.FINE_SEGMENTS
    delays = line.fine_delays(records, 3)
    assert sorted(fine for per_fine in delays.values() for fine in per_fine) == sorted(
        fine for low, high in line.fine_ranges(line.FINE_SEGMENTS) for fine in range(low, high + 1))


def test_parallel_deck_feeds_every_segment_from_tap0():
    schedule = line.fine_schedule(3, 0.78 * NS)
    text = line.deck("header.sp", "cells.sp", 1.8, schedule)
    measured = [words.split() for words in text.splitlines() if words.startswith("xs")]
    assert len(measured) == line.FINE_SEGMENTS
    assert [words[1] for words in measured] == ["tap0"] * line.FINE_SEGMENTS
    assert [words[17] for words in measured] == [f"tap{k + 1}" for k in range(line.FINE_SEGMENTS)]
    # every measured tap drives an input of the detector (both muxes) and of the combiner
    detector = [words for words in text.splitlines() if words.startswith("xpd")][0].split()
    combiner = [words for words in text.splitlines() if words.startswith("xcomb")][0].split()
    for k in range(line.FINE_SEGMENTS + 1):
        assert f"tap{k}" in detector[1:8]
        assert f"tap{k}" in combiner[1:7]


def test_fine_slots_grow_with_the_delay():
    short, long = line.fine_schedule(3, 0.6 * NS), line.fine_schedule(3, 0.9 * NS)
    assert long.periods[2] > short.periods[2]
    # a longest delay past the half period keeps the falling edge's room
    beyond = line.fine_schedule(3, 1.6 * NS)
    assert beyond.periods[2] - beyond.highs[2] == pytest.approx(1.6 * NS + line.FALL_ROOM)
    ranges = line.fine_ranges(line.FINE_SEGMENTS)
    assert len(short.periods) == len(long.periods) == 2 + max(high - low for low, high in ranges) + 1


@pytest.mark.parametrize("period", [4 * NS, 5 * NS])
def test_fine_slots_hold_half_the_period(period):
    schedule = line.fine_schedule(3, 0.8 * NS, period)
    lows = [length - high for high, length in zip(schedule.highs[2:], schedule.periods[2:])]
    assert lows == pytest.approx([period / 2] * len(lows))


def test_garbled_schedules_fail():
    with pytest.raises(ValueError):
        line.Schedule([[(0, 0)] * 3], [4 * NS] * 3, [2 * NS] * 2)
    with pytest.raises(ValueError):
        line.Schedule([[(0, 0)] * 3], [4 * NS] * 3, [2 * NS, 4 * NS, 2 * NS])
    with pytest.raises(ValueError):
        line.code_bits((16, 0))


def test_a_run_without_timepoints_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setattr(line.kit, "run", lambda deck, folder: "Transient analysis time = 1.0\n")
    with pytest.raises(RuntimeError):
        line.simulate(header, tmp_path / "cells.spice", tmp_path / "run", line.fine_schedule(3, 0.7 * NS))


def test_segments_on_their_own_rail_only_when_asked():
    schedule = line.table_schedule([(0, 0), (3, 64)])
    shared = line.deck("header.sp", "cells.sp", 1.8, schedule)
    own = line.deck("header.sp", "cells.sp", 1.8, schedule, segment_supply=1.7885)
    segments = [text for text in own.splitlines() if text.startswith("xs")]
    assert segments and all(text.split()[-3:] == ["vseg", "0", "segment"] for text in segments)
    assert "vsegment vseg 0 1.7885" in own.splitlines()
    assert "vseg" not in shared
    assert all(text.split()[-3] == "vdd" for text in shared.splitlines() if text.startswith("xs"))
    # the detector, combiner and reference buffer stay on vdd
    assert [text for text in own.splitlines() if text.startswith("xpd")][0].split()[-3:] == ["vdd", "0", "bbpd"]
