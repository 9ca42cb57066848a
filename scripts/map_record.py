#!/usr/bin/env python3
###############################################################################
# map_record.py  record of the centre-tap map from its ngspice logs
###############################################################################
"""Usage: python3 scripts/map_record.py RUNS_DIR COMMAND CPU_SECONDS [COMMIT] > runs/vct_map.txt

Collects the "map:" rows of study/vct_map.sp from RUNS_DIR/spec/vct_map/<corner>/run.log for
every corner of study/vct_map.toml, in that order, and writes them as one table a corner. A
corner whose log is missing, holds a header but no row, or holds a row that does not parse is an
error (exit 1). COMMIT names the commit the run was made on, where it is not the checkout's."""

import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = 19


def rows(text):
    header, found = None, []
    for line in text.splitlines():
        if not line.startswith("map: "):
            continue
        body = line[5:].replace("|", " ").split()
        if body[0] == "vct_v":
            header = body
        elif "failed" in line:
            found.append(body[:5] + ["failed"])
        else:
            if len(body) != COLUMNS:
                raise ValueError(f"map row with {len(body)} fields: {line}")
            float(body[0])
            found.append(body)
    if header is None or not found:
        raise ValueError("no map header or no row")
    return header, found


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__.strip().splitlines()[0])
    runs, command, cpu = sys.argv[1], sys.argv[2], float(sys.argv[3])
    with open(os.path.join(ROOT, "study", "vct_map.toml"), "rb") as f:
        corners = [c["name"] for c in tomllib.load(f)["corner"]]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "spice", "study"],
                           cwd=ROOT).returncode != 0
    if len(sys.argv) == 5:
        commit, dirty = sys.argv[4], False
    out = [f"# Centre-tap map, made by: {command}",
           f"# commit {commit}{' with uncommitted changes to spice/ or study/' if dirty else ''}; CPU {cpu / 60:.1f} min for {len(corners)} corners",
           "# Each row: the tap VCT and gate-bias offset (V), the extra gate capacitance to VSS and",
           "# from the opposite drain (F), the coil (nH); the drain's peak and trough and the gate's",
           "# peak against VSS (the bulk), the differential swing (V peak); the pair's V_DS and",
           "# V_DSAT where its gate peaks and its regime there; the tail node CS, the tail's V_DSAT",
           "# and their difference; the core-replica gap (mV); the core current (mA), frequency",
           "# (GHz) and the relative change of the swing between the last two windows.", ""]
    for corner in corners:
        path = os.path.join(runs, "spec", "vct_map", corner, "run.log")
        try:
            with open(path) as f:
                header, found = rows(f.read())
        except (OSError, ValueError) as e:
            sys.exit(f"map_record: {corner}: {e}")
        out.append(f"## {corner}")
        out.append(" ".join(f"{h:>9}" for h in header))
        for r in found:
            out.append(" ".join(f"{v:>9}" if not _is_float(v) else f"{float(v):9.4g}" for v in r))
        out.append("")
    print("\n".join(out))


def _is_float(v):
    try:
        float(v)
        return True
    except ValueError:
        return False


if __name__ == "__main__":
    main()
