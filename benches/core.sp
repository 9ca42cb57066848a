core: vco_tank oscillating at code 1000, VTUNE 0.6 V, VB 00 then VB 11 - core current, swing, frequency, tail gap
* Prints icore_ma: of the cycle-averaged core current at VB 00 (25-48 ns) and at VB 11 (66-80 ns,
* after VB1:VB0 steps to 11 at 48 ns), the one farther from 3.0 mA, so that the icore rows and
* their mismatch samples hold the lowest gate bias too, where the tail is nearest triode (also
* icore_vb00_ma and icore_vb11_ma). At VB 00: swing_vpk (peak differential TP-TN), f_ghz (zero
* crossings of TP-TN over 100 cycles), vtail_gap_mv (core minus replica common source, averaged;
* design review DR-1); vtail_gap_vb11_mv the same at VB 11.
* Core current: the coil's centre tap is the only DC path into the pair's drains (TP/TN), so the
* core current is the sum of the two half-coil branch currents, averaged over ~100 cycles.
* Every input through a real source: CMOS pins 50 ohm / 100 ps edges, EN rises at 2 ns; IREF
* 300 uA sunk by the bench; VTUNE through 1 kohm + 10 pF. LOP/LON load: an external cml_div2 (the
* bench's divider) and a second cml_div2 standing for the prescaler's first stage, both fed NB
* from vco_tank, their outputs loaded by ~10 fF.
* Kick (DR-4): a 50 uA differential current step in 10 ps at 10 ns, once EN has risen and the
* bias is up: ~1 mV of differential ringing (Z0 = sqrt(L/C) ~ 60 ohm, less the tank's loading).
* One method and one fixed TMAX for every frequency bench (DR-8): trapezoidal, 0.7 ps. The bias
* is up ~20 ns after EN at typical; the window 25-48 ns holds >= 100 cycles down to 4.5 GHz.
.include spice/vco_tank.spice

.param ten=2n en0=0 tedge=100p tk=10n code=8

VDD vdd 0 {vdd}
* VB1:VB0 = 00 until 48 ns, then 11
Vvb0 vb0_s 0 PWL(0 0 48n 0 {48n+tedge} {vdd})
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 PWL(0 0 48n 0 {48n+tedge} {vdd})
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

.save v(tp) v(tn) i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln) v(xtank.xcore.cs) v(xtank.xcore.csr)
.tran 0.7p 80n 0 0.7p

.control
run
let vd = v(tp) - v(tn)
* core current: into TP through one half-coil, into TN through the other
let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
let gap = v(xtank.xcore.cs) - v(xtank.xcore.csr)
* sentinels: a failed measure keeps them, and then nothing is printed
let t1 = -1
let t2 = -1
let ic = -1
let vmx = -1
let vmn = 1
let gp = -1e3
let ic11 = -1
let gp11 = -1e3
let a11 = -1
meas tran t1 when vd=0 rise=1 td=25n
meas tran t2 when vd=0 rise=101 td=25n
meas tran ic avg icore from=25n to=48n
meas tran vmx max vd from=25n to=48n
meas tran vmn min vd from=25n to=48n
meas tran gp avg gap from=25n to=48n
meas tran ic11 avg icore from=66n to=80n
meas tran gp11 avg gap from=66n to=80n
meas tran a11 max vd from=66n to=80n
let bad = (t1 lt 0) + (t2 lt 0) + (ic lt 0) + (vmx lt 0) + (vmn gt 0) + (gp lt -1e2)
let bad = bad + (ic11 lt 0) + (gp11 lt -1e2) + (a11 lt 0.2)
if bad gt 0
  echo "core: a measurement failed or the core stopped at VB 11; no figure printed"
else
  let icore_vb00_ma = ic*1e3
  let icore_vb11_ma = ic11*1e3
  let icore_ma = icore_vb00_ma
  if abs(icore_vb11_ma - 3) gt abs(icore_vb00_ma - 3)
    let icore_ma = icore_vb11_ma
  end
  let vtail_gap_vb11_mv = gp11*1e3
  let swing_vpk = vmx
  let f_ghz = 100/(t2 - t1)/1e9
  let vtail_gap_mv = gp*1e3
  echo "icore_ma = $&icore_ma"
  echo "swing_vpk = $&swing_vpk"
  echo "f_ghz = $&f_ghz"
  echo "vtail_gap_mv = $&vtail_gap_mv"
  echo "icore_vb00_ma = $&icore_vb00_ma"
  echo "icore_vb11_ma = $&icore_vb11_ma"
  echo "vtail_gap_vb11_mv = $&vtail_gap_vb11_mv"
end
.endc
.end
