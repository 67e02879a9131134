import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import codeload  # noqa: E402

PS = 1e-12


def test_carries_change_the_expected_bits():
    assert codeload.changed_bits((1, 31), (1, 32)) == [4, 5, 6, 7, 8, 9]
    assert codeload.changed_bits((1, 63), (1, 64)) == [4, 5, 6, 7, 8, 9, 10]
    assert codeload.changed_bits((1, 127), (2, 0)) == [4, 5, 6, 7, 8, 9, 10, 0, 1]


@pytest.mark.parametrize("delay, outcome", [(600.4, "old"), (601.6, "new"), (599.0, "mixed"), (603.0, "mixed")])
def test_classify(delay, outcome):
    assert codeload.classify(delay * PS, 600 * PS, 601.1 * PS, 1.1 * PS) == outcome
