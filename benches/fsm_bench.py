#!/usr/bin/env python3
# =============================================================================================
# fsm_bench.py  the logic's cocotb bench around band tables
# =============================================================================================
"""Usage: python3 benches/fsm_bench.py [BANDS_JSON]

Runs tests/logic/test_fsm_bench.py on Icarus, in one simulation for every case, in $SIGNOFF_DIR
(or build/fsm_bench), and prints its case lines and failures = N. Without an argument the band
tables come from the behavioural model's fit record (model/bands.py on model/fit_record.json).
Exits non-zero when the simulation fails or its failures line, or a case line, is missing."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "fsm_bench").resolve()
    out.mkdir(parents=True, exist_ok=True)
    if len(sys.argv) > 1:
        bands = Path(sys.argv[1])
        bands = (bands if bands.is_absolute() else Path.cwd() / bands).resolve()
    else:
        bands = out / "bands.json"
        made = subprocess.run([sys.executable, str(ROOT / "model" / "bands.py")],
                              capture_output=True, text=True)
        if made.returncode != 0:
            sys.exit(f"fsm_bench: model/bands.py failed: {made.stderr.strip()}")
        bands.write_text(made.stdout)
    if not bands.is_file():
        sys.exit(f"fsm_bench: no band file {bands}")
    data = json.loads(bands.read_text())
    cases = [c["name"] for c in data["cases"]]
    print(f"fsm_bench: band tables from {data.get('source', bands)}")

    # cocotb from PATH, else from the interpreter's environment or the CI's build/venv
    env = dict(os.environ)
    env["PATH"] = os.pathsep.join([env.get("PATH", ""), str(Path(sys.executable).parent),
                                   str(ROOT / "build" / "venv" / "bin")])
    if not shutil.which("cocotb-config", path=env["PATH"]):
        sys.exit("fsm_bench: cocotb-config not found")
    env["FSM_BENCH_JSON"] = str(bands)
    env["PYTHONDONTWRITEBYTECODE"] = "1"

    cmd = ["make", "-s", "-C", str(ROOT / "tests" / "logic"),
           "COCOTB_TEST_MODULES=test_fsm_bench", f"SIM_BUILD={out / 'sim_build'}",
           f"COCOTB_RESULTS_FILE={out / 'results.xml'}"]
    sim = subprocess.run(cmd, capture_output=True, text=True, env=env)
    log = sim.stdout + sim.stderr
    (out / "sim.log").write_text(log)
    if sim.returncode != 0:
        sys.stderr.write(log[-4000:])
        sys.exit(f"fsm_bench: the simulation failed ({sim.returncode})")

    lines = re.findall(r"^fsm_bench: case (\S+): .*$", log, re.M)
    found = re.findall(r"^failures = (\d+)$", log, re.M)
    if len(found) != 1 or sorted(lines) != sorted(cases):
        sys.exit(f"fsm_bench: {len(lines)} case lines for {len(cases)} cases, "
                 f"{len(found)} failures lines")
    for line in re.findall(r"^fsm_bench: .*$", log, re.M):
        print(line)
    print(f"failures = {int(found[0])}")


if __name__ == "__main__":
    main()
