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


def true_delay(bend):
    """Segment delay with a 55 ps coarse step, a 1.1 ps LSB and `bend` added from coarse 5 up."""
    return lambda code: 600 * PS + 55 * PS * code[0] + bend * (code[0] >= 5) + 1.1 * PS * code[1]


class FakeSweep:
    def __init__(self, delay, drop=()):
        self.delay, self.drop, self.calls, self.supplies, self.periods = delay, set(drop), [], [], []

    def __call__(self, header, netlist, folder, codes, period, segment_supply=None, corner=None):
        self.calls.append(list(codes))
        self.supplies.append(segment_supply)
        self.periods.append(period)
        return {code: self.delay(code) for code in codes if code not in self.drop}


DIVIDER = {"toggle1": 170 * PS, "toggle2": 110 * PS, "nor": 80 * PS, "phase": 130 * PS}


def measure(monkeypatch, sweep, period, **options):
    """blocks.measure on fake benches, with no prior to guess the lock coarse code."""
    monkeypatch.setattr(blocks, "sweep", sweep)
    monkeypatch.setattr(blocks.divider, "measure", lambda header, netlist, folder: dict(DIVIDER))
    return blocks.measure("header.sp", "netlist.sp", "/nonexistent", period, race=RACE, **options)


def test_codes_around_the_lock_code_in_one_transient(monkeypatch):
    # the guard code adds 13.2 ps, so coarse 3 (778.2 ps) is the last below 790 ps
    monkeypatch.setattr(blocks, "FIRST_GUESS", 3)
    sweep = FakeSweep(true_delay(0.0))
    result = measure(monkeypatch, sweep, 6 * 790 * PS)
    assert sweep.calls == [fit.lock_codes(3)]
    line = result["line"]
    assert line["fine_coarse"] == 3
    assert fit.segment_delay(line, 3, 40) == pytest.approx(true_delay(0.0)((3, 40)), abs=1e-18)
    assert fit.segment_delay(line, 9, 127) == pytest.approx(true_delay(0.0)((9, 127)), abs=1e-18)
    assert result["detector"]["step"] == pytest.approx(1.375 * PS)
    assert result["divider"] == DIVIDER


def test_a_wrong_guess_moves_the_codes_to_the_search_end(monkeypatch):
    monkeypatch.setattr(blocks, "FIRST_GUESS", 7)
    sweep = FakeSweep(true_delay(0.0))
    result = measure(monkeypatch, sweep, 6 * 790 * PS)
    assert result["line"]["fine_coarse"] == 3
    assert sweep.calls[0] == fit.lock_codes(7)
    assert set(sweep.calls[-1]) <= set(fit.lock_codes(3))
    measured = fit.measured_codes(result["line"])
    assert set(fit.lock_codes(3)) <= set(measured)


def test_the_search_end_sees_a_bend_next_to_the_lock_code(monkeypatch):
    # code 5 is 20 ps longer than the slope of code 4 says, so the search ends at 4, not 5
    monkeypatch.setattr(blocks, "FIRST_GUESS", 4)
    result = measure(monkeypatch, FakeSweep(true_delay(20 * PS)), 6 * 890 * PS)
    assert result["line"]["fine_coarse"] == 4
    assert fit.search_coarse(result["line"], 6 * 890 * PS, fit.GUARD) == 4


def test_given_coarse_code_is_kept(monkeypatch):
    sweep = FakeSweep(true_delay(0.0))
    result = measure(monkeypatch, sweep, 6 * 790 * PS, coarse=6)
    assert sweep.calls == [fit.lock_codes(6)]
    assert result["line"]["fine_coarse"] == 6


def test_span_measures_around_its_middle(monkeypatch):
    monkeypatch.setattr(blocks, "FIRST_GUESS", 3)
    result = measure(monkeypatch, FakeSweep(true_delay(0.0)), 6 * 790 * PS, span=(6 * 700 * PS, 6 * 880 * PS))
    assert result["line"]["fine_coarse"] == 3


@pytest.mark.parametrize("dropped", [(3, 127), (0, 0), (15, 0), (3, 64)])
def test_missing_table_delay_fails(monkeypatch, dropped):
    monkeypatch.setattr(blocks, "FIRST_GUESS", 3)
    with pytest.raises(RuntimeError, match="no delay"):
        measure(monkeypatch, FakeSweep(true_delay(0.0), drop=[dropped]), 6 * 790 * PS)


def test_a_search_that_never_settles_fails(monkeypatch):
    monkeypatch.setattr(blocks, "FIRST_GUESS", 15)
    monkeypatch.setattr(blocks, "CENTRE_ATTEMPTS", 1)
    with pytest.raises(RuntimeError, match="does not settle"):
        measure(monkeypatch, FakeSweep(true_delay(0.0)), 6 * 790 * PS)


def test_segment_supply_reaches_the_table(monkeypatch):
    monkeypatch.setattr(blocks, "FIRST_GUESS", 3)
    sweep = FakeSweep(true_delay(0.0))
    measure(monkeypatch, sweep, 6 * 790 * PS, segment_supply=1.788)
    assert sweep.supplies == [1.788]


def test_table_slots_hold_half_the_modelled_period(monkeypatch):
    monkeypatch.setattr(blocks, "FIRST_GUESS", 3)
    sweep = FakeSweep(true_delay(0.0))
    measure(monkeypatch, sweep, 6 * 790 * PS)
    assert sweep.periods == [pytest.approx(6 * 790 * PS)]
    sweep = FakeSweep(true_delay(0.0))
    measure(monkeypatch, sweep, 6 * 790 * PS, span=(4.4e-9, 5.0e-9), coarse=3)
    assert sweep.periods == [pytest.approx(4.7e-9)]


@pytest.mark.parametrize("order", [1, -1])
def test_slot_before_a_change_holds_both_codes(order):
    # a long code followed by a short one stays high longer, a short one before a long one stays low
    # longer, so the second segment loads for at least LOAD_ROOM either way
    bounds = {(0, 0): 400 * PS, (15, 0): 1500 * PS}
    codes = [(0, 0), (15, 0)][::order]
    schedule = blocks.line.table_schedule(codes, 3e-9, bounds.get)
    now, following = bounds[codes[0]], bounds[codes[1]]
    high, period = schedule.highs[2], schedule.periods[2]
    assert high == pytest.approx(now + blocks.line.LOAD_ROOM + max(0, now - following))
    assert period - high == pytest.approx(1500 * PS + blocks.line.FALL_ROOM)
    # the second segment's load runs from its output rise to the first segment's fall at the next code
    load = high + following - 2 * now
    assert load >= blocks.line.LOAD_ROOM - 1e-15


def test_sized_sweep_measures_unloaded_codes_again(monkeypatch):
    ends = [600.0 + 55 * c for c in range(16)], [740.0 + 55 * c for c in range(16)]
    monkeypatch.setattr(blocks.prior, "LINE_ENDS", {"test": ends})
    schedules, again = [], []
    monkeypatch.setattr(blocks.line, "simulate", lambda *args, **options: schedules.append(args[3]))
    monkeypatch.setattr(blocks.line, "table_from", lambda records, codes, complete: {(0, 0): 1.0, (3, 0): 2.0})
    monkeypatch.setattr(blocks.line, "sweep", lambda h, n, f, codes, segment_supply=None, period=None:
                        again.append((codes, period)) or {code: 3.0 for code in codes})
    table = blocks.sweep("h", "n", "/nonexistent", [(0, 0), (3, 0), (3, 127), (3, 0)], 3e-9, corner="test")
    assert table == {(0, 0): 1.0, (3, 0): 2.0, (3, 127): 3.0}
    assert again == [([(3, 127)], 3e-9)]
    # every slot is high for 1.2 times the prior's delay and a full load, a swapped end would size
    # (3, 127) to 765 ps; the short codes are low for half of 3 ns, the long one for its fall
    assert schedules[0].highs[-1] == pytest.approx(1.2 * 905 * PS + blocks.line.LOAD_ROOM)
    assert schedules[0].periods[-1] - schedules[0].highs[-1] == pytest.approx(1.2 * 905 * PS + blocks.line.FALL_ROOM)
    assert schedules[0].highs[1] == pytest.approx(1.2 * 600 * PS + blocks.line.LOAD_ROOM)
    assert schedules[0].periods[1] - schedules[0].highs[1] == pytest.approx(1.5e-9)
    assert blocks.prior.delay_bound("test", (3, 64)) == pytest.approx(1.2 * (765 + 140 * 64 / 127) * PS)


def test_sized_sweep_runs_from_the_shortest_code(monkeypatch):
    ends = [600.0 + 55 * c for c in range(16)], [740.0 + 55 * c for c in range(16)]
    monkeypatch.setattr(blocks.prior, "LINE_ENDS", {"test": ends})
    schedules = []
    monkeypatch.setattr(blocks.line, "simulate", lambda *args, **options: schedules.append(args[3]))
    monkeypatch.setattr(blocks.line, "table_from", lambda records, codes, complete: {code: 1.0 for code in codes})
    codes = [(0, 0), (15, 0), (3, 127), (3, 0), (2, 127), (3, 64)]
    table = blocks.sweep("h", "n", "/nonexistent", codes, 4e-9, corner="test")
    assert list(table) == codes
    assert schedules[0].codes[blocks.line.TABLE_SEGMENT][2:] == [(0, 0), (3, 0), (3, 64), (2, 127), (3, 127), (15, 0)]


def test_sweep_without_prior_is_the_line_bench(monkeypatch):
    calls = []
    monkeypatch.setattr(blocks.line, "sweep", lambda h, n, f, codes, segment_supply=None, period=None:
                        calls.append((codes, period)) or {})
    blocks.sweep("h", "n", "/nonexistent", [(0, 0)], 5e-9, corner="other")
    assert calls == [([(0, 0)], 5e-9)]


def test_figures_leave_out_a_residual_that_was_not_raced(monkeypatch):
    monkeypatch.setattr(blocks, "FIRST_GUESS", 3)
    result = measure(monkeypatch, FakeSweep(true_delay(0.0)), 6 * 790 * PS)
    values = blocks.figures(result)
    assert values["trim_residual_ps"] == pytest.approx(0.5 - (-16.0 + 1.375 * 12))
    assert values["fine_lsb_ps"] == pytest.approx(1.1)
    assert values["coarse_step_min_ps"] == pytest.approx(55)
    assert values["div4_nor_ps"] == pytest.approx(80)
    result["detector"]["trim_residual"] = None
    values = blocks.figures(result)
    assert "trim_residual_ps" not in values
    assert values["trim_step_ps"] == pytest.approx(1.375)
    assert values["fine_coarse"] == 3
