import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "logic"
SOURCES = [ROOT / "tests" / "logic" / "kawa_ctrl_tb.sv", ROOT / "rtl" / "kawa_ctrl.sv"]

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
    "cal_fail_high",
    "cal_fail_low",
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
