import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import taps  # noqa: E402

PERIOD = 4e-9
VDD = 1.8


def square(times, rises, falls, rise_time=100e-12, fall_time=100e-12):
    """Rail-to-rail wave with linear edges whose half-supply points are at rises and falls."""
    points = [(times[0], 0.0)]
    for up, down in zip(rises, falls):
        points += [(up - rise_time / 2, 0.0), (up + rise_time / 2, VDD),
                   (down - fall_time / 2, VDD), (down + fall_time / 2, 0.0)]
    points.append((times[-1], 0.0))
    t, v = zip(*points)
    return np.interp(times, t, v)


def tap_waves(offsets, cycles=4, rise_time=100e-12, fall_time=100e-12):
    times = np.arange(0, cycles * PERIOD + 2e-9, 5e-12)
    data = {"time": times}
    for k in range(taps.TAPS):
        rises = np.array([1.2e-9 + n * PERIOD + k * PERIOD / 6 + offsets[k] for n in range(cycles)])
        data[f"v(tap{k})"] = square(times, rises, rises + PERIOD / 2, rise_time, fall_time)
    return data


def test_tap_errors_known_offsets():
    offsets = [0.0, 3e-12, -2e-12, 0.0, 1e-12, -4e-12]
    errors = taps.tap_errors(tap_waves(offsets), PERIOD, VDD, 4e-9)
    assert errors.shape[1] == 5
    assert errors.mean(axis=0) == pytest.approx(offsets[1:], abs=1e-15)


def test_tap_errors_late_tap0_reads_early_taps():
    offsets = [2e-12, 0.0, 0.0, 0.0, 0.0, 0.0]
    errors = taps.tap_errors(tap_waves(offsets), PERIOD, VDD, 4e-9)
    assert errors.mean(axis=0) == pytest.approx([-2e-12] * 5, abs=1e-15)


def test_tap_errors_missing_tap_fails():
    data = tap_waves([0.0] * 6)
    del data["v(tap3)"]
    with pytest.raises(ValueError, match="tap3"):
        taps.tap_errors(data, PERIOD, VDD, 4e-9)


def test_tap_errors_tap_far_off_fails():
    data = tap_waves([0.0, 0.0, 0.0, 0.0, 400e-12, 0.0])
    with pytest.raises(ValueError, match="tap4"):
        taps.tap_errors(data, PERIOD, VDD, 4e-9)


def test_segment_delays_known():
    delays = [0.0, 667e-12, 670e-12, 664e-12, 667e-12, 667e-12]
    offsets = np.cumsum(delays) - np.arange(6) * PERIOD / 6
    found = taps.segment_delays(tap_waves(offsets), VDD, 4e-9)
    assert found == pytest.approx(delays[1:], abs=1e-15)


def test_segment_delays_missing_tap_fails():
    data = tap_waves([0.0] * 6)
    del data["v(tap2)"]
    with pytest.raises(ValueError, match="tap2"):
        taps.segment_delays(data, VDD, 4e-9)


def test_first_rise():
    assert taps.first_rise(tap_waves([1e-12] + [0.0] * 5), VDD, 4e-9) == pytest.approx(5.201e-9, abs=1e-15)
    with pytest.raises(ValueError, match="no tap0 rising edge"):
        taps.first_rise(tap_waves([0.0] * 6), VDD, 20e-9)


def test_edge_times_rise_and_fall_not_swapped():
    rise, fall = taps.edge_times(tap_waves([0.0] * 6, rise_time=100e-12, fall_time=50e-12), VDD, 4e-9)
    assert rise == pytest.approx(60e-12, abs=1e-15)
    assert fall == pytest.approx(30e-12, abs=1e-15)


def test_next_fine():
    assert taps.next_fine(20, 660e-12, 666.7e-12, 1.25e-12) == 25
    assert taps.next_fine(20, 670e-12, 666.7e-12, 1.25e-12) == 17
    assert taps.next_fine(126, 600e-12, 666.7e-12, 1.25e-12) == 127
    with pytest.raises(ValueError):
        taps.next_fine(20, 660e-12, 666.7e-12, 0.0)


def test_lines_chain_code_and_lead():
    text = "\n".join(taps.lines(PERIOD, (4, 17), -600e-12, 1.8, "{duty*4e-09-1e-10}"))
    assert "xseg5 tap4 0 0 0 rst_t 0 0 vdd_t 0 vdd_t 0 0 0 vdd_t 0 0 tap5 vdd_t 0 segment" in text
    assert "xseg1 line_in " in text and "xtap0 in_tap " in text and "xnext0 tap0 " in text
    # ld is tied low, so every segment takes its code through the reset alone
    segments = [line.split() for line in text.splitlines() if line.endswith(" segment")]
    assert len(segments) == 8 and all(words[4:6] == ["0", "rst_t"] for words in segments)
    assert ".ic " not in text
    assert "vrst_t rst_t 0 pwl(0 0 1e-10 0 1.5e-10 {vdd})" in text.splitlines()
    starts = {line.split()[0]: float(line.split()[5]) for line in text.splitlines() if line.startswith("vsrc_")}
    assert starts["vsrc_tap"] - starts["vsrc_line"] == pytest.approx(-600e-12)
    with pytest.raises(ValueError):
        taps.lines(PERIOD, (4, 128), 0.0, 1.8, "1e-9")


def test_start_code_near_a_sixth():
    coarse, fine, lsb = taps.start_code("tt", PERIOD)
    assert (coarse, fine) == (4, 17)
    assert 0.8e-12 < lsb < 2e-12


def test_read_without_tap5_fails():
    with pytest.raises(ValueError, match="tap5"):
        taps.read(ROOT / "tests" / "cases" / "taps_no_tap5.txt")


def test_calibrate_finds_code_and_lead(monkeypatch, tmp_path):
    import combiner

    def delay(fine, duty):
        return 640e-12 + 1.2e-12 * fine + (0.5 - duty) * 2e-12

    def calibration_pass(corner, code, lead, duty, run):
        segment = delay(code[1], duty)
        # tap0's own segment sees 3 ps more load than the line, so its spacing is -lead + 3 ps
        return np.array([-lead + 3e-12] + [segment] * 4), 1.3e-9

    monkeypatch.setattr(combiner, "calibration_pass", calibration_pass)
    monkeypatch.setattr(combiner, "PERIOD", PERIOD)
    code, settings = combiner.calibrate("tt", tmp_path)
    assert code == (4, 22)
    for duty in combiner.DUTIES:
        delays, phase, lead = settings[duty]
        assert delays.mean() == pytest.approx(delay(22, duty))
        assert -lead + 3e-12 == pytest.approx(delay(22, duty))
    assert settings[0.45][0].mean() > settings[0.55][0].mean()


def test_calibrate_fails_when_no_fine_code_reaches_a_sixth(monkeypatch, tmp_path):
    import combiner

    def calibration_pass(corner, code, lead, duty, run):
        return np.array([600e-12] + [600e-12 + 0.01e-12 * code[1]] * 4), 1.3e-9

    monkeypatch.setattr(combiner, "calibration_pass", calibration_pass)
    monkeypatch.setattr(combiner, "PERIOD", PERIOD)
    with pytest.raises(SystemExit, match="off T/6"):
        combiner.calibrate("tt", tmp_path)
