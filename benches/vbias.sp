vbias: vco_tank oscillating at VB 00, 01, 10, 11 - core current against the gate-bias code
* One run: EN at 2 ns, VB1:VB0 = 00 until 50 ns, 01 until 80 ns, 10 until 110 ns, 11 to 140 ns;
* the core current is averaged over the last 15 ns of each step (35-50, 65-80, 95-110, 125-140).
* Prints icore_vb00_ma .. icore_vb11_ma and icore_change_pct = (max - min)/min x 100.
* Every input through a real source: CMOS pins 50 ohm / 100 ps edges, EN rises at 2 ns; IREF
* sunk by the bench; VTUNE 0.6 V through 1 kohm + 10 pF; code 1000. LOP/LON load: an external
* cml_div2 and a second one standing for the prescaler's first stage, both fed NB from vco_tank.
* Core current = the coil's current (the only DC path into the pair's drains, see vco_tank).
* No frequency is measured here, so the step is the simulator's own, capped at 5 ps (the
* envelope's peak error at 5 ps is < 0.3%); vectors are put on a 5 ps grid by linearize.
.param ten=2n en0=0 tedge=100p tk=10n code=8
.include spice/vco_tank.spice

VDD vdd 0 {vdd}
* VB0: 0 -> 1 at 50 ns, 1 -> 0 at 80 ns, 0 -> 1 at 110 ns; VB1: 0 -> 1 at 80 ns
Vvb0 vb0_s 0 PWL(0 0 50n 0 {50n+tedge} {vdd} 80n {vdd} {80n+tedge} 0 110n 0 {110n+tedge} {vdd})
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 PWL(0 0 80n 0 {80n+tedge} {vdd})
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

.save v(tp) v(tn) i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln)
.tran 5p 140n

.control
run
let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
let vd = v(tp) - v(tn)
* sentinels: a failed measure keeps them, and then nothing is printed
let i00 = -1
let i01 = -1
let i10 = -1
let i11 = -1
let a11 = -1
meas tran i00 avg icore from=35n to=50n
meas tran i01 avg icore from=65n to=80n
meas tran i10 avg icore from=95n to=110n
meas tran i11 avg icore from=125n to=140n
* still oscillating at the lowest gate bias
meas tran a11 max vd from=125n to=140n
let bad = (i00 lt 0) + (i01 lt 0) + (i10 lt 0) + (i11 lt 0) + (a11 lt 0.2)
if bad gt 0
  echo "vbias: a measurement failed or the core stopped; no figure printed"
else
  let icore_vb00_ma = i00*1e3
  let icore_vb01_ma = i01*1e3
  let icore_vb10_ma = i10*1e3
  let icore_vb11_ma = i11*1e3
  let iv = vector(4)
  let iv[0] = i00
  let iv[1] = i01
  let iv[2] = i10
  let iv[3] = i11
  let icore_change_pct = (vecmax(iv) - vecmin(iv))/vecmin(iv)*100
  echo "icore_vb00_ma = $&icore_vb00_ma"
  echo "icore_vb01_ma = $&icore_vb01_ma"
  echo "icore_vb10_ma = $&icore_vb10_ma"
  echo "icore_vb11_ma = $&icore_vb11_ma"
  echo "icore_change_pct = $&icore_change_pct"
end
.endc
.end
