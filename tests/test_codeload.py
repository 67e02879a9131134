import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import codeload  # noqa: E402
import line  # noqa: E402

PS = 1e-12
T = 4000 * PS
PHI = 2300 * PS
VDD = 1.8


def delay(code):
    coarse, fine = code
    return 660 * PS + 60 * PS * coarse + 1 * PS * fine


def synthetic(codes, loaded=None, ld_fall_before=3800 * PS, ld_low_shift=-1.5 * PS):
    """Tap edges of a chain of three segments, clk_core rises and a timing record.

    The tested columns carry the old code on the first two edges of a cycle and the new code on
    the last two, unless loaded[(cycle, edge)] names another code. They are ld_low_shift faster on
    the first two edges, where ld is low.
    """
    loaded = loaded or {}
    first_edge = 1e-9
    rises = [first_edge + PHI + 4 * T * n for n in range(len(codes))]
    tap_rises = [[] for _ in range(4)]
    for n in range(len(codes)):
        for j in range(4):
            start = first_edge + 4 * T * n + j * T
            code = codes[n] if j >= 2 or n == 0 else codes[n - 1]
            code = loaded.get((n, j), code)
            times = [start, start + delay((0, 64))]
            shift = ld_low_shift if j < 2 else 0.0
            times.append(times[-1] + delay(code) + shift)
            times.append(times[-1] + delay(code) + shift)
            for k in range(4):
                tap_rises[k].append(times[k])
    taps = [(np.array(r), np.array(r) + T / 2) for r in tap_rises]

    bits = {}
    for bit, name in enumerate(line.BIT_NAMES):
        crossings = []
        for n in range(1, len(codes)):
            moved = codeload.changed_bits(codes[n - 1], codes[n])
            if bit in moved:
                crossings.append(rises[n] + moved.index(bit) * codeload.BIT_STEP + codeload.BIT_EDGE / 2)
        bits[f"s1{name}"] = (np.array(crossings), np.array([]))
    falls = np.array([rise - ld_fall_before for rise in rises + [rises[-1] + 4 * T]])
    timing = {"ld": (falls - 2 * T, falls), "clk_core": (np.array(rises), np.array(rises) + T), **bits}
    return rises, taps, timing


def test_clean_run_has_no_mixed_code_and_the_margin():
    codes = codeload.core_codes(0)
    rises, taps, timing = synthetic(codes)
    rows, margins, _ = codeload.core_results(codes, rises, T, taps, timing)
    assert rows and all(row["pass"] for row in rows)
    assert not any(row["outcome"] == "mixed" for row in rows)
    assert rows[0]["lsb_ps"] == pytest.approx(1.0)
    first = codeload.BIT_EDGE / 2 / PS
    assert min(m["fall_to_first_bit_ps"] for m in margins) == pytest.approx(3800 + first)
    assert min(m["fall_to_clk_ps"] for m in margins) == pytest.approx(3800)


def test_mixed_code_and_early_load_fail():
    codes = codeload.core_codes(0)
    trial = codes.index((0, 64))
    back = trial + 2
    assert codes[back] == (0, 63)
    # fine 0 on the third edge of the 63 to 64 cycle, and the move back loaded an edge early
    rises, taps, timing = synthetic(codes, {(trial, 2): (0, 0), (back, 1): (0, 63)})
    rows, _, _ = codeload.core_results(codes, rises, T, taps, timing)
    failed = sorted((row["segment"], row["cycle"], row["edge"], row["outcome"]) for row in rows if not row["pass"])
    assert failed == [(s, c, e, o) for s in (2, 3) for c, e, o in ((trial, 2, "mixed"), (back, 1, "new"))]


def test_reference_taken_at_the_level_of_ld():
    codes = codeload.core_codes(0)
    rises, taps, timing = synthetic(codes, ld_low_shift=-3 * PS)
    rows, _, _ = codeload.core_results(codes, rises, T, taps, timing)
    assert all(row["pass"] for row in rows)
    assert all(abs(row["from_old_lsb"]) < 0.01 for row in rows if row["edge"] < 2)


@pytest.mark.parametrize("low_shift, expected", [(-1.5 * PS, 1.5), (0.0, 0.0), (2 * PS, -2.0)])
def test_delay_shift_with_the_level_of_ld(low_shift, expected):
    codes = codeload.core_codes(0)
    rises, taps, timing = synthetic(codes, ld_low_shift=low_shift)
    _, _, shifts = codeload.core_results(codes, rises, T, taps, timing)
    assert sorted(shifts) == [2, 3]
    for per_code in shifts.values():
        assert set(per_code) == set(codes)
        assert list(per_code.values()) == pytest.approx([expected] * len(per_code), abs=1e-6)


def test_quiet_interval_at_an_instant():
    taps = [(np.array([1e-9]), np.array([3e-9])), (np.array([1.7e-9]), np.array([3.7e-9]))]
    assert codeload.quiet_at(taps, 0, 2.3e-9) == pytest.approx((0.6e-9, 0.7e-9))
    assert codeload.quiet_at(taps, 0, 1.5e-9) is None
    assert codeload.quiet_at(taps, 0, 3.2e-9) is None


def test_predicted_rises_skip_the_start():
    rises = codeload.predicted_rises(np.array([0.4e-9, 6.3e-9, 22.3e-9]), T, 3)
    assert rises == pytest.approx([6.3e-9, 22.3e-9, 38.3e-9])


@pytest.mark.parametrize("text", [
    "",
    "time v(ld)\n0 0\n1e-9 1.8\n",
    "time v(ld) v(clk_core) v(clk_phase)\n" + "".join(f"{n}e-10 0 0 nan\n" for n in range(20)),
])
def test_garbled_timing_file(tmp_path, text):
    path = tmp_path / "timing.txt"
    path.write_text(text)
    with pytest.raises((RuntimeError, ValueError)):
        codeload.read_timing(path, VDD)


def test_missing_timing_file(tmp_path):
    with pytest.raises(OSError):
        codeload.read_timing(tmp_path / "timing.txt", VDD)
