import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import segment_mismatch  # noqa: E402

PS = 1e-12


def test_sigma_of_a_known_pair():
    # two segments 2 ps apart on every die: each sits 1 ps off the die mean
    deviations = [[1 * PS, -1 * PS], [-1 * PS, 1 * PS]] * 5
    assert segment_mismatch.segment_sigma(deviations) == pytest.approx(np.sqrt(2) * PS)
    assert segment_mismatch.difference_sigma(deviations) == pytest.approx(2 * PS)


def test_sigma_scales_with_the_spread():
    rng = np.random.default_rng(7)
    deviations = rng.normal(0, 1 * PS, size=(4000, 3))
    assert segment_mismatch.segment_sigma(deviations) == pytest.approx(1 * PS, rel=0.03)
    assert segment_mismatch.segment_sigma(2 * deviations) == pytest.approx(2 * PS, rel=0.03)
    assert segment_mismatch.deviation_sigma(deviations) == pytest.approx(np.sqrt(5 / 6) * PS, rel=0.03)


def test_deviation_from_a_six_segment_mean():
    # six segments drawn alone: the spread about each die's own mean is sqrt(5/6) of a segment's
    rng = np.random.default_rng(11)
    dies = rng.normal(0, 1 * PS, size=(20000, 6))
    about_mean = dies - dies.mean(axis=1, keepdims=True)
    three = dies[:, :3]
    assert segment_mismatch.deviation_sigma(three) == pytest.approx(about_mean.std(), rel=0.02)


def test_a_common_shift_of_a_die_is_not_mismatch():
    deviations = np.array([[1 * PS, -1 * PS, 0.0]] * 3) + np.array([[5 * PS], [-9 * PS], [0.0]])
    assert segment_mismatch.segment_sigma(deviations) == pytest.approx(1 * PS)


def test_sigma_needs_two_seeds_and_finite_values():
    with pytest.raises(ValueError):
        segment_mismatch.segment_sigma([[1 * PS, 2 * PS]])
    with pytest.raises(ValueError):
        segment_mismatch.segment_sigma([[1 * PS, np.nan], [1 * PS, 2 * PS]])


def test_known_file():
    # 5 ps about each die's mean on positions 10 ps apart, with a common shift per die
    run = segment_mismatch.read_delays(CASES / "segment_delays_tt.csv")
    assert run["corner"] == "tt" and run["code"] == (3, 59) and sorted(run["seeds"]) == list(range(1, 11))
    figures = segment_mismatch.corner_sizing(run)
    assert figures["sigma_segment_ps"] == pytest.approx(5.0, abs=1e-3)
    assert figures["sigma_difference_ps"] == pytest.approx(7.071, abs=1e-3)
    assert figures["sigma_deviation_ps"] == pytest.approx(4.564, abs=1e-3)
    assert figures["sigma_deviation_lsb"] == pytest.approx(3.651, abs=1e-3)
    assert figures["window_ps"] == pytest.approx(18.257, abs=1e-3)
    assert figures["window_codes"] == 15
    assert figures["guard_codes"] == 22


def test_cold_lock_sets_the_window_when_mismatch_is_small():
    figures = segment_mismatch.corner_sizing(segment_mismatch.read_delays(CASES / "segment_delays_ss_small.csv"))
    assert figures["window_mismatch_ps"] == pytest.approx(7.303, abs=1e-3)
    assert figures["window_ps"] == 12.0
    assert figures["window_codes"] == 12
    assert figures["guard_codes"] == 19


@pytest.mark.parametrize("names", [["tt", "ff"], ["ff", "tt"]])
def test_the_guard_is_the_largest_of_the_corners(names):
    runs = [segment_mismatch.read_delays(CASES / f"segment_delays_{name}.csv") for name in names]
    per_corner, worst = segment_mismatch.combined(runs)
    assert per_corner["tt"]["guard_codes"] == 22
    assert per_corner["ff"]["guard_codes"] == 24
    assert worst == "ff"


def test_a_corner_given_twice_fails():
    run = segment_mismatch.read_delays(CASES / "segment_delays_tt.csv")
    with pytest.raises(ValueError):
        segment_mismatch.combined([run, run])


@pytest.mark.parametrize("name", ["segment_delays_garbled.csv", "segment_delays_no_nominal.csv",
                                  "segment_delays_missing.csv"])
def test_bad_files_fail(name):
    with pytest.raises((ValueError, OSError)):
        segment_mismatch.read_delays(CASES / name)


def test_garbled_file_fails_the_command():
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "segment_mismatch.py"), "--combine",
                           str(CASES / "segment_delays_tt.csv"), str(CASES / "segment_delays_garbled.csv")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "guard_codes" not in done.stdout


def test_command_prints_the_combined_guard():
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "segment_mismatch.py"), "--combine",
                           str(CASES / "segment_delays_tt.csv"), str(CASES / "segment_delays_ff.csv")],
                          capture_output=True, text=True, check=True)
    assert "guard_corner = ff" in done.stdout
    assert "guard_codes_all = 24" in done.stdout
