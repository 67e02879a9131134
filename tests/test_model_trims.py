import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, run  # noqa: E402

PS = 1e-12
LOCK = 3


def line_of(bank):
    """A per-code line of 50 ps coarse steps whose fine curve at LOCK is bank(f) in ps."""
    table = {(c, f): (600 + 50 * c + bank(f)) * PS for c, f in fit.table_codes()}
    curve = {f: (600 + 50 * LOCK + bank(f)) * PS for f in range(fit.FINE_MAX + 1)}
    return fit.code_line(table, LOCK, curve)


@pytest.mark.parametrize("lsb, codes", [(1.2, 10), (2.4, 5), (0.6, 20)])
def test_needed_trims_known_answer(lsb, codes):
    # segments 2, 4 and 6 are 24 ps faster than segment 1, so they need 24 / lsb codes more
    line = line_of(lambda f: lsb * f)
    offsets = [12 * PS, -12 * PS] * 3
    assert run.expected_trims(line, LOCK, offsets) == [-codes, codes] * 3
    assert run.expected_trims(line, LOCK, [-offset for offset in offsets]) == [codes, -codes] * 3


def test_needed_trims_take_the_nearest_code():
    # 7.4 codes rounds down, 7.6 codes rounds up
    line = line_of(lambda f: 1.0 * f)
    assert run.expected_trims(line, LOCK, [0, -7.4 * PS, 0, 0, 0, 0]) == [-1, 6, -1, -1, -1, -1]
    assert run.expected_trims(line, LOCK, [0, -7.6 * PS, 0, 0, 0, 0]) == [-1, 7, -1, -1, -1, -1]


def test_needed_trims_follow_a_carry_of_the_curve():
    # a 5 ps carry into 80: segment 2 reaches segment 1 plus 24 ps at fine 83, not 88
    line = line_of(lambda f: 1.0 * f + 5.0 * (f >= 80))
    assert run.expected_trims(line, LOCK, [12 * PS, -12 * PS, 12 * PS, 12 * PS, 12 * PS, 12 * PS]) == \
        [-3, 16, -3, -3, -3, -3]


@pytest.mark.parametrize("offsets, coarse", [
    ([0.0] * 5, LOCK),
    ([0.0] * 5 + [float("nan")], LOCK),
    ([0.0] * 6, 16),
    ([0.0] * 6, -1),
])
def test_needed_trims_reject_bad_input(offsets, coarse):
    with pytest.raises(ValueError):
        run.expected_trims(line_of(lambda f: 1.0 * f), coarse, offsets)


def test_trim_error_known_answer():
    needed = [-10, 10, -10, 10, -10, 10]
    assert run.trim_error(needed, needed) == (0, 1)
    assert run.trim_error([-10, 11, -10, 10, -10, 10], needed) == (1, 2)
    assert run.trim_error([-10, 10, -10, 10, -12, 10], needed) == (2, 5)


@pytest.mark.parametrize("order", [1, -1])
def test_trim_error_picks_the_worst_in_both_orders(order):
    # segment 2 one code high, segment 5 two codes low
    written = [-10, 11, -10, 10, -12, 10][::order]
    needed = [-10, 10, -10, 10, -10, 10][::order]
    error, segment = run.trim_error(written, needed)
    assert error == 2
    assert segment == (5 if order == 1 else 2)
    assert run.trim_error(needed, written) == (error, segment)


@pytest.mark.parametrize("written", [
    [-10, 10, -10, 10, -10],
    [-10, 10, -10, 10, -10, None],
    [-10, 10, -10, 10, -10, 10.0],
    [-10, 10, -10, 10, -10, "10"],
    [-10, 10, -10, 10, -10, float("nan")],
    [],
])
def test_trim_error_rejects_missing_or_garbled_trims(written):
    needed = [-10, 10, -10, 10, -10, 10]
    with pytest.raises(ValueError, match="integer"):
        run.trim_error(written, needed)
    with pytest.raises(ValueError, match="integer"):
        run.trim_error(needed, written)
