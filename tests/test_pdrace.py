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
        assert f" {tap} 0 0 vdd 0 0 0 0 0 0 0 0 0 0 vdd " in text
        assert any(line.split()[1] == tap and line.endswith("combiner") for line in text.splitlines()
                   if line.startswith("x"))
