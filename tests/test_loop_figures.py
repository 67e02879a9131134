import re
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


def falling_error(t):
    """40 ps on the preset, 0.25 ps less every ns from the first move at 70 ns, zero at 230 ns."""
    return 40e-12 - max(0.0, t * 1e9 - 70.0) * 0.25e-12


def fine_sum(stop, direction=-1, preset_at=30e-9, first_move=70e-9):
    """Reset codes, the preset from preset_at, then one code every 16 ns from first_move to the halt."""
    moves = np.arange(first_move, HALT_NS * 1e-9, 4 * T)
    axis = [0.0, preset_at, preset_at + EDGE]
    values = [6.0 * loop.GUARD, 6.0 * loop.GUARD, PRESET_TOTAL]
    for n, move in enumerate(moves):
        axis += [move, move + EDGE]
        values += [PRESET_TOTAL + direction * n, PRESET_TOTAL + direction * (n + 1)]
    axis.append(stop)
    values.append(values[-1])
    return np.array(axis), np.array(values)


def write_case(folder, line_error=5e-12, duty=0.48, tie_amplitude=4e-12, current=1e-3, settling=falling_error,
               direction=-1, halt_ns=HALT_NS, missing_out=None, rail=lambda t: VDD - 0.012, ripple_from=None,
               stop_ns=None):
    times = loop.schedule(halt_ns)
    stop = (stop_ns or times["stop"]) * 1e-9
    ripple = ripple_from if ripple_from is not None else 2 * stop
    halt = times["halt"] * 1e-9
    count = int(stop / T) + 1
    out_period = T / 3
    start = 1e-9

    def error(t):
        return settling(t) if t < halt else line_error

    def out_shift(n):
        rise = start + n * out_period
        return tie_amplitude * np.sin(2 * np.pi * loop.RIPPLE_HZ * (rise - ripple)) if rise >= ripple else 0.0

    out = square(start, out_period, duty * out_period, 3 * count - 3, out_shift)
    if missing_out is not None:
        # output cycle missing_out held low
        rise = start + missing_out * out_period
        gone = (out[0] > rise - 1e-12) & (out[0] < rise + 0.9 * out_period)
        out = (out[0], np.where(gone, 0.0, out[1]))
    signals = {
        "ref": square(start, T, T / 2, count),
        "tap0": square(start, T, T / 2, count),
        "tap6": square(start + T, T, T / 2, count - 1, lambda n: error(start + (n + 1) * T)),
        "out": out,
        "clk_core": square(start + T / 2, 4 * T, 2 * T, count // 4),
        "q": square(start, 2 * T, T, count // 2),
        "lock": step(150e-9, stop),
    }
    axis = np.unique(np.concatenate([times_ for times_, _ in signals.values()] + [np.linspace(0, stop, 2001)]))
    axis = np.unique(np.round(axis[axis <= stop], 16))
    columns = {name: np.interp(axis, *signals[name]) for name in signals}
    columns["vdd"] = np.full(axis.size, VDD)
    columns["isup"] = np.full(axis.size, current)
    columns["vline"] = np.array([rail(t) for t in axis])
    columns["fine_sum"] = np.interp(axis, *fine_sum(stop, direction))
    table = np.column_stack([axis] + [columns[name] for name in loop.PROBES])
    folder.mkdir(parents=True, exist_ok=True)
    header = " ".join(["time", *loop.PROBES])
    np.savetxt(folder / "waves.txt", table, header=header, comments="", fmt="%.15e")
    return folder


def test_known_figures(tmp_path):
    result, _ = loop.figures(write_case(tmp_path), VDD, times(), PRESET_TOTAL)
    assert result["transistor_held"] == 1
    assert result["held_within_limit"] == 1
    assert result["static_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["held_error_max_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["output_count"] == 30
    assert result["held_duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert result["rail_drop_held_mv"] == pytest.approx(12.0, abs=1e-6)
    assert result["crossing_ns"] == pytest.approx(HALT_NS)
    assert result["rail_release_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["rail_initial_ok"] == 1
    # moves at 70 to 182 ns follow errors above 12 ps
    assert result["signed_decisions"] == 8
    assert result["wrong_decisions"] == 0


def test_settling_from_the_preset(tmp_path):
    result, _ = loop.figures(write_case(tmp_path), VDD, times(), PRESET_TOTAL)
    assert result["initial_error_ps"] == pytest.approx(40.0, abs=0.05)
    assert result["initial_error_at_ns"] == pytest.approx(69.0, abs=0.1)
    # zero at 230 ns, reached after the moves at 70 to 214 ns; the third core clock after release
    # rises at 35 ns
    assert result["first_decision_ns"] == pytest.approx(35.0, abs=0.1)
    assert result["settle_ns"] == pytest.approx(230.0 - 35.0, abs=0.5)
    assert result["settle_decisions"] == 10


def test_short_line_gives_the_same_magnitude(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, line_error=-7e-12), VDD, times(), PRESET_TOTAL)
    assert result["static_error_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["transistor_held"] == 1


def test_error_over_limit_is_flagged_and_left_to_the_static_row(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, line_error=13e-12), VDD, times(), PRESET_TOTAL)
    assert result["held_within_limit"] == 0
    assert result["held_error_max_ps"] == pytest.approx(13.0, abs=0.05)
    assert result["static_error_ps"] == pytest.approx(13.0, abs=0.05)
    assert result["transistor_held"] == 1


def test_halt_at_the_latest_settle_is_not_held(tmp_path):
    late = loop.schedule(loop.LATEST_SETTLE_NS)
    case = write_case(tmp_path, halt_ns=loop.LATEST_SETTLE_NS)
    result, _ = loop.figures(case, VDD, late, PRESET_TOTAL)
    assert result["transistor_held"] == 0
    assert np.isnan(result["crossing_ns"])


def test_moves_of_the_wrong_sign_are_caught(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, direction=1), VDD, times(), PRESET_TOTAL)
    assert result["wrong_decisions"] == 8
    assert result["transistor_held"] == 0


def test_too_few_judged_moves_are_not_held(tmp_path):
    # a preset only 13 ps long gives one move above the static limit
    result, _ = loop.figures(write_case(tmp_path, settling=lambda t: 13e-12 - max(0.0, t * 1e9 - 70.0) * 0.1e-12),
                             VDD, times(), PRESET_TOTAL)
    assert result["signed_decisions"] < loop.MIN_SIGNED_DECISIONS
    assert result["transistor_held"] == 0


def test_a_missing_output_cycle_is_counted(tmp_path):
    # output cycle 200 rises at 267.7 ns, inside the held cycles from 253 ns
    result, _ = loop.figures(write_case(tmp_path, missing_out=200), VDD, times(), PRESET_TOTAL)
    assert result["output_count"] == 29
    assert result["transistor_held"] == 0


def test_duty_above_half_is_reported_as_such(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, duty=0.53), VDD, times(), PRESET_TOTAL)
    assert result["held_duty_pct"] == pytest.approx(53.0, abs=0.05)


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
    """Line error that moves by slope_ps_per_ns from 25 ps at 60 ns, then falls from 80 ns to -5 ps at the halt."""
    def error(t):
        if t < 80e-9:
            return 25e-12 + slope_ps_per_ns * (t * 1e9 - 60) * 1e-12
        return 20e-12 - (t * 1e9 - 80) * 25e-12 / (HALT_NS - 80)
    return error


@pytest.mark.parametrize("slope, expected", [(1.0, 34.0), (-1.0, 16.0)])
def test_initial_error_is_the_last_cycle_on_the_preset(tmp_path, slope, expected):
    # the first move is at 70 ns, so the last clean cycle arrives with the tap0 edge at 69 ns
    case = write_case(tmp_path, settling=ramp(slope))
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


def test_schedule_holds_ten_cycles_and_one_period_more():
    schedule = loop.schedule(100.0)
    assert schedule["window"] == pytest.approx(104.0)
    assert schedule["held_end"] == pytest.approx(104.0 + 10 * 4.0)
    assert schedule["stop"] == pytest.approx(schedule["held_end"] + 4.0)
    assert loop.limit_ns() > loop.LATEST_SETTLE_NS + 12 * 4.0
    assert loop.ARM_NS > loop.RESET_RELEASE_NS + 3 * 16.0


def test_ripple_deck_spans_two_ripple_periods_after_seven_core_clocks():
    assert loop.RIPPLE_START_NS == pytest.approx(2.0 + 7 * 16.0)
    assert loop.RIPPLE_STOP_NS - loop.RIPPLE_START_NS == pytest.approx(80.0)


def test_run_times_from_the_log():
    log = "halt_s = 2.0e-07\n"
    assert loop.run_times(log) == pytest.approx(loop.schedule(200.0))


@pytest.mark.parametrize("log", ["", "halt_s = 2.0e-07\nhalt_s = 2.1e-07\n", "halt_s = 2.0x-07\n"])
def test_run_times_garbled_fail(log):
    with pytest.raises((RuntimeError, ValueError)):
        loop.run_times(log)


def fitted_line(base_ps, lsb_ps, coarse=3):
    """A fitted line whose fine weights are binary multiples of lsb_ps at one coarse code."""
    return {"base": base_ps * 1e-12, "coarse": [50e-12 * (1 << j) for j in range(4)],
            "fine": [lsb_ps * 1e-12 * (1 << i) for i in range(7)], "corrections": {}, "fine_coarse": coarse}


@pytest.mark.parametrize("base_ps, lsb_ps", [(450.0, 1.2), (480.0, 1.0), (470.0, 0.9)])
def test_lock_codes_from_the_fit(base_ps, lsb_ps):
    found = loop.lock_codes(fitted_line(base_ps, lsb_ps), error_codes=6)
    target = 4000.0 / 6
    start = base_ps + 3 * 50.0
    assert found["coarse"] == 3
    assert found["fine"] == round((target - start) / lsb_ps)
    assert found["lsb"] * 1e12 == pytest.approx(lsb_ps)
    assert found["preset_error"] * 1e12 == pytest.approx(6 * (start + lsb_ps * (found["fine"] + 6)) - 4000.0)


@pytest.mark.parametrize("base_ps", [300.0, 620.0])
def test_lock_codes_outside_the_guarded_range_fail(base_ps):
    with pytest.raises(RuntimeError):
        loop.lock_codes(fitted_line(base_ps, 1.0))




def settling_rail(final, step, tau, periods=loop.RAIL_PERIODS, count=40):
    """A rail settling from final + step with time constant tau, sampled finely from 0."""
    t = np.linspace(0, 1e-9 + periods * T, count * periods + 1)
    return t, final + step * np.exp(-t / tau)


@pytest.mark.parametrize("final, step", [(1.788, 0.012), (1.69, 0.02), (1.80, -0.005)])
def test_settled_rail_from_three_period_means(final, step):
    t, v = settling_rail(final, step, 11e-9)
    means = loop.period_means(t, v, 1e-9, T, loop.RAIL_PERIODS)
    assert loop.settled_value(means, loop.RAIL_SPACING) == pytest.approx(final, abs=2e-5)
    # the last mean alone is still off by about a tenth of the step
    assert abs(means[-1] - final) > 0.02 * abs(step)


def test_a_rail_that_does_not_settle_fails():
    t = np.linspace(0, 1e-9 + loop.RAIL_PERIODS * T, 401)
    for v in (1.8 - 1e5 * t, np.full(t.size, 1.79)):
        means = loop.period_means(t, v, 1e-9, T, loop.RAIL_PERIODS)
        with pytest.raises(ValueError):
            loop.settled_value(means, loop.RAIL_SPACING)


def test_period_means_need_samples_in_every_period():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        loop.period_means(t, np.ones(3), 1e-9, T, 3)


def test_rail_deck_holds_every_segment_on_the_code():
    text = loop.rail_deck("header.sp", "cells.sp", 1.8, 5, 0b1010011, 12)
    sources = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("v")}
    assert sources["c3_0"] == "{vdd*1}" and sources["c3_1"] == "{vdd*0}" and sources["c3_2"] == "{vdd*1}"
    assert [sources[f"f6_{i}"] for i in range(7)] == ["{vdd*1}", "{vdd*1}", "{vdd*0}", "{vdd*0}", "{vdd*1}",
                                                      "{vdd*0}", "{vdd*1}"]
    assert [sources[f"k{i}"] for i in range(5)] == ["{vdd*0}", "{vdd*0}", "{vdd*1}", "{vdd*1}", "{vdd*0}"]
    assert sources["ld"] == "{vdd}" and sources["a0"] == "{vdd*1}" and sources["b6"] == "{vdd*1}"


def rail_step(offset, start=0.0, stop=75e-9):
    """Rail offset from its held level between start and stop."""
    return lambda t: VDD - 0.012 + (offset if start <= t < stop else 0.0)


@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_rail_away_from_its_held_level_in_the_initial_cycle_is_flagged(tmp_path, offset):
    # the preset's last clean cycle runs from 65 to 69 ns
    result, _ = loop.figures(write_case(tmp_path, rail=rail_step(offset, 60e-9)), VDD, times(), PRESET_TOTAL)
    assert result["rail_initial_mv"] == pytest.approx(offset * 1e3, abs=0.02)
    assert result["rail_release_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["rail_initial_ok"] == 0


@pytest.mark.parametrize("offset", [0.8e-3, -0.8e-3])
def test_rail_near_its_held_level_passes(tmp_path, offset):
    result, _ = loop.figures(write_case(tmp_path, rail=rail_step(offset, 60e-9)), VDD, times(), PRESET_TOTAL)
    assert result["rail_initial_mv"] == pytest.approx(offset * 1e3, abs=0.02)
    assert result["rail_initial_ok"] == 1


def test_rail_check_fails_the_run(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, rail=rail_step(-1.5e-3, 60e-9)), VDD, times(), PRESET_TOTAL)
    with pytest.raises(RuntimeError, match="initial error"):
        loop.check_rail(result)
    result["rail_initial_ok"] = 1
    loop.check_rail(result)


def test_rail_away_at_release_alone_passes(tmp_path):
    result, _ = loop.figures(write_case(tmp_path, rail=rail_step(3e-3, 0.0, 30e-9)), VDD, times(), PRESET_TOTAL)
    assert result["rail_release_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["rail_initial_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["rail_initial_ok"] == 1


def test_loop_deck_presets_the_rail_without_uic():
    text = loop.deck("header.sp", "* cells", 1.8, 1.78412)
    assert ".ic v(xcore.xline.vline)=1.78412" in text.splitlines()
    assert "uic" not in text.lower()


def latch_ic_nodes(text):
    """Nodes of the segments' code latches that an .ic line sets."""
    return re.findall(r"v\((\S*xseg\d\.[cf]s\d)\)=", "\n".join(line for line in text.splitlines()
                                                              if line.startswith(".ic ")))


def reset_points(text, net):
    found = re.search(rf"^v{net} {net} 0 pwl\((.*)\)$", text, re.M)
    assert found, f"no reset source on {net}"
    return found[1].split()


def test_no_deck_sets_a_code_latch():
    decks = [loop.deck("header.sp", "* cells", 1.8, 1.78412), loop.deck("header.sp", "* cells", 1.8, 1.78412, part="ripple"),
             loop.rail_deck("header.sp", "cells.sp", 1.71, 5, 0b1010011, 12)]
    for text in decks:
        assert latch_ic_nodes(text) == []
    # the pattern does find a latch .ic
    assert latch_ic_nodes(".ic v(xcore.xline.xseg3.fs6)=1.8") == ["xcore.xline.xseg3.fs6"]


@pytest.mark.parametrize("part", ["step", "ripple"])
def test_loop_deck_drives_the_line_reset_from_the_logic_reset(part):
    text = loop.deck("header.sp", "* cells", 1.8, 1.78412, part=part)
    core = re.search(r"^xcore (.*)$", text, re.M)[1].split()
    assert core[:8] == ["ref", "out", "clk_core", "clk_phase", "q", "cal", "ld", "rst"]
    assert reset_points(text, "rst") == ["0", "0", f"{loop.RESET_RELEASE_NS:g}n", "0",
                                         f"{loop.RESET_RELEASE_NS + 0.1:g}n", "{vdd}"]
    assert re.search(r"^aadc_rst_d \[ rst \] \[ rst_d \]", text, re.M)


def test_rail_deck_holds_reset_as_the_loop_deck_does():
    text = loop.rail_deck("header.sp", "cells.sp", 1.71, 5, 0b1010011, 12)
    core = re.search(r"^xcore (.*)$", text, re.M)[1].split()
    assert core[7] == "rstn"
    assert reset_points(text, "rstn") == reset_points(loop.deck("header.sp", "* cells", 1.8, 1.78412), "rst")


class RailBench:
    """Stand-ins for the rail run and the fit on a rail: each rail run returns the next voltage,
    and each fit puts lock at the next code."""

    def __init__(self, monkeypatch, rails, locks):
        self.rails, self.locks, self.runs, self.fits = list(rails), list(locks), [], []
        monkeypatch.setattr(loop, "rail_voltage", self.rail_voltage)
        monkeypatch.setattr(loop.blocks, "measure", self.measure)
        monkeypatch.setattr(loop, "lock_codes", lambda line_fit: line_fit)

    def rail_voltage(self, header, netlist, folder, vdd, coarse, fine, pd_trim):
        self.runs.append((coarse, fine))
        return self.rails[len(self.runs) - 1], 100.0

    def measure(self, header, netlist, folder, period, race=None, segment_supply=None):
        self.fits.append(segment_supply)
        coarse, fine = self.locks[len(self.fits) - 1]
        return {"line": {"coarse": coarse, "fine": fine, "lsb": 1e-12, "preset_error": 40e-12}}


PRIOR = 1.78352


def fit(tmp_path):
    return loop.fit_on_rail("header.sp", "cells.sp", tmp_path, 1.8, {"pd_trim": 12}, PRIOR)


def test_first_fit_on_the_prior_rail_is_kept_when_the_rail_run_agrees(tmp_path, monkeypatch):
    bench = RailBench(monkeypatch, [PRIOR - 0.2e-3], [(3, 49)])
    rail, _, codes = fit(tmp_path)
    assert bench.fits == [PRIOR] and bench.runs == [(3, 49)]
    assert rail == PRIOR - 0.2e-3 and (codes["coarse"], codes["fine"]) == (3, 49)


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3])
def test_refit_on_the_rail_run_when_it_lands_away_from_the_prior(tmp_path, monkeypatch, offset):
    bench = RailBench(monkeypatch, [PRIOR + offset, PRIOR + offset + 0.05e-3], [(3, 49), (3, 47)])
    rail, _, codes = fit(tmp_path)
    assert bench.fits == [PRIOR, PRIOR + offset] and bench.runs == [(3, 49), (3, 47)]
    assert rail == PRIOR + offset + 0.05e-3 and (codes["coarse"], codes["fine"]) == (3, 47)


def test_a_rail_that_keeps_moving_fails_at_the_count(tmp_path, monkeypatch):
    RailBench(monkeypatch, [PRIOR + 1e-3, PRIOR + 2e-3, PRIOR], [(3, 49), (3, 40), (3, 49)])
    with pytest.raises(RuntimeError, match="rail runs"):
        fit(tmp_path)


def test_first_supply_from_the_corner_prior():
    assert loop.first_supply("tt", 1.8) == pytest.approx(1.8 - 17.09e-3)
    assert loop.first_supply("ff", 1.89) == pytest.approx(1.89 - 15.53e-3)
    assert loop.first_supply("nokit_corner", 1.8) == pytest.approx(1.8 - 18.90e-3)


# settling to the trip, the ripple deck and the deck log

def test_settling_to_a_trip_above_zero(tmp_path):
    # the error falls 0.25 ps a ns from 40 ps at 70 ns, so it reaches +2 ps at 222 ns
    result, _ = loop.figures(write_case(tmp_path), VDD, times(), PRESET_TOTAL, trip=2e-12)
    assert result["settle_ns"] == pytest.approx(222.0 - 35.0, abs=0.5)
    below, _ = loop.figures(write_case(tmp_path), VDD, times(), PRESET_TOTAL, trip=-2e-12)
    assert below["settle_ns"] == pytest.approx(238.0 - 35.0, abs=0.5)


def test_ripple_figures_from_a_known_wave(tmp_path):
    stop = loop.RIPPLE_STOP_NS
    case = write_case(tmp_path, halt_ns=50.0, ripple_from=loop.RIPPLE_START_NS * 1e-9, tie_amplitude=4e-12,
                      duty=0.47, stop_ns=stop, settling=lambda t: 3e-12)
    result = loop.ripple_figures(case, VDD)
    assert result["supply_jitter_pp_ps"] == pytest.approx(8.0, rel=0.05)
    assert result["ripple_duty_pct"] == pytest.approx(47.0, abs=0.1)
    assert result["ripple_error_mean_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["ripple_output_count"] >= 59


def test_ripple_figures_without_the_ripple_span_fail(tmp_path):
    case = write_case(tmp_path, halt_ns=50.0, stop_ns=loop.RIPPLE_START_NS - 10.0)
    with pytest.raises(RuntimeError):
        loop.ripple_figures(case, VDD)


def test_worse_duty_in_both_orders():
    assert loop.worse_duty(48.0, 53.0) == 53.0
    assert loop.worse_duty(53.0, 48.0) == 53.0
    assert loop.worse_duty(46.0, 53.0) == 46.0


GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FLUSH = "1 : condition met: stop  when time > 2e-11\n"
NO_CONVERGENCE = "doAnalyses: Too many iterations without convergence\n"
PAUSE = "doAnalyses: pause requested\n"
CROSSED = "2 : condition met: stop  when v(crossed) > 0.5\n"


def test_the_operating_point_report_at_the_flush_stop_passes():
    log = GMIN + FLUSH + NO_CONVERGENCE + "tran simulation interrupted\n" + CROSSED + PAUSE
    assert loop.failures(log) == []
    assert loop.operating_point_aids(log) == 1


def test_a_failed_solve_without_stepping_at_the_operating_point_fails():
    assert loop.failures(FLUSH + NO_CONVERGENCE + CROSSED + PAUSE) == [NO_CONVERGENCE.strip()]


def test_a_failed_solve_in_the_transient_fails():
    log = GMIN + FLUSH + PAUSE + CROSSED + NO_CONVERGENCE
    assert loop.failures(log) == [NO_CONVERGENCE.strip()]
    # the first stop must be the flush stop for its report to pass
    assert loop.failures(GMIN + CROSSED + NO_CONVERGENCE) == [NO_CONVERGENCE.strip()]


def test_every_deck_flushes_first_and_ends_on_a_stop():
    for part, stop_ns in (("step", None), ("ripple", None), ("step", 20.0)):
        control = loop.control_lines(part, stop_ns)
        assert control[0] == "stop when time > 20p" and control[1].startswith("tran ")
        assert control.count("resume") >= 1


def test_the_bench_fails_on_a_deck_that_did_not_converge(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'doAnalyses: Too many iterations without convergence'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{__import__('os').environ['PATH']}")
    with pytest.raises(RuntimeError, match="without convergence"):
        loop.simulate("* deck\n.end\n", tmp_path / "run")


def test_step_and_ripple_decks_differ_only_in_ripple_and_control():
    step_text = loop.deck("header.sp", "* cells", 1.8, 1.78412)
    ripple_text = loop.deck("header.sp", "* cells", 1.8, 1.78412, part="ripple")
    assert "vripple vdd vsupply 0\n" in step_text
    assert f"sin(0 0.005 2.5e+07 {loop.RIPPLE_START_NS:g}n)" in ripple_text
    assert "stop when v(crossed) > 0.5" in step_text and "stop when v(crossed)" not in ripple_text
    assert ripple_text.count(".ic ") == step_text.count(".ic ")
    with pytest.raises(ValueError):
        loop.deck("header.sp", "* cells", 1.8, 1.78412, part="both")


def test_probes_of_the_deck_are_continuous():
    text = loop.deck("header.sp", "* cells", 1.8, 1.78412)
    probes = [line for line in text.splitlines() if line.startswith(("bfine_sum", "bcrossed"))]
    assert len(probes) == 2
    assert not any(" u(" in line or "?" in line for line in probes)


def test_loop_and_rail_decks_start_the_divider_and_detector_latch_in_one_state():
    for text in (loop.deck("header.sp", "* cells", 1.8, 1.78412),
                 loop.deck("header.sp", "* cells", 1.8, 1.78412, part="ripple"),
                 loop.rail_deck("header.sp", "cells.sp", 1.8, 3, 49, 15)):
        assert "v(xcore.xdiv4.h1)=0" in text and "v(xcore.qb)=1.8" in text
    behavioural = loop.deck("header.sp", "* cells", 1.8, 1.78412, start_state=False)
    assert "xdiv4" not in behavioural
