core_alone: the drawn vco_core on its own, with the coil and a bench bias - core current
*******************************************************************************
* core_alone.sp  drawn core alone: core current and swing
*******************************************************************************
* The bench stands in for vco_bias: 300 uA into REP from a current source with 1 Mohm beside
* it, VBIAS 0.80 V through 5 kohm (the ladder's own output resistance at VB 00), band code
* 1000 from 50 ohm sources. The coil is the lumped model of the [spice] include.
* One method and one fixed TMAX for every frequency bench: trapezoidal, 0.7 ps.

VDD   vdd   0      {vdd}
Vbias vb_s  0      0.80
Rbias vb_s  vbias  5k
Irep  vdd   rep    300u
Rrep  rep   0      1meg

*==== band code 1000 ==========================================================
Vb3   b3_s  0  {vdd}
Vb2   b2_s  0  0
Vb1   b1_s  0  0
Vb0   b0_s  0  0
Rb3   b3_s  b3  50
Rb2   b2_s  b2  50
Rb1   b1_s  b1  50
Rb0   b0_s  b0  50

Xcoil tp tn vdd coil
Xcore vdd 0 tp tn vbias rep b0 b1 b2 b3 vco_core

* the LO buffer's and varactor's load on the tank, ~60 fF a side
Ctp   tp  0  60f
Ctn   tn  0  60f

* 1 mV differential kick after the bias has settled
Ikick tn tp PWL(0 0 2n 0 2.01n 50u)

.save v(tp) v(tn) i(l.xcoil.lp) i(l.xcoil.ln)
.tran 0.7p 40n 0 0.7p

.control
run
let vd = v(tp) - v(tn)
let icore = i(l.xcoil.ln) - i(l.xcoil.lp)

*==== sentinels ================================================================
let ic = -1
let vmx = -1
let vearly = -1
meas tran ic avg icore from=30n to=40n
meas tran vmx max vd from=30n to=40n
meas tran vearly max vd from=25n to=30n
let bad = (ic lt 0) + (vmx lt 0.2) + (vearly lt 0) + (abs(vearly/vmx - 1) gt 0.05)
if bad gt 0
  echo "core_alone: a measurement failed, or the core did not oscillate and settle; no figure printed"
else
  let icore_ma = ic*1e3
  let swing_vpk = vmx
  echo "icore_ma = $&icore_ma"
  echo "swing_vpk = $&swing_vpk"
end
.endc
.end
