#!/usr/bin/env python3
# =============================================================================================
# fsm_reset.py  the logic's Icarus reset test, as a figure
# =============================================================================================
"""Builds tests/logic/tb_fsm_reset.sv with rtl/vco_cal.sv, runs it in $SIGNOFF_DIR (or
build/fsm_reset) and prints unknown_outputs = N. Exits non-zero when the build or the simulation
fails, when the search gave no DONE, or when a line it needs is missing."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "fsm_reset").resolve()
    out.mkdir(parents=True, exist_ok=True)
    image = out / "fsm_reset.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_fsm_reset", "-o", str(image),
                            str(ROOT / "rtl" / "vco_cal.sv"),
                            str(ROOT / "tests" / "logic" / "tb_fsm_reset.sv")],
                           capture_output=True, text=True)
    (out / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.stderr.write(build.stdout + build.stderr)
        sys.exit(f"fsm_reset: iverilog failed ({build.returncode})")

    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out)
    log = sim.stdout + sim.stderr
    (out / "sim.log").write_text(log)
    if sim.returncode != 0:
        sys.stderr.write(log)
        sys.exit(f"fsm_reset: vvp failed ({sim.returncode})")

    for line in log.splitlines():
        if line.startswith("fsm_reset:") and "unknown output " not in line:
            print(line)
    found = re.findall(r"^unknown_outputs = (\d+)$", log, re.M)
    samples = re.findall(r"^fsm_reset: samples = (\d+)$", log, re.M)
    if len(found) != 1 or len(samples) != 1 or int(samples[0]) == 0:
        sys.exit("fsm_reset: no unknown_outputs or samples line in the simulation log")
    if not re.search(r"^fsm_reset: DONE after \d+ REFCLK cycles", log, re.M):
        sys.exit("fsm_reset: the search gave no DONE, so the test is void")
    print(f"unknown_outputs = {int(found[0])}")


if __name__ == "__main__":
    main()
