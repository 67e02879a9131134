import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import cosim_ports  # noqa: E402
import loop  # noqa: E402

VDD = 1.8
T = loop.PERIOD
EDGE = 30e-12
HALT_NS = 250.0
PRESET_TOTAL = 6 * 55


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


def times():
    return loop.schedule(HALT_NS)


def fine_sum(stop, preset_at=30e-9, first_move=70e-9):
    """Reset codes, the preset from preset_at, then one code less every 16 ns from first_move."""
    moves = np.arange(first_move, stop, 4 * T)
    axis = [0.0, preset_at, preset_at + EDGE]
    values = [6.0 * loop.GUARD, 6.0 * loop.GUARD, PRESET_TOTAL]
    for n, move in enumerate(moves):
        axis += [move, move + EDGE]
        values += [PRESET_TOTAL - n, PRESET_TOTAL - n - 1]
    return np.array(axis), np.array(values)


def write_case(folder, line_error=5e-12, duty=0.48, lock_at=150e-9, lock_drop=None, tie_amplitude=4e-12,
               current=1e-3, first_error=None):
    times = loop.schedule(HALT_NS)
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
        "tap6": square(start + T + line_error, T, T / 2, count - 1,
                       (lambda n: first_error(start + (n + 1) * T) - line_error) if first_error else lambda n: 0.0),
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
    columns["fine_sum"] = np.interp(axis, *fine_sum(stop))
    table = np.column_stack([axis] + [columns[name] for name in loop.PROBES])
    folder.mkdir(parents=True, exist_ok=True)
    header = " ".join(["time", *loop.PROBES])
    np.savetxt(folder / "waves.txt", table, header=header, comments="", fmt="%.15e")
    return folder


def test_known_figures(tmp_path):
    result, _ = loop.figures(write_case(tmp_path), VDD, times(), PRESET_TOTAL)
    assert result["locked"] == 1
    assert result["static_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert result["supply_jitter_pp_ps"] == pytest.approx(8.0, rel=0.05)
    assert result["lock_time_ns"] == pytest.approx(150.0 + EDGE / 2 * 1e9, abs=0.05)


def test_short_line_gives_the_same_magnitude(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, line_error=-7e-12), VDD, times(), PRESET_TOTAL)
    assert result["static_error_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["locked"] == 1


def test_error_over_limit_is_not_locked(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, line_error=13e-12), VDD, times(), PRESET_TOTAL)
    assert result["locked"] == 0


def test_late_lock_is_not_locked(tmp_path):
    late = (times()["ripple"] - 10 * T * 1e9) * 1e-9
    result, _ = loop.figures(write_case(tmp_path, lock_at=late), VDD, times(), PRESET_TOTAL)
    assert result["locked"] == 0


def test_lost_lock_is_not_locked(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, lock_drop=300e-9), VDD, times(), PRESET_TOTAL)
    assert result["locked"] == 0


def test_duty_above_half_is_reported_as_such(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, duty=0.53), VDD, times(), PRESET_TOTAL)
    assert result["duty_pct"] == pytest.approx(53.0, abs=0.05)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.figures(tmp_path, VDD, times(), PRESET_TOTAL)


def test_garbled_waves_fail(tmp_path):
    folder = write_case(tmp_path)
    text = (folder / "waves.txt").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (folder / "waves.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        loop.figures(folder, VDD, times(), PRESET_TOTAL)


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
    assert words == ["02", "0a", "0b", "0c", "0d", "0e", "0f", "11", "00", "ff", "00", "00", "00", "03", "01"]


def ramp(slope_ps_per_ns):
    """Line error that moves by slope_ps_per_ns from 25 ps at 60 ns, then 5 ps from 80 ns."""
    return lambda t: (25e-12 + slope_ps_per_ns * (t * 1e9 - 60) * 1e-12) if t < 80e-9 else 5e-12


@pytest.mark.parametrize("slope, expected", [(1.0, 34.0), (-1.0, 16.0)])
def test_initial_error_is_the_last_cycle_on_the_preset(tmp_path, slope, expected):
    # the first move is at 70 ns, so the last clean cycle arrives with the tap0 edge at 69 ns
    case = write_case(tmp_path, first_error=ramp(slope))
    result, _ = loop.figures(case, VDD, times(), PRESET_TOTAL)
    assert result["initial_error_at_ns"] == pytest.approx(69.0, abs=0.1)
    assert result["initial_error_ps"] == pytest.approx(expected, abs=0.05)
    assert result["static_error_ps"] == pytest.approx(5.0, abs=0.05)


def test_initial_error_without_the_preset_fails(tmp_path):
    with pytest.raises(ValueError):
        loop.figures(write_case(tmp_path), VDD, times(), PRESET_TOTAL + 1)


def test_initial_error_needs_a_code_per_edge():
    with pytest.raises(ValueError):
        loop.initial_error(np.arange(5.0), np.zeros(5), np.full(5, 9), 9)


def test_initial_error_before_any_clean_cycle_fails():
    codes = np.array([1, 9, 3, 3, 3, 3])
    with pytest.raises(ValueError):
        loop.initial_error(np.arange(5.0), np.zeros(5), codes, 9)


def test_schedule_puts_the_window_before_the_ripple():
    schedule = loop.schedule(100.0)
    assert schedule["ripple"] == pytest.approx(100.0 + 33 * 4.0)
    assert schedule["stop"] == pytest.approx(schedule["ripple"] + 80.0)
    assert loop.limit_ns() > loop.LATEST_LOCK_NS + 33 * 4.0 + 80.0


def test_run_times_from_the_log():
    log = "halt_s = 2.0e-07\nripple_s = 3.32e-07\n"
    assert loop.run_times(log) == pytest.approx(loop.schedule(200.0))


@pytest.mark.parametrize("log", ["halt_s = 2.0e-07\n", "halt_s = 2.0e-07\nripple_s = 3.0e-07\n",
                                 "halt_s = 2.0e-07\nhalt_s = 2.1e-07\nripple_s = 3.32e-07\n",
                                 "halt_s = 2.0e-07\nripple_s = 3.32x-07\n"])
def test_run_times_garbled_fail(log):
    with pytest.raises((RuntimeError, ValueError)):
        loop.run_times(log)


def linear_line(base_ps, coarse_ps, lsb_ps):
    """A line whose segment delay is linear in both codes, with every sweep's codes recorded."""
    asked = []

    def delays(header, netlist, folder, codes):
        asked.append(list(codes))
        return {(c, f): (base_ps + coarse_ps * c + lsb_ps * f) * 1e-12 for c, f in codes}
    return delays, asked


@pytest.mark.parametrize("base_ps, coarse", [(500.0, 2), (560.0, 1), (650.0, 0)])
def test_lock_codes_on_a_linear_line(monkeypatch, base_ps, coarse):
    delays, asked = linear_line(base_ps, 60.0, 1.0)
    monkeypatch.setattr(loop, "line_delays", delays)
    found = loop.lock_codes("header", "netlist", "folder", error_codes=6)
    target = loop.PERIOD / 6 * 1e12
    assert found["coarse"] == coarse
    assert found["fine"] == round(target - base_ps - 60.0 * coarse)
    assert found["lsb"] == pytest.approx(1e-12)
    assert found["preset_error"] * 1e12 == pytest.approx(6 * (base_ps + 60.0 * coarse + found["fine"] + 6) - 4000.0)
    assert found["count"] == sum(len(codes) for codes in asked) <= 8


def test_lock_codes_walks_coarse_both_ways(monkeypatch):
    # a bent coarse scale puts the first guess above or below the lock code
    for bend, spans in ((2200.0, 2), (-470.0, 3)):
        def delays(header, netlist, folder, codes, bend=bend):
            return {(c, f): (500.0 + 60.0 * c + bend * (c == 15) + 1.0 * f) * 1e-12 for c, f in codes}
        monkeypatch.setattr(loop, "line_delays", delays)
        found = loop.lock_codes("header", "netlist", "folder", error_codes=6)
        assert found["count"] == 4 + 2 * spans
        assert 12 <= found["fine"] <= 115
        assert 500.0 + 60.0 * found["coarse"] + found["fine"] == pytest.approx(4000.0 / 6, abs=0.5)


def test_lock_codes_out_of_range_fails(monkeypatch):
    delays, _ = linear_line(900.0, 60.0, 1.0)
    monkeypatch.setattr(loop, "line_delays", delays)
    with pytest.raises(RuntimeError):
        loop.lock_codes("header", "netlist", "folder")


def test_settling_from_the_preset(tmp_path):
    # 30 ps at 60 ns falling 1 ps/ns crosses zero at 90 ns, after the moves at 70 and 86 ns
    def error(t):
        return (30e-12 - (t * 1e9 - 60) * 1e-12) if t < 100e-9 else 5e-12
    result, _ = loop.figures(write_case(tmp_path, first_error=error), VDD, times(), PRESET_TOTAL)
    assert result["initial_error_ps"] == pytest.approx(21.0, abs=0.05)
    assert result["settle_ns"] == pytest.approx(90.0 - loop.RESET_RELEASE_NS, abs=0.05)
    assert result["settle_decisions"] == 2


def test_settling_from_below(tmp_path):
    def error(t):
        return (-30e-12 + (t * 1e9 - 60) * 1e-12) if t < 100e-9 else -5e-12
    result, _ = loop.figures(write_case(tmp_path, first_error=error), VDD, times(), PRESET_TOTAL)
    assert result["initial_error_ps"] == pytest.approx(-21.0, abs=0.05)
    assert result["settle_ns"] == pytest.approx(90.0 - loop.RESET_RELEASE_NS, abs=0.05)


def test_unsettled_loop_has_no_settling_time(tmp_path):
    result, _ = loop.figures(write_case(tmp_path), VDD, times(), PRESET_TOTAL)
    assert np.isnan(result["settle_ns"])
    assert result["settle_decisions"] == -1


def test_codes_leave_after_ld():
    text = "\n".join(loop.logic_lines())
    assert "d_buffer(rise_delay=3e-10 fall_delay=3e-10" in text
    assert loop.CODE_DELAY >= 200e-12
    assert "acode_0 fine1_0_d fine1_0_dq code_flop" in text
    assert "adac_0 [ fine1_0_dq ] [ f1_0_drv ] kawa_dac" in text
    ld = cosim_ports.output_bit("ld")
    assert f"adac_{ld} [ ld_d ] [ ld_drv ] kawa_dac" in text
    assert f"rdrv_{ld} ld_drv ld 1k" in text
    assert f"acode_{ld} " not in text


@pytest.mark.parametrize("model, transistor, expected", [(110.0, 100.0, 10.0), (90.0, 100.0, 10.0),
                                                         (100.0, 125.0, 20.0), (125.0, 100.0, 25.0)])
def test_model_error_known_answers(model, transistor, expected):
    assert loop.model_error(model, transistor) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistor", [(float("nan"), 100.0), (100.0, float("nan")), (100.0, 0.0),
                                               (100.0, -5.0)])
def test_model_error_without_a_settling_time_fails(model, transistor):
    with pytest.raises(ValueError):
        loop.model_error(model, transistor)


def test_deck_halts_at_the_lock_flag_and_the_latest_lock():
    lines = loop.control_lines(0.9)
    assert "stop when v(lock) > 1.26" in lines
    assert f"stop when time > {loop.LATEST_LOCK_NS:g}n" in lines
    assert f"tran {loop.STEP_PS:g}p {loop.limit_ns():g}n" in lines
    assert lines.index("delete all") < lines.index("resume")
    assert any(line.startswith("alter @vripple[sin]") and "$&ripple" in line for line in lines)


def test_timing_deck_runs_a_fixed_length():
    lines = loop.control_lines(0.9, stop_ns=50)
    assert f"tran {loop.STEP_PS:g}p 50n" in lines
    assert not any(line.startswith("stop") for line in lines)
