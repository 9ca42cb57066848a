#!/usr/bin/env python3
# *****************************************************************************
# startup_record.py  start-up envelope and core current from a startup run
# *****************************************************************************
"""Usage: python3 scripts/startup_record.py RUN_DIR COMMAND > runs/startup_CORNER.txt

Reads startup_vb0.dat and startup_vb1.dat that benches/startup.sp writes in its run folder and
prints, every 1 ns from EN, the amplitude (peak of TP-TN over each cycle, model/measure.py) and
the core current averaged over the ns before, at VB 00 and 11."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import measure

T_EN = 2e-9


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[0])
    folder, command = sys.argv[1], sys.argv[2]
    columns = []
    for sel in (0, 1):
        data = measure.read_wrdata(os.path.join(folder, f"startup_vb{sel}.dat"), ["vd", "icore"])
        t, vd, ic = (np.array(data[k]) for k in ("time", "vd", "icore"))
        cycles = measure.envelope(t, vd, T_EN, t[-1])
        t_env = np.array([c[0] for c in cycles])
        a_env = np.array([c[1] for c in cycles])
        grid = np.arange(1, 98) * 1e-9 + T_EN
        amp = np.interp(grid, t_env, a_env, left=0.0)
        cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (ic[1:] + ic[:-1]) * np.diff(t))))
        q = np.interp(grid, t, cumulative) - np.interp(grid - 1e-9, t, cumulative)
        columns.append((grid, amp, q / 1e-9))
        settle = measure.settling_time(t_env, a_env, T_EN)
        print(f"# VB {sel}{sel}: amplitude within 10% of its final value {settle * 1e9:.1f} ns "
              "after EN (model/measure.py)")
    print(f"# made by: {command}")
    print("# t_ns_after_en  amp_vb00_v  icore_vb00_ma  amp_vb11_v  icore_vb11_ma")
    for k, t in enumerate(columns[0][0]):
        print(f"{(t - T_EN) * 1e9:6.1f}  {columns[0][1][k]:.4f}  {columns[0][2][k] * 1e3:.4f}  "
              f"{columns[1][1][k]:.4f}  {columns[1][2][k] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"startup_record: {error}")
