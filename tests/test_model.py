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

def test_search_coarse():
    table = {(c, 0): (600 + 55 * c) * PS for c in range(16)}
    table.update({(c, 127): (740 + 55 * c) * PS for c in range(16)})
    line = fit.code_line(table, 1)
    # 250 MHz: 666.7 ps a segment lies between coarse 1 (655 ps) and coarse 2 (710 ps)
    assert fit.search_coarse(line, 4e-9) == 1
    assert fit.search_coarse(line, 5e-9) == 4
    assert fit.search_coarse(line, 3e-9) == 0


def test_fit_detector_known_race():
    race = {"trip_code0_ps": -16.0, "trip_before_ps": 8.0, "trip_after_ps": -0.5, "pd_trim": 11}
    detector = fit.fit_detector(race, 0.2 * PS)
    assert detector["step"] == pytest.approx(1.5 * PS)
    assert detector["trim_residual"] == pytest.approx(-1 * PS)
    # anchored on the raced code 11: -17 + 11 * 1.5 = -0.5 ps
    assert detector["trip0"] == pytest.approx(-17 * PS)
    assert detector["trip0"] + 11 * detector["step"] == pytest.approx(-0.5 * PS)


def test_fit_detector_without_a_raced_trim():
    race = {"trip_code0_ps": -16.0, "trip_before_ps": 8.0, "trip_after_ps": None, "pd_trim": 11}
    detector = fit.fit_detector(race, 0.2 * PS)
    assert detector["trip0"] == pytest.approx(-16 * PS)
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
