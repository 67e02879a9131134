import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import pdramp  # noqa: E402

VDD = 1.8
TAP_DELAY_PS = 350.0


def ramp_decisions(skews, trip):
    return (np.asarray(skews) < trip).astype(int)


def test_schedule_rises_then_falls():
    offsets, up, down = pdramp.schedule(2.0, 0.5)
    assert offsets[up].tolist() == [-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0]
    assert offsets[down].tolist() == offsets[up][::-1].tolist()
    assert offsets[:up.start].tolist() == [0.0] + [-2.0] * pdramp.SETTLE_CYCLES
    assert down.stop == offsets.size


@pytest.mark.parametrize("span, step", [(0.0, 0.5), (2.0, 0.0), (1.0, 2.0), (float("nan"), 0.5)])
def test_schedule_rejects_a_bad_ramp(span, step):
    with pytest.raises(ValueError):
        pdramp.schedule(span, step)


@pytest.mark.parametrize("trip_up, trip_down", [(0.6, -0.9), (-0.9, 0.6)])
def test_trips_known_answer_in_both_orders(trip_up, trip_down):
    offsets, up, down = pdramp.schedule(2.0, 0.25)
    skews = 1.0 + offsets
    decisions = np.zeros(offsets.size, dtype=int)
    decisions[up] = ramp_decisions(skews[up], 1.0 + trip_up)
    decisions[down] = ramp_decisions(skews[down], 1.0 + trip_down)
    result = pdramp.trips(skews, decisions, up, down)
    # every trip lies halfway between the two ramp points around it
    assert result["trip_up_ps"] == pytest.approx(1.0 + trip_up + 0.025, abs=0.13)
    assert result["trip_down_ps"] == pytest.approx(1.0 + trip_down + 0.025, abs=0.13)
    assert result["hysteresis_ps"] == pytest.approx(trip_up - trip_down, abs=0.26)
    assert np.sign(result["hysteresis_ps"]) == np.sign(trip_up - trip_down)


def test_flip_is_the_midpoint():
    assert pdramp.flip([-1.0, 0.0, 1.0, 2.0], [1, 1, 0, 0], 1) == pytest.approx(0.5)
    assert pdramp.flip([2.0, 1.0, 0.0, -1.0], [0, 0, 0, 1], 0) == pytest.approx(-0.5)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1], [0, 0, 1, 1], [1, 0, 1, 0]])
def test_flip_without_a_single_crossing_fails(decisions):
    with pytest.raises(RuntimeError):
        pdramp.flip([-1.0, 0.0, 1.0, 2.0], decisions, 1)


@pytest.mark.parametrize("skews, decisions", [
    ([-1.0, 0.0, 1.0], [1, 0]),
    ([-1.0, float("nan"), 1.0], [1, 0, 0]),
    ([-1.0, 0.0, 1.0], [1, 2, 0]),
    ([0.0], [1]),
])
def test_flip_rejects_garbled_input(skews, decisions):
    with pytest.raises(ValueError):
        pdramp.flip(skews, decisions, 1)


def test_trips_need_rising_then_falling_ramps():
    offsets, up, down = pdramp.schedule(1.0, 0.5)
    with pytest.raises(ValueError):
        pdramp.trips(-offsets, np.zeros(offsets.size, dtype=int), up, down)


@pytest.mark.parametrize("after_one, after_zero", [(10.0, 8.0), (8.0, 10.0)])
def test_kickback_sign(after_one, after_zero):
    decisions = np.array([1, 1, 0, 0, 1, 0])
    delays = np.array([0.0] + [after_one if d else after_zero for d in decisions[:-1]])
    assert pdramp.kickback(delays, decisions, np.arange(1, 6)) == pytest.approx(after_one - after_zero)


def test_kickback_needs_both_decisions():
    with pytest.raises(RuntimeError):
        pdramp.kickback(np.ones(4), np.ones(4, dtype=int), np.arange(1, 4))


def test_staircase_falls_from_the_top():
    stairs, falling = pdramp.staircase(6.0, 3.0)
    assert stairs.tolist() == [6.0] * pdramp.SETTLE_CYCLES + [6.0, 3.0, 0.0, -3.0, -6.0]
    assert stairs[falling][0] == 6.0 and stairs[falling][-1] == -6.0
    assert np.all(np.diff(stairs[falling][1:]) < 0)


def edge(t, at, rise=60e-12):
    return np.clip((t - at) / rise + 0.5, 0.0, 1.0) * VDD


def synthetic(trip_up, trip_down, centre, kick_ps=0.0, slow=None):
    """Waves of a detector with the given trips, tap6 later by kick_ps after a q = 1 decision and the
    flop taking 400 ps instead of 150 ps in the cycle slow."""
    offsets, up, down = pdramp.schedule(1.0, 0.25)
    cycles = offsets.size
    t = np.arange(0.0, (cycles * pdramp.PERIOD_NS + 1.0) * 1e-9, 1e-12)
    starts = (pdramp.EDGE_NS + pdramp.PERIOD_NS * np.arange(cycles)) * 1e-9
    source0 = starts + pdramp.RISE_PS * 0.5e-12
    skews = centre + offsets
    data = {name: np.zeros_like(t) for name in pdramp.PROBES}
    previous = 1
    for cycle in range(cycles):
        trip = trip_down if cycle >= down.start else trip_up
        decision = int(skews[cycle] < trip)
        tap0 = source0[cycle] + TAP_DELAY_PS * 1e-12
        tap6 = tap0 + (skews[cycle] + kick_ps * previous) * 1e-12
        window = (t >= starts[cycle]) & (t < starts[cycle] + pdramp.PERIOD_NS * 1e-9)
        data["tap0"][window] = edge(t[window], tap0) - edge(t[window], tap0 + 2e-9)
        data["tap6"][window] = edge(t[window], tap6) - edge(t[window], tap6 + 2e-9)
        delay = 400e-12 if cycle == slow else 150e-12
        split = edge(t[window], tap0 + delay) - edge(t[window], tap0 + 1.9e-9)
        data["sn" if decision else "rn"][window] = VDD - split
        data["rn" if decision else "sn"][window] = VDD
        settled = t[window] >= tap0 + 200e-12
        data["q"][window] = np.where(settled, decision, previous) * VDD
        data["qb"][window] = VDD - data["q"][window]
        previous = decision
    data["time"] = t
    return data, offsets, up, down


@pytest.mark.parametrize("trip_up, trip_down", [(0.3, -0.4), (-0.4, 0.3)])
def test_analyse_synthetic_ramp(trip_up, trip_down):
    data, offsets, up, down = synthetic(2.0 + trip_up, 2.0 + trip_down, 2.0)
    result, decisions, tap_skews = pdramp.analyse(data, VDD, 2.0, offsets, up, down)
    assert result["hysteresis_ps"] == pytest.approx(trip_up - trip_down, abs=0.26)
    assert result["tap_trip_up_ps"] == pytest.approx(result["trip_up_ps"], abs=0.05)
    assert result["kickback_tap0_ps"] == pytest.approx(0.0, abs=0.02)
    assert result["kickback_tap6_ps"] == pytest.approx(0.0, abs=0.02)
    assert result["resolve_typical_ns"] == pytest.approx(0.15, abs=0.01)
    assert tap_skews[up][0] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("slow", [5, 20])
def test_analyse_reports_the_slowest_decision(slow):
    data, offsets, up, down = synthetic(2.1, 1.9, 2.0, slow=slow)
    result, _, _ = pdramp.analyse(data, VDD, 2.0, offsets, up, down)
    assert result["resolve_max_ns"] == pytest.approx(0.4, abs=0.01)
    assert result["resolve_typical_ns"] == pytest.approx(0.15, abs=0.01)


def test_analyse_finds_kickback():
    data, offsets, up, down = synthetic(2.1, 1.9, 2.0, kick_ps=1.5)
    result, _, _ = pdramp.analyse(data, VDD, 2.0, offsets, up, down)
    assert result["kickback_tap6_ps"] == pytest.approx(1.5, abs=0.05)
    assert result["kickback_tap0_ps"] == pytest.approx(0.0, abs=0.02)


def test_analyse_fails_on_an_undecided_latch():
    data, offsets, up, down = synthetic(2.1, 1.9, 2.0)
    data["q"][:] = VDD / 2
    data["qb"][:] = VDD / 2
    with pytest.raises(RuntimeError, match="undecided"):
        pdramp.analyse(data, VDD, 2.0, offsets, up, down)


def test_analyse_fails_on_a_missing_edge():
    data, offsets, up, down = synthetic(2.1, 1.9, 2.0)
    data["tap6"][data["time"] > 20e-9] = 0.0
    with pytest.raises(RuntimeError, match="edges"):
        pdramp.analyse(data, VDD, 2.0, offsets, up, down)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pdramp.waves.read_wrdata(tmp_path / "ramp.txt", names=pdramp.PROBES)


def test_deck_loads_both_taps_and_ramps_tap6():
    offsets, _, _ = pdramp.schedule(1.0, 0.5)
    text = pdramp.deck("header.sp", "cells.sp", VDD, 12, offsets, -2.5)
    for tap in ("t0", "t6"):
        assert f" {tap} 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 vdd " in text
        assert any(line.split()[1] == tap and line.endswith("combiner") for line in text.splitlines()
                   if line.startswith("x"))
    assert re.search(r"^xpd .* 0 0 vdd vdd 0 q qb vdd 0 bbpd$", text, re.M)
    times = [float(value) for value in re.findall(r"\{(\S+)\+centre\}", text)]
    assert len(times) == 4 * offsets.size
    assert np.all(np.diff(times) > 0)
    assert ".param centre=-2.5000p" in text
    rises = np.array(times[0::4]) - (pdramp.EDGE_NS + pdramp.PERIOD_NS * np.arange(offsets.size)) * 1e-9
    assert rises * 1e12 == pytest.approx(offsets, abs=1e-3)


def loop_waves(skews, decisions, codes, high_ns):
    """Loop waves with tap6 at the given skew of every tap0 edge, a core clock taking q every fourth edge."""
    period = pdramp.PERIOD_NS * 1e-9
    count = len(skews)
    t = np.arange(0.0, (count + 1) * period, 2e-12)
    data = {name: np.zeros_like(t) for name in ("ref", "out", "lock", "vdd", "isup")}
    data["time"] = t
    data["tap0"] = np.zeros_like(t)
    data["tap6"] = np.zeros_like(t)
    data["clk_core"] = np.zeros_like(t)
    data["q"] = np.zeros_like(t)
    data["fine_sum"] = np.zeros_like(t)
    for cycle in range(count):
        start = (cycle + 0.5) * period
        window = (t >= start - period / 4) & (t < start + 3 * period / 4)
        data["tap0"][window] = edge(t[window], start) - edge(t[window], start + period / 2)
        data["tap6"][window] = edge(t[window], start + skews[cycle] * 1e-12) - edge(t[window], start + period / 2)
        data["q"][(t >= start + 0.5e-9) & (t < start + period + 0.5e-9)] = decisions[cycle] * VDD
        data["fine_sum"][t >= start - 1e-9] = codes[cycle]
        if cycle % 4 == 3:
            data["clk_core"] += edge(t, start + 2.4e-9) - edge(t, start + 2.4e-9 + high_ns * 1e-9)
    return data


def test_loop_report_known_answer():
    # sampled skews: 290 up -5.5, 291 up -3.0, 290 down -4.5, 289 down -4.0, 288 down -6.0, 289 up -6.5
    sums = [289, 290, 291, 290, 289, 288, 289]
    last = [-6.0, -5.5, -3.0, -4.5, -4.0, -6.0, -6.5]
    skews, decisions, codes = [], [], []
    for code, sample in zip(sums, last):
        skews += [-8.0, -12.0, -10.0, sample]
        decisions += [1, 1, 1, int(sample < -5.0)]
        codes += [code] * 4
    data = loop_waves(skews, decisions, codes, 4.1)
    rows = pdramp.loop_cycles(data, VDD, pdramp.PERIOD_NS * 1e-9, 0.0, 1.0)
    assert [row[1] for row in rows] == pytest.approx(skews, abs=0.01)
    table = pdramp.core_cycles(rows)
    assert [row["fine_sum"] for row in table] == sums[1:]
    assert [row["step"] for row in table] == [1, 1, -1, -1, -1, 1]
    band = pdramp.dead_band(table)
    assert band["trip_low_ps"] == pytest.approx(-5.5, abs=0.01)
    assert band["trip_high_ps"] == pytest.approx(-4.5, abs=0.01)
    assert band["direction_gap_ps"][290] == pytest.approx(1.0, abs=0.01)
    assert band["direction_gap_ps"][289] == pytest.approx(2.5, abs=0.01)
    assert pdramp.high_time(data["time"], data["clk_core"], VDD) == pytest.approx(4.1e-9, abs=5e-12)
    assert pdramp.followed(table) == (5, 5)
    table[2]["step"] = 1
    assert pdramp.followed(table) == (4, 5)


def test_dead_band_needs_both_decisions():
    table = [{"fine_sum": 290, "step": 1, "skews": [-6.0], "decisions": [1]}]
    with pytest.raises(RuntimeError):
        pdramp.dead_band(table)


def test_loop_waves_without_core_clock_fail():
    data = loop_waves([-5.0] * 12, [1] * 12, [290] * 12, 4.1)
    data["clk_core"][:] = 0.0
    with pytest.raises(RuntimeError):
        pdramp.loop_cycles(data, VDD, pdramp.PERIOD_NS * 1e-9, 0.0, 1.0)


def test_loop_report_fails_on_a_missing_file(tmp_path, capsys):
    assert pdramp.loop_report(tmp_path / "waves.txt", "tt", (0.0, 100.0)) == 1
    assert "no wrdata file" in capsys.readouterr().err


def test_parse_race_known_answer():
    assert pdramp.parse_race("race_bracket 5.859E-12 6.055E-12\n", 25.0) == pytest.approx(5.957)
    assert pdramp.parse_race("race_bracket -6.055E-12 -5.859E-12\n", 25.0) == pytest.approx(-5.957)


@pytest.mark.parametrize("log", [
    "",
    "race_bracket x y\n",
    "race_undecided\nrace_bracket 5.8E-12 6.0E-12\n",
    "race_bracket 2.48E-11 2.5E-11\n",
    "race_bracket -2.5E-11 -2.48E-11\n",
])
def test_parse_race_fails_on_a_bad_log(log):
    with pytest.raises((RuntimeError, ValueError)):
        pdramp.parse_race(log, 25.0)


def test_race_deck_bisects_from_the_operating_point():
    text = pdramp.deck("header.sp", "cells.sp", VDD, 16, np.zeros(1), 0.0,
                       control=pdramp.race_control(VDD, 8, 25.0))
    assert "alterparam centre = $&mid" in text and "reset\n  run" in text
    assert "while race < 8" in text and "wrdata" not in text
    assert re.search(r"^\.tran 10p 2\.450n$", text, re.M)


def pwl_level(text, bit, time_ns):
    """Level of trim bit `bit` at time_ns from the sweep deck's PWL source."""
    found = re.search(rf"^vk{bit} k{bit} 0 pwl\((.*)\)$", text, re.M)
    words = found[1].split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    levels = [float(word) for word in words[1::2]]
    return float(np.interp(time_ns, times, levels))


def test_sweep_deck_steps_the_code_once_a_cycle():
    codes = pdramp.sweep_codes()
    assert codes[:pdramp.SETTLE_CYCLES] == [0] * pdramp.SETTLE_CYCLES
    assert codes[pdramp.SETTLE_CYCLES:] == list(range(pdramp.CODES))
    text = pdramp.sweep_deck("header.sp", "cells.sp", VDD, codes)
    assert re.search(r"^xpd .* k0 k1 k2 k3 k4 q qb vdd 0 bbpd$", text, re.M)
    for cycle in (0, 3, 14, 19, 33):
        # the code read at the cycle's rising edge
        at = pdramp.EDGE_NS + cycle * pdramp.PERIOD_NS + 0.2
        read = sum(int(pwl_level(text, bit, at) > VDD / 2) << bit for bit in range(5))
        assert read == codes[cycle]


def sweep_waves(delays_ps):
    period = pdramp.PERIOD_NS * 1e-9
    t = np.arange(0.0, (len(delays_ps) + 0.5) * period, 1e-12)
    data = {"time": t, "tap0": np.zeros_like(t), "clk": np.zeros_like(t)}
    for cycle, delay in enumerate(delays_ps):
        start = (pdramp.EDGE_NS + 0.3) * 1e-9 + cycle * period
        window = (t >= start - 0.5e-9) & (t < start + period - 0.5e-9)
        data["tap0"][window] = edge(t[window], start) - edge(t[window], start + 2e-9)
        data["clk"][window] = edge(t[window], start + delay * 1e-12) - edge(t[window], start + 2.5e-9)
    return data


def test_code_sweep_known_steps():
    codes = pdramp.sweep_codes()
    # 2.5 ps a code with one short step of 1.0 ps into code 9
    delays = [300.0 + 2.5 * code - (1.5 if code >= 9 else 0.0) for code in codes]
    found = pdramp.code_delays(sweep_waves(delays), VDD, codes)
    assert found[0] == pytest.approx(300.0, abs=0.05)
    result = pdramp.steps(found)
    assert result["step_min_ps"] == pytest.approx(1.0, abs=0.05)
    assert result["step_min_code"] == 9
    assert result["step_max_ps"] == pytest.approx(2.5, abs=0.05)
    assert result["range_ps"] == pytest.approx(31 * 2.5 - 1.5, abs=0.05)


@pytest.mark.parametrize("flat", [1, 16, 31])
def test_code_sweep_fails_where_a_code_adds_no_delay(flat):
    delays = {code: 2.5 * code - (3.0 if code >= flat else 0.0) for code in range(pdramp.CODES)}
    with pytest.raises(RuntimeError, match=f"codes \\[{flat}\\]"):
        pdramp.steps(delays)


def test_code_sweep_fails_on_a_missing_code_or_edge():
    delays = {code: 2.5 * code for code in range(pdramp.CODES - 1)}
    with pytest.raises(RuntimeError, match="instead of"):
        pdramp.steps(delays)
    codes = pdramp.sweep_codes()
    data = sweep_waves([300.0] * len(codes))
    data["clk"][data["time"] > 50e-9] = 0.0
    with pytest.raises(RuntimeError, match="edges"):
        pdramp.code_delays(data, VDD, codes)
