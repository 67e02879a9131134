import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import codeload  # noqa: E402
import segment_mismatch  # noqa: E402

PS = 1e-12


def test_sigma_of_a_known_pair():
    # two segments 2 ps apart on every die: the difference has no spread about its mean, but each
    # segment sits 1 ps off the die mean, so sigma_segment = sqrt(2) ps and the pair sigma 2 ps
    deviations = [[1 * PS, -1 * PS], [-1 * PS, 1 * PS]] * 5
    assert segment_mismatch.difference_sigma(deviations) == pytest.approx(2 * PS)


def test_sigma_scales_with_the_spread():
    rng = np.random.default_rng(7)
    deviations = rng.normal(0, 1 * PS, size=(4000, 3))
    assert segment_mismatch.difference_sigma(deviations) == pytest.approx(np.sqrt(2) * PS, rel=0.03)
    assert segment_mismatch.difference_sigma(2 * deviations) == pytest.approx(2 * np.sqrt(2) * PS, rel=0.03)


def test_a_common_shift_of_a_die_is_not_mismatch():
    deviations = np.array([[1 * PS, -1 * PS, 0.0]] * 3) + np.array([[5 * PS], [-9 * PS], [0.0]])
    assert segment_mismatch.difference_sigma(deviations) == pytest.approx(np.sqrt(2) * PS)


def test_sigma_needs_two_seeds_and_finite_values():
    with pytest.raises(ValueError):
        segment_mismatch.difference_sigma([[1 * PS, 2 * PS]])
    with pytest.raises(ValueError):
        segment_mismatch.difference_sigma([[1 * PS, np.nan], [1 * PS, 2 * PS]])


def test_guard_rounds_up():
    assert segment_mismatch.guard(1.5) == 12
    assert segment_mismatch.guard(1.51) == 13
    assert segment_mismatch.guard(0.0) == 6


def test_carries_change_the_expected_bits():
    assert codeload.changed_bits((1, 31), (1, 32)) == [4, 5, 6, 7, 8, 9]
    assert codeload.changed_bits((1, 63), (1, 64)) == [4, 5, 6, 7, 8, 9, 10]
    assert codeload.changed_bits((1, 127), (2, 0)) == [4, 5, 6, 7, 8, 9, 10, 0, 1]


@pytest.mark.parametrize("delay, outcome", [(600.4, "old"), (601.6, "new"), (599.0, "mixed"), (603.0, "mixed")])
def test_classify(delay, outcome):
    assert codeload.classify(delay * PS, 600 * PS, 601.1 * PS, 1.1 * PS) == outcome
