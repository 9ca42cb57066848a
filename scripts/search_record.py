#!/usr/bin/env python3
###############################################################################
# search_record.py  record of one full search from its ngspice log
###############################################################################
"""Write the record of one full search (make search) from its ngspice log.

Reads the log of benches/search.sp: the calibration logic's window lines
("vco_cal: t = ... ns  window at band BBBB  count N", "... DONE ..."), the deck's figures
("name = number") and ngspice's CPU time line if it printed one. Writes a short text record
to stdout. The CPU time can also be given as a third argument in seconds (make search takes it
from /usr/bin/time). When DONE rises with no window of its own, the logic reused the count
taken at that code during the search, and the record names that window.
A log with no window line, a figure line or a CPU time that does not parse, is an error
(exit 1): a run that stopped early is recorded as incomplete, with what it reached.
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
        raise SystemExit("usage: search_record.py RUN_LOG COMMAND_TEXT [CPU_S]")
    cpu_arg = None
    if len(argv) == 4:
        try:
            cpu_arg = float(argv[3])
        except ValueError:
            raise SystemExit(f"search_record: CPU time does not parse: {argv[3]!r}")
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
        own = [w for w in windows if abs(w[0] - done[0]) < 0.05 and w[1] == done[1]]
        taken = [w for w in windows if w[1] == done[1] and w[2] == done[2]]
        if not own and taken:
            out.append(f"The final count is the one taken at band {done[1]} at {taken[-1][0]:.1f} ns, "
                       f"reused with no window of its own.")
        elif not own:
            out.append(f"No window at band {done[1]} read count {done[2]}: the record does not match "
                       f"the logic.")
    else:
        out.append(f"DONE did not rise: the run ended after {len(windows)} window(s), "
                   f"the last at {windows[-1][0]:.1f} ns of simulated time (incomplete).")
    for k in ("done", "band", "count", "f_lo_ghz", "power_mw"):
        if k in figures:
            out.append(f"{k} = {figures[k]:g}")
    if cpu is not None:
        out.append(f"CPU time: {cpu:.0f} s")
    elif cpu_arg is not None and done:
        out.append(f"CPU time: {cpu_arg:.0f} s (user and system, given with the log).")
    elif cpu_arg is not None:
        out.append(f"CPU time: the run did not reach its end; it had used {cpu_arg:.0f} s of CPU "
                   f"when the record was written.")
    else:
        out.append("CPU time: not printed by ngspice and not given.")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv)
