import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import line  # noqa: E402

PS = 1e-12


def table(base=600, step=60, fine_range=100, steps=None):
    """Linear delay table; steps overrides the coarse step per code."""
    steps = steps or [step] * line.COARSE_MAX
    delays = {}
    start = base
    for coarse in range(line.COARSE_MAX + 1):
        for fine in range(line.FINE_MAX + 1):
            delays[coarse, fine] = (start + fine_range * fine / line.FINE_MAX) * PS
        if coarse < line.COARSE_MAX:
            start += steps[coarse]
    return delays


def test_known_answer():
    result = line.figures(table())
    fine_low = 600 + 100 * line.GUARD / 127
    fine_high = 600 + 15 * 60 + 100 * (127 - line.GUARD) / 127
    assert result["fmax_mhz"] == pytest.approx(1e6 / (6 * fine_low), rel=1e-9)
    assert result["fmin_mhz"] == pytest.approx(1e6 / (6 * fine_high), rel=1e-9)
    assert result["overlap_pct"] == pytest.approx((100 - 60) / 60 * 100)
    assert result["lsb_ps"] == pytest.approx(100 / 127)
    assert result["monotonic"]


@pytest.mark.parametrize("where", [0, 14])
def test_overlap_takes_the_worst_step(where):
    steps = [50] * line.COARSE_MAX
    steps[where] = 80
    assert line.figures(table(steps=steps))["overlap_pct"] == pytest.approx((100 - 80) / 80 * 100)
    steps = [80] * line.COARSE_MAX
    steps[where] = 50
    assert line.figures(table(steps=steps))["overlap_pct"] == pytest.approx((100 - 80) / 80 * 100)


def test_falling_step_is_not_monotonic():
    steps = [60] * line.COARSE_MAX
    steps[7] = -5
    assert not line.figures(table(steps=steps))["monotonic"]


def test_missing_code_fails():
    delays = table()
    del delays[15, line.FINE_MAX - line.GUARD]
    with pytest.raises(KeyError):
        line.figures(delays)


def test_lock_coarse_takes_the_code_that_holds_t6():
    delays = table()
    # 600 + 60 c + 100 f / 127 ps: T/6 of 4 ns lies in coarse 1 near fine 8, below its guard, so coarse 0
    coarse, reached = line.lock_coarse(delays, 4e-9)
    assert (coarse, reached) == (0, True)
    coarse, reached = line.lock_coarse(delays, 6 * 700e-12)
    assert (coarse, reached) == (1, True)


def test_lock_coarse_out_of_range_is_flagged():
    coarse, reached = line.lock_coarse(table(base=800), 4e-9)
    assert (coarse, reached) == (0, False)
