import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import fine_curve_check as check  # noqa: E402

PS = 1e-12
CODES = np.arange(128)


def test_anchored_sums_the_steps_from_fine_0():
    delays = check.anchored(600 * PS, np.full(127, 1.5 * PS))
    assert delays[0] == pytest.approx(600 * PS)
    assert delays[127] == pytest.approx(600 * PS + 127 * 1.5 * PS)
    assert delays[10] - delays[9] == pytest.approx(1.5 * PS)


@pytest.mark.parametrize("steps", [np.ones(126) * PS, np.append(np.ones(126), np.nan) * PS])
def test_anchored_rejects_missing_or_garbled_steps(steps):
    with pytest.raises(ValueError):
        check.anchored(600 * PS, steps)


@pytest.mark.parametrize("where, other", [(20, 90), (90, 20)])
def test_curve_error_picks_the_worst_in_both_orders(where, other):
    reference = 600 * PS + CODES * 1.2 * PS
    model = reference.copy()
    model[where] += 0.9 * PS
    model[other] -= 0.5 * PS
    error, code = check.curve_error(model, reference)
    assert error == pytest.approx(0.9 * PS)
    assert code == where
    # a model short by the same amount reads as large an error
    error, code = check.curve_error(reference, model)
    assert (error, code) == (pytest.approx(0.9 * PS), where)


def test_curve_error_rejects_a_short_or_garbled_curve():
    reference = list(600 * PS + CODES * PS)
    with pytest.raises(ValueError, match="128 finite"):
        check.curve_error(reference[:127], reference)
    with pytest.raises(ValueError, match="128 finite"):
        check.curve_error(reference, reference[:100] + [float("nan")] + reference[101:])
    with pytest.raises(ValueError):
        check.curve_error(reference, reference[:100] + ["x"] + reference[101:])


def test_shape_error_leaves_out_the_disagreement_at_measured_codes():
    # the sweep reads 2 ps short from fine 64 up, a step the model holds at its measured 63 and 64
    measured = [0, 31, 32, 63, 64, 127]
    model = 600 * PS + CODES * PS
    sweep = model - 2 * PS * (CODES >= 64)
    error, code = check.curve_error(model, sweep)
    assert error == pytest.approx(2 * PS)
    shape, _ = check.shape_error(model, sweep, measured)
    assert shape == pytest.approx(0, abs=1e-18)

    # a bow of the sweep between measured codes is the curve's own error
    sweep[48] += 0.7 * PS
    shape, code = check.shape_error(model, sweep, measured)
    assert shape == pytest.approx(0.7 * PS)
    assert code == 48


def test_shape_error_needs_both_ends():
    curve = 600 * PS + CODES * PS
    with pytest.raises(ValueError, match="both ends"):
        check.shape_error(curve, curve, [0, 31, 32])


def test_model_curve_from_a_fit(tmp_path):
    shape = [1.1 * PS * f for f in range(128)]
    fit = {"line": {"fine_coarse": 3, "low": [400 * PS + 50 * PS * c for c in range(16)], "shape": shape,
                    "measured": {"3,0": 550 * PS, "3,63": 1.0, "3,64": 1.0, "4,0": 1.0, "3,127": 1.0}}}
    coarse, curve, measured = check.model_curve(fit)
    assert coarse == 3
    assert curve[100] == pytest.approx(550 * PS + 110 * PS)
    assert measured == [0, 63, 64, 127]


def test_steps_file_round_trip_and_wrong_coarse(tmp_path):
    steps = np.linspace(1.0, 1.4, 127) * PS
    check.write_steps(tmp_path / "steps.csv", steps, 3)
    assert check.read_steps(tmp_path / "steps.csv", 3) == pytest.approx(steps, abs=1e-18)
    with pytest.raises(ValueError, match="coarse 4"):
        check.read_steps(tmp_path / "steps.csv", 4)
    text = (tmp_path / "steps.csv").read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(ValueError, match="127 rows"):
        check.read_steps(tmp_path / "short.csv", 3)
