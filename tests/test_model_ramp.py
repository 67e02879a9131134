import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, ramp  # noqa: E402

PS = 1e-12
T = 4e-9


def line(scale):
    table = {(c, 0): scale * (600 + 55 * c) * PS for c in range(16)}
    table.update({(c, 127): scale * (740 + 55 * c) * PS for c in range(16)})
    return fit.code_line(table, 3)


def test_drift_stages_add_the_change_at_full_weight():
    cold, middle, hot = line(0.9), line(1.0), line(1.2)
    stages, keys = ramp.drift_stages([cold, middle, hot])
    assert keys == [f"w{j}_{b}" for j in range(2) for b in range(ramp.WEIGHT_BITS)]
    # all weight bits set: coarse 5, fine 40 (group 2, middle code 40) moves by the whole change
    index = 5 + 16 * 2 + 128
    first = sum(values[index] for name, _, values in stages if name.startswith("t0_"))
    second = sum(values[index] for name, _, values in stages if name.startswith("t1_"))
    assert first == pytest.approx(fit.segment_delay(middle, 5, 40) - fit.segment_delay(cold, 5, 40), abs=1e-21)
    assert second == pytest.approx(fit.segment_delay(hot, 5, 40) - fit.segment_delay(middle, 5, 40), abs=1e-21)
    # a weight bit that is clear adds nothing
    assert all(value == 0 for _, _, values in stages for value in values[:128])


@pytest.mark.parametrize("theta, expected", [(-40, [0, 0]), (25, [63, 0]), (125, [63, 63]), (-7.5, [31, 0])])
def test_weight_codes_reach_both_ends(theta, expected):
    codes = [ramp.weight_codes(theta, [-40, 25, 125], k) for k in range(6)]
    assert codes[0] == expected
    if theta in (-40, 25, 125):
        assert all(code == expected for code in codes)
    else:
        # the segments step a sixth of a code apart, so they differ by at most one code
        assert max(code[0] for code in codes) - min(code[0] for code in codes) <= 1


@pytest.mark.parametrize("offsets, error, tap", [([0, 2, -5, 1, 0, 0], -5, 2), ([0, -1, 5, -2, 0, 0], 5, 2),
                                                 ([0, 5, -2, 1, 0, 0], 5, 1), ([0, 0, 0, 2, -5, 0], -5, 4)])
def test_tap_errors_find_the_worst_tap(offsets, error, tap):
    starts = np.array([10e-9, 14e-9])
    taps = [starts + k * T / 6 + offsets[k] * PS for k in range(6)] + [starts + T]
    rows = ramp.tap_errors(taps, T, 0)
    assert rows[:, 1] == pytest.approx([error * PS] * 2, abs=1e-18)
    assert list(rows[:, 2]) == [tap, tap]


def test_tap_errors_without_a_trace_fail():
    taps = [np.array([10e-9])] + [np.array([]) for _ in range(6)]
    with pytest.raises(ValueError, match="no launch"):
        ramp.tap_errors(taps, T, 0)
