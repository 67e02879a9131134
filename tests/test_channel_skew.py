import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import channel_skew  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
T = 4e-9
VDD = 1.8
START = 0.5e-9
SOURCES = [START + k * T / 6 for k in range(6)]
TAP_DELAY = 300 * PS


def synthetic(delays, cycles=5, extra=()):
    """Tap rises at k T/6 and output edges after them by delays[k], with start-up toggles in extra."""
    taps = [np.array([SOURCES[k] + TAP_DELAY + n * T for n in range(cycles)]) for k in range(6)]
    rise, fall = list(), list()
    for k in range(6):
        target = rise if k in channel_skew.SETS else fall
        target += list(taps[k] + delays[k])
    for time, is_rise in extra:
        (rise if is_rise else fall).append(time)
    return taps, np.sort(rise), np.sort(fall)


# known answers

def test_delays_and_skew_exact():
    delays = np.array([280.0, 275.0, 280.6, 275.25, 280.2, 275.1]) * PS
    taps, rise, fall = synthetic(delays)
    each = channel_skew.channel_edges(taps, rise, fall, begin=START + T, cycles=3)
    assert each.shape == (6, 3)
    assert np.allclose(each.mean(axis=1), delays, rtol=0, atol=1e-6 * PS)
    set_spread, reset_spread = channel_skew.spreads(each.mean(axis=1))
    assert set_spread == pytest.approx(0.6 * PS, abs=1e-6 * PS)
    assert reset_spread == pytest.approx(0.25 * PS, abs=1e-6 * PS)
    assert channel_skew.skew(each.mean(axis=1)) == pytest.approx(0.6 * PS, abs=1e-6 * PS)


def test_rise_and_fall_are_not_swapped():
    # set channels are fast and reset channels slow, so a swapped direction finds no edge at all
    delays = np.array([100, 500, 100, 500, 100, 500]) * PS
    taps, rise, fall = synthetic(delays)
    each = channel_skew.channel_edges(taps, rise, fall, cycles=3)
    assert np.allclose(each.mean(axis=1), delays, rtol=0, atol=1e-6 * PS)
    with pytest.raises(ValueError, match="crossings before the next tap"):
        channel_skew.channel_edges(taps, fall, rise, cycles=3)


@pytest.mark.parametrize("worst", [0, 4, 1, 5])
def test_worst_channel_first_and_last(worst):
    delays = np.full(6, 250.0 * PS)
    delays[worst] += 0.8 * PS
    other = 5 if worst in channel_skew.SETS else 4
    delays[other] += 0.3 * PS
    assert channel_skew.skew(delays) == pytest.approx(0.8 * PS, abs=1e-6 * PS)
    reversed_order = delays[[4, 5, 2, 3, 0, 1]]
    assert channel_skew.skew(reversed_order) == pytest.approx(0.8 * PS, abs=1e-6 * PS)


def test_start_up_edges_are_not_counted():
    # the latch resolves late and slowly: two stray toggles in the first period
    delays = np.full(6, 250.0 * PS)
    taps, rise, fall = synthetic(delays, extra=[(0.1e-9, False), (0.2e-9, True)])
    assert channel_skew.counting_start(rise, fall) == pytest.approx(0.2e-9)
    each = channel_skew.channel_edges(taps, rise, fall, begin=0.0, cycles=3)
    assert np.allclose(each, 250.0 * PS, rtol=0, atol=1e-6 * PS)


def test_tap_offsets():
    taps, _, _ = synthetic(np.zeros(6))
    taps[3] = taps[3] + 1.5 * PS
    offsets = channel_skew.tap_offsets(taps, SOURCES, T)
    expected = np.full(6, TAP_DELAY)
    expected[3] += 1.5 * PS
    assert np.allclose(offsets, expected, rtol=0, atol=1e-6 * PS)


# wave files

def ramp_wave(time, edges, rise_time=50 * PS):
    """0 to VDD square wave from (time, rising) edges, linear over rise_time."""
    wave = np.zeros_like(time)
    for edge, rising in sorted(edges):
        shape = np.clip((time - edge) / rise_time + 0.5, 0, 1) * VDD
        wave = np.where(time >= edge - rise_time / 2, shape if rising else VDD - shape, wave)
    return wave


def write_waves(path, delays, cycles=5):
    taps, rise, fall = synthetic(delays, cycles)
    time = np.arange(0, START + cycles * T, 1 * PS)
    columns = []
    for tap in taps:
        columns.append(ramp_wave(time, [(t, True) for t in tap] + [(t + T / 2, False) for t in tap]))
    columns.append(ramp_wave(time, [(t, True) for t in rise] + [(t, False) for t in fall]))
    names = [f"v(t{k})" for k in range(6)] + ["v(y)"]
    table = np.column_stack([time] + columns)
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="", fmt="%.9e")


def test_measure_from_wave_file(tmp_path):
    delays = np.array([281.0, 275.0, 280.5, 275.0, 280.0, 276.0]) * PS
    path = tmp_path / "waves.txt"
    write_waves(path, delays)
    result = channel_skew.measure(path, VDD, T, SOURCES, begin=START + T, cycles=3)
    assert np.allclose(result["delays"], delays, rtol=0, atol=0.01 * PS)
    assert result["skew"] == pytest.approx(1.0 * PS, abs=0.01 * PS)
    assert result["reset_spread"] == pytest.approx(1.0 * PS, abs=0.01 * PS)
    assert result["set_spread"] == pytest.approx(1.0 * PS, abs=0.01 * PS)
    assert np.allclose(result["tap_offsets"], TAP_DELAY, rtol=0, atol=0.01 * PS)


def test_missing_wave_file():
    with pytest.raises(FileNotFoundError):
        channel_skew.measure(CASES / "no_such_waves.txt", VDD, T, SOURCES)


@pytest.mark.parametrize("case, message", [
    ("channel_skew_garbled.txt", "not a number"),
    ("channel_skew_no_output.txt", "do not match"),
])
def test_garbled_wave_file(case, message):
    with pytest.raises(ValueError, match=message):
        channel_skew.measure(CASES / case, VDD, T, SOURCES)


# records that must fail

def test_missing_tap_edge():
    delays = np.full(6, 250.0 * PS)
    taps, rise, fall = synthetic(delays)
    taps[2] = np.delete(taps[2], 2)
    with pytest.raises(ValueError, match="where tap2 is due"):
        channel_skew.channel_edges(taps, rise, fall, begin=START + T, cycles=3)


def test_missing_output_edge():
    delays = np.full(6, 250.0 * PS)
    taps, rise, fall = synthetic(delays)
    with pytest.raises(ValueError, match="0 falling"):
        channel_skew.channel_edges(taps, rise, np.delete(fall, 7), begin=START + T, cycles=3)


def test_output_never_toggles():
    delays = np.full(6, 250.0 * PS)
    taps, _, _ = synthetic(delays)
    with pytest.raises(ValueError, match="toggled 1 times"):
        channel_skew.channel_edges(taps, [1e-9], np.array([]), cycles=3)


def test_record_too_short():
    delays = np.full(6, 250.0 * PS)
    taps, rise, fall = synthetic(delays, cycles=3)
    with pytest.raises(ValueError, match="are needed for 3 cycles"):
        channel_skew.channel_edges(taps, rise, fall, begin=START + T, cycles=3)
