import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, fit  # noqa: E402

PS = 1e-12
RACE = {"pd_trim": 12, "trip_code0_ps": -16.0, "trip_before_ps": 6.0, "trip_after_ps": 0.5}
# the cases below are worked for a guard of 12 codes
CASE_GUARD = 12


@pytest.fixture(autouse=True)
def case_guard(monkeypatch):
    monkeypatch.setattr(fit, "GUARD", CASE_GUARD)
    monkeypatch.setattr(blocks.prior, "GUARD", CASE_GUARD)


def true_delay(bend):
    """Segment delay with a 55 ps coarse step, a 1.1 ps LSB and `bend` added from coarse 5 up."""
    return lambda code: 600 * PS + 55 * PS * code[0] + bend * (code[0] >= 5) + 1.1 * PS * code[1]


class FakeSweep:
    def __init__(self, delay, drop=()):
        self.delay, self.drop, self.calls, self.supplies = delay, set(drop), [], []

    def __call__(self, header, netlist, folder, codes, segment_supply=None, corner=None):
        self.calls.append(list(codes))
        self.supplies.append(segment_supply)
        return {code: self.delay(code) for code in codes if code not in self.drop}


def measure(monkeypatch, sweep, period, **options):
    monkeypatch.setattr(blocks, "sweep", sweep)
    return blocks.measure("header.sp", "netlist.sp", "/nonexistent", period, race=RACE, **options)


def test_two_transients_when_the_estimate_holds(monkeypatch):
    # the guard code adds 13.2 ps, so coarse 3 (778.2 ps) is the last below 790 ps, and (4, 0)
    # is known from the estimate
    sweep = FakeSweep(true_delay(0.0))
    result = measure(monkeypatch, sweep, 6 * 790 * PS)
    assert sweep.calls[0] == fit.estimate_codes()
    assert len(sweep.calls) == 2
    assert set(sweep.calls[1]) == {(3, 0), (3, 15), (3, 16), (3, 32), (3, 64)}
    line = result["line"]
    assert line["fine_coarse"] == 3
    assert fit.segment_delay(line, 3, 40) == pytest.approx(true_delay(0.0)((3, 40)), abs=1e-18)
    assert result["detector"]["step"] == pytest.approx(1.375 * PS)


def test_a_wrong_estimate_is_measured_again(monkeypatch):
    # code 5 is 20 ps longer than the slope of code 4 says, so the search ends at 4, not 5
    sweep = FakeSweep(true_delay(20 * PS))
    result = measure(monkeypatch, sweep, 6 * 890 * PS)
    assert [call[0] for call in sweep.calls[1:]] == [(5, 0), (4, 15)]
    assert result["line"]["fine_coarse"] == 4
    assert fit.search_coarse(result["line"], 6 * 890 * PS, fit.GUARD) == 4


def test_given_coarse_code_is_kept(monkeypatch):
    sweep = FakeSweep(true_delay(0.0))
    result = measure(monkeypatch, sweep, 6 * 790 * PS, coarse=6)
    assert len(sweep.calls) == 2
    assert result["line"]["fine_coarse"] == 6


def test_missing_delay_fails(monkeypatch):
    sweep = FakeSweep(true_delay(0.0), drop=[(3, 32)])
    with pytest.raises(RuntimeError, match="no delay"):
        measure(monkeypatch, sweep, 6 * 790 * PS)


def test_missing_estimate_fails(monkeypatch):
    sweep = FakeSweep(true_delay(0.0), drop=[(0, 127)])
    with pytest.raises(RuntimeError, match="estimate"):
        measure(monkeypatch, sweep, 6 * 790 * PS)


def test_segment_supply_reaches_every_sweep(monkeypatch):
    sweep = FakeSweep(true_delay(0.0))
    measure(monkeypatch, sweep, 6 * 790 * PS, segment_supply=1.788)
    assert len(sweep.supplies) == 2
    assert sweep.supplies == [1.788, 1.788]
    sweep = FakeSweep(true_delay(0.0))
    measure(monkeypatch, sweep, 6 * 790 * PS)
    assert sweep.supplies == [None, None]


def guard_prior(monkeypatch, delay):
    ladder = [delay((c, fit.GUARD)) * 1e12 for c in range(2, 9)]
    monkeypatch.setattr(blocks.prior, "GUARD_DELAYS", {"test": (2, ladder)})


def test_one_transient_when_the_prior_holds(monkeypatch):
    guard_prior(monkeypatch, true_delay(0.0))
    sweep = FakeSweep(true_delay(0.0))
    result = measure(monkeypatch, sweep, 6 * 790 * PS, corner="test")
    assert sweep.calls == [[(0, 0), (3, 0), (4, 0), (3, 15), (3, 16), (3, 32), (3, 64)]]
    assert result["line"]["fine_coarse"] == 3
    assert fit.segment_delay(result["line"], 3, 40) == pytest.approx(true_delay(0.0)((3, 40)), abs=1e-18)


@pytest.mark.parametrize("bend, period, end", [(-50 * PS, 790, 3), (20 * PS, 835, 4)])
def test_a_wrong_prior_is_measured_again(monkeypatch, bend, period, end):
    # the prior's line is off from coarse 3 up, so its guess is one code above or below the end
    guard_prior(monkeypatch, lambda code: true_delay(0.0)(code) + bend * (code[0] >= 3))
    sweep = FakeSweep(true_delay(0.0))
    result = measure(monkeypatch, sweep, 6 * period * PS, corner="test")
    assert len(sweep.calls) == 2
    assert sweep.calls[1][-1] == (end, 64)
    assert not set(sweep.calls[0]) & set(sweep.calls[1])
    assert result["line"]["fine_coarse"] == end


def test_unknown_corner_runs_the_estimate(monkeypatch):
    sweep = FakeSweep(true_delay(0.0))
    measure(monkeypatch, sweep, 6 * 790 * PS, corner="nonexistent")
    assert sweep.calls[0] == fit.estimate_codes()


def test_missing_delay_after_a_prior_fails(monkeypatch):
    guard_prior(monkeypatch, true_delay(0.0))
    sweep = FakeSweep(true_delay(0.0), drop=[(0, 0)])
    with pytest.raises(RuntimeError, match="no delay"):
        measure(monkeypatch, sweep, 6 * 790 * PS, corner="test")


@pytest.mark.parametrize("first, period, guess", [(0, 790, 3), (0, 700, 1), (0, 620, 0), (0, 560, 0), (2, 560, None),
                                                  (0, 1200, None), (11, 1200, 15), (11, 700, 12)])
def test_end_guess(monkeypatch, first, period, guess):
    monkeypatch.setattr(blocks.prior, "GUARD_DELAYS", {"test": (first, [600.0, 655.0, 710.0, 765.0, 820.0])})
    assert blocks.prior.end_guess("test", 6 * period * PS) == guess
    assert blocks.prior.end_guess("other", 6 * period * PS) is None


def test_slots_follow_the_bound():
    bounds = {(0, 0): 400 * PS, (5, 64): 900 * PS}
    schedule = blocks.table_schedule([(0, 0), (5, 64)], bounds.get)
    room = blocks.line.LOAD_ROOM + blocks.line.FALL_ROOM
    assert schedule.periods[0] == blocks.line.TABLE_PERIOD
    assert schedule.periods[1:] == pytest.approx([800 * PS + room, 800 * PS + room, 1800 * PS + room])
    assert schedule.highs[3] == pytest.approx(900 * PS + blocks.line.LOAD_ROOM)
    assert schedule.codes[blocks.line.TABLE_SEGMENT] == [(0, 0), (0, 0), (0, 0), (5, 64)]


def test_sized_sweep_measures_unloaded_codes_again(monkeypatch):
    monkeypatch.setattr(blocks.prior, "GUARD_DELAYS", {"test": (2, [555.0, 610.0])})
    schedules, again = [], []
    monkeypatch.setattr(blocks.line, "simulate", lambda *args, **options: schedules.append(args[3]))
    monkeypatch.setattr(blocks.line, "table_from", lambda records, codes, complete: {(0, 0): 1.0, (3, 0): 2.0})
    monkeypatch.setattr(blocks.line, "sweep", lambda h, n, f, codes, segment_supply=None:
                        again.append(codes) or {code: 3.0 for code in codes})
    table = blocks.sweep("h", "n", "/nonexistent", [(0, 0), (3, 0), (3, 64), (3, 0)], corner="test")
    assert table == {(0, 0): 1.0, (3, 0): 2.0, (3, 64): 3.0}
    assert again == [[(3, 64)]]
    # coarse 3 at fine 64 is sized from the prior, coarse 0 from the line bench's own bound
    room = blocks.line.LOAD_ROOM + blocks.line.FALL_ROOM
    assert schedules[0].periods[-1] == pytest.approx(2 * 1.2 * (610 + 2 * 52) * PS + room)
    assert schedules[0].periods[1] == pytest.approx(2 * blocks.line.delay_bound((0, 0)) + room)


def test_sweep_without_prior_is_the_line_bench(monkeypatch):
    calls = []
    monkeypatch.setattr(blocks.line, "sweep", lambda h, n, f, codes, segment_supply=None: calls.append(codes) or {})
    blocks.sweep("h", "n", "/nonexistent", [(0, 0)], corner="other")
    assert calls == [[(0, 0)]]


def test_figures_leave_out_a_residual_that_was_not_raced(monkeypatch):
    guard_prior(monkeypatch, true_delay(0.0))
    result = measure(monkeypatch, FakeSweep(true_delay(0.0)), 6 * 790 * PS, corner="test")
    assert blocks.figures(result)["trim_residual_ps"] == pytest.approx(0.5 - (-16.0 + 1.375 * 12))
    result["detector"]["trim_residual"] = None
    values = blocks.figures(result)
    assert "trim_residual_ps" not in values
    assert values["trim_step_ps"] == pytest.approx(1.375)
    assert values["fine_coarse"] == 3
