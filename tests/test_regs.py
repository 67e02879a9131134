import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "logic" / "kawa_regs_tb.sv", ROOT / "rtl" / "kawa_regs.sv"]


def test_register_map(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = tmp_path / "kawa_regs_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0 and image.exists(), build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "regs: 0 failed checks" in log, log
