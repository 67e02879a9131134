import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import edges, waves  # noqa: E402

PS = 1e-12
F_REF = 250e6
T = 1 / F_REF
F_OUT = 3 * F_REF
PERIODS = 4


def tap_rises(errors=(0.0,) * 6, line_error=0.0, periods=PERIODS, start=T / 12):
    """Rising edges of tap0 to tap5 for `periods` reference edges, tap k at k (T + line_error) / 6."""
    launches = start + T * np.arange(periods)
    return [launches + k * (T + line_error) / 6 + errors[k] for k in range(6)]


def output_spur(taps, periods=PERIODS):
    rise, fall = edges.taps_to_output(*taps)
    return edges.spur_dbc(rise, fall, F_REF, periods, start=0.0)


def relation_cycle_shift(shift):
    return 20 * np.log10(2 * np.pi * F_OUT * shift / 3)


def first_order_spur(tap_errors, harmonic):
    """Tone at harmonic x f_ref against the carrier when each tap error leaks pi f_ref e_k.

    Set and reset taps enter with opposite signs, and tap k with the phase of its edge.
    """
    k = np.arange(6)
    phasor = np.sum((-1.0) ** k * np.asarray(tap_errors) * np.exp(-1j * np.pi * harmonic * k / 3))
    return 20 * np.log10(np.pi * F_REF * abs(phasor))


# combiner function

def test_taps_to_output_set_and_reset():
    taps = tap_rises(errors=(0.0, 10 * PS, 0.0, 0.0, 0.0, 0.0))
    rise, fall = edges.taps_to_output(*taps)
    assert np.array_equal(rise, np.sort(np.concatenate([taps[0], taps[2], taps[4]])))
    assert np.array_equal(fall, np.sort(np.concatenate([taps[1], taps[3], taps[5]])))
    duties = edges.duty_cycles(rise, fall)
    assert np.allclose(duties[0::3], 100 * (T / 6 + 10 * PS) / (T / 3), rtol=0, atol=1e-9)
    assert np.allclose(np.delete(duties, np.s_[0::3]), 50.0, rtol=0, atol=1e-9)


def test_taps_to_output_ignores_repeated_events():
    # tap1 after tap2, so the set from tap2 finds the latch already set
    taps = tap_rises(errors=(0.0, 400 * PS, -400 * PS, 0.0, 0.0, 0.0), periods=1)
    rise, fall = edges.taps_to_output(*taps)
    assert np.allclose(rise, [taps[0][0], taps[4][0]], rtol=0, atol=1e-18)
    assert np.allclose(fall, [taps[1][0], taps[5][0]], rtol=0, atol=1e-18)


def test_taps_to_output_rejects_bad_input():
    taps = tap_rises()
    with pytest.raises(ValueError, match="six taps"):
        edges.taps_to_output(*taps[:5])
    with pytest.raises(ValueError, match="same time"):
        edges.taps_to_output(taps[0], taps[0], *taps[2:])
    with pytest.raises(ValueError):
        edges.taps_to_output(taps[0][::-1], *taps[1:])
    with pytest.raises(ValueError):
        edges.taps_to_output(np.append(taps[0], np.nan), *taps[1:])


# spur against the specification's relations

def test_ideal_taps_leave_no_spur():
    level, _ = output_spur(tap_rises())
    assert level < -200


@pytest.mark.xfail(strict=True, reason=(
    "the relation counts the shift on the rising edges alone; the falling edge half an output "
    "period later moves too, so the exact tone is 20 log10(sqrt(3) pi f_ref D), 1.25 dB below it"))
def test_cycle_shift_against_relation():
    shift = 6 * PS
    level, _ = output_spur(tap_rises(errors=(0.0, 0.0, shift, shift, 0.0, 0.0)))
    assert relation_cycle_shift(shift) == pytest.approx(-40.5, abs=0.05)
    assert level == pytest.approx(relation_cycle_shift(shift), abs=0.5)


@pytest.mark.parametrize("first", [0, 2, 4])
@pytest.mark.parametrize("shift", [6 * PS, -6 * PS, 12 * PS])
def test_cycle_shift_exact(first, shift):
    errors = np.zeros(6)
    errors[first:first + 2] = shift
    level, harmonic = output_spur(tap_rises(errors=errors))
    assert level == pytest.approx(20 * np.log10(np.sqrt(3) * np.pi * F_REF * abs(shift)), abs=0.05)
    assert harmonic in (2, 4)


@pytest.mark.parametrize("tap", range(6))
@pytest.mark.parametrize("error", [6 * PS, -6 * PS])
def test_single_tap_error(tap, error):
    errors = np.zeros(6)
    errors[tap] = error
    level, _ = output_spur(tap_rises(errors=errors))
    assert level == pytest.approx(-46.0, abs=1.0)
    assert level == pytest.approx(relation_cycle_shift(abs(error)) - 6.0, abs=0.5)


@pytest.mark.xfail(strict=True, reason=(
    "a one-cycle shift leaks sqrt(3) times a single tap error at 2 and 4 f_ref, 4.8 dB and not "
    "6 dB, because the cycle's two edges are 180 degrees apart at f_out and not in phase"))
def test_single_tap_six_db_below_cycle_shift():
    shift = 6 * PS
    single, _ = output_spur(tap_rises(errors=(0.0, 0.0, 0.0, shift, 0.0, 0.0)))
    cycle, _ = output_spur(tap_rises(errors=(0.0, 0.0, shift, shift, 0.0, 0.0)))
    assert cycle - single == pytest.approx(6.0, abs=1.0)


def test_spur_scales_with_error():
    small, _ = output_spur(tap_rises(errors=(0.0, 3 * PS, 0.0, 0.0, 0.0, 0.0)))
    large, _ = output_spur(tap_rises(errors=(0.0, 6 * PS, 0.0, 0.0, 0.0, 0.0)))
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.05)


@pytest.mark.parametrize("line_error", [12 * PS, -12 * PS, 5 * PS])
def test_line_length_error(line_error):
    tap_errors = np.arange(6) * line_error / 6
    level, harmonic = output_spur(tap_rises(line_error=line_error))
    predicted = max(first_order_spur(tap_errors, h) for h in (1, 2, 4, 5))
    assert level == pytest.approx(predicted, abs=0.1)
    assert harmonic in (2, 4)
    assert first_order_spur(tap_errors, harmonic) == pytest.approx(level, abs=0.1)

    # the same taps written out as explicit errors on an exact line
    explicit, _ = output_spur(tap_rises(errors=tap_errors))
    assert explicit == pytest.approx(level, abs=1e-6)


@pytest.mark.parametrize("pattern, harmonics", [
    ("low", (1, 5)),
    ("high", (2, 4)),
])
def test_worst_harmonic_both_orders(pattern, harmonics):
    k = np.arange(6)
    if pattern == "low":
        errors = 4 * PS * (-1.0) ** k * np.cos(np.pi * k / 3)
    else:
        errors = 4 * PS * (-1.0) ** k * np.cos(2 * np.pi * k / 3)
    level, harmonic = output_spur(tap_rises(errors=errors))
    assert harmonic in harmonics
    assert level == pytest.approx(first_order_spur(errors, harmonic), abs=0.1)
    others = [h for h in (1, 2, 4, 5) if h not in harmonics]
    assert all(first_order_spur(errors, h) < level - 20 for h in others)


def test_spur_in_one_of_several_periods():
    launches = T / 12 + T * np.arange(PERIODS)
    taps = tap_rises()
    taps[3] = launches + 3 * T / 6 + np.where(np.arange(PERIODS) == 1, 24 * PS, 0.0)
    level, _ = output_spur(taps)
    assert level == pytest.approx(20 * np.log10(np.pi * F_REF * 24 * PS / PERIODS), abs=0.1)


def test_spur_rejects_bad_input():
    rise, fall = edges.taps_to_output(*tap_rises())
    with pytest.raises(ValueError, match="rising and"):
        edges.spur_dbc(rise, fall[:-1], F_REF, PERIODS, start=0.0)
    with pytest.raises(ValueError, match="output cycles"):
        edges.spur_dbc(rise, fall, F_REF, PERIODS + 1, start=0.0)
    with pytest.raises(ValueError, match="outside the window"):
        edges.spur_dbc(rise, fall, F_REF, PERIODS, start=rise[0] + 1 * PS)
    with pytest.raises(ValueError, match="outside the window"):
        edges.spur_dbc(rise, fall + T / 8, F_REF, PERIODS, start=0.0)
    with pytest.raises(ValueError, match="do not alternate"):
        edges.spur_dbc(rise, np.sort(np.append(fall[1:], rise[0] - 1 * PS)), F_REF, PERIODS, start=0.0)
    with pytest.raises(ValueError):
        edges.spur_dbc(np.append(rise[:-1], np.nan), fall, F_REF, PERIODS, start=0.0)
    with pytest.raises(ValueError):
        edges.spur_dbc([], [], F_REF, PERIODS, start=0.0)
    with pytest.raises(ValueError):
        edges.spur_dbc(rise, fall, F_REF, 2.5, start=0.0)
    with pytest.raises(ValueError):
        edges.spur_dbc(rise, fall, 0.0, PERIODS, start=0.0)
    with pytest.raises(ValueError):
        edges.spur_dbc(rise, fall, F_REF, PERIODS, start=0.0, max_harmonic=0)


# ideal edges through ngspice

def pwl_points(rise, fall, edge_time=40 * PS, high=1.8):
    times = np.sort(np.concatenate([rise, fall]))
    rising = np.isin(times, rise)
    points = [(0.0, 0.0 if rising[0] else high)]
    for time, is_rise in zip(times, rising):
        start, end = (0.0, high) if is_rise else (high, 0.0)
        points += [(time - edge_time / 2, start), (time + edge_time / 2, end)]
    return points


def test_ngspice_ideal_edges(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the reader is not tested on simulator output"

    shift = 12 * PS
    rise, fall = edges.taps_to_output(*tap_rises(errors=(0.0, 0.0, shift, shift, 0.0, 0.0)))
    expected, expected_harmonic = edges.spur_dbc(rise, fall, F_REF, PERIODS, start=0.0)

    pwl = " ".join(f"{time:.6e} {value:g}" for time, value in pwl_points(rise, fall))
    stop = PERIODS * T
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "edges.cir").write_text(
        "ideal output edges\n"
        f"vout out 0 pwl({pwl})\n"
        "vbar outb 0 pwl(0 1.8 1n 1.8 1.05n 0)\n"
        "rout out 0 1k\n"
        "rbar outb 0 1k\n"
        f".tran 10p {stop:.6e}\n"
        ".control\n"
        "run\n"
        "wrdata paired.txt v(out) v(outb)\n"
        "set wr_vecnames\n"
        "set wr_singlescale\n"
        "wrdata single.txt v(out) v(outb)\n"
        ".endc\n"
        ".end\n")
    result = subprocess.run([ngspice, "-b", "edges.cir"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    paired = waves.read_wrdata(tmp_path / "paired.txt", ["v(out)", "v(outb)"])
    single = waves.read_wrdata(tmp_path / "single.txt")
    assert np.array_equal(paired["time"], single["time"])
    assert np.array_equal(paired["v(out)"], single["v(out)"])

    t, v = single["time"], single["v(out)"]
    found_rise = edges.crossings(t, v, 0.9, "rise")
    found_fall = edges.crossings(t, v, 0.9, "fall")
    assert np.allclose(found_rise, rise, rtol=0, atol=0.05 * PS)
    assert np.allclose(found_fall, fall, rtol=0, atol=0.05 * PS)
    assert np.allclose(edges.crossings(t, single["v(outb)"], 0.9, "fall"), [1.025e-9],
                       rtol=0, atol=0.05 * PS)

    level, harmonic = edges.spur_dbc(found_rise, found_fall, F_REF, PERIODS, start=0.0)
    assert level == pytest.approx(expected, abs=0.05)
    assert harmonic == expected_harmonic
    assert level == pytest.approx(20 * np.log10(np.sqrt(3) * np.pi * F_REF * shift), abs=0.1)
