#!/usr/bin/env python3
###############################################################################
# pnoise.py  Leeson phase-noise estimate from tank loss and .noise
###############################################################################
"""Phase noise at 1 MHz offset, estimated: ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is a Leeson estimate, and it says so in what it
prints. The regulated centre tap adds the FM of VCT's noise through the tap's pushing K_CT,
measured here by pushing VREF; the same runs give VDD's path to the frequency at 1 MHz, split
into the regulated path (K_CT times VDD -> VCT) and the bypass. Runs at the corner that signoff
sets (SIGNOFF_* with its header and netlist), and exits non-zero when any simulation or
measurement fails.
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
    vdd = float(env("SIGNOFF_VDD"))
    blockrun.spiceinit(folder)
    common = (f".include {header}\n.include {netlist}\n"
              ".include spice/vco_tank.spice\n"
              ".param ten=0.1n en0=1 tedge=100p tk=0.5n code=8 dv=0 ivref=0\n"
              "VDD vdd 0 {vdd+dv}\nVvb0 vb0 0 0\nVvb1 vb1 0 0\nIiref iref 0 300u\n"
              ".include benches/vco_tank_stimulus.inc\n")

    # 1. small-signal runs at the operating point (EN high, no oscillation): the coil's
    # impedance at f0's neighbourhood comes later; here VDD -> VCT at 1 kHz and 1 MHz, VREF's
    # own impedance (to size the push of run 2b), and VCT's noise density at 1 MHz
    log = run(folder, "ac", "pnoise ac\n" + common + """
Ivac  0 xtank.vref dc {ivref} ac 0
.save v(xtank.vct) v(xtank.vref)
.control
alter @vdd[acmag] = 1
ac dec 3 1e3 1e6
let hr = real(v(xtank.vct))
let hi = imag(v(xtank.vct))
let hr0 = hr[0]
let hi0 = hi[0]
let hr1 = hr[length(hr)-1]
let hi1 = hi[length(hi)-1]
echo "hct0_re = $&hr0"
echo "hct0_im = $&hi0"
echo "hct1m_re = $&hr1"
echo "hct1m_im = $&hi1"
alter @vdd[acmag] = 0
alter @ivac[acmag] = 1
ac lin 1 1e3 1e3
let zv = mag(v(xtank.vref))
echo "zvref = $&zv"
alter @ivac[acmag] = 0
alter @vdd[acmag] = 1
save all
noise v(xtank.vct) VDD lin 1 1e6 1e6
let sv = onoise_spectrum^2
echo "svct = $&sv"
.endc
.end
""")
    h0 = complex(figure(log, "hct0_re"), figure(log, "hct0_im"))
    h1m = complex(figure(log, "hct1m_re"), figure(log, "hct1m_im"))
    zvref, svct = figure(log, "zvref"), figure(log, "svct")
    if zvref <= 0 or svct <= 0:
        raise SystemExit("pnoise: VREF's impedance or VCT's noise not positive")

    # 2. three oscillating runs of vco_tank at code 1000, VTUNE 0.6 V, VB 00 from the operating
    # point with EN high (the core bench's stimulus and window, fixed TMAX as in every frequency
    # bench): (a) as it is, for f0, V0 and VCT; (b) VREF pushed ~30 mV by a bench current, for
    # the centre tap's pushing K_CT; (c) VDD moved 60 mV inside 1.14-1.26 V, for the whole DC
    # pushing, of which K_CT x H(VDD -> VCT) is the regulated path and the rest the bypass
    ipush = 0.03 / zvref
    dv = 0.06 if vdd <= 1.20 + 1e-6 else -0.06
    log = run(folder, "osc", "pnoise osc\n" + common + f"""
Ivpush 0 xtank.vref dc {{ivref}}
.save v(tp) v(tn) v(xtank.vct)
.tran 0.7p 27n 0 0.7p
.control
compose pdv values 0 0 {dv}
compose piv values 0 {ipush:.6e} 0
foreach r 0 1 2
  let pdvr = pdv[$r]
  let pivr = piv[$r]
  alterparam dv = $&pdvr
  alterparam ivref = $&pivr
  reset
  run
  let vd = v(tp) - v(tn)
  let t1 = -1
  let t2 = -1
  let vmx = -1
  let vct = -1
  meas tran t1 when vd=0 rise=1 td=18n
  meas tran t2 when vd=0 rise=41 td=18n
  meas tran vmx max vd from=18n to=27n
  meas tran vct avg v(xtank.vct) from=18n to=27n
  let bad = (t1 lt 0) + (t2 lt 0) + (vmx lt 0) + (vct lt 0)
  if bad eq 0
    let f0 = 40/(t2 - t1)
    echo "f_$r = $&f0"
    echo "v_$r = $&vmx"
    echo "vct_$r = $&vct"
  end
end
.endc
.end
""".replace("{ivref}", "{ivref}"))
    f0, v0 = figure(log, "f_0"), figure(log, "v_0")
    f_push, f_vdd = figure(log, "f_1"), figure(log, "f_2")
    vct0, vct_push, vct_vdd = figure(log, "vct_0"), figure(log, "vct_1"), figure(log, "vct_2")
    if abs(vct_push - vct0) < 0.01:
        raise SystemExit("pnoise: the push moved VCT by less than 10 mV")
    k_ct = (f_push - f0) / (vct_push - vct0)
    push_total = (f_vdd - f0) / dv
    bypass = push_total - k_ct * h0.real
    vdd_fm_1m = abs(k_ct * h1m + bypass)

    # 3. the coil alone in an AC run at f0: Z = Rs + jX, Q = X/Rs and the parallel loss
    # resistance Rp = |Z|^2/Rs, at the corner's temperature
    # 4. a .noise run of vco_tank at its operating point (EN high, no oscillation), a 1 A AC
    # current across TP-TN as the input: the input-referred noise current S_i (A^2/Hz) across
    # the tank at f0, from every device at its DC operating point. In class C the pair conducts
    # only near the swing's peaks, so this over-counts the pair's share; flicker upconversion
    # is not modelled. The kick's PWL is zero at the operating point and has no AC part.
    log = run(folder, "noise", "pnoise noise\n" + common + f"""
Xcl ca cb 0 coil
Icl cb ca dc 0 ac 1
Iin tn tp dc 0 ac 1
.save v(ca) v(cb) v(tp) v(tn)
.control
ac lin 1 {f0:.6e} {f0:.6e}
let zr = real(v(ca) - v(cb))
let zi = imag(v(ca) - v(cb))
echo "zr = $&zr"
echo "zi = $&zi"
save all
noise v(tp,tn) Iin lin 1 {f0:.6e} {f0:.6e}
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

    # 5. Leeson, 1/f^2 region; noise_factor is S_i / (4kT/Rp); the centre tap's term is the FM
    # of VCT's noise through K_CT, K_CT^2 S_v / (2 df^2)
    l_tank = leeson_dbc_hz(si, rp, v0, f0, q, 1e6)
    l_ct = 10 * math.log10(k_ct ** 2 * svct / (2 * 1e6 ** 2))
    l1m = 10 * math.log10(10 ** (l_tank / 10) + 10 ** (l_ct / 10))
    print("note: Leeson estimate from tank loss and .noise at the DC operating point, not a "
          "periodic noise analysis; the centre tap's term from VCT's .noise and K_CT")
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"v0_vpk = {v0:.4f}")
    print(f"coil_q = {q:.3f}")
    print(f"rp_ohm = {rp:.2f}")
    print(f"si_pa2_hz = {si * 1e24:.4g}")
    print(f"noise_factor = {si / kt4:.3f}")
    print(f"l1m_tank_dbc_hz = {l_tank:.2f}")
    print(f"vct_noise_nv_rthz = {math.sqrt(svct) * 1e9:.2f}")
    print(f"k_ct_mhz_per_v = {k_ct / 1e6:.2f}")
    print(f"l1m_vct_dbc_hz = {l_ct:.2f}")
    print(f"l1m_dbc_hz = {l1m:.2f}")
    # VDD to frequency: the regulated path at 1 MHz, the bypass paths (mirror legs into VVAR,
    # VBIAS and REP, the LO buffer, the bank's drivers) taken as flat from DC to 1 MHz
    print(f"vct_per_vdd_1m_db = {20 * math.log10(abs(h1m)):.2f}")
    print(f"vdd_fm_reg_1m_mhz_per_v = {abs(k_ct * h1m) / 1e6:.3f}")
    print(f"vdd_fm_bypass_mhz_per_v = {bypass / 1e6:.3f}")
    print(f"vdd_fm_1m_mhz_per_v = {vdd_fm_1m / 1e6:.3f}")


if __name__ == "__main__":
    main()
