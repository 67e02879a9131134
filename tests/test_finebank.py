import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import finebank  # noqa: E402
import line  # noqa: E402

PS = 1e-12
COARSE = 7
BUFFER_DELAY = 200 * PS


def delay_of(fine, odd_steps):
    """700 ps plus 1 ps a code, with the given steps (fine -> fine + 1) replaced."""
    delay = 700.0 + fine
    for step_from, value in odd_steps.items():
        if fine > step_from:
            delay += value - 1.0
    return delay * PS


def delays_of(odd_steps, low=0, high=finebank.FINE_MAX):
    return {fine: delay_of(fine, odd_steps) for fine in finebank.fine_codes(low, high)}


def mean_step(odd_steps):
    return (finebank.FINE_MAX + sum(value - 1.0 for value in odd_steps.values())) / finebank.FINE_MAX


def synthetic_edges(schedule, odd_steps):
    starts, periods = schedule.starts, schedule.periods
    rise = np.array([start + BUFFER_DELAY for start in starts])
    fall = np.array([start + period / 2 + BUFFER_DELAY for start, period in zip(starts, periods)])
    delays = np.array([delay_of(code[1], odd_steps) for code in schedule.codes[0]])
    return [(rise, fall), (rise + delays, fall + delays)]


def test_known_answer():
    odd = {107: 0.4}
    result = finebank.step_figures(delays_of(odd), 0, finebank.FINE_MAX)
    assert result["step_min_at"] == 107
    assert result["step_min_lsb"] == pytest.approx(0.4 / mean_step(odd), rel=1e-9)
    assert result["lsb_ps"] == pytest.approx(mean_step(odd), rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_worst_in_both_orders(first, second):
    odd = {99: first, 123: second}
    result = finebank.step_figures(delays_of(odd, 90, 127), 90, 127)
    worst = 99 if first < second else 123
    assert result["step_min_at"] == worst
    assert result["step_min_lsb"] == pytest.approx(min(first, second) / mean_step(odd), rel=1e-9)


def test_negative_step_keeps_its_sign():
    result = finebank.step_figures(delays_of({123: -2.0}), 64, 127)
    assert result["step_min_at"] == 123
    assert result["step_min_lsb"] < -1.9


def test_mean_uses_both_ends_of_the_range():
    # a window that misses the large steps still divides by the whole range's mean
    odd = {10: 40.0}
    result = finebank.step_figures(delays_of(odd, 64, 127), 64, 127)
    assert result["lsb_ps"] == pytest.approx(mean_step(odd), rel=1e-9)
    assert result["step_min_lsb"] == pytest.approx(1 / mean_step(odd), rel=1e-9)


def test_missing_code_fails():
    delays = delays_of({}, 64, 127)
    del delays[100]
    with pytest.raises(ValueError, match="fine 100"):
        finebank.step_figures(delays, 64, 127)


def test_missing_range_end_fails():
    delays = delays_of({}, 64, 100)
    del delays[finebank.FINE_MAX]
    with pytest.raises(ValueError):
        finebank.step_figures(delays, 64, 100)


def test_nan_fails():
    delays = delays_of({}, 64, 127)
    delays[80] = float("nan")
    with pytest.raises(ValueError):
        finebank.step_figures(delays, 64, 127)


def test_range_that_does_not_lengthen_fails():
    delays = {fine: (800 - fine) * PS for fine in finebank.fine_codes(0, 127)}
    with pytest.raises(ValueError, match="does not lengthen"):
        finebank.step_figures(delays, 0, 127)


@pytest.mark.parametrize("low, high", [(-1, 10), (10, 10), (100, 128)])
def test_window_outside_range_fails(low, high):
    with pytest.raises(ValueError):
        finebank.fine_codes(low, high)


def test_schedule_loads_every_code_in_order():
    schedule = finebank.schedule(COARSE, 96, 127)
    odd = {107: 0.5, 111: 0.7}
    records = line.measure(schedule, synthetic_edges(schedule, odd))[0]
    fines = [code[1] for _, code, _ in records if code not in (None, line.UNKNOWN)]
    assert fines[:34] == finebank.fine_codes(96, 127)
    result = finebank.step_figures(finebank.code_delays(records, COARSE), 96, 127)
    assert result["step_min_at"] == 107
    assert result["step_min_lsb"] == pytest.approx(0.5 / mean_step(odd), rel=1e-6)


def test_unknown_codes_are_left_out():
    records = [(0.0, line.UNKNOWN, 1 * PS), (1.0, (COARSE, 5), 700 * PS), (2.0, (COARSE, 5), 702 * PS)]
    assert finebank.code_delays(records, COARSE) == {5: pytest.approx(701 * PS)}


def test_other_coarse_code_fails():
    with pytest.raises(ValueError, match="coarse"):
        finebank.code_delays([(0.0, (COARSE + 1, 5), 700 * PS)], COARSE)


def test_ceiling_replaces_the_tran_line():
    deck = "* deck\n.control\ntran 10p 1.2e-07 0 2e-11\n.endc\n"
    assert "tran 10p 1.2e-07 0 1e-11\n" in finebank.with_ceiling(deck, 10e-12)


@pytest.mark.parametrize("deck", ["* deck\n.control\n.endc\n", "tran 10p 1e-7 0 2e-11\ntran 10p 2e-7 0 2e-11\n"])
def test_ceiling_needs_exactly_one_tran_line(deck):
    with pytest.raises(RuntimeError):
        finebank.with_ceiling(deck, 10e-12)
