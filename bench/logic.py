#!/usr/bin/env python3
"""Reset test of the logic in Icarus: the most output bits seen unknown during and after reset."""

import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "logic" / "reset_tb.sv", ROOT / "rtl" / "kawa_ctrl.sv"]


def reset_unknowns(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    image = Path(folder) / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"reset test did not finish: {run.stdout}{run.stderr}")
    return int(found[0])


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="kawa-logic-"))
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        count = reset_unknowns(folder)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {count}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
