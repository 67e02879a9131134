import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import line  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS = 1e-9
PS = 1e-12


# filter

def test_filter_scaled_to_three_segments():
    lines = line.filter_lines(3, CASES / "line_filter.spice")
    assert lines[0].split()[:3] == ["xrfilter0", "vdd", "vfilter1"]
    assert lines[1].split()[:3] == ["xrfilter1", "vfilter1", "vline"]
    assert all("sky130_fd_pr__res_generic_po w=20 l=10" in text for text in lines[:2])
    assert lines[2].split()[:5] == ["xcfilter", "0", "vline", "0", "0"]
    assert lines[2].endswith("m=1200")


def test_filter_for_every_segment_is_the_line_own():
    lines = line.filter_lines(6, CASES / "line_filter.spice")
    assert lines[0].split()[:3] == ["xrfilter0", "vdd", "vline"]
    assert lines[1].endswith("m=2400")


def test_filter_of_the_project_reads():
    assert len(line.filter_lines(3)) == 3


@pytest.mark.parametrize("segments", [4, 0, 12])
def test_filter_share_must_divide_the_line(segments):
    with pytest.raises(ValueError):
        line.filter_lines(segments, CASES / "line_filter.spice")


@pytest.mark.parametrize("case", ["line_filter_no_capacitor.spice", "line_filter_odd_multiplier.spice",
                                  "line_filter_wrong_nodes.spice"])
def test_garbled_filter_fails(case):
    with pytest.raises(ValueError):
        line.filter_lines(3, CASES / case)


# charge

def test_charge_of_a_known_pulse():
    t = np.linspace(0, 10 * NS, 1001)
    current = np.where((t >= 2 * NS) & (t < 4 * NS), 1e-3, 0.0)
    assert line.charge(t, current, 1 * NS, 5 * NS) == pytest.approx(2e-12, rel=2e-3)
    assert line.charge(t, current, 3 * NS, 5 * NS) == pytest.approx(1e-12, rel=2e-3)


def test_charge_outside_the_record_fails():
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(ValueError):
        line.charge(t, np.ones_like(t), 5 * NS, 11 * NS)
    with pytest.raises(ValueError):
        line.charge(t, np.ones_like(t), 5 * NS, 4 * NS)


def test_edge_charge_takes_the_edge_after_the_time():
    t = np.linspace(0, 10 * NS, 10001)
    current = np.where((t >= 2 * NS) & (t < 2.5 * NS), 1e-3, 0.0) + np.where((t >= 6 * NS) & (t < 6.5 * NS), 2e-3, 0.0)
    tap_in = (np.array([2.1 * NS, 6.1 * NS]), np.array([4 * NS]))
    tap_out = (np.array([2.3 * NS, 6.3 * NS]), np.array([4.5 * NS]))
    first, edge = line.edge_charge(t, current, tap_in, tap_out, 0, rising=True)
    second, later = line.edge_charge(t, current, tap_in, tap_out, 3 * NS, rising=True)
    assert (edge, later) == (2.1 * NS, 6.1 * NS)
    # window from 2.05 to 2.55 ns holds the whole first pulse, 2.05 to 2.55 - 2.0 to 2.5 overlap 0.45 ns
    assert first == pytest.approx(1e-3 * 0.45 * NS, rel=1e-2)
    assert second == pytest.approx(2e-3 * 0.45 * NS, rel=1e-2)
    with pytest.raises(ValueError):
        line.edge_charge(t, current, tap_in, tap_out, 7 * NS, rising=True)


# settling

def test_settled_value_of_a_geometric_approach():
    means = 1.70 - 0.02 * (1 - 0.6 ** np.arange(7))
    assert line.settled_value(means, 3) == pytest.approx(1.68, abs=1e-9)
    rising = 1.68 + 0.004 * 0.5 ** np.arange(5)
    assert line.settled_value(rising, 1) == pytest.approx(1.68, abs=1e-9)


def test_settled_value_of_a_flat_rail_is_its_last():
    means = [1.69, 1.69001, 1.68999, 1.69002]
    assert line.settled_value(means, 1) == pytest.approx(1.69002)


@pytest.mark.parametrize("means", [[1.70, 1.69, 1.70, 1.69, 1.70], [1.70, 1.699, 1.697, 1.693, 1.685], [1.7, 1.69]])
def test_rail_that_does_not_settle_fails(means):
    with pytest.raises(ValueError):
        line.settled_value(means, 1 if len(means) > 2 else 0)


# rail run figures

def rail_case(levels, delays, code=(0, 12)):
    """A rail schedule and records with one rail level and one delay a cycle."""
    schedule = line.rail_schedule(code, 600 * PS)
    cycles = len(schedule.starts) - 1
    levels = list(levels) + [levels[-1]] * (cycles - len(levels))
    t, rail = [0.0], [levels[0]]
    for k, level in enumerate(levels):
        start = schedule.starts[1 + k]
        t += [start + 1e-12, start + schedule.periods[-1] - 1e-12]
        rail += [level, level]
    edges = [start + 700 * PS for start in schedule.starts]
    delays = list(delays)
    delays = [600 * PS] * (len(edges) - len(delays)) + delays
    records = {line.TABLE_SEGMENT: [(edge, code, delay) for edge, delay in zip(edges, delays)]}
    return schedule, records, np.array(t), np.array(rail), code


def test_rail_figures_known_answer():
    schedule, records, t, rail, code = rail_case([1.7, 1.69, 1.6851, 1.6850, 1.6850, 1.6850, 1.6850],
                                                 [590 * PS, 594 * PS])
    result = line.rail_figures(schedule, records, t, rail, code)
    assert result["delay"] == pytest.approx(592 * PS)
    assert result["rail"] == pytest.approx(1.6850, abs=2e-6)
    assert result["hold"] < 1e-4


@pytest.mark.parametrize("held", [(1.6850, 1.6838), (1.6838, 1.6850)])
def test_rail_far_from_its_level_fails_in_either_order(held):
    levels = [1.6850] * (len(line.rail_schedule((0, 12), 600 * PS).starts) - 3) + list(held)
    schedule, records, t, rail, code = rail_case(levels, [600 * PS, 600 * PS])
    with pytest.raises((RuntimeError, ValueError)):
        line.rail_figures(schedule, records, t, rail, code)


@pytest.mark.parametrize("held", [(1.6850, 1.6854), (1.6854, 1.6850), (1.6846, 1.6850)])
def test_rail_hold_is_the_worst_cycle_in_either_order(held):
    assert line.rail_hold(held, 1.6850) == pytest.approx(0.4e-3)


def test_rail_hold_without_cycles_fails():
    with pytest.raises(ValueError):
        line.rail_hold([], 1.685)
    with pytest.raises(ValueError):
        line.rail_hold([1.685, float("nan")], 1.685)


def test_rail_approach_from_either_side_holds_alike():
    cycles = len(line.rail_schedule((0, 12), 600 * PS).starts) - 1
    holds = []
    for sign in (1, -1):
        levels = 1.685 + sign * 4e-3 * 0.5 ** np.arange(cycles)
        schedule, records, t, rail, code = rail_case(levels, [600 * PS, 600 * PS])
        result = line.rail_figures(schedule, records, t, rail, code)
        assert result["settled"] == pytest.approx(1.685, abs=1e-7)
        holds.append(result["hold"])
    assert holds[0] == pytest.approx(holds[1])
    assert holds[0] == pytest.approx(4e-3 * 0.5 ** (cycles - 2), rel=1e-3)


def test_rail_run_without_the_code_fails():
    schedule, records, t, rail, code = rail_case([1.685], [600 * PS, 600 * PS])
    records[line.TABLE_SEGMENT][-1] = (records[line.TABLE_SEGMENT][-1][0], line.UNKNOWN, 600 * PS)
    with pytest.raises(RuntimeError):
        line.rail_figures(schedule, records, t, rail, code)


def test_rail_schedule_runs_at_the_line_period():
    schedule = line.rail_schedule((15, 115), 1.86 * NS)
    assert schedule.periods[-1] == pytest.approx(6 * 1.86 * NS)
    assert schedule.highs[-1] == pytest.approx(3 * 1.86 * NS)
    assert len(schedule.periods) - 1 >= line.RAIL_MIN_CYCLES
    # a short code at ff cannot load in a line-rate cycle, so its first cycle is stretched
    short = line.rail_schedule((0, 12), 350 * PS)
    assert short.highs[0] - 350 * PS >= line.MIN_LOAD
    assert short.periods[1] == pytest.approx(6 * 350 * PS)


# files

@pytest.mark.parametrize("case", ["wrdata_nan.txt", "wrdata_header_only.txt", "wrdata_text_field.txt",
                                  "wrdata_time_backwards.txt", "missing.txt"])
def test_garbled_rail_file_fails(case):
    with pytest.raises((RuntimeError, OSError)):
        line.read_rail(CASES / case)


def test_rail_file_reads(tmp_path):
    path = tmp_path / "rail.txt"
    t = np.arange(20) * NS
    np.savetxt(path, np.column_stack([t, 1.69 + 0 * t]), header="time v(vline)", comments="")
    times, rail = line.read_rail(path)
    assert times[-1] == pytest.approx(19 * NS)
    assert np.allclose(rail, 1.69)


def test_rail_deck_feeds_the_segments_through_the_filter_alone():
    schedule = line.rail_schedule((0, 12), 600 * PS)
    text = line.deck(CASES / "line_filter.spice", CASES / "line_filter.spice", 1.71, schedule, filtered=1.695)
    lines = [row.split() for row in text.splitlines() if row and not row.startswith(("*", "."))]
    segments = [words for words in lines if words[0].startswith("xs")]
    assert len(segments) == 3 and all(words[-3] == "vline" for words in segments)
    # every segment, the next one too, on the measured code
    assert segments[2][4:15] == segments[1][4:15]
    touching = [words[0] for words in lines if "vline" in words[1:3] or "vline" in words[1:5] and words[0].startswith("x")]
    assert not [name for name in touching if name[0] in "vbegfh"]
    assert sorted(name for name in touching if not name.startswith("xs")) == ["xcfilter", "xrfilter1"]
    assert ".ic v(vline)=1.695" in text


def test_table_deck_keeps_the_main_rail():
    schedule = line.table_schedule([(0, 0), (0, 127)])
    text = line.deck(CASES / "line_filter.spice", CASES / "line_filter.spice", 1.71, schedule)
    assert "vline" not in text and ".ic" not in text


# start of the rail from the table transient

def table_run(folder, probe=20e-3 / 30, pulse=1e-3):
    """Waves and currents of a table transient whose measured segment draws `pulse` for 0.2 ns at
    every input edge and whose resistor probe carries `probe`."""
    schedule = line.table_schedule([(0, 12), (15, 115)])
    t = np.arange(0, schedule.stop, 5 * PS)
    tap1 = np.zeros_like(t)
    current = np.zeros_like(t)
    for start, high in zip(schedule.starts, schedule.highs):
        rise, fall = start + 1 * NS, start + high + 0.5 * NS
        tap1[(t >= rise) & (t < fall)] = 1.71
        for edge in (rise, fall):
            current[(t >= edge) & (t < edge + 0.2 * NS)] = pulse
    tap2 = np.interp(t - 0.6 * NS, t, tap1, left=0)
    np.savetxt(folder / "waves.txt", np.column_stack([t, tap1, tap1, tap2]), header="time tap0 tap1 tap2", comments="")
    np.savetxt(folder / "supply.txt", np.column_stack([t, current, current, current, np.full_like(t, probe)]),
               header="time i0 i1 i2 probe", comments="")
    return schedule


def test_rail_start_known_answer(tmp_path):
    schedule = table_run(tmp_path)
    table = {(0, 12): 0.6 * NS, (15, 115): 1.2 * NS}
    starts, resistance = line.rail_starts(tmp_path, schedule, table, 1.71, [(0, 12), (15, 115)])
    assert resistance == pytest.approx(30)
    # two edges of 0.2 pC a cycle over the table delay, through 30 ohm
    assert 1.71 - starts[0, 12] == pytest.approx(30 * 0.4e-12 / 0.6e-9, rel=0.03)
    assert 1.71 - starts[15, 115] == pytest.approx(30 * 0.4e-12 / 1.2e-9, rel=0.03)


def test_rail_start_skips_a_code_the_table_lacks(tmp_path):
    schedule = table_run(tmp_path)
    starts, _ = line.rail_starts(tmp_path, schedule, {(0, 12): 0.6 * NS}, 1.71, [(0, 12), (15, 115)])
    assert list(starts) == [(0, 12)]


def test_rail_start_without_probe_current_fails(tmp_path):
    schedule = table_run(tmp_path, probe=0.0)
    with pytest.raises(RuntimeError):
        line.rail_starts(tmp_path, schedule, {(0, 12): 0.6 * NS}, 1.71, [(0, 12)])


@pytest.mark.parametrize("case", ["wrdata_nan.txt", "wrdata_header_only.txt"])
def test_rail_start_with_garbled_currents_fails(tmp_path, case):
    schedule = table_run(tmp_path)
    (tmp_path / "supply.txt").write_text((CASES / case).read_text())
    with pytest.raises((RuntimeError, ValueError)):
        line.rail_starts(tmp_path, schedule, {(0, 12): 0.6 * NS}, 1.71, [(0, 12)])
