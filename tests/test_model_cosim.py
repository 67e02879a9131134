import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, run  # noqa: E402

PS = 1e-12
T = 4e-9
# coarse 1 at the guard code is one period
LOCK_FINE = run.GUARD + 50


def parameters(base=T / 6 - LOCK_FINE * PS):
    """A line of 1 ps fine steps, one period long at coarse 0 and fine LOCK_FINE, and a detector trimmed to 0.

    Coarse 1 at the guard code is exactly one period as well, so the search ends there.
    """
    coarse = [50 * PS, 110 * PS, 230 * PS, 470 * PS]
    delay = lambda c, f: base + sum(w for j, w in enumerate(coarse) if c >> j & 1) + f * PS
    table = {(c, f): delay(c, f) for c, f in fit.table_codes()}
    curve = {f: delay(1, f) for f in range(fit.FINE_MAX + 1)}
    return {"line": fit.code_line(table, 1, curve),
            "detector": {"trip0": -16 * PS, "step": 1 * PS, "resolution": 0.2 * PS},
            "divider": {"toggle1": 175 * PS, "toggle2": 110 * PS, "nor": 80 * PS, "phase": 130 * PS}}


def test_cold_start_locks_with_trims(tmp_path):
    result, reason = run.cold_start(parameters(), T, [3 * PS, -3 * PS] * 3, tmp_path)
    assert result["cold_lock"] == 1, reason
    assert result["cal_fail"] == 0
    assert result["lock_coarse"] == 1
    # segments 2, 4 and 6 are 6 ps faster than segment 1, so 3 codes each side of the mean
    assert [result[f"trim{k}"] for k in range(1, 7)] == [-3, 3, -3, 3, -3, 3]
    assert result["trim_error_codes"] == 0
    assert result["window_error_max_ps"] <= 3


def test_cold_start_beyond_the_window_is_no_cold_lock(tmp_path):
    size = run.guard.TRIM_LIMIT + 2
    result, reason = run.cold_start(parameters(), T, [size * PS, -size * PS] * 3, tmp_path)
    assert result["cal_fail"] == 1
    assert result["cold_lock"] == 0
    assert "calibration failed" in reason
    assert [result[f"trim{k}"] for k in range(1, 7)] == [0] * 6
    # the offsets need trims of size codes each side, and CAL wrote none
    assert result["trim_error_codes"] == size


def test_cold_start_fails_when_the_shortest_line_exceeds_a_period(tmp_path):
    result, reason = run.cold_start(parameters(base=700 * PS), T, [0] * 6, tmp_path)
    assert result["cold_lock"] == 0
    assert reason


@pytest.mark.parametrize("fine, initial", [(LOCK_FINE + 4, 24), (LOCK_FINE - 4, -24)])
def test_step_settles_from_either_sign(tmp_path, fine, initial):
    presets = {"coarse": 0, "fine": [fine] * 6, "trim": [0] * 6}
    result = run.step(parameters(), T, presets, 16, tmp_path)
    assert result["initial_error_ps"] == pytest.approx(initial, abs=0.01)
    # 24 ps at 4 ps a decision is six decisions of four periods from the first decision
    assert 20 * T < result["settle_s"] < 28 * T


def test_cold_start_ends_after_its_hold(tmp_path):
    result, reason = run.cold_start(parameters(), T, [3 * PS, -3 * PS] * 3, tmp_path)
    assert result["cold_lock"] == 1, reason
    times = run.trace(tmp_path, T)[0]
    held = (times[-1] - run.deck.RESET_RELEASE) * 1e9 - result["lock_time_ns"]
    assert held == pytest.approx(run.COLD_HOLD_DECISIONS * 4 * T * 1e9, abs=4 * T * 1e9)
