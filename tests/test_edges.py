import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import edges, waves  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
F_REF = 250e6
T = 1 / F_REF


# wrdata reader

@pytest.mark.parametrize("case, names", [
    ("wrdata_paired.txt", ["v(a)", "v(b)"]),
    ("wrdata_paired_names.txt", None),
    ("wrdata_paired_names.txt", ["V(A)", "v(b)"]),
    ("wrdata_single.txt", ["v(a)", "v(b)"]),
    ("wrdata_single_names.txt", None),
])
def test_read_both_layouts(case, names):
    data = waves.read_wrdata(CASES / case, names)
    assert sorted(data) == ["time", "v(a)", "v(b)"]
    assert np.array_equal(data["time"], [0, 1e-9, 2e-9, 3e-9])
    assert np.array_equal(data["v(a)"], [0, 0.9, 1.8, 1.8])
    assert np.array_equal(data["v(b)"], [1.8, 1.2, 0.6, 0.0])


def test_read_single_vector_without_header():
    data = waves.read_wrdata(CASES / "wrdata_single.txt", ["v(a)", "v(b)"])
    assert edges.crossings(data["time"], data["v(b)"], 0.9, "fall")[0] == pytest.approx(1.5e-9)


def test_read_missing_file():
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(CASES / "no_such_file.txt", ["v(a)"])


@pytest.mark.parametrize("case, names, message", [
    ("wrdata_empty.txt", ["v(a)", "v(b)"], "no data rows"),
    ("wrdata_header_only.txt", None, "no data rows"),
    ("wrdata_text_field.txt", None, "not a number"),
    ("wrdata_ragged.txt", None, "fields where earlier rows have"),
    ("wrdata_time_backwards.txt", None, "not increasing"),
    ("wrdata_time_mismatch.txt", ["v(a)", "v(b)"], "differs from the first"),
    ("wrdata_nan.txt", None, "NaN"),
    ("wrdata_paired.txt", None, "names must be given"),
    ("wrdata_paired.txt", ["v(a)"], "fit neither layout"),
    ("wrdata_paired.txt", ["v(a)", "v(b)", "v(c)"], "equals the time column"),
    ("wrdata_single_names.txt", ["v(b)", "v(a)"], "do not match"),
])
def test_read_rejects_bad_input(case, names, message):
    with pytest.raises(ValueError, match=message):
        waves.read_wrdata(CASES / case, names)


# crossings

def ramp(t0, slope, span=2e-9, samples=41):
    t = np.linspace(0, span, samples)
    return t, np.clip(slope * (t - t0), 0.0, 1.8)


def test_crossings_interpolate_between_samples():
    t, v = ramp(0.4321e-9, 1.8 / 0.2e-9)
    expected = 0.4321e-9 + 1.2 / (1.8 / 0.2e-9)
    found = edges.crossings(t, v, 1.2, "rise")
    assert found.size == 1
    assert abs(found[0] - expected) < 1e-3 * PS
    assert edges.crossings(t, v, 1.2, "fall").size == 0


def test_crossings_rise_and_fall_of_a_pulse():
    t = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10
    v = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0])
    assert np.allclose(edges.crossings(t, v, 0.45, "rise"), [1.25e-10], rtol=0, atol=1e-18)
    assert np.allclose(edges.crossings(t, v, 0.45, "fall"), [4.75e-10], rtol=0, atol=1e-18)


def test_crossings_of_a_sine():
    f = 1e9
    t = np.linspace(0, 3e-9, 3001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)
    rise = edges.crossings(t, v, 0.9, "rise")
    fall = edges.crossings(t, v, 0.9, "fall")
    assert np.allclose(rise, [1e-9, 2e-9], rtol=0, atol=0.01 * PS)
    assert np.allclose(fall, [0.5e-9, 1.5e-9, 2.5e-9], rtol=0, atol=0.01 * PS)


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 1, 2], 0.5, "rising"),
    ([0, 1, 2], [0, 1, 2], 0.5, "up"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 2], 0.5, "rise"),
    ([0, np.nan, 2], [0, 1, 2], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 2], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 2], np.nan, "rise"),
    ([], [], 0.5, "fall"),
])
def test_crossings_reject_bad_input(t, v, level, edge):
    with pytest.raises(ValueError):
        edges.crossings(t, v, level, edge)


# periods and duty cycle

def square(high_fractions, period=T / 3, start=0.1e-9):
    rise = start + period * np.arange(len(high_fractions) + 1)
    fall = rise[:-1] + period * np.asarray(high_fractions)
    return rise, fall


def test_periods():
    assert np.allclose(edges.periods([0, 1e-9, 2.5e-9]), [1e-9, 1.5e-9], rtol=1e-12)
    with pytest.raises(ValueError):
        edges.periods([1e-9])
    with pytest.raises(ValueError):
        edges.periods([0, 2e-9, 1e-9])


def test_duty_cycles_known():
    rise, fall = square([0.40, 0.50, 0.55])
    assert np.allclose(edges.duty_cycles(rise, fall), [40.0, 50.0, 55.0], rtol=0, atol=1e-9)


def test_duty_cycles_high_time_not_low_time():
    rise, fall = square([0.30, 0.30])
    assert np.allclose(edges.duty_cycles(rise, fall), [30.0, 30.0], rtol=0, atol=1e-9)


def test_duty_cycles_ignore_leading_fall_and_open_cycle():
    rise, fall = square([0.45, 0.52])
    fall = np.concatenate([[rise[0] - 0.2e-9], fall, [rise[-1] + 0.6e-9]])
    assert np.allclose(edges.duty_cycles(rise, fall), [45.0, 52.0], rtol=0, atol=1e-9)


@pytest.mark.parametrize("duties, worst, low, high", [
    ([48.0, 53.0], 53.0, 48.0, 53.0),
    ([53.0, 48.0], 53.0, 48.0, 53.0),
    ([47.0, 52.0], 47.0, 47.0, 52.0),
    ([52.0, 47.0], 47.0, 47.0, 52.0),
    ([50.0, 44.0, 56.5, 51.0], 56.5, 44.0, 56.5),
])
def test_worst_duty_both_orders(duties, worst, low, high):
    assert edges.worst_duty(duties) == worst
    assert edges.duty_range(duties) == (low, high)


def test_duty_cycles_reject_bad_input():
    rise, fall = square([0.5, 0.5, 0.5])
    with pytest.raises(ValueError, match="falling edges"):
        edges.duty_cycles(rise, np.delete(fall, 1))
    with pytest.raises(ValueError, match="falling edges"):
        edges.duty_cycles(rise, np.sort(np.append(fall, fall[1] + 0.01e-9)))
    with pytest.raises(ValueError):
        edges.duty_cycles(rise[:1], fall)
    with pytest.raises(ValueError):
        edges.duty_cycles(rise, [])
    with pytest.raises(ValueError):
        edges.duty_cycles(np.append(rise[:-1], np.nan), fall)
    with pytest.raises(ValueError):
        edges.worst_duty([])
    with pytest.raises(ValueError):
        edges.duty_range([50.0, np.nan])


# line error

def line_record(errors, extra_early_tap6=True):
    tap0 = 1e-9 + T * np.arange(len(errors) + 1)
    tap6 = tap0[:-1] + T + np.asarray(errors)
    if extra_early_tap6:
        # launched by a reference edge before the tap0 record starts
        tap6 = np.concatenate([[tap0[0] + 3 * PS], tap6])
    return tap0, tap6


def test_line_errors_pair_each_launch():
    errors = np.array([7.0, -3.0, 11.0, 0.5, -9.0]) * PS
    tap0, tap6 = line_record(errors)
    assert np.allclose(edges.line_errors(tap0, tap6, T), errors, rtol=0, atol=1e-6 * PS)


def test_line_errors_measure_from_the_launching_edge():
    # reference period varies, so the next tap0 edge is no stand-in for the launch plus T
    errors = np.array([7.0, -3.0, 11.0, 0.5]) * PS
    tap0 = 1e-9 + T * np.arange(5) + np.array([0.0, 20.0, -15.0, 30.0, 0.0]) * PS
    tap6 = tap0[:-1] + T + errors
    assert np.allclose(edges.line_errors(tap0, tap6, T), errors, rtol=0, atol=1e-6 * PS)


def test_line_errors_swapped_arguments_flip_the_sign():
    errors = np.full(6, 7.0 * PS)
    tap0, tap6 = line_record(errors, extra_early_tap6=False)
    swapped = edges.line_errors(tap6, tap0, T)
    assert np.allclose(swapped, -7.0 * PS, rtol=0, atol=1e-6 * PS)
    assert np.allclose(edges.line_errors(tap0, tap6, T), 7.0 * PS, rtol=0, atol=1e-6 * PS)


def test_line_errors_stop_where_tap6_record_ends():
    errors = np.array([4.0, 5.0, 6.0, 7.0]) * PS
    tap0, tap6 = line_record(errors)
    assert np.allclose(edges.line_errors(tap0, tap6[:-2], T), errors[:2], rtol=0, atol=1e-6 * PS)


def test_line_errors_reject_bad_input():
    errors = np.array([4.0, 5.0, 6.0, 7.0]) * PS
    tap0, tap6 = line_record(errors)
    with pytest.raises(ValueError, match="0 tap6"):
        edges.line_errors(tap0, np.delete(tap6, 2), T)
    with pytest.raises(ValueError, match="2 tap6"):
        edges.line_errors(tap0, np.sort(np.append(tap6, tap6[2] + 50 * PS)), T)
    with pytest.raises(ValueError, match="no tap6"):
        edges.line_errors(tap0, [tap0[0] - T], T)
    with pytest.raises(ValueError):
        edges.line_errors(tap0, tap6, 0.0)
    with pytest.raises(ValueError):
        edges.line_errors(tap0, tap6, np.nan)
    with pytest.raises(ValueError):
        edges.line_errors(tap0[:1], tap6, T)
    with pytest.raises(ValueError):
        edges.line_errors(tap0, [], T)


def test_static_error_uses_last_32():
    settling = np.full(20, 100.0 * PS)
    locked = np.tile([3.0, 5.0], 16) * PS
    assert edges.static_error(np.concatenate([settling, locked])) == pytest.approx(4.0 * PS, abs=1e-6 * PS)
    assert edges.static_error(-np.concatenate([settling, locked])) == pytest.approx(4.0 * PS, abs=1e-6 * PS)
    assert edges.static_error(np.array([1.0, 2.0, 9.0]) * PS, last=2) == pytest.approx(5.5 * PS, abs=1e-6 * PS)


def test_static_error_rejects_short_or_bad_input():
    with pytest.raises(ValueError):
        edges.static_error(np.ones(31) * PS)
    with pytest.raises(ValueError):
        edges.static_error(np.ones(40) * PS, last=0)
    with pytest.raises(ValueError):
        edges.static_error(np.append(np.ones(40), np.nan) * PS)


# time interval error

def output_rises(count, f_ref=F_REF, offsets=(0.0, 0.0, 0.0), start=0.2e-9):
    period = 1 / (3 * f_ref)
    index = np.arange(count)
    return start + index * period + np.asarray(offsets)[index % 3]


def test_tie_single_displaced_edge():
    rise = output_rises(30)
    rise[10] += 10 * PS
    assert edges.tie_pp_by_phase(rise, F_REF) == pytest.approx(10 * PS, abs=1e-6 * PS)


def test_tie_removes_each_phase_mean():
    rise = output_rises(30, offsets=(20 * PS, -20 * PS, 0.0))
    rise[13] += 4 * PS
    assert edges.tie_pp_by_phase(rise, F_REF) == pytest.approx(4 * PS, abs=1e-6 * PS)
    for error in edges.tie_by_phase(rise, F_REF):
        assert abs(error.mean()) < 1e-6 * PS


def test_tie_of_sinusoidal_modulation():
    # modulation at f_out / 12 puts phase 0 edges exactly on the peaks, so its pp is 2 A
    amplitude = 5 * PS
    rise = output_rises(48)
    rise = rise + amplitude * np.sin(2 * np.pi * (3 * F_REF / 12) * (rise - rise[0]))
    spans = [np.ptp(error) for error in edges.tie_by_phase(rise, F_REF)]
    assert spans == pytest.approx([2 * amplitude, np.sqrt(3) * amplitude, np.sqrt(3) * amplitude],
                                  abs=1e-6 * PS)
    assert edges.tie_pp_by_phase(rise, F_REF) == pytest.approx(2 * amplitude, abs=1e-6 * PS)


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0)])
def test_tie_worst_phase_both_orders(first, second):
    rise = output_rises(30)
    rise[first + 3] += 9 * PS
    rise[second + 6] += 4 * PS
    assert edges.tie_pp_by_phase(rise, F_REF) == pytest.approx(9 * PS, abs=1e-6 * PS)


def test_tie_rejects_bad_input():
    rise = output_rises(30)
    with pytest.raises(ValueError, match="output periods apart"):
        edges.tie_pp_by_phase(np.delete(rise, 7), F_REF)
    with pytest.raises(ValueError, match="output periods apart"):
        edges.tie_pp_by_phase(rise, 2 * F_REF)
    with pytest.raises(ValueError, match="output periods apart"):
        edges.tie_pp_by_phase(rise, F_REF / 2)
    with pytest.raises(ValueError):
        edges.tie_pp_by_phase(rise[:5], F_REF)
    with pytest.raises(ValueError):
        edges.tie_pp_by_phase(np.append(rise, np.nan), F_REF)
    with pytest.raises(ValueError):
        edges.tie_pp_by_phase(rise, 0.0)
    with pytest.raises(ValueError):
        edges.tie_pp_by_phase(rise, F_REF, phases=0)


# settling time

def settling(initial, slope, count=40, start=10e-9):
    times = start + np.arange(count) * T
    return times, initial + slope * np.arange(count)


@pytest.mark.parametrize("initial, slope", [(30 * PS, -4 * PS), (-30 * PS, 4 * PS)])
def test_settle_time_both_signs(initial, slope):
    times, errors = settling(initial, slope)
    # 30 ps at 4 ps a cycle reaches zero 7.5 cycles after the first
    assert edges.settle_time(times, errors) == pytest.approx(10e-9 + 7.5 * T, abs=1e-15)


def test_settle_time_first_crossing_only():
    times = 5e-9 + np.arange(8) * T
    errors = np.array([12, 8, 4, -2, 2, -2, 2, -2]) * PS
    # 4 ps down to -2 ps between cycles 2 and 3 crosses two thirds of the way
    assert edges.settle_time(times, errors) == pytest.approx(5e-9 + (2 + 4 / 6) * T, abs=1e-15)


def test_settle_time_exact_zero():
    times = np.arange(5) * T
    errors = np.array([-6, -3, 0, 3, 3]) * PS
    assert edges.settle_time(times, errors) == pytest.approx(2 * T, abs=1e-15)


def test_settle_time_to_a_trip_above_zero():
    # a loop at rest dithering about +0.7 ps reaches its trip without crossing zero
    times = np.arange(9) * T
    errors = np.array([9, 7, 5, 3, 1.5, 1.0, 0.5, 1.2, 0.4]) * PS
    assert edges.settle_time(times, errors, level=0.7 * PS) == pytest.approx((5 + 0.6) * T, abs=1e-15)
    with pytest.raises(ValueError, match="never reaches the trip"):
        edges.settle_time(times, errors, level=-0.7 * PS)


def test_settle_time_to_a_trip_below_zero_from_below():
    times = np.arange(5) * T
    errors = np.array([-9, -5, -2, -1, 1]) * PS
    # -1.5 ps lies half way from -2 to -1
    assert edges.settle_time(times, errors, level=-1.5 * PS) == pytest.approx(2.5 * T, abs=1e-15)


@pytest.mark.parametrize("times, errors, message", [
    (np.arange(6) * T, np.array([9, 7, 5, 3, 2, 1]) * PS, "never reaches the trip"),
    (np.arange(6) * T, -np.array([9, 7, 5, 3, 2, 1]) * PS, "never reaches the trip"),
    (np.array([0.0]), np.array([5 * PS]), "at least 2"),
    (np.arange(4) * T, np.array([5, -5, 5]) * PS, "3 errors"),
    (np.array([0, T, T, 3 * T]), np.array([5, 1, -1, -5]) * PS, "strictly increasing"),
    (np.arange(4) * T, np.array([5, np.nan, -1, -5]) * PS, "NaN"),
    (np.arange(4) * T, np.array([0, 1, -1, 2]) * PS, "initial error is at the trip"),
    (np.arange(4).reshape(2, 2) * T, np.array([5, 1, -1, -5]) * PS, "one-dimensional"),
])
def test_settle_time_rejects_bad_input(times, errors, message):
    with pytest.raises(ValueError, match=message):
        edges.settle_time(times, errors)
