import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import bbpd_mismatch as mm  # noqa: E402

PS = 1e-12


def synthetic(sigma_a, sigma_b, copies=400, seed=3):
    """Channel delays with a known channel sigma per mux, plus copy offsets and a fixed channel pattern."""
    rng = np.random.default_rng(seed)
    pattern = np.linspace(-2, 2, mm.CHANNELS) * PS
    delays = np.empty((copies, 2, mm.CHANNELS))
    for index, sigma in enumerate((sigma_a, sigma_b)):
        offsets = rng.normal(0, 5 * PS, (copies, 1))
        delays[:, index, :] = 400 * PS + offsets + pattern + rng.normal(0, sigma, (copies, mm.CHANNELS))
    return delays


def test_known_sigma():
    result = mm.statistics(synthetic(1.0 * PS, 1.0 * PS))
    # a two-channel difference has sqrt(2) times the channel sigma
    assert result["diff_sigma_ps"] == pytest.approx(np.sqrt(2), rel=0.05)
    assert result["diff_sigma_low_ps"] < np.sqrt(2) < result["diff_sigma_high_ps"]
    assert result["systematic_a_ps"] == pytest.approx(4.0, abs=0.3)
    # half the difference of two (A + B) sums
    assert result["trim_error_sigma_ps"] == pytest.approx(1.0, rel=0.07)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_mux_in_either_order(order):
    result = mm.statistics(synthetic(order[0] * PS, order[1] * PS))
    assert result["diff_sigma_a_ps"] == pytest.approx(np.sqrt(2) * order[0], rel=0.07)
    assert result["diff_sigma_b_ps"] == pytest.approx(np.sqrt(2) * order[1], rel=0.07)
    assert result["diff_sigma_worst_ps"] == pytest.approx(2 * np.sqrt(2), rel=0.07)


def test_identical_copies_give_zero():
    delays = np.broadcast_to(synthetic(1.0 * PS, 1.0 * PS, copies=1), (5, 2, mm.CHANNELS))
    assert mm.statistics(delays)["diff_sigma_ps"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("delays", [np.zeros((1, 2, 7)), np.full((4, 2, 7), np.nan), np.zeros((4, 7))])
def test_bad_delays_fail(delays):
    with pytest.raises(ValueError):
        mm.statistics(delays)


def log_for(copies, skip=None, garble=None):
    lines = []
    for copy in range(copies):
        for mux in "ab":
            for channel in range(mm.CHANNELS):
                name = f"d_{copy}_{mux}_{channel}"
                if name == skip:
                    continue
                value = "4.0e-10" if name != garble else "failed"
                lines.append(f"{name}            =  {value}")
    return "\n".join(lines) + "\n"


def test_parse_complete_log():
    delays = mm.parse(log_for(2), copies=2)
    assert delays.shape == (2, 2, mm.CHANNELS)
    assert np.all(delays == 4.0e-10)


@pytest.mark.parametrize("skip, garble", [("d_1_b_6", None), (None, "d_0_a_3")])
def test_parse_missing_or_garbled_fails(skip, garble):
    with pytest.raises(RuntimeError):
        mm.parse(log_for(2, skip, garble), copies=2)


def test_parse_empty_log_fails():
    with pytest.raises(RuntimeError):
        mm.parse("", copies=1)


def test_deck_times_each_channel_in_its_own_window():
    text = mm.deck("header.sp", ["bbpd.spice"], 1.8, 5, copies=1)
    assert ".options seed=5" in text
    assert "meas tran d_0_a_0 trig v(t0) val=0.9 rise=2 targ v(x0.clk) val=0.9 rise=2" in text
    assert "meas tran d_0_b_6 trig v(t0) val=0.9 rise=8 targ v(x0.din) val=0.9 rise=8" in text
