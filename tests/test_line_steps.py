import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import line  # noqa: E402

PS = 1e-12
COARSE = 2
BUFFER_DELAY = 200 * PS
LONGEST = 750 * PS


def delay_of(fine, odd_steps):
    """600 ps plus 1 ps a code, with the given steps (fine -> fine + 1) replaced."""
    delay = 600.0 + fine
    for step_from, value in odd_steps.items():
        if fine > step_from:
            delay += value - 1.0
    return delay * PS


def synthetic_edges(schedule, odd_steps):
    """Tap edges of segments on tap0 that take the scheduled code of every slot."""
    tap_rise = np.array([start + BUFFER_DELAY for start in schedule.starts])
    tap_fall = np.array([start + high + BUFFER_DELAY for start, high in zip(schedule.starts, schedule.highs)])
    edges = [(tap_rise, tap_fall)]
    for column in schedule.codes:
        delays = np.array([delay_of(code[1], odd_steps) for code in column])
        edges.append((tap_rise + delays, tap_fall + delays))
    return edges


def min_step(odd_steps, edges=None):
    schedule = line.fine_schedule(COARSE, LONGEST)
    edges = edges or synthetic_edges(schedule, odd_steps)
    records = line.measure(schedule, edges)
    return line.step_figures(line.fine_steps(line.fine_delays(records, COARSE)))


def expected(odd_steps, worst):
    mean = (line.FINE_MAX + sum(value - 1.0 for value in odd_steps.values())) / line.FINE_MAX
    return odd_steps[worst] / mean


def test_every_code_is_loaded_in_order():
    schedule = line.fine_schedule(COARSE, LONGEST)
    records = line.measure(schedule, synthetic_edges(schedule, {}))
    for k, (low, high) in enumerate(line.fine_ranges(line.FINE_SEGMENTS)):
        fines = [code[1] for _, code, _ in records[k]]
        assert fines[:high - low + 1] == list(range(low, high + 1))


def test_known_answer():
    odd = {31: 0.4}
    result = min_step(odd)
    assert result["fine_step_min_lsb"] == pytest.approx(expected(odd, 31), rel=1e-6)
    assert result["fine_step_min_at"] == 31


def test_a_step_twice_as_large_reads_twice_as_large():
    assert min_step({63: 0.8})["fine_step_min_lsb"] == pytest.approx(expected({63: 0.8}, 63), rel=1e-6)
    assert min_step({63: 0.4})["fine_step_min_lsb"] == pytest.approx(expected({63: 0.4}, 63), rel=1e-6)


def test_a_falling_step_reads_negative():
    result = min_step({42: -0.4})
    assert result["fine_step_min_lsb"] == pytest.approx(expected({42: -0.4}, 42), rel=1e-6)
    assert result["fine_step_min_lsb"] < 0


@pytest.mark.parametrize("small, smaller", [(10, 100), (100, 10)])
def test_the_smaller_step_wins_in_either_order(small, smaller):
    odd = {small: 0.5, smaller: 0.3}
    result = min_step(odd)
    assert result["fine_step_min_at"] == smaller
    assert result["fine_step_min_lsb"] == pytest.approx(expected(odd, smaller), rel=1e-6)


def test_a_missing_output_edge_fails():
    schedule = line.fine_schedule(COARSE, LONGEST)
    edges = synthetic_edges(schedule, {})
    rise, fall = edges[2]
    edges[2] = (np.delete(rise, 20), fall)
    with pytest.raises(ValueError):
        min_step({}, edges)


def test_a_segment_that_never_loads_fails():
    schedule = line.fine_schedule(COARSE, LONGEST)
    edges = synthetic_edges(schedule, {})
    # tap0 falls before any output rises, so no segment has a quiet interval
    rise, fall = edges[0]
    edges[0] = (rise, rise + 10 * PS)
    with pytest.raises(ValueError):
        min_step({}, edges)


def test_a_short_quiet_interval_leaves_the_code_unknown():
    stretches = [(0.0, 2e-9, (0, 5)), (2.2e-9, 20e-9, (0, 6))]
    records = line.segment_records([0.5e-9, 4e-9, 8e-9], [2.3e-9, 7e-9], [0.7e-9, 4.6e-9, 8.6e-9],
                                    [2.5e-9, 7.6e-9], stretches)
    assert records[1][1] == line.UNKNOWN
    assert records[2][1] == (0, 6)


def test_garbled_steps_fail():
    steps = np.ones(line.FINE_MAX)
    steps[5] = np.nan
    with pytest.raises(ValueError):
        line.step_figures(steps)
    with pytest.raises(ValueError):
        line.step_figures(np.ones(line.FINE_MAX - 1))


def test_table_needs_the_neighbour_on_the_same_code():
    records = {0: [(1e-9, (1, 0), 600 * PS), (7e-9, (1, 5), 600 * PS), (13e-9, (1, 7), 600 * PS)],
               1: [(1.6e-9, (1, 0), 610 * PS), (7.6e-9, (1, 6), 615 * PS), (13.6e-9, (1, 7), 640 * PS)]}
    assert line.table_from(records, [(1, 0)]) == {(1, 0): pytest.approx(610 * PS)}
    with pytest.raises(RuntimeError):
        line.table_from(records, [(1, 0), (1, 6)])
    # a neighbour 40 ps off on the same code means a bad load
    with pytest.raises(RuntimeError):
        line.table_from(records, [(1, 7)])
    assert line.table_from(records, [(1, 0), (1, 7)], complete=False) == {(1, 0): pytest.approx(610 * PS)}
