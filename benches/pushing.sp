pushing: vco_tank frequency against its supply, codes 0000 and 1111 - supply pushing
* Two supplies 60 mV apart inside 1.14-1.26 V (DR-7): vlo = min(max(vdd - 30 mV, 1.14), 1.20),
* vhi = vlo + 60 mV (1.17/1.23 V at 1.20 V, 1.14/1.20 V at 1.14 V, 1.20/1.26 V at 1.26 V).
* One run a code (alterparam, 0000 then 1111): the supply sits at vlo, then steps to vhi in 1 ns at tstep and
* the bias and tank settle for 39 ns. Each frequency is taken from 200 cycles of TP-TN (zero
* crossings, rise to rise): at vlo from 60 ns, at vhi from tstep + 40 ns. The frequency settles
* ~50 ns after EN: in a 300 ns run at code 0000 (tt), the 200-cycle window from 20 ns read
* 5312.3 MHz and the six windows after it 5306.7 MHz within 0.02 MHz; a null pair that started
* at 35 ns read -11.8 MHz/V.
* At code 0000 a null pair: two consecutive 200-cycle windows at vlo (the same supply twice);
* null_mhz_per_v = (f2 - f1) / 60 mV shows the simulator's own spread, which must stay far
* below the pushing it measures (DR-7).
* mhz_per_v: (f(vhi) - f(vlo)) / 60 mV, the code of larger magnitude, with its sign.
* One method and one fixed TMAX for every frequency bench (DR-8): trapezoidal, 0.7 ps.
.include spice/vco_tank.spice

.param ten=2n en0=0 tedge=100p tk=10n code=0 tstep=150n
.param vlo={min(max(vdd-0.03, 1.14), 1.20)} vhi={vlo+0.06}

VDD vdd 0 PWL(0 {vlo} {tstep} {vlo} {tstep+1n} {vhi})
Vvb0 vb0_s 0 0
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 0
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

.save v(tp) v(tn)
.tran 0.7p 235n 0 0.7p

.control
* code 0000 first (plot tran1), then code 1111 (plot tran2); each measure starts from a
* sentinel, which a failed measure keeps, and then nothing is printed
run
let vd = v(tp) - v(tn)
let ta1 = -1
let ta2 = -1
let ta3 = -1
let tb1 = -1
let tb2 = -1
meas tran ta1 when vd=0 rise=1 td=60n
meas tran ta2 when vd=0 rise=201 td=60n
meas tran ta3 when vd=0 rise=401 td=60n
meas tran tb1 when vd=0 rise=1 td=190n
meas tran tb2 when vd=0 rise=201 td=190n
alterparam code = 15
reset
run
let vd = v(tp) - v(tn)
let tc1 = -1
let tc2 = -1
let td1 = -1
let td2 = -1
meas tran tc1 when vd=0 rise=1 td=60n
meas tran tc2 when vd=0 rise=201 td=60n
meas tran td1 when vd=0 rise=1 td=190n
meas tran td2 when vd=0 rise=201 td=190n
let bad = (tran1.ta1 lt 0) + (tran1.ta2 lt 0) + (tran1.ta3 lt 0) + (tran1.tb1 lt 0)
let bad = bad + (tran1.tb2 lt 0) + (tc1 lt 0) + (tc2 lt 0) + (td1 lt 0) + (td2 lt 0)
if bad gt 0
  echo "pushing: a measurement failed; no figure printed"
else
  let f0lo = 200/(tran1.ta2 - tran1.ta1)
  let f0lo2 = 200/(tran1.ta3 - tran1.ta2)
  let f0hi = 200/(tran1.tb2 - tran1.tb1)
  let f15lo = 200/(tc2 - tc1)
  let f15hi = 200/(td2 - td1)
  * vhi - vlo = 60 mV at every corner
  let p0 = (f0hi - f0lo)/0.06/1e6
  let p15 = (f15hi - f15lo)/0.06/1e6
  let pw = p0
  if abs(p15) gt abs(p0)
    let pw = p15
  end
  let null_mhz_per_v = (f0lo2 - f0lo)/0.06/1e6
  let f0000_ghz = f0lo/1e9
  let f1111_ghz = f15lo/1e9
  echo "f0000_ghz = $&f0000_ghz"
  echo "f1111_ghz = $&f1111_ghz"
  echo "push0000_mhz_per_v = $&p0"
  echo "push1111_mhz_per_v = $&p15"
  echo "mhz_per_v = $&pw"
  echo "null_mhz_per_v = $&null_mhz_per_v"
end
.endc
.end
