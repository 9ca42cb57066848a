#!/usr/bin/env python3
###############################################################################
# crossings_record.py  record of the short benches at the crossings
###############################################################################
"""Usage: crossings_record.py CONFIG VALUES_CSV COMMAND

Reads the rows and corners of CONFIG and the figures that `signoff sim` left in VALUES_CSV
(spec/values.csv), and prints the record: the command, then each row at each corner with its
figure and pass or miss. A row with no figure at a corner is a miss. Exits non-zero on a miss.
"""
import csv
import sys
import tomllib


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def passes(row, value):
    if value is None:
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    config_path, values_path, command = sys.argv[1:]
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config["corner"]]
    rows = config["spec"]

    figures = {}
    with open(values_path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                figures[(entry["row"], entry["where"])] = float(entry["value"])
            except ValueError:
                continue

    # record
    lines = [f"command: {command}", ""]
    header = f"{'row':<20} {'figure':<24} {'limit':<20} {'corner':<26} {'value':>10}  result"
    lines += [header, "-" * len(header)]
    misses = 0
    for row in rows:
        for corner in corners:
            value = figures.get((row["name"], corner))
            ok = passes(row, value)
            misses += not ok
            shown = "none" if value is None else f"{value:.4g}"
            lines.append(f"{row['name']:<20} {row['figure']:<24} {limit_text(row):<20} "
                         f"{corner:<26} {shown:>10}  {'pass' if ok else 'miss'}")
    lines += ["", f"misses: {misses} of {len(rows) * len(corners)}"]
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
