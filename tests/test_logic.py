import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "logic"
PACKAGE = ROOT / "rtl" / "kawa_pkg.sv"
SOURCES = [PACKAGE, ROOT / "tests" / "logic" / "kawa_ctrl_tb.sv", ROOT / "rtl" / "kawa_ctrl.sv"]

CASES = [
    "reset",
    "gear",
    "lock",
    "guard_common",
    "guard_low",
    "lol_run",
    "range_high",
    "range_low",
    "alternating",
    "1100",
    "111000",
    "random",
    "cold_start",
    "trim_edge",
    "trim_centred",
    "cal_fail_high",
    "cal_fail_low",
    "cal_fail_wide",
    "cal_off",
    "pd_offset_high",
    "pd_offset_low",
    "coarse_top",
    "boundary_short",
    "boundary_long",
    "hold",
    "manual",
    "restart",
    "lol_relock",
    "recentre_long",
    "recentre_short",
    "recentre_uneven_long",
    "recentre_uneven_short",
    "long_line",
    "short_line",
    "dither_segment1",
    "dither_segment2",
    "dither_segment3",
    "dither_segment4",
    "dither_segment5",
    "dither_segment6",
]


@pytest.fixture(scope="module")
def testbench():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    RUN.mkdir(parents=True, exist_ok=True)
    image = RUN / "kawa_ctrl_tb.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0 and image.exists(), build.stdout + build.stderr
    return image


@pytest.mark.parametrize("case", CASES)
def test_case(testbench, case):
    result = subprocess.run(["vvp", "-n", str(testbench), f"+case={case}"], cwd=RUN,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert f"case {case}: 0 errors" in log, log
    assert "RESULT PASS" in log and "RESULT FAIL" not in log, log


def test_lint():
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found")
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", str(PACKAGE), str(ROOT / "rtl" / "kawa_ctrl.sv")],
                          capture_output=True, text=True, timeout=120)
    assert lint.returncode == 0, lint.stdout + lint.stderr
    assert "%Warning" not in lint.stdout + lint.stderr


def test_synthesis_has_no_latch():
    if shutil.which("yosys") is None:
        pytest.fail("yosys not found")
    script = f"read_slang {PACKAGE} {ROOT / 'rtl' / 'kawa_ctrl.sv'}; synth -top kawa_ctrl; stat"
    synth = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300)
    log = synth.stdout + synth.stderr
    assert synth.returncode == 0, log
    cells = re.findall(r"^\s+(\d+)\s+\$_(\w+)_\s*$", log, re.M)
    assert cells, "no cell statistics in the yosys log"
    kinds = {kind for _, kind in cells}
    assert any(kind.startswith("DFF") for kind in kinds), kinds
    assert not any("LATCH" in kind.upper() for kind in kinds), kinds
