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

def rail_case(levels, delays, code=(0, 12), schedule=None):
    """A rail schedule and records with one rail level and one delay a cycle."""
    schedule = schedule or line.rail_schedule(code, 600 * PS)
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


# rail run and its restart

def fake_run(tmp_path, monkeypatch, levels_of_run):
    """rail_delay on a stand-in simulator whose n-th run gives the rail levels_of_run[n]."""
    starts = []

    def simulate(header, netlist, folder, schedule, filtered=None, **_):
        starts.append(filtered)
        levels = levels_of_run[len(starts) - 1](len(schedule.starts) - 1)
        _, records, t, rail, _ = rail_case(levels, [590 * PS, 594 * PS], schedule=schedule)
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "rail.txt", np.column_stack([t, rail]), header="time v(vline)", comments="")
        return records

    monkeypatch.setattr(line, "simulate", simulate)
    monkeypatch.setattr(line, "supply", lambda header: 1.71)
    return starts


def test_rail_run_settled_at_once(tmp_path, monkeypatch):
    starts = fake_run(tmp_path, monkeypatch, [lambda n: 1.685 + 0.02 * 0.4 ** np.arange(n)])
    result = line.rail_delay("h", "n", tmp_path, (0, 12), 600 * PS)
    assert result["runs"] == 1 and starts == [0.0]
    assert result["delay"] == pytest.approx(592 * PS)


def test_rail_run_restarts_from_the_extrapolated_level(tmp_path, monkeypatch):
    starts = fake_run(tmp_path, monkeypatch, [lambda n: 1.685 + 0.02 * 0.9 ** np.arange(n) / 0.9 ** n * 0.1,
                                              lambda n: np.full(n, 1.685)])
    result = line.rail_delay("h", "n", tmp_path, (0, 12), 600 * PS)
    assert result["runs"] == 2
    assert starts[1] == pytest.approx(1.685, abs=1e-5)


def test_rail_run_that_never_holds_fails(tmp_path, monkeypatch):
    far = lambda n: 1.685 + 0.02 * 0.85 ** np.arange(n) / 0.85 ** n * 0.2
    fake_run(tmp_path, monkeypatch, [far, far])
    with pytest.raises(RuntimeError):
        line.rail_delay("h", "n", tmp_path, (0, 12), 600 * PS)
