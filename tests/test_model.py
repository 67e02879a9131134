import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402
from model import deck, events, fit, run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
T = 4e-9
NODES = ["tap0", "tap6", "lock_d"]


# eprint reader

def test_events_known_table():
    times, levels = events.read_events(CASES / "eprint_taps.txt", NODES)
    assert times.size == 7
    assert np.array_equal(levels["tap0"], [-1, 1, 0, 0, 1, 1, 0])
    assert np.allclose(events.rises(times, levels["tap0"]), [1e-9, 5e-9])
    assert np.allclose(events.rises(times, levels["tap6"]), [4.99e-9])
    assert np.allclose(events.falls(times, levels["tap6"]), [6.99e-9])
    assert np.allclose(events.falls(times, levels["tap0"]), [3e-9, 7e-9])


def test_events_bus_value():
    times, levels = events.read_events(CASES / "eprint_taps.txt", NODES)
    bits = [levels["tap6"], levels["lock_d"]]
    assert events.value_at(times, bits, 5.5e-9) == 3
    assert events.value_at(times, bits, 4.995e-9) == 1
    assert events.value_at(times, list(reversed(bits)), 4.995e-9) == 2
    with pytest.raises(ValueError, match="unknown"):
        events.value_at(times, [levels["tap0"]], 0.5e-9)
    with pytest.raises(ValueError, match="no event"):
        events.value_at(times, bits, -1e-9)


@pytest.mark.parametrize("case, nodes, message", [
    ("eprint_short_row.txt", NODES, "fields"),
    ("eprint_wrong_node.txt", NODES, "do not match"),
    ("eprint_taps.txt", NODES[:2], "do not match"),
    ("eprint_time_backwards.txt", NODES, "backwards"),
    ("eprint_bad_level.txt", NODES, "unknown level"),
    ("eprint_no_events.txt", NODES, "no events"),
    ("wrdata_single.txt", NODES, "no eprint table"),
])
def test_events_reject_bad_input(case, nodes, message):
    with pytest.raises(ValueError, match=message):
        events.read_events(CASES / case, nodes)


def test_events_missing_file():
    with pytest.raises(FileNotFoundError):
        events.read_events(CASES / "no_such_file.txt", NODES)


# fit

BASE = 600 * PS
COARSE = [50 * PS, 110 * PS, 230 * PS, 470 * PS]
FINE = [1.1 * PS * 2 ** i for i in range(7)]


def synthetic_table(codes, bend=0.0):
    line = {"base": BASE, "coarse": COARSE, "fine": FINE}
    return {code: fit.segment_delay(line, *code) + bend * (code[0] == 5) for code in codes}


BIT_CODES = [(0, 0), (1, 0), (2, 0), (4, 0), (8, 0)]


def test_codes_for_estimate_and_end():
    assert fit.estimate_codes() == [(0, 0), (4, 0), (0, 127)]
    assert fit.fine_codes(5) == [(5, 0), (5, 15), (5, 16), (5, 32), (5, 64)]
    assert fit.end_codes(5) == [(5, 0), (6, 0), (5, 0), (5, 15), (5, 16), (5, 32), (5, 64)]
    assert (16, 0) not in fit.end_codes(15)


def test_fit_line_recovers_weights():
    line = fit.fit_line(synthetic_table(BIT_CODES + fit.fine_codes(5)), 5)
    assert line["base"] == pytest.approx(BASE, abs=1e-18)
    assert line["coarse"] == pytest.approx(COARSE, abs=1e-18)
    assert line["fine"] == pytest.approx(FINE, abs=1e-18)
    assert line["corrections"] == {5: pytest.approx(0, abs=1e-18)}


def test_fit_line_corrects_measured_coarse_codes_only():
    codes = BIT_CODES + fit.fine_codes(5) + [(6, 0)]
    line = fit.fit_line(synthetic_table(codes, bend=3 * PS), 5)
    assert sorted(line["corrections"]) == [5, 6]
    assert line["corrections"][5] == pytest.approx(3 * PS, abs=1e-18)
    assert line["corrections"][6] == pytest.approx(0, abs=1e-18)
    assert line["fine"] == pytest.approx(FINE, abs=1e-18)
    assert fit.segment_delay(line, 5, 9) == pytest.approx(BASE + 280 * PS + 3 * PS + 9 * 1.1 * PS, abs=1e-18)
    assert fit.segment_delay(line, 7, 0) == pytest.approx(BASE + 390 * PS, abs=1e-18)


def test_fit_coarse_leaves_fine_at_zero():
    line = fit.fit_coarse(synthetic_table(BIT_CODES))
    assert line["fine"] == [0.0] * 7
    assert line["corrections"] == {}


def test_unmeasured_bits_take_the_slope_of_the_highest_code():
    # code 5 lies 300 ps above code 0, so bits 0, 1 and 3 take 60 ps a step and code 5 the rest
    table = {(0, 0): BASE, (4, 0): BASE + 230 * PS, (5, 0): BASE + 300 * PS}
    line = fit.fit_coarse(table)
    assert line["coarse"] == pytest.approx([60 * PS, 120 * PS, 230 * PS, 480 * PS], abs=1e-18)
    assert line["corrections"] == {5: pytest.approx(10 * PS, abs=1e-18)}
    assert [fit.segment_delay(line, c, 0) for c in (0, 4, 5)] == pytest.approx(list(table.values()), abs=1e-18)
    assert fit.segment_delay(line, 3, 0) == pytest.approx(BASE + 180 * PS, abs=1e-18)


def test_fit_coarse_needs_a_coarse_code():
    with pytest.raises(ValueError, match="coarse code"):
        fit.fit_coarse({(0, 0): BASE, (0, 127): BASE + 140 * PS})


def test_estimate_end_counts_the_guard():
    # the step is 55 ps and the LSB 1.1 ps, so coarse c at the guard code is 600 + 1.1 m + 55 c ps
    table = {(0, 0): BASE, (4, 0): BASE + 220 * PS, (0, 127): BASE + 139.7 * PS}
    at_guard = 600 + 1.1 * fit.GUARD
    assert fit.estimate_end(table, 6 * (at_guard + 55 + 1) * PS) == 1
    assert fit.estimate_end(table, 6 * (at_guard + 110 + 1) * PS) == 2
    assert fit.estimate_end(table, 6 * (at_guard + 110 - 1) * PS) == 1
    assert fit.estimate_end(table, 6 * 600 * PS) == 0
    assert fit.estimate_end(table, 6 * 2000 * PS) == 15


def test_fit_line_sees_a_weak_fine_bit():
    table = synthetic_table(BIT_CODES + fit.fine_codes(5))
    table[5, 32] -= FINE[5] / 2
    line = fit.fit_line(table, 5)
    assert line["fine"][5] == pytest.approx(FINE[5] / 2, abs=1e-18)
    assert fit.segment_delay(line, 5, 32) < fit.segment_delay(line, 5, 31)


def test_search_coarse():
    line = {"base": BASE, "coarse": COARSE, "fine": FINE}
    # 250 MHz: 666.7 ps a segment lies between coarse 1 (650 ps) and coarse 2 (710 ps)
    assert fit.search_coarse(line, 4e-9) == 1
    assert fit.search_coarse(line, 5e-9) == 4
    assert fit.search_coarse(line, 3e-9) == 0


def test_fit_detector_known_race():
    race = {"trip_code0_ps": -16.0, "trip_before_ps": 8.0, "trip_after_ps": -0.5, "pd_trim": 11}
    detector = fit.fit_detector(race, 0.2 * PS)
    assert detector["trip0"] == pytest.approx(-16 * PS)
    assert detector["step"] == pytest.approx(1.5 * PS)
    assert detector["trim_residual"] == pytest.approx(-1 * PS)


def test_fit_detector_without_a_raced_trim():
    race = {"trip_code0_ps": -16.0, "trip_before_ps": 8.0, "trip_after_ps": None, "pd_trim": 11}
    detector = fit.fit_detector(race, 0.2 * PS)
    assert detector["step"] == pytest.approx(1.5 * PS)
    assert detector["trim_residual"] is None


# line delay through the taps

def tap_edges(segment_delays, launches=4, start=1e-9):
    taps = [start + np.arange(launches) * T]
    for delay in segment_delays:
        taps.append(taps[-1] + delay)
    return taps


def test_line_delays_one_period():
    delays = run.line_delays(tap_edges([T / 6 + 2 * PS] * 6), T)
    assert np.allclose(delays[:, 1], T + 12 * PS)


def test_line_delays_tell_two_periods():
    delays = run.line_delays(tap_edges([T / 3] * 6), T)
    assert np.allclose(delays[:, 1], 2 * T)


def test_line_delays_reject_broken_chain():
    taps = tap_edges([T / 6] * 6)
    taps[3] = np.array([])
    with pytest.raises(ValueError, match="traces back"):
        run.line_delays(taps, T)


# delay elements in ngspice

def element_deck(weights, bits, fixed):
    model = deck.Deck()
    model.add("* variable delay", "vcontrol control 0 0", "areference control tap0 reference",
              f".model reference d_osc(cntl_array=[0 1] freq_array=[250e6 250e6] duty_cycle=0.5 "
              f"init_phase=90 rise_delay={deck.GATE} fall_delay={deck.GATE})",
              "aone one pullup", "azero zero pulldown")
    nets = ["one" if bit else "zero" for bit in bits]
    deck.variable_delay(model, "line", "tap0", "tap1", fixed, weights, nets, ["one"])
    model.add(f".model and3 d_and(rise_delay={deck.GATE} fall_delay={deck.GATE})",
              f".model mux d_lut(table_values=\"{deck.MUX_TABLE}\" rise_delay={deck.GATE} fall_delay={deck.GATE})",
              f".model latch d_dlatch(data_delay={deck.GATE} enable_delay={deck.GATE} set_delay={deck.GATE} "
              f"reset_delay={deck.GATE} ic=0 rise_delay={deck.GATE} fall_delay={deck.GATE})",
              ".model pullup d_pullup(load=0)", ".model pulldown d_pulldown(load=0)",
              ".control", "tran 1n 20n", "eprint tap0 tap1 > events.txt", ".endc", ".end")
    return model.text()


@pytest.mark.parametrize("weights, bits", [
    ([40 * PS, 80 * PS, 1.5 * PS], [1, 0, 1]),
    ([40 * PS, 80 * PS, 1.5 * PS], [0, 1, 0]),
    ([40 * PS, -30 * PS, 1.5 * PS], [1, 1, 0]),
])
def test_variable_delay_in_ngspice(tmp_path, weights, bits):
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT)
    (tmp_path / "delay.sp").write_text(element_deck(weights, bits, 500 * PS))
    subprocess.run(["ngspice", "-b", "delay.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    times, levels = events.read_events(tmp_path / "events.txt", ["tap0", "tap1"])
    expected = 500 * PS + sum(w for w, b in zip(weights, bits) if b)
    # the first edge finds every latch at 0 and loads the codes in its quiet interval
    launch = events.rises(times, levels["tap0"])[1:]
    arrive = events.rises(times, levels["tap1"])[1:]
    fall = events.falls(times, levels["tap1"])[1:] - events.falls(times, levels["tap0"])[1:arrive.size + 1]
    assert np.allclose(arrive - launch[:arrive.size], expected, atol=1e-16)
    assert np.allclose(fall, expected, atol=1e-16)


def test_variable_delay_rejects_too_short():
    with pytest.raises(ValueError, match="below one gate"):
        element_deck([40 * PS, 80 * PS], [1, 1], 3 * PS)


@pytest.mark.parametrize("trims, expected", [
    ([0, 6, 0, 6, 0, 6], [-3, 3, -3, 3, -3, 3]),
    ([0, -6, 0, -6, 0, -6], [3, -3, 3, -3, 3, -3]),
    ([0, 3, 0, 0, 0, 0], [-1, 2, -1, -1, -1, -1]),
    ([0, -3, 0, 0, 0, 0], [1, -2, 1, 1, 1, 1]),
    ([0, 2, 0, 0, 0, 0], [0, 2, 0, 0, 0, 0]),
    ([0, 20, 20, 20, 20, 20], [-17, 3, 3, 3, 3, 3]),
])
def test_centred_trims_round_half_away_from_zero(trims, expected):
    assert run.centred(trims) == expected
