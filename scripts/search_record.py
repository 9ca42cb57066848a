#!/usr/bin/env python3
"""Write the record of one full search (make search) from its ngspice log.

Reads the log of benches/search.sp: the calibration logic's window lines
("vco_cal: t = ... ns  window at band BBBB  count N", "... DONE ..."), the deck's figures
("name = number") and ngspice's CPU time line. Writes a short text record to stdout.
A log with no window line, or a figure line that does not parse, is an error (exit 1): a
run that stopped early is recorded as incomplete, with what it reached.
"""
import re
import sys

WINDOW = re.compile(r"vco_cal: t = ([0-9.]+) ns\s+window at band ([01]{4})\s+count (\d+)")
DONE = re.compile(r"vco_cal: t = ([0-9.]+) ns\s+DONE\s+band ([01]{4})\s+count (\d+)")
FIGURE = re.compile(r"^(done|done_ns|band|count|f_lo_ghz|power_mw) = (\S+)\s*$")
CPU = re.compile(r"Total CPU time(?: \(seconds\))?\s*[=:]\s*([0-9.]+)")


def parse(text):
    windows, done, figures, cpu = [], None, {}, None
    for line in text.splitlines():
        m = WINDOW.search(line)
        if m:
            windows.append((float(m.group(1)), m.group(2), int(m.group(3))))
        m = DONE.search(line)
        if m:
            done = (float(m.group(1)), m.group(2), int(m.group(3)))
        m = FIGURE.match(line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SystemExit(f"search_record: figure line does not parse: {line!r}")
        m = CPU.search(line)
        if m:
            cpu = float(m.group(1))
    return windows, done, figures, cpu


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: search_record.py RUN_LOG COMMAND_TEXT [CPU_S_WHEN_STOPPED]")
    with open(argv[1], encoding="utf-8", errors="replace") as f:
        text = f.read()
    windows, done, figures, cpu = parse(text)
    if not windows:
        raise SystemExit("search_record: no counting window in the log")
    out = ["One full search of the whole IP on transistors, typical corner (tt, 1.20 V, 27 C).",
           f"Made by: {argv[2]}",
           f"Record written by scripts/search_record.py from {argv[1]}.", "",
           "Counting windows (time from t = 0; EN rises at 5 ns):"]
    for t, band, n in windows:
        out.append(f"  {t:8.1f} ns  band {band}  count {n}  (f_LO ~ {n / 40e-9 / 1e9:.3f} GHz)")
    if done:
        out.append(f"DONE rose at {done[0]:.1f} ns: band {done[1]}, count {done[2]}.")
    else:
        out.append(f"DONE did not rise: the run ended after {len(windows)} window(s), "
                   f"the last at {windows[-1][0]:.1f} ns of simulated time (incomplete).")
    for k in ("done", "band", "count", "f_lo_ghz", "power_mw"):
        if k in figures:
            out.append(f"{k} = {figures[k]:g}")
    if cpu is not None:
        out.append(f"CPU time: {cpu:.0f} s")
    elif len(argv) == 4:
        out.append(f"CPU time: not printed by ngspice (the run did not reach its end); the process "
                   f"had used {float(argv[3]):.0f} s of CPU when the record was written.")
    else:
        out.append("CPU time: not printed by ngspice (the run did not reach its end).")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv)
