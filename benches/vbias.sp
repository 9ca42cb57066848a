vbias: vco_tank oscillating at VB 00, 01, 10, 11 - core current against the gate-bias code
*******************************************************************************
* vbias.sp  core current over the four gate-bias codes
*******************************************************************************
* No frequency is measured here, so the step is the simulator's own, capped at 5 ps (a peak
* read low by < 0.3%). stress_v covers the whole run, stress_margin_v each code's window.
* The run starts from the operating point with EN high and a kick at 0.5 ns, as `core` does:
* from EN low the tails are released ~30 ns after EN, so a first window of 35-50 ns caught the
* start-up (start-up is the startup bench's).
.param ten=0.1n en0=1 tedge=100p tk=0.5n code=8
.include spice/vco_tank.spice

VDD vdd 0 {vdd}

*==== VB1:VB0 00, 01, 10, 11, stepped at 30, 60 and 90 ns =====================
* VB0: 0 -> 1 at 30 ns, 1 -> 0 at 60 ns, 0 -> 1 at 90 ns; VB1: 0 -> 1 at 60 ns
Vvb0 vb0_s 0 PWL(0 0 30n 0 {30n+tedge} {vdd} 60n {vdd} {60n+tedge} 0 90n 0 {90n+tedge} {vdd})
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 PWL(0 0 60n 0 {60n+tedge} {vdd})
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

* the device-voltage nodes are saved by the stimulus
.save i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln) v(tp) v(tn)
.tran 5p 120n

.control
run
let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
let vd = v(tp) - v(tn)

*==== windows: 18-30 ns, then the last 15 ns of each later code ===============
* sentinels: a failed measure keeps them, and then nothing is printed
let i00 = -1
let i01 = -1
let i10 = -1
let i11 = -1
let a11 = -1
meas tran i00 avg icore from=18n to=30n
meas tran i01 avg icore from=45n to=60n
meas tran i10 avg icore from=75n to=90n
meas tran i11 avg icore from=105n to=120n
* still oscillating at the lowest gate bias
meas tran a11 max vd from=105n to=120n

*==== device voltages ========================================================
* every terminal pair of every listed device over the run; settled in each code's window
set stress_win = ( 18n 30n 45n 60n 75n 90n 105n 120n )
source benches/stress.inc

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
  * the spread of the four currents, (max - min)/min
  let icore_change_pct = (vecmax(iv) - vecmin(iv))/vecmin(iv)*100
  echo "icore_vb00_ma = $&icore_vb00_ma"
  echo "icore_vb01_ma = $&icore_vb01_ma"
  echo "icore_vb10_ma = $&icore_vb10_ma"
  echo "icore_vb11_ma = $&icore_vb11_ma"
  echo "icore_change_pct = $&icore_change_pct"
  set stress_report
  source benches/stress.inc
end
.endc
.end
