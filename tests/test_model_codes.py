import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import divider, fit, run  # noqa: E402

PS = 1e-12
LOCK = 5


def made_up_table():
    """Uneven coarse steps, a fine range that changes with coarse bit 0, and a bowed fine curve at LOCK."""
    steps = [41, 77, 52, 60, 49, 70, 55, 58, 44, 66, 51, 63, 47, 72, 53]
    low = [600 * PS]
    for step in steps:
        low.append(low[-1] + step * PS)
    table = {(c, 0): low[c] for c in range(16)}
    table.update({(c, 127): low[c] + (140 if c % 2 == 0 else 130) * PS for c in range(16)})
    curve = {f: low[LOCK] + (1.0 * f + 0.002 * f * (127 - f) + 0.3 * (f % 4 == 3)) * PS for f in range(128)}
    return table, curve


def test_code_line_is_exact_at_every_measured_code():
    table, curve = made_up_table()
    line = fit.code_line(table, LOCK, curve)
    for code, delay in table.items():
        assert fit.segment_delay(line, *code) == pytest.approx(delay, abs=1e-21)
    for f in range(1, 127):
        assert fit.segment_delay(line, LOCK, f) == pytest.approx(curve[f], abs=1e-21)
    # the table, not the sweep, gives the end of the fine range at LOCK
    assert fit.segment_delay(line, LOCK, 127) == pytest.approx(table[LOCK, 127], abs=1e-21)
    assert fit.measured_codes(line) == pytest.approx(
        {**table, **{(LOCK, f): curve[f] for f in range(1, 127)}}, abs=1e-21)


def test_code_line_interpolates_as_stated():
    table, curve = made_up_table()
    line = fit.code_line(table, LOCK, curve)
    # D(c, f) = D(c, 0) + F(f) + (R(c) - R(LOCK)) * f / 127, R(5) = 130 ps and R(2) = 140 ps
    shape = curve[50] - curve[0]
    assert fit.segment_delay(line, 2, 50) == pytest.approx(table[2, 0] + shape + 10 * PS * 50 / 127, abs=1e-21)
    assert fit.segment_delay(line, 7, 50) == pytest.approx(table[7, 0] + shape, abs=1e-21)
    # a coarse step measured alone moves the segment by that step, not by a mean
    assert fit.segment_delay(line, 2, 0) - fit.segment_delay(line, 1, 0) == pytest.approx(77 * PS)


def test_code_line_without_a_curve_is_straight():
    table, _ = made_up_table()
    line = fit.code_line(table, LOCK)
    assert fit.segment_delay(line, LOCK, 64) == pytest.approx(table[LOCK, 0] + 130 * PS * 64 / 127, abs=1e-21)


@pytest.mark.parametrize("dropped", [(0, 0), (7, 127), (15, 0)])
def test_code_line_needs_every_table_code(dropped):
    table, curve = made_up_table()
    del table[dropped]
    with pytest.raises(ValueError, match="no table delay"):
        fit.code_line(table, LOCK, curve)


def test_code_line_needs_every_fine_code():
    table, curve = made_up_table()
    del curve[40]
    with pytest.raises(ValueError, match="no fine delay"):
        fit.code_line(table, LOCK, curve)


def test_code_line_rejects_a_nan():
    table, curve = made_up_table()
    curve[40] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        fit.code_line(table, LOCK, curve)


@pytest.mark.parametrize("order", [1, -1])
def test_table_error_picks_the_worst_in_both_orders(order):
    measured = {(0, 0): 600 * PS, (1, 0): 650 * PS, (2, 0): 700 * PS}
    model = {(0, 0): 602 * PS, (1, 0): 645 * PS, (2, 0): 701 * PS}
    keys = list(measured)[::order]
    error, worst = fit.table_error({k: model[k] for k in keys}, {k: measured[k] for k in keys})
    assert error == pytest.approx(5 * PS)
    assert worst == (1, 0)


def test_table_error_fails_on_a_missing_code():
    with pytest.raises(ValueError, match="no model delay"):
        fit.table_error({(0, 0): 600 * PS}, {(0, 0): 600 * PS, (1, 0): 650 * PS})
    with pytest.raises(ValueError, match="no measured code"):
        fit.table_error({(0, 0): 600 * PS}, {})


def test_model_segment_follows_the_table_in_ngspice(tmp_path):
    table, curve = made_up_table()
    line = fit.code_line(table, LOCK, curve)
    error, _, _ = run.table_error(line, tmp_path / "exact")
    assert error < 0.001 * PS

    # the deck is measured, so a table 3 ps off at one code shows there
    measured = fit.measured_codes(line)
    measured[9, 127] += 3 * PS
    error, worst, _ = run.table_error(line, tmp_path / "shifted", measured)
    assert error == pytest.approx(3 * PS, abs=0.001 * PS)
    assert worst == (9, 127)


def ramp(t, edges, rising, vdd=1.8, edge=20 * PS):
    v = np.zeros_like(t) if rising[0] else np.full_like(t, vdd)
    for when, up in zip(edges, rising):
        v = np.where(t >= when, np.clip((t - when) / edge + 0.5, 0, 1) * vdd if up
                     else np.clip(0.5 - (t - when) / edge, 0, 1) * vdd, v)
    return v


def divider_waves(toggle1, toggle2, nor, phase, period=4e-9, cycles=12):
    """launch, h1, h2, clk_core and clk_phase of an ideal div4 with the given delays (mid-rail times)."""
    launch_edges = [1e-9 + n * period / 2 for n in range(2 * cycles * 4)]
    falls = launch_edges[1::2]
    h1 = [fall + toggle1 for fall in falls]
    h1_rise = h1[0::2]
    h2 = [rise + toggle2 for rise in h1_rise]
    level1 = [(n + 1) % 2 for n in range(len(h1))]
    level2 = [(n + 1) % 2 for n in range(len(h2))]
    core = []
    state = sorted([(w, 1, l) for w, l in zip(h1, level1)] + [(w, 2, l) for w, l in zip(h2, level2)])
    h1_level = h2_level = 0
    out = 1
    for when, name, level in state:
        if name == 1:
            h1_level = level
        else:
            h2_level = level
        new = int(not (h1_level or h2_level))
        if new != out:
            core.append((when + nor, new))
            out = new
    phases = [when + phase for when in h2]
    t = np.arange(0, 1e-9 + cycles * 4 * period, 2 * PS)
    return t, {"launch": ramp(t, launch_edges, [n % 2 == 0 for n in range(len(launch_edges))]),
               "h1": ramp(t, h1, [bool(l) for l in level1]),
               "h2": ramp(t, h2, [bool(l) for l in level2]),
               "clk_core": ramp(t, [w for w, _ in core], [bool(l) for _, l in core]),
               "clk_phase": ramp(t, phases, [bool(l) for l in level2])}


def test_divider_delays_from_known_waves():
    t, waves = divider_waves(170 * PS, 110 * PS, 80 * PS, 130 * PS)
    found = divider.delays(t, waves, 1.8)
    assert found == pytest.approx({"toggle1": 170 * PS, "toggle2": 110 * PS, "nor": 80 * PS, "phase": 130 * PS},
                                  abs=0.5 * PS)


def test_divider_that_does_not_divide_fails():
    t, waves = divider_waves(170 * PS, 110 * PS, 80 * PS, 130 * PS)
    waves["h2"] = np.zeros_like(t)
    with pytest.raises(RuntimeError, match="did not divide"):
        divider.delays(t, waves, 1.8)


def test_lock_codes_around_a_coarse_code():
    codes = fit.lock_codes(5)
    assert (0, 0) in codes and (15, 0) in codes
    assert all((c, f) in codes for c in (4, 5, 6) for f in (0, 127))
    assert all((5, f) in codes for f in fit.FINE_POINTS)
    assert len(codes) == len(set(codes)) == 2 + 6 + len(fit.FINE_POINTS)
    assert (-1, 0) not in fit.lock_codes(0) and (16, 0) not in fit.lock_codes(15)
    with pytest.raises(ValueError):
        fit.lock_codes(16)


def test_lock_codes_hold_both_sides_of_every_carry_that_cal_can_cross():
    # a raw CAL trip lies within 64 +/- 2 TRIM_LIMIT, and one code more each side is kept
    reach = 2 * run.guard.TRIM_LIMIT + 2
    window = range(64 - reach, 64 + reach + 1)
    carries = [f for f in window if f + 1 in window and (f ^ (f + 1)) >> fit.CARRY_BIT]
    assert {31, 47, 63, 79, 95} <= set(carries)
    codes = fit.lock_codes(5)
    assert all((5, f) in codes and (5, f + 1) in codes for f in carries)
    assert fit.FINE_POINTS == (31, 32, 47, 48, 63, 64, 79, 80, 95, 96)
    assert fit.carry_points(64) == (15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112)
    assert fit.carry_points(0) == ()


def carry_points(bank):
    return {f: bank(f) for f in (0, *fit.FINE_POINTS, 127)}


def test_filled_table_interpolates_unmeasured_codes_and_keeps_measured_ones():
    ps = 1e-12
    bank = lambda f: (660 + f + 0.5 * (f >> 4)) * ps
    measured = {(0, 0): 400 * ps, (15, 0): 1150 * ps, (4, 0): 600 * ps, (5, 0): 660 * ps, (6, 0): 700 * ps,
                (4, 127): 740 * ps, (5, 127): 790 * ps, (6, 127): 840 * ps}
    measured.update({(5, f): value for f, value in carry_points(bank).items() if 0 < f < 127})
    full, curve = fit.filled(measured, 5)
    assert all(full[code] == measured[code] for code in measured if code in full)
    # fine 0 half way from 0 (400) to 4 (600); the range of the nearest measured code
    assert full[2, 0] == pytest.approx(500 * ps)
    assert full[2, 127] == pytest.approx(500 * ps + 140 * ps)
    assert full[10, 127] == pytest.approx(full[10, 0] + 140 * ps)
    assert all(curve[f] == measured[5, f] for f in (0, *fit.FINE_POINTS, 127))
    # straight between 32 (693 ps) and 47 (708 ps); between 96 (759 ps) and the table's own 790 ps
    assert curve[40] == pytest.approx((660 + 40 + 1) * ps, abs=1e-18)
    assert curve[120] == pytest.approx((759 + (790 - 759) * 24 / 31) * ps, abs=1e-18)
    line = fit.code_line(full, 5, curve)
    for code, delay in measured.items():
        assert fit.segment_delay(line, *code) == pytest.approx(delay, abs=1e-18)


def test_fine_curve_carries_a_wrong_bit_weight_to_every_code_with_that_bit():
    # bit 4 four times its weight: every code with bit 4 set is 48 units long, so 31 > 32
    ps = 1e-12
    bank = lambda f: (f + 48 * (f >> 4 & 1)) * ps
    curve = fit.fine_curve(carry_points(bank))
    assert all(curve[f] == pytest.approx(bank(f), abs=1e-18) for f in range(31, 97))
    assert curve[31] > curve[32] and curve[63] > curve[64] and curve[95] > curve[96]
    assert curve[47] < curve[48] and curve[79] < curve[80]
    # outside CAL's reach the curve is straight across the carry into 16 and 112
    assert curve[16] - curve[15] == pytest.approx(curve[31] / 31, abs=1e-18)


def test_fine_curve_follows_a_carry_that_a_bit_sum_runs_backwards():
    # a bank of 0.99 ps steps whose carry into 64 is 1.21 ps: 63 and 64 are both measured, so the
    # curve steps up there as the bank does, where a sum of the bit weights stepped down
    ps = 1e-12
    bank = lambda f: (0.99 * f + 0.22 * (f >= 64)) * ps
    curve = fit.fine_curve(carry_points(bank))
    assert curve[64] - curve[63] == pytest.approx(1.21 * ps, abs=1e-18)
    assert all(curve[f] == pytest.approx(bank(f), abs=1e-18) for f in range(128))
    assert np.all(np.diff([curve[f] for f in range(128)]) > 0)


@pytest.mark.parametrize("order", [1, -1])
def test_fine_curve_runs_backwards_only_where_the_measured_codes_do(order):
    # a 0.4 ps backward step at one carry, the other at the carry into 80 or 48 in turn
    ps = 1e-12
    where = 80 if order == 1 else 48
    bank = lambda f: (f - 1.4 * (f >= where)) * ps
    curve = fit.fine_curve(carry_points(bank))
    backwards = [f for f in range(127) if curve[f + 1] < curve[f]]
    assert backwards == [where - 1]


@pytest.mark.parametrize("dropped", [0, 31, 63, 64, 96, 127])
def test_fine_curve_without_a_carry_code_fails(dropped):
    points = carry_points(lambda f: f * 1e-12)
    del points[dropped]
    with pytest.raises(ValueError, match="no delay"):
        fit.fine_curve(points)


def test_fine_curve_rejects_a_nan():
    points = carry_points(lambda f: f * 1e-12)
    points[79] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        fit.fine_curve(points)


def test_filled_table_without_the_lock_code_ends_fails():
    with pytest.raises(ValueError):
        fit.filled({(0, 0): 1e-10, (5, 0): 2e-10}, 5)


def test_a_leaf_at_the_smallest_value_is_one_gate_whatever_the_values():
    # values near 0.5 ns lose the last bits of a picosecond when the gate is added first
    from model import deck as model_deck
    built = model_deck.Deck()
    values = [5.0123456789e-10, 5.0123456789e-10 + 3.3e-12, 5.0123456789e-10 + 1.1e-12, 5.0123456789e-10]
    model_deck.tree_stage(built, "s", "in", "out", ["b0", "b1"], values)
    assert "s_v2_0" in built.text() or "s_v1_0" in built.text()
