#!/usr/bin/env python3
###############################################################################
# pnoise.py  Leeson phase-noise estimate from tank loss and .noise
###############################################################################
"""Phase noise at 1 MHz offset, estimated: ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is a Leeson estimate, and it says so in what it
prints. Runs at the corner that signoff sets (SIGNOFF_* with its header and netlist), and exits
non-zero when any simulation or measurement fails.
"""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import blockrun  # noqa: E402

K_B = 1.380649e-23


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"pnoise: {name} is not set (run through signoff)")
    return value


def run(folder, name, deck):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    proc = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if proc.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise SystemExit(f"pnoise: ngspice failed on {name}.sp (see {name}.log)")
    return log


def figure(log, name):
    try:
        return blockrun.figure(log, name)
    except blockrun.BlockRunError as error:
        raise SystemExit(f"pnoise: {error}") from None


def leeson_dbc_hz(si, rp, v0, f0, q, df):
    """L(df) in dBc/Hz for a noise current density si (A^2/Hz) across a tank of parallel loss
    rp and quality q, oscillating at f0 with differential peak amplitude v0."""
    return 10 * math.log10(si * rp ** 2 / v0 ** 2 * (f0 / (2 * q * df)) ** 2)


def main():
    folder = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    temp = float(env("SIGNOFF_TEMP"))
    blockrun.spiceinit(folder)
    common = (f".include {header}\n.include {netlist}\n"
              ".include spice/vco_tank.spice\n.param ten=2n en0=EN0 tedge=100p tk=10n code=8\n"
              "VDD vdd 0 {vdd}\nVvb0 vb0 0 0\nVvb1 vb1 0 0\nIiref iref 0 300u\n"
              ".include benches/vco_tank_stimulus.inc\n")
    # 1. f0 and V0 (peak differential) from a transient of vco_tank at code 1000, VTUNE 0.6 V,
    # VB 00 (the core bench's stimulus), fixed TMAX as in every frequency bench
    log = run(folder, "osc", "pnoise osc\n" + common.replace("EN0", "0") + """
.save v(tp) v(tn)
.tran 0.7p 48n 0 0.7p
.control
run
let vd = v(tp) - v(tn)
let t1 = -1
let t2 = -1
let vmx = -1
meas tran t1 when vd=0 rise=1 td=25n
meas tran t2 when vd=0 rise=101 td=25n
meas tran vmx max vd from=25n to=48n
let bad = (t1 lt 0) + (t2 lt 0) + (vmx lt 0)
if bad eq 0
  let f0 = 100/(t2 - t1)
  echo "f0 = $&f0"
  echo "v0 = $&vmx"
end
.endc
.end
""")
    f0, v0 = figure(log, "f0"), figure(log, "v0")
    # 2. the coil alone in an AC run at f0: Z = Rs + jX, Q = X/Rs and the parallel loss
    # resistance Rp = |Z|^2/Rs, at the corner's temperature
    # 3. a .noise run of vco_tank at its operating point (EN high, no oscillation), a 1 A AC
    # current across TP-TN as the input: the input-referred noise current S_i (A^2/Hz) across
    # the tank at f0, from every device at its DC operating point. In class C the pair conducts
    # only near the swing's peaks, so this over-counts the pair's share; flicker upconversion
    # is not modelled. The kick's PWL is zero at the operating point and has no AC part.
    log = run(folder, "noise", "pnoise noise\n" + common.replace("EN0", "1") + f"""
Xcl ca cb 0 coil
Icl cb ca dc 0 ac 1
Iin tn tp dc 0 ac 1
.control
ac lin 1 {f0:.6e} {f0:.6e}
let zr = real(v(ca) - v(cb))
let zi = imag(v(ca) - v(cb))
echo "zr = $&zr"
echo "zi = $&zi"
noise v(tp,tn) Iin lin 1 {f0:.6e} {f0:.6e}
setplot noise1
let si = inoise_spectrum^2
echo "si = $&si"
.endc
.end
""")
    zr, zi, si = figure(log, "zr"), figure(log, "zi"), figure(log, "si")
    if zr <= 0 or zi <= 0 or si <= 0:
        raise SystemExit("pnoise: coil impedance or noise not positive")
    q = zi / zr
    rp = (zr ** 2 + zi ** 2) / zr
    kt4 = 4 * K_B * (temp + 273.15) / rp
    # 4. Leeson, 1/f^2 region; noise_factor is S_i / (4kT/Rp)
    l1m = leeson_dbc_hz(si, rp, v0, f0, q, 1e6)
    print("note: Leeson estimate from tank loss and .noise at the DC operating point, not a "
          "periodic noise analysis")
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"v0_vpk = {v0:.4f}")
    print(f"coil_q = {q:.3f}")
    print(f"rp_ohm = {rp:.2f}")
    print(f"si_pa2_hz = {si * 1e24:.4g}")
    print(f"noise_factor = {si / kt4:.3f}")
    print(f"l1m_dbc_hz = {l1m:.2f}")


if __name__ == "__main__":
    main()
