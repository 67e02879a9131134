import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402

VDD = 1.8
T = loop.PERIOD
EDGE = 30e-12


def square(start, period, high, count, shift=lambda n: 0.0):
    """Breakpoints of a trapezoid clock: rise at start + n period + shift(n), high for `high`."""
    times, values = [0.0], [0.0]
    for n in range(count):
        rise = start + n * period + shift(n)
        times += [rise, rise + EDGE, rise + high, rise + high + EDGE]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def step(at, stop):
    return np.array([0.0, at, at + EDGE, stop]), np.array([0.0, 0.0, VDD, VDD])


def write_case(folder, line_error=5e-12, duty=0.48, lock_at=150e-9, lock_drop=None, tie_amplitude=4e-12,
               current=1e-3):
    times = loop.schedule()
    stop = times["stop"] * 1e-9
    ripple = times["ripple"] * 1e-9
    count = int(stop / T) - 1
    out_period = T / 3
    start = 1e-9

    def out_shift(n):
        rise = start + n * out_period
        return tie_amplitude * np.sin(2 * np.pi * loop.RIPPLE_HZ * (rise - ripple)) if rise >= ripple else 0.0

    signals = {
        "ref": square(start, T, T / 2, count),
        "tap0": square(start, T, T / 2, count),
        "tap6": square(start + T + line_error, T, T / 2, count - 1),
        "out": square(start, out_period, duty * out_period, 3 * count - 3, out_shift),
        "clk_core": square(start + T / 2, 4 * T, 2 * T, count // 4),
        "q": square(start, 2 * T, T, count // 2),
    }
    if lock_drop is None:
        signals["lock"] = step(lock_at, stop)
    else:
        signals["lock"] = (np.array([0.0, lock_at, lock_at + EDGE, lock_drop, lock_drop + EDGE, stop]),
                           np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0]))
    axis = np.unique(np.concatenate([times_ for times_, _ in signals.values()] + [np.linspace(0, stop, 2001)]))
    axis = np.unique(np.round(axis[axis <= stop], 16))
    columns = {name: np.interp(axis, *signals[name]) for name in signals}
    columns["vdd"] = np.full(axis.size, VDD)
    columns["isup"] = np.full(axis.size, current)
    table = np.column_stack([axis] + [columns[name] for name in loop.PROBES])
    folder.mkdir(parents=True, exist_ok=True)
    header = " ".join(["time", *loop.PROBES])
    np.savetxt(folder / "waves.txt", table, header=header, comments="", fmt="%.15e")
    return folder


def test_known_figures(tmp_path):
    result, _ = loop.figures(write_case(tmp_path), VDD, loop.schedule())
    assert result["locked"] == 1
    assert result["static_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert result["supply_jitter_pp_ps"] == pytest.approx(8.0, rel=0.05)
    assert result["lock_time_ns"] == pytest.approx(150.0 + EDGE / 2 * 1e9, abs=0.05)


def test_short_line_gives_the_same_magnitude(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, line_error=-7e-12), VDD, loop.schedule())
    assert result["static_error_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["locked"] == 1


def test_error_over_limit_is_not_locked(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, line_error=13e-12), VDD, loop.schedule())
    assert result["locked"] == 0


def test_late_lock_is_not_locked(tmp_path):
    late = (loop.LOCK_BY_NS + 20) * 1e-9
    result, _ = loop.figures(write_case(tmp_path, lock_at=late), VDD, loop.schedule())
    assert result["locked"] == 0


def test_lost_lock_is_not_locked(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, lock_drop=300e-9), VDD, loop.schedule())
    assert result["locked"] == 0


def test_duty_above_half_is_reported_as_such(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, duty=0.53), VDD, loop.schedule())
    assert result["duty_pct"] == pytest.approx(53.0, abs=0.05)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.figures(tmp_path, VDD, loop.schedule())


def test_garbled_waves_fail(tmp_path):
    folder = write_case(tmp_path)
    text = (folder / "waves.txt").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (folder / "waves.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        loop.figures(folder, VDD, loop.schedule())


def test_preset_codes_carry_the_phase_error():
    presets = loop.preset_codes(3, 40)
    assert presets["coarse"] == 3
    assert presets["fine"] == [40 + loop.PHASE_ERROR_CODES] * loop.SEGMENTS
    assert sum(presets["fine"]) - 6 * 40 >= 8


def test_preset_in_the_guard_fails():
    with pytest.raises(RuntimeError):
        loop.preset_codes(0, 5)


def test_preset_file_order(tmp_path):
    presets = {"coarse": 2, "fine": [10, 11, 12, 13, 14, 15], "trim": [0, -1, 0, 0, 0, 3]}
    loop.write_preset(tmp_path / "preset.hex", presets, 17)
    words = (tmp_path / "preset.hex").read_text().split()
    assert words == ["02", "0a", "0b", "0c", "0d", "0e", "0f", "11", "00", "ff", "00", "00", "00", "03"]
