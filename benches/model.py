#!/usr/bin/env python3
# *****************************************************************************
# model.py  behavioural model fitted and compared at one corner
# *****************************************************************************
"""Fits the model (model/vco_model.py) from one chain of block runs at the corner that signoff
sets, runs its band search, and compares it with other block runs at all 16 codes. Prints
max_err_pct (worst |model - transistors| / transistors over the 16 codes at 0.6 V), err_cal_pct
(the same at the model's code), f_cal_ghz, code and count (the model's search), and the
tuning and core-current comparisons. Exits non-zero when a run or a measurement fails."""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import measure
from model.blockrun import BlockRunError, corner_env, spiceinit
from model.fit import FitError, compare, fit
from model.vco_model import calibrate, count, freq, icore


def main():
    folder, temp, vdd = corner_env()
    spiceinit(folder)
    params, _, cpu_fit = fit(folder, temp, vdd)
    code, n_model, f_cal = calibrate(params)
    rows, cpu_cmp = compare(folder, params, vdd)

    # ---- agreement at 0.6 V, every code
    bank = {r[0]: r for r in rows if abs(r[1] - 0.6) < 1e-9}
    print("code  f_transistors_ghz  f_model_ghz  err_pct  count_model")
    for c in range(16):
        _, _, f_tr, f_md, err, _ = bank[c]
        print(f"{c:04b}  {f_tr / 1e9:17.5f}  {f_md / 1e9:11.5f}  {err:+7.3f}  {count(f_md):11d}")
    worst_code, worst_err = measure.worst({c: bank[c][4] for c in range(16)}, ("far", 0.0))
    tune = {f"{r[1]:.1f} V": r[4] for r in rows if abs(r[1] - 0.6) > 1e-9}
    worst_tune, tune_err = measure.worst(tune, ("far", 0.0))
    ic_tr = sum(r[5] for r in bank.values()) / 16
    for label, value in tune.items():
        print(f"tuning 0111 at {label}: err_pct {value:+.3f}")

    print(f"max_err_pct = {abs(worst_err):.4f}")
    print(f"worst_code = {worst_code}")
    print(f"err_cal_pct = {abs(bank[code][4]):.4f}")
    print(f"f_cal_ghz = {f_cal / 1e9:.5f}")
    print(f"code = {code}")
    print(f"count = {n_model}")
    print(f"tune_err_pct = {abs(tune_err):.4f}")
    print(f"kvco_mhz_per_v = {(freq(params, code, 1.0) - freq(params, code, 0.2)) / 0.8e6:.1f}")
    print(f"icore_model_ma = {icore(params) * 1e3:.4f}")
    print(f"icore_err_pct = {abs(measure.pct_error(icore(params), ic_tr)):.3f}")
    print(f"cpu_s = {cpu_fit + cpu_cmp:.0f}")
    with open(os.path.join(folder, "fit.json"), "w") as f:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "params": params.as_dict(),
                   "compare": rows}, f, indent=1)


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, FitError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
