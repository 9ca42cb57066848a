#!/usr/bin/env python3
# *****************************************************************************
# bands.py  band tables for the logic's bench, from the fit record
# *****************************************************************************
"""Usage: python3 model/bands.py [RECORD] > bands.json

For each process and passive corner of the fit record fitted at -40 and 85 C, the model between
its fitted temperatures (piecewise linear in temperature), at every temperature of TEMPS and
supply of SUPPLIES: f_LO at VTUNE 0.6 V for codes 0 to 15, in the form that
benches/fsm_bench.py reads."""

import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.vco_model import Params, freq, interpolate

TEMPS    = (-40, -10, 27, 55, 85)
SUPPLIES = (1.14, 1.20, 1.26)


def tables(record):
    groups = {}
    for corner in record["corners"].values():
        key = (corner["process"], corner["res"], corner["cap"])
        groups.setdefault(key, []).append(Params.from_dict(corner["params"]))
    cases = []
    for (process, res, cap), fits in sorted(groups.items()):
        fits.sort(key=lambda p: p.temp)
        if fits[0].temp > min(TEMPS) or fits[-1].temp < max(TEMPS):
            continue
        for temp in TEMPS:
            k = max(i for i in range(len(fits) - 1) if fits[i].temp <= temp) if temp < fits[-1].temp else len(fits) - 2
            p = interpolate(fits[k], fits[k + 1], temp)
            for vdd in SUPPLIES:
                name = (f"{process}_res{res}_cap{cap}_{'m' if temp < 0 else ''}{abs(temp)}C_"
                        f"{vdd:.2f}V").replace(".", "p")
                cases.append({"name": name, "f_hz": [freq(p, c, 0.6, vdd) for c in range(16)]})
    if not cases:
        raise ValueError("no process in the record is fitted at both ends of the temperature range")
    return cases


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "model", "fit_record.json")
    with open(path) as f:
        record = json.load(f)
    out = {"source": f"model/bands.py from {os.path.relpath(path, ROOT)} "
                     f"({record['made_by']}, commit {record['commit']})",
           "cases": tables(record)}
    json.dump(out, sys.stdout, indent=1)
    sys.stdout.write("\n")


if __name__ == "__main__":
    main()
