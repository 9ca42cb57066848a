#!/usr/bin/env python3
# *****************************************************************************
# collect_figures.py  every printed figure of a sign-off run, one a line
# *****************************************************************************
"""Usage: python3 scripts/collect_figures.py RUN_DIR COMMAND > runs/signoff_figures.txt

Reads each bench's log under RUN_DIR/spec/BENCH/CORNER/ (run.log of a deck, command.log of a
command) and prints every 'name = number' line as 'bench corner name value', after a header
naming the run. Fails if a bench folder holds no log."""

import os
import re
import sys

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[0])
    run, command = sys.argv[1], sys.argv[2]
    spec = os.path.join(run, "spec")
    print(f"# made by: {command}")
    print("# bench corner figure value")
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for corner in sorted(os.listdir(folder)):
            where = os.path.join(folder, corner)
            logs = [os.path.join(where, n) for n in ("run.log", "command.log")
                    if os.path.isfile(os.path.join(where, n))]
            if not logs:
                sys.exit(f"collect_figures: no log in {where}")
            with open(logs[0], errors="replace") as f:
                for line in f:
                    found = LINE.match(line.strip())
                    if found:
                        print(f"{bench} {corner} {found.group(1)} {found.group(2)}")


if __name__ == "__main__":
    main()
