import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import powerup  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
RAIL = 1.78
DELAY = 0.62e-9
EXPECTED = 0.61e-9


def levels(code, rail=RAIL):
    bits = powerup.line.code_bits(code)
    return [rail * bit for bit in bits]


def synthetic(stuck=(), delays=None, start=powerup.START_CODE, final=powerup.RESET_CODE):
    """A power-up run: the latches step from start to final when reset is asserted, except the
    stuck segments, which keep start; taps rise one delay apart after every tap0 rise."""
    delays = delays or [DELAY] * powerup.SEGMENTS
    t = np.arange(0, powerup.STOP + 1e-12, 10e-12)
    data = {"time": t}
    launches = powerup.REFERENCE_START + 0.2e-9 + powerup.PERIOD * np.arange(5)
    blocked = min(stuck) if stuck else powerup.SEGMENTS + 1
    for k in range(powerup.SEGMENTS + 1):
        wave = np.zeros_like(t)
        if k < blocked:
            for launch in launches:
                rise = launch + sum(delays[:k])
                wave += VDD * np.clip((t - rise) / 50e-12, 0, 1) * np.clip((rise + 2e-9 - t) / 50e-12, 0, 1)
        data[f"v(xcore.tap{k})"] = wave
    data[f"v({powerup.RAIL})"] = np.full_like(t, RAIL)
    switch = powerup.ASSERT_AT + powerup.EDGE
    for k in range(1, powerup.SEGMENTS + 1):
        after = start if k in stuck else final
        for name, low, high in zip(powerup.BITS, levels(start), levels(after)):
            data[f"v({powerup.latch_node(k, name)})"] = np.where(t < switch, low, high)
    return data


# stored levels

def test_reset_code_reads_back():
    assert powerup.read_code(levels((0, 27)), RAIL, VDD) == (0, 27)
    assert powerup.read_code(levels((15, 127)), RAIL, VDD) == (15, 127)
    assert powerup.read_code(levels((5, 66)), RAIL, VDD) == (5, 66)


def test_a_one_driven_from_the_bus_at_vdd_counts():
    assert powerup.read_code(levels((0, 27), rail=VDD), RAIL, VDD) == (0, 27)


@pytest.mark.parametrize("bit", [0, 3, 4, 10])
def test_a_bit_off_its_rail_reads_no_code(bit):
    stored = levels((0, 27))
    stored[bit] = 0.5 * VDD
    assert powerup.read_code(stored, RAIL, VDD) is None
    stored[bit] = RAIL - 0.06 * VDD
    assert powerup.read_code(stored, RAIL, VDD) is None
    stored[bit] = 0.06 * VDD
    assert powerup.read_code(stored, RAIL, VDD) is None
    stored[bit] = 0.04 * VDD
    assert powerup.read_code(stored, RAIL, VDD) is not None


def test_a_level_far_over_the_supply_reads_no_code():
    stored = levels((0, 27))
    stored[4] = VDD + 0.2
    assert powerup.read_code(stored, RAIL, VDD) is None


@pytest.mark.parametrize("stored", [[0.0] * 10, [0.0] * 12, [0.0] * 10 + [np.nan]])
def test_garbled_levels_fail(stored):
    with pytest.raises(ValueError):
        powerup.read_code(stored, RAIL, VDD)


def test_a_rail_over_the_supply_fails():
    with pytest.raises(ValueError):
        powerup.read_code(levels((0, 27)), VDD + 0.1, VDD)


# figures

def test_every_segment_loaded():
    result = powerup.figures(synthetic(), VDD, EXPECTED)
    assert result["loaded"] == 6
    assert result["final"] == [powerup.RESET_CODE] * 6
    assert result["released"] == [powerup.RESET_CODE] * 6
    assert result["delays"] == pytest.approx([DELAY] * 6, abs=1e-13)
    assert result["delay_error"] == pytest.approx(DELAY - EXPECTED, abs=1e-13)
    assert result["load_time"] == pytest.approx(powerup.EDGE, abs=11e-12)


@pytest.mark.parametrize("segment", [1, 4, 6])
def test_a_segment_left_on_the_long_code_is_not_counted(segment):
    result = powerup.figures(synthetic(stuck=(segment,)), VDD, EXPECTED)
    # the edge stops at the stuck segment, so every later one has no delay either
    assert result["loaded"] == segment - 1
    assert result["final"][segment - 1] == powerup.START_CODE
    assert np.isnan(result["delays"][segment - 1])
    assert np.isnan(result["delay_error"]) and np.isnan(result["load_time"])


def test_a_wrong_code_on_the_latches_is_not_counted():
    result = powerup.figures(synthetic(final=(0, 28)), VDD, EXPECTED)
    assert result["loaded"] == 0


@pytest.mark.parametrize("slow", [0, 5])
def test_a_delay_off_the_table_is_not_counted_in_either_position(slow):
    delays = [DELAY] * 6
    delays[slow] = EXPECTED + 2 * powerup.DELAY_TOLERANCE
    result = powerup.figures(synthetic(delays=delays), VDD, EXPECTED)
    assert result["loaded"] == 5
    assert result["delay_error"] == pytest.approx(2 * powerup.DELAY_TOLERANCE, abs=1e-13)


def test_largest_delay_error_in_both_orders():
    for delays in ([EXPECTED - 20e-12] + [EXPECTED + 5e-12] * 5, [EXPECTED + 5e-12] * 5 + [EXPECTED - 20e-12]):
        result = powerup.figures(synthetic(delays=delays), VDD, EXPECTED)
        assert result["loaded"] == 6
        assert result["delay_error"] == pytest.approx(20e-12, abs=1e-13)


@pytest.mark.parametrize("late", [1, 6])
def test_load_time_is_set_by_the_last_latch_in_either_position(late):
    data = synthetic()
    t = data["time"]
    node = f"v({powerup.latch_node(late, 'cs3')})"
    data[node] = np.where(t < powerup.ASSERT_AT + 3e-9, VDD, 0.0)
    assert powerup.load_time(data, VDD) == pytest.approx(3e-9, abs=11e-12)
    assert powerup.figures(data, VDD, EXPECTED)["loaded"] == 6


def test_a_latch_that_loads_only_after_release_has_no_load_time():
    data = synthetic()
    t = data["time"]
    node = f"v({powerup.latch_node(2, 'fs0')})"
    data[node] = np.where(t < powerup.RELEASE_AT + 1e-9, 0.0, VDD)
    assert np.isnan(powerup.load_time(data, VDD))


def test_a_run_that_did_not_start_on_the_long_code_fails():
    with pytest.raises(ValueError, match="started"):
        powerup.figures(synthetic(start=(0, 27)), VDD, EXPECTED)


def test_a_missing_latch_vector_fails():
    data = synthetic()
    del data[f"v({powerup.latch_node(3, 'fs6')})"]
    with pytest.raises(ValueError, match="no waveform"):
        powerup.figures(data, VDD, EXPECTED)


def test_a_missing_expected_delay_fails():
    with pytest.raises(ValueError):
        powerup.figures(synthetic(), VDD, float("nan"))


def test_a_run_shorter_than_the_release_fails():
    data = synthetic()
    keep = data["time"] < powerup.RELEASE_AT
    with pytest.raises(ValueError, match="outside the run"):
        powerup.figures({name: values[keep] for name, values in data.items()}, VDD, EXPECTED)


def test_a_file_without_the_latch_vectors_fails():
    with pytest.raises(ValueError):
        powerup.read(CASES / "powerup_taps_only.txt")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        powerup.read(tmp_path / "powerup.txt")


# deck

def test_deck_holds_reset_for_two_periods_with_ld_low():
    text = powerup.deck("header.sp", "cells.sp", VDD)
    source = re.search(r"^vrstn rstn 0 pwl\((.*)\)$", text, re.M)
    points = np.array(source[1].split(), float).reshape(-1, 2)
    low = points[points[:, 1] == 0, 0]
    assert low.min() - powerup.EDGE == pytest.approx(powerup.ASSERT_AT)
    assert low.max() - low.min() == pytest.approx(2 * 4e-9 - powerup.EDGE)
    assert points[0, 1] == VDD and points[-1, 1] == VDD
    assert "vld ld 0 0" in text.splitlines()
    assert re.search(r"^xcore ref out clk_core clk_phase q cal ld rstn ", text, re.M)
    assert "pulse(0 {vdd} 1e-09 1e-10 1e-10 1.9e-09 4e-09)" in text


def test_deck_starts_every_latch_on_the_long_code():
    text = powerup.deck("header.sp", "cells.sp", VDD)
    values = dict(re.findall(r"v\((xcore\.xline\.xseg\d\.[cf]s\d)\)=(\S+)", text))
    assert len(values) == 66
    assert all(float(value) == VDD for value in values.values())
    # the buses carry the reset code (0, 27): fine bits 0, 1, 3 and 4
    bus = text.split("\n+ ")[1].split()
    assert bus[:11] == ["0"] * 4 + ["vdd", "vdd", "0", "vdd", "vdd", "0", "0"]
    assert len(bus) == 66


def test_report_prints_one_figure_a_line(capsys):
    result = powerup.figures(synthetic(stuck=(2,)), VDD, EXPECTED)
    result["final"][3] = None
    result["cpu_s"] = 12.0
    powerup.report(result)
    printed = capsys.readouterr()
    figures = dict(row.split(" = ") for row in printed.out.splitlines())
    assert figures["powerup_loaded"] == "1"
    assert figures["powerup_latches_held"] == "5"
    assert float(figures["powerup_segment1_delay_ps"]) == pytest.approx(DELAY * 1e12, abs=0.01)
    assert figures["powerup_segment2_delay_ps"] == "nan"
    assert figures["powerup_delay_error_ps"] == "nan"
    assert "segment 2 latches read (15, 127)" in printed.err and "segment 4 latches read a bit off" in printed.err


def test_latches_and_delay_are_counted_apart():
    delays = [DELAY] * 6
    delays[2] = EXPECTED + 2 * powerup.DELAY_TOLERANCE
    result = powerup.figures(synthetic(delays=delays), VDD, EXPECTED)
    assert (result["loaded"], result["latches_held"]) == (5, 6)
