import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "tools")]

import kit  # noqa: E402
import line  # noqa: E402
import powerup  # noqa: E402
import predecessor  # noqa: E402

CASES = ROOT / "tests" / "cases"
NS = 1e-9


# setting of the header against the kit's corner

def test_kit_corners_are_those_of_the_limits_file():
    limits = tomllib.loads((ROOT / "signoff" / "kawa.limits.toml").read_text())
    corners = {corner["name"]: (corner["temp"], corner["vdd"]) for corner in limits["corner"]}
    assert corners == {name: (spec["temp"], spec["vdd"]) for name, spec in kit.CORNERS.items()}


def test_header_temperature_reads():
    assert line.temperature(CASES / "line_header_tt.spice") == 25
    assert line.temperature(CASES / "line_header_ss_cold.spice") == -40
    assert line.temperature(CASES / "line_header_ff_hot_low.spice") == 125


@pytest.mark.parametrize("header, corner, crossed", [
    ("line_header_tt.spice", "tt", False),
    ("line_header_ss_cold.spice", "ss", True),
    ("line_header_ff_hot_low.spice", "ff", True),
    # the same header is at the corner of one name and a crossing of another
    ("line_header_tt.spice", "ss", True),
    ("line_header_tt.spice", "design", False),
])
def test_crossing_against_the_named_corner(header, corner, crossed):
    assert line.crossing(CASES / header, corner) is crossed


def test_crossing_on_the_supply_alone(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff vdd=1.71\n.temp -40\n.param vdd=1.71\n")
    assert line.crossing(header, "ff")
    header.write_text("* ff\n.temp -40\n.param vdd=1.89\n")
    assert not line.crossing(header, "ff")


@pytest.mark.parametrize("header", ["line_header_no_temp.spice", "line_header_two_temps.spice"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(SystemExit):
        line.crossing(CASES / header, "tt")
    with pytest.raises(SystemExit):
        line.crossing(CASES / header, "design")


# the line's tap6 load on the sweep's taps

def test_termination_is_the_line_tap6_load():
    lines = [text.split() for text in line.termination_lines("tap2", "t2", "vdd")]
    assert [words[0] for words in lines] == ["xdn_t2", "xdp_t2", "xdgn_t2", "xdgp_t2", "cw_dum_t2"]
    assert lines[0][1:6] == ["t2_x", "vdd", "tap2", "0", "sky130_fd_pr__nfet_01v8"]
    assert lines[1][1:6] == ["t2_x", "0", "tap2", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert lines[2][1:5] == ["0", "t2_x", "0", "0"] and "w=5.46" in lines[2]
    assert lines[3][1:5] == ["vdd", "t2_x", "vdd", "vdd"] and "w=5.46" in lines[3]
    assert lines[4][1:] == ["t2_x", "0", "2f"]


@pytest.mark.parametrize("case", ["line_termination_missing.spice", "line_termination_wrong_nodes.spice",
                                  "line_filter.spice"])
def test_garbled_termination_fails(case):
    with pytest.raises(ValueError):
        line.termination_lines("tap1", "t1", "vdd", CASES / case)


def test_fine_deck_ends_every_measured_tap_in_the_termination():
    text = line.deck("header.sp", "cells.sp", 1.8, line.fine_schedule(3, 0.78 * NS))
    rows = [row.split() for row in text.splitlines() if row and not row.startswith(("*", "."))]
    assert len([words for words in rows if words[0].startswith("xs")]) == line.FINE_SEGMENTS
    for k in range(1, line.FINE_SEGMENTS + 1):
        assert [words[3] for words in rows if words[0] in (f"xdn_t{k}", f"xdp_t{k}")] == [f"tap{k}"] * 2
    assert not [words for words in rows if words[0].startswith(("xdn", "xdp")) and "tap0" in words]


def test_table_deck_keeps_its_next_segment():
    text = line.deck("header.sp", "cells.sp", 1.8, line.table_schedule([(0, 0), (15, 127)]))
    rows = [row.split() for row in text.splitlines() if row.startswith("x")]
    assert len([words for words in rows if words[0].startswith("xs")]) == line.TABLE_SEGMENT + 2
    assert not [words for words in rows if words[0].startswith(("xdn", "xdp", "xdg"))]


# whole bench on stand-in simulations

def stand_in(monkeypatch, tmp_path, header, corner):
    """main() on a linear table and 1.2 ps fine steps; returns the rail runs and the coarse codes of
    the predecessor runs it asked for."""
    delays = {(c, f): (600 + 60 * c + 1.2 * f) * 1e-12 for c in range(16) for f in range(128)}
    rails, predecessors = [], []
    monkeypatch.setattr(line, "sweep", lambda header, netlist, folder, codes, **_: {code: delays[code] for code in codes})

    def range_on_rail(header, netlist, folder, table):
        rails.append(folder)
        return {"fmin_mhz": 110.0, "fmax_mhz": 330.0, "fmin_ideal_mhz": 111.0, "fmax_ideal_mhz": 331.0,
                **{f"rail_{kind}_{name}_mv": 1.0 for kind in ("drop", "hold") for name in ("fmin", "fmax")},
                "rail_fmin_mv": 1790.0, "rail_fmax_mv": 1780.0, "rail_runs_fmin": 1, "rail_runs_fmax": 1}

    def simulate(header, netlist, folder, schedule, **_):
        return {k: [(n * 1e-9, code, delays[code]) for n, code in enumerate(column)]
                for k, column in enumerate(schedule.codes)}

    monkeypatch.setattr(line, "range_on_rail", range_on_rail)
    monkeypatch.setattr(line, "simulate", simulate)
    monkeypatch.setattr(predecessor, "run", lambda header, netlist, folder, coarse:
                        predecessors.append(coarse) or ["predecessor_spread_ps = 0.125"])
    monkeypatch.setattr(powerup, "run", lambda header, netlist, folder, expected: {
        "loaded": 6, "latches_held": 6, "delay_error": 5e-12, "load_time": 0.9e-9,
        "final": [powerup.RESET_CODE] * 6, "delays": [expected + 5e-12] * 6, "cpu_s": 1.0})
    monkeypatch.setattr(sys, "argv", ["line.py", "--header", str(CASES / header), "--netlist", "cells.spice",
                                      "--dir", str(tmp_path), "--corner", corner])
    return rails, predecessors


def printed(capsys):
    return dict(row.split(" = ") for row in capsys.readouterr().out.splitlines())


def test_bench_at_the_corner_runs_the_rails(monkeypatch, tmp_path, capsys):
    rails, predecessors = stand_in(monkeypatch, tmp_path, "line_header_tt.spice", "tt")
    assert line.main() == 0
    figures = printed(capsys)
    assert len(rails) == 1
    assert predecessors == [int(figures["lock_coarse"])]
    assert figures["predecessor_spread_ps"] == "0.125"
    assert figures["crossing"] == "0"
    assert float(figures["fmin_mhz"]) == 110.0 and float(figures["fmax_ideal_mhz"]) == 331.0
    assert float(figures["fine_step_min_lsb"]) == pytest.approx(1.0)
    # the power-up deck is measured against the table's delay at the reset code
    assert figures["powerup_loaded"] == "6"
    assert float(figures["powerup_segment3_delay_ps"]) == pytest.approx(600 + 1.2 * line.GUARD + 5, abs=0.01)
    assert figures["powerup_latches_held"] == "6"


def test_bench_at_a_crossing_leaves_out_the_rails(monkeypatch, tmp_path, capsys):
    rails, predecessors = stand_in(monkeypatch, tmp_path, "line_header_ss_cold.spice", "ss")
    assert line.main() == 0
    figures = printed(capsys)
    assert rails == [] and predecessors == []
    assert "predecessor_spread_ps" not in figures
    assert figures["crossing"] == "1"
    assert "fmin_mhz" not in figures and "fmax_mhz" not in figures
    assert not [name for name in figures if name.startswith("rail_")]
    # the table's own range, and every figure that a crossing row judges
    assert float(figures["fmin_ideal_mhz"]) == pytest.approx(1e6 / (6 * (600 + 60 * 15 + 1.2 * (127 - line.GUARD))), abs=1e-3)
    assert float(figures["fmax_ideal_mhz"]) == pytest.approx(1e6 / (6 * (600 + 1.2 * line.GUARD)), abs=1e-3)
    assert float(figures["overlap_pct"]) == pytest.approx((1.2 * 127 - 60) / 60 * 100, abs=1e-3)
    assert float(figures["fine_step_min_lsb"]) == pytest.approx(1.0)
    # every crossing row of the power-up load is judged
    assert figures["powerup_loaded"] == "6"


def test_bench_without_a_temperature_fails(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, "line_header_no_temp.spice", "tt")
    with pytest.raises(SystemExit):
        line.main()
