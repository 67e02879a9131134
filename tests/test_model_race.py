import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import race  # noqa: E402

VDD = 1.8
PRIOR = (-16.0, 1.36)


def fake_race(trip0, trip16):
    """Race lines whose latch reads high below a trip that is linear in the code."""
    return (f"  let trip = {trip0}e-12 + code * ({trip16}e-12 - {trip0}e-12) / 16\n"
            f"  let qn = {VDD} * (mid lt trip)\n"
            f"  let qbn = {VDD} - qn\n")


def run_control(tmp_path, trip0, trip16, prior):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    sources = "".join(f"vk{j} k{j} 0 0\n" for j in range(5))
    text = "* control block of the model race\nr1 a 0 1\nv1 a 0 1\n" + sources
    (tmp_path / "race.sp").write_text(text + race.control(VDD, prior, fake_race(trip0, trip16)))
    done = subprocess.run(["ngspice", "-b", "race.sp"], cwd=tmp_path, capture_output=True, text=True)
    return race.parse(done.stdout + done.stderr)


def test_narrow_brackets_hold_the_trips(tmp_path):
    trips, races = run_control(tmp_path, -16.3, 5.1, PRIOR)
    assert trips["low"] == (0, pytest.approx(-16.3, abs=0.4))
    assert trips["mid"] == (16, pytest.approx(5.1, abs=0.4))
    assert races == 6


@pytest.mark.parametrize("trip0, trip16", [(-30.3, 5.1), (-2.0, 31.0), (-18.9, 5.1)])
def test_a_trip_outside_the_prior_is_raced_again_wide(tmp_path, trip0, trip16):
    trips, races = run_control(tmp_path, trip0, trip16, PRIOR)
    assert trips["low"][1] == pytest.approx(trip0, abs=0.4)
    assert trips["mid"][1] == pytest.approx(trip16, abs=0.4)
    assert races > 6


def test_without_prior_the_wide_brackets_run(tmp_path):
    trips, races = run_control(tmp_path, -25.4, 1.9, None)
    assert trips["low"][1] == pytest.approx(-25.4, abs=0.4)
    assert trips["mid"][1] == pytest.approx(1.9, abs=0.4)
    assert races == 13


def test_a_cold_trip_below_minus_50_ps_is_held(tmp_path):
    trips, _ = run_control(tmp_path, -56.2, -4.1, None)
    assert trips["low"][1] == pytest.approx(-56.2, abs=0.4)
    assert trips["mid"][1] == pytest.approx(-4.1, abs=0.4)


@pytest.mark.parametrize("trip0, trip16", [(-90.0, -50.0), (40.0, 80.0)])
def test_a_trip_beyond_the_wide_bracket_fails(tmp_path, trip0, trip16):
    with pytest.raises(RuntimeError, match="outside"):
        run_control(tmp_path, trip0, trip16, PRIOR)


def log(low="-1.67812E-11 -1.6E-11 -2.225E-11 -9.75E-12", mid="4.58813E-12 5.36938E-12 -8.80625E-13 1.16194E-11"):
    return f"trip low 0 {low}\ntrip mid 16 {mid}\n"


def test_parse_known_log():
    trips, races = race.parse(log())
    assert trips == {"low": (0, pytest.approx(-16.39, abs=0.01)), "mid": (16, pytest.approx(4.98, abs=0.01))}
    assert races == 8


def test_parse_prefers_the_wide_race():
    text = log(low="-2.225E-11 -2.14688E-11 -2.225E-11 -9.75E-12")
    text += "trip low_wide 0 -3.04688E-11 -2.96875E-11 -5E-11 5E-11\n"
    trips, races = race.parse(text)
    assert trips["low"][1] == pytest.approx(-30.08, abs=0.01)
    assert races == 15


@pytest.mark.parametrize("text, message", [
    (log(low="-2.225E-11 -2.14688E-11 -2.225E-11 -9.75E-12"), "outside"),
    (log(mid="-2.0E-11 -1.92E-11 -2.5E-11 -1.25E-11"), "does not rise"),
    ("trip low 0 -1.67812E-11 -1.6E-11 -2.225E-11 -9.75E-12\n", "incomplete"),
    (log() + "race_undecided low 1.25e-11 0.9 0.9\n", "undecided"),
    ("", "incomplete"),
])
def test_parse_rejects_bad_logs(text, message):
    with pytest.raises(RuntimeError, match=message):
        race.parse(text)


def test_an_undecided_race_in_a_narrow_cell_passes():
    trips, _ = race.parse(log() + "race_undecided low 7.8e-13 0.9 0.9\n")
    assert trips["low"][1] == pytest.approx(-16.39, abs=0.01)


@pytest.mark.parametrize("low, mid, code", [(-16.0, 5.76, 12), (-25.4, 1.8, 15), (-12.9, 4.22, 12), (5.0, 20.0, 0)])
def test_predicted_trim(low, mid, code):
    assert race.predicted_trim(low, mid) == code
