#!/usr/bin/env python3
# *****************************************************************************
# plots.py  the datasheet's curves from recorded runs
# *****************************************************************************
"""Usage: python3 scripts/plots.py

Writes doc/freq_vs_code.png and doc/freq_vs_vtune.png from model/fit_record.json,
doc/icore_vs_vb.png from runs/signoff_figures.txt and doc/startup.png from
runs/startup_ss_1p14V_m40C.txt. Fails if a record or a figure in it is missing."""

import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.vco_model import Params, freq

LOCKED = ("tt_1p20V_27C", "ss_1p14V_85C", "ss_1p14V_m40C", "ff_1p26V_m40C")
STYLE = {"tt_1p20V_27C": "C0", "ss_1p14V_85C": "C3", "ss_1p14V_m40C": "C1",
         "ff_1p26V_m40C": "C2"}


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", name), dpi=90)
    plt.close(fig)


def record():
    with open(os.path.join(ROOT, "model", "fit_record.json")) as f:
        data = json.load(f)
    missing = [c for c in LOCKED if c not in data["corners"]]
    if missing:
        sys.exit(f"plots: the fit record lacks {missing}")
    return data


def freq_vs_code(data):
    fig, ax = plt.subplots(figsize=(6, 4))
    for name in LOCKED:
        corner = data["corners"][name]
        p = Params.from_dict(corner["params"])
        codes = range(16)
        ax.plot(codes, [freq(p, c) / 1e9 for c in codes], color=STYLE[name], lw=1,
                label=f"{name} model")
        points = [r for r in corner["compare"] if abs(r["vtune"] - 0.6) < 1e-9]
        ax.plot([r["code"] for r in points], [r["f_transistors_hz"] / 1e9 for r in points],
                "o", color=STYLE[name], ms=3)
    ax.axhspan(4.80, 5.00, color="0.9")
    ax.axhline(4.90, color="0.5", lw=0.8)
    ax.set_xlabel("band code")
    ax.set_ylabel("f_LO (GHz)")
    ax.set_title("f_LO at VTUNE 0.6 V: model (lines), extracted core (points)", fontsize=9)
    ax.legend(fontsize=7)
    save(fig, "freq_vs_code.png")


def freq_vs_vtune(data):
    fig, ax = plt.subplots(figsize=(6, 4))
    grid = [0.2 + 0.02 * k for k in range(41)]
    for name in LOCKED:
        corner = data["corners"][name]
        p = Params.from_dict(corner["params"])
        ax.plot(grid, [freq(p, 7, v) / 1e9 for v in grid], color=STYLE[name], lw=1,
                label=f"{name} model")
        points = [r for r in corner["compare"] if r["code"] == 7]
        ax.plot([r["vtune"] for r in points], [r["f_transistors_hz"] / 1e9 for r in points],
                "o", color=STYLE[name], ms=3)
    ax.set_xlabel("VTUNE (V)")
    ax.set_ylabel("f_LO (GHz)")
    ax.set_title("code 0111: model (lines), extracted core (points)", fontsize=9)
    ax.legend(fontsize=7)
    save(fig, "freq_vs_vtune.png")


def icore_vs_vb():
    values = {}
    with open(os.path.join(ROOT, "runs", "signoff_figures.txt")) as f:
        for line in f:
            if line.startswith("#"):
                continue
            bench, corner, name, value = line.split()
            if bench == "vbias" and name.startswith("icore_vb"):
                values[(corner, name[8:10])] = float(value)
    fig, ax = plt.subplots(figsize=(6, 4))
    codes = ("00", "01", "10", "11")
    for name in LOCKED:
        try:
            ax.plot(range(4), [values[(name, c)] for c in codes], "o-", color=STYLE[name],
                    label=name)
        except KeyError as missing:
            sys.exit(f"plots: runs/signoff_figures.txt lacks vbias {missing}")
    ax.axhspan(2.55, 3.45, color="0.93")
    ax.set_xticks(range(4), ["VB 00", "VB 01", "VB 10", "VB 11"])
    ax.set_ylim(2.5, 3.5)
    ax.set_ylabel("core current (mA)")
    ax.set_title("core current against the gate-bias code (vbias bench, extracted core)",
                 fontsize=9)
    ax.legend(fontsize=7)
    save(fig, "icore_vs_vb.png")


def startup():
    rows = []
    with open(os.path.join(ROOT, "runs", "startup_ss_1p14V_m40C.txt")) as f:
        for line in f:
            if not line.startswith("#"):
                rows.append([float(x) for x in line.split()])
    if not rows:
        sys.exit("plots: runs/startup_ss_1p14V_m40C.txt holds no rows")
    t = [r[0] for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    a1.plot(t, [r[1] for r in rows], label="VB 00")
    a1.plot(t, [r[3] for r in rows], label="VB 11")
    a1.set_ylabel("amplitude (V peak)")
    a1.legend(fontsize=7)
    a2.plot(t, [r[2] for r in rows], label="VB 00")
    a2.plot(t, [r[4] for r in rows], label="VB 11")
    a2.set_ylabel("core current, 1 ns avg (mA)")
    a2.set_xlabel("time after EN (ns)")
    a1.set_title("start-up at ss_1p14V_m40C (startup bench, extracted core)", fontsize=9)
    save(fig, "startup.png")


def main():
    data = record()
    freq_vs_code(data)
    freq_vs_vtune(data)
    icore_vs_vb()
    startup()


if __name__ == "__main__":
    main()
