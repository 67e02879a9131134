import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import startup  # noqa: E402

EDGE = 100e-12


def ic_values(lines):
    assert lines[0].startswith("*")
    assert all(line.startswith(".ic ") for line in lines[1:])
    pairs = re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(lines[1:]))
    return {name: float(value) for name, value in pairs}


# start-up levels

@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_levels_follow_the_supply(vdd):
    values = ic_values(startup.startup_ic(vdd))
    assert values == {
        "xcore.xdiv4.h1": 0, "xcore.xdiv4.s1n1": 0, "xcore.xdiv4.s1n2": vdd,
        "xcore.xdiv4.h2": 0, "xcore.xdiv4.s2n1": vdd, "xcore.xdiv4.s2n2": vdd,
        "q": 0, "xcore.qb": vdd,
    }


def test_divider_state_holds_with_the_clock_high():
    # first toggle: h1 low is pulled down through s1n2 high, which s1n1 low leaves charged
    assert startup.DIV4["h1"] == 0 and startup.DIV4["s1n2"] == 1 and startup.DIV4["s1n1"] == 0
    # second toggle precharging while h1 is low: s2n1 is the inverse of h2
    assert startup.DIV4["s2n2"] == 1 and startup.DIV4["s2n1"] == 1 - startup.DIV4["h2"]
    # clk_core is the nor of the toggles, high from the start like the model's divider
    assert not (startup.DIV4["h1"] or startup.DIV4["h2"])
    assert startup.DETECTOR["q"] == 1 - startup.DETECTOR["qb"]


def test_instance_and_net_names():
    values = ic_values(startup.startup_ic(1.8, top="xdut", q="pd_q"))
    assert values["xdut.xdiv4.h1"] == 0
    assert values["pd_q"] == 0 and values["xdut.qb"] == 1.8
    assert not any(name.startswith("xcore") for name in values)


@pytest.mark.parametrize("vdd", [0, -1.8, float("nan"), float("inf"), "high"])
def test_bad_supply_fails(vdd):
    with pytest.raises(ValueError):
        startup.startup_ic(vdd)


@pytest.mark.parametrize("top, q", [("", "q"), ("x core", "q"), ("xcore", ""), ("xcore", "v(q)")])
def test_bad_names_fail(top, q):
    with pytest.raises(ValueError):
        startup.startup_ic(1.8, top=top, q=q)


# first clk_core rise after the first reference edge

def trapezoid(t, rises, high, vdd):
    v = np.zeros_like(t)
    for rise in rises:
        v += np.interp(t, [rise, rise + EDGE, rise + high, rise + high + EDGE], [0, vdd, vdd, 0],
                       left=0, right=0)
    return v


def waves(core_rises, core_high=4e-9, core_start_high=False, vdd=1.8):
    t = np.arange(0, 40e-9, 10e-12)
    ref = trapezoid(t, 1e-9 + 4e-9 * np.arange(10), 1.9e-9, vdd)
    core = trapezoid(t, core_rises, core_high, vdd)
    if core_start_high:
        core += np.where(t < 3.5e-9, vdd, 0) * np.clip((3.5e-9 - t) / EDGE, 0, 1)
    return t, ref, core


def test_first_rise_known_answer():
    t, ref, core = waves([3.5e-9, 19.5e-9])
    assert startup.first_core_rise(t, ref, core, 1.8) == pytest.approx(2.5e-9, abs=2e-12)


def test_high_at_start_counts_the_next_rise():
    # a clock high from t = 0 has no rising edge until its next cycle
    t, ref, core = waves([15.5e-9], core_start_high=True)
    assert startup.first_core_rise(t, ref, core, 1.8) == pytest.approx(14.5e-9, abs=2e-12)


def test_rise_not_fall():
    t, ref, core = waves([3.5e-9, 19.5e-9], core_high=6e-9)
    assert startup.first_core_rise(t, ref, core, 1.8) == pytest.approx(2.5e-9, abs=2e-12)
    assert startup.first_core_rise(t, ref, 1.8 - core, 1.8) == pytest.approx(8.5e-9, abs=2e-12)


def test_rise_before_the_reference_is_skipped():
    t, ref, core = waves([0.5e-9, 17.5e-9], core_high=2e-9)
    assert startup.first_core_rise(t, ref, core, 1.8) == pytest.approx(16.5e-9, abs=2e-12)


def test_half_supply_threshold():
    # a 0.8 V pulse stays under half of 1.8 V, so the next full pulse is the first rise
    t, ref, core = waves([19.5e-9])
    core += trapezoid(t, [3.5e-9], 4e-9, 0.8)
    assert startup.first_core_rise(t, ref, core, 1.8) == pytest.approx(18.5e-9, abs=2e-12)


def test_no_core_rise_fails():
    t, ref, core = waves([])
    with pytest.raises(ValueError, match="clk_core"):
        startup.first_core_rise(t, ref, core, 1.8)


def test_no_reference_fails():
    t, ref, core = waves([3.5e-9])
    with pytest.raises(ValueError, match="reference"):
        startup.first_core_rise(t, np.zeros_like(t), core, 1.8)


def test_garbled_waves_fail():
    t, ref, core = waves([3.5e-9])
    bad = core.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        startup.first_core_rise(t, ref, bad, 1.8)
    with pytest.raises(ValueError):
        startup.first_core_rise(t, ref, core[:-5], 1.8)
    with pytest.raises(ValueError):
        startup.first_core_rise(t[::-1], ref, core, 1.8)
    with pytest.raises(ValueError):
        startup.first_core_rise(t, ref, core, 0)
