import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import pdrace  # noqa: E402


def log(final=(12, -1.1e-12, -0.9e-12), extra=""):
    code, low, high = final
    return "\n".join([
        "trip low 0 -2.06e-11 -2.04e-11 -5e-11 5e-11",
        "trip mid 16 6.0e-12 6.2e-12 -1.05e-11 3.95e-11",
        "guess 12",
        f"trip final {code} {low} {high} -3.1e-12 3.15e-12",
        "trip next 13 4.0e-13 6.0e-13 -1.6e-12 4.65e-12",
        extra,
    ]) + "\n"


def test_parse_known_log():
    trips = pdrace.parse(log())
    assert trips["low"] == (0, pytest.approx(-20.5))
    assert trips["mid"] == (16, pytest.approx(6.1))
    assert trips["final"] == (12, pytest.approx(-1.0))
    assert trips["next"] == (13, pytest.approx(0.5))


@pytest.mark.parametrize("final, expected", [((12, -1.1e-12, -0.9e-12), 13), ((12, -0.3e-12, -0.1e-12), 12)])
def test_nearest_code_in_either_order(final, expected):
    assert pdrace.nearest(pdrace.parse(log(final)))[0] == expected


def test_nearest_without_next_code():
    trips = pdrace.parse(log())
    del trips["next"]
    assert pdrace.nearest(trips) == (12, pytest.approx(-1.0))


def test_wide_undecided_race_fails():
    with pytest.raises(RuntimeError, match="undecided"):
        pdrace.parse(log(extra="race_undecided final 2.0e-11 0.9 0.9"))


def test_narrow_undecided_race_passes():
    assert "final" in pdrace.parse(log(extra="race_undecided final 2.0e-13 0.9 0.9"))


@pytest.mark.parametrize("final", [(31, 2.9e-12, 3.15e-12), (0, -3.1e-12, -2.9e-12)])
def test_trip_at_either_bracket_edge_fails(final):
    with pytest.raises(RuntimeError, match="outside"):
        pdrace.parse(log(final=final))


def test_trip_falling_with_code_fails():
    text = log().replace("trip mid 16 6.0e-12 6.2e-12", "trip mid 16 -2.2e-11 -2.1e-11")
    with pytest.raises(RuntimeError, match="does not rise"):
        pdrace.parse(text)


@pytest.mark.parametrize("text", ["", "trip low 0 -2e-11 -1.9e-11 -5e-11 5e-11\nguess 3\n",
                                  "trip low 0 x y -5e-11 5e-11\n", log().replace(" -5e-11 5e-11", ""),
                                  log().replace("guess 12\n", "")])
def test_incomplete_or_garbled_log_fails(text):
    with pytest.raises((RuntimeError, ValueError)):
        pdrace.parse(text)


def test_deck_loads_both_raced_taps_with_real_inputs():
    text = pdrace.deck("header.sp", "cells.sp", 1.8)
    for tap in ("t0", "t6"):
        assert f" {tap} 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 vdd " in text
        assert any(line.split()[1] == tap and line.endswith("combiner") for line in text.splitlines()
                   if line.startswith("x"))


def test_race_reads_q_on_the_last_reference_edge():
    repeated = pdrace.race(1.8)
    assert pdrace.CYCLES >= 2
    sample = (pdrace.CYCLES - 1) * pdrace.PERIOD_NS + pdrace.SAMPLE_NS
    assert f"tran 10p {sample + 0.05:g}n" in repeated
    assert f"find v(q) at={sample:g}n" in repeated and f"find v(qb) at={sample:g}n" in repeated
    single = pdrace.race(1.8, 1)
    assert "tran 10p 1.8n" in single and "find v(q) at=1.75n" in single
    with pytest.raises(ValueError):
        pdrace.race(1.8, 0)


def test_deck_races_in_repeated_cycles_and_compares_only_when_asked():
    plain = pdrace.deck("header.sp", "cells.sp", 1.8)
    assert "trip repeated" not in plain and "tran 10p 1.8n" not in plain
    compared = pdrace.deck("header.sp", "cells.sp", 1.8, compare=True)
    assert "trip repeated" in compared and "trip single" in compared
    # the single races are the only ones that stop after the first edge
    assert compared.count("tran 10p 1.8n") == 1


VDD = 1.8


def fake_race(trip0, trip16):
    """Race lines whose latch reads high below a trip that is linear in the code."""
    return (f"  let trip = {trip0}e-12 + code * ({trip16}e-12 - {trip0}e-12) / 16\n"
            f"  let qn = {VDD} * (mid lt trip)\n"
            f"  let qbn = {VDD} - qn\n")


def run_control(tmp_path, trip0, trip16, history=0.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    sources = "".join(f"vk{j} k{j} 0 0\n" for j in range(5))
    text = "* control block of the trim search\nr1 a 0 1\nv1 a 0 1\n" + sources
    single = fake_race(trip0 + history, trip16 + history)
    (tmp_path / "race.sp").write_text(text + pdrace.control(VDD, True, fake_race(trip0, trip16), single))
    done = subprocess.run(["ngspice", "-b", "race.sp"], cwd=tmp_path, capture_output=True, text=True)
    return pdrace.summary(pdrace.parse(done.stdout + done.stderr), compare=True)


@pytest.mark.parametrize("trip0, trip16, code", [(-36.3, 3.4, 15), (-56.4, -4.1, 17), (-31.6, 8.9, 12)])
def test_search_finds_the_code_nearest_zero(tmp_path, trip0, trip16, code):
    result = run_control(tmp_path, trip0, trip16)
    step = (trip16 - trip0) / 16
    assert result["trip_code0_ps"] == pytest.approx(trip0, abs=0.4)
    assert result["trip_before_ps"] == pytest.approx(trip16, abs=0.4)
    assert result["trim_step_ps"] == pytest.approx(step, abs=0.05)
    assert result["pd_trim"] == code
    assert result["trip_after_ps"] == pytest.approx(trip0 + code * step, abs=0.2)
    assert result["history_ps"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("history", [2.7, -1.3])
def test_single_race_offset_has_its_sign(tmp_path, history):
    result = run_control(tmp_path, -36.3, 3.4, history)
    assert result["trip_repeated_ps"] == pytest.approx(3.4, abs=0.1)
    assert result["trip_single_ps"] == pytest.approx(3.4 + history, abs=0.1)
    assert result["history_ps"] == pytest.approx(history, abs=0.15)


def test_code0_trip_below_the_bracket_fails(tmp_path):
    with pytest.raises(RuntimeError, match="outside"):
        run_control(tmp_path, -80.0, -40.0)


def test_summary_without_the_compared_trips_fails():
    trips = pdrace.parse(log())
    assert "history_ps" not in pdrace.summary(trips)
    with pytest.raises(RuntimeError, match="incomplete"):
        pdrace.summary(trips, compare=True)
