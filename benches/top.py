#!/usr/bin/env python3
# *****************************************************************************
# top.py  whole IP preset to the model's code, one final count
# *****************************************************************************
"""At the corner that signoff sets: fits the model's bank from its block runs (the bank part
of the model bench's fit chain), runs the model's band search, presets the whole IP on
transistors (benches/top.sp, vco_ip with its logic through d_cosim) to that code with OVR, and
compares its final count with the model's. Prints done, f_lo_ghz, count, count_err
(|count - model count|), count_vs_lo, power_mw, lo_vpk, and the model's code, count and
frequency. Exits non-zero when a run or a measurement fails."""

import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import measure
from model.blockrun import BlockRunError, corner_env, figure, run_deck, spiceinit
from model.fit import FitError, fit
from model.vco_model import calibrate

PRESET = ".param ovr=1 code=7 iref_on=1"
IMAGE = "$ROOT/build/vco_cal.vvp"
FIGURES = ("done", "f_lo_ghz", "count", "count_vs_lo", "power_mw", "lo_vpk")


def main():
    folder, temp, vdd = corner_env()
    spiceinit(folder)
    params, _, cpu_fit = fit(folder, temp, vdd, bank_only=True)
    code, n_model, f_model = calibrate(params)

    # the whole-IP deck, preset to the model's code; the logic image beside it
    with open(os.path.join(ROOT, "benches", "top.sp")) as f:
        text = f.read()
    if text.count(PRESET) != 1 or text.count(IMAGE) != 1:
        raise BlockRunError("benches/top.sp: preset or logic image line not found once")
    text = text.replace(PRESET, f".param ovr=1 code={code} iref_on=1")
    text = text.replace(IMAGE, "vco_cal.vvp")
    title, body = text.split("\n", 1)
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                            "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    text = (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n.include {stdcells}\n{body}")
    shutil.copy(os.path.join(ROOT, "build", "vco_cal.vvp"), os.path.join(folder, "vco_cal.vvp"))
    cpu_top = run_deck(folder, "top", text)
    with open(os.path.join(folder, "top.log")) as f:
        log = f.read()
    values = {name: figure(log, name) for name in FIGURES}

    for name in FIGURES:
        print(f"{name} = {values[name]:g}")
    print(f"count_err = {abs(values['count'] - n_model):g}")
    print(f"model_code = {code}")
    print(f"model_count = {n_model}")
    print(f"f_model_ghz = {f_model / 1e9:.5f}")
    print(f"cpu_fit_s = {cpu_fit:.0f}")
    print(f"cpu_s = {cpu_fit + cpu_top:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, FitError, measure.MeasureError, ValueError, OSError) as error:
        print(f"top: {error}", file=sys.stderr)
        sys.exit(1)
