reg_step: vco_tank oscillating on its regulated tap, +0.3 mA load step on VCT - ringing, 2f0 ripple
*******************************************************************************
* reg_step.sp  regulator ringing after a small load step while oscillating
*******************************************************************************
* Code 1000, VTUNE 0.6 V, VB 00. An operating point with EN high starts the run and a 1 mV kick at
* 0.5 ns starts the tank; a bench sink on xtank.vct steps 0 -> 0.3 mA with a 50 ps edge at 22 ns,
* once the amplitude has settled (core.sp: within 2% by 18 ns).
* VCT is averaged over each whole oscillation period, between rising zero crossings of TP-TN, so
* that the 2f0 ripple neither hides nor fakes ringing; a linear trend fitted over the 5 ns before
* the step is taken off.
* The loop has a fast path (unity gain near 100 MHz) and a lag network whose integrator restores
* the DC level over ~50 ns, so the settled change is a line through the means of the dip over
* 4-7 ns and 7-10 ns after the step (the fast path has settled, the integrator creeps), carried
* back to earlier times. ring_pct is the largest excursion of the period-averaged VCT within 4 ns
* of the step past that line, as a share of the line's value there (0 when it does not
* overshoot). vct_ripple_mv is VCT's peak-to-peak over 17-21 ns; reg_stress_v the
* largest terminal-pair voltage of every regulator device over the run.
* Fixed step 2 ps, as in ring.sp.
.param ten=0.1n en0=1 tedge=100p tk=0.5n code=8 tstep=22n
.include spice/vco_tank.spice

VDD vdd 0 {vdd}
Vvb0 vb0_s 0 0
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 0
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

*==== load step on the tap ====================================================
Istep xtank.vct 0 PWL(0 0 {tstep} 0 {tstep+50p} 0.3m)
* VSS by name for the device-voltage list
Vzero zero 0 0

.save v(xtank.vct) v(xtank.vref) v(xtank.xreg.g) v(xtank.xreg.x) v(xtank.xreg.q) v(xtank.xreg.z)
.save v(xtank.xreg.enb) v(xtank.xreg.bp) v(xtank.xreg.bps) v(xtank.xreg.bc) v(xtank.xreg.bcs)
.save v(xtank.xreg.n1) v(xtank.xreg.n2) v(xtank.xreg.t) v(xtank.xreg.ts) v(xtank.xreg.f)
.save v(xtank.xreg.bs) v(xtank.xreg.d) v(xtank.xreg.dr) v(en) v(vdd) v(zero)
.tran 2p 34n 0 2p

.control
run
let ts = 22e-9
let vd = v(tp) - v(tn)
let vct = v(xtank.vct)
let qv = integ(vct)
let tend = time[length(time) - 1]
let amp = -1
let rmx = -1
let rmn = 10
meas tran amp max vd from=17n to=22n
meas tran rmx max vct from=17n to=21n
meas tran rmn min vct from=17n to=21n

*==== period averages from 16 to 34 ns ========================================
let nmax = 120
let tz = vector(nmax)
let nz = 0
let k = 1
let tk = 0
while (k le nmax) & (tk ge 0) & (tk lt 33.5e-9)
  let tk = -1
  meas tran tk when vd=0 rise=$&k td=16n
  if tk gt 0
    let tz[nz] = tk
    let nz = nz + 1
  end
  let k = k + 1
end
let np = nz - 1
let tm = vector(nmax)
let av = vector(nmax)
let m = 0
let nbad = 0
while m lt np
  let t1 = tz[m]
  let t2 = tz[m + 1]
  let q1 = -1e9
  let q2 = -1e9
  meas tran q1 find qv at=$&t1
  meas tran q2 find qv at=$&t2
  let nbad = nbad + (q1 eq -1e9) + (q2 eq -1e9)
  let tm[m] = 0.5*(t1 + t2)
  let av[m] = (q2 - q1)/(t2 - t1)
  let m = m + 1
end

*==== trend before the step, change, peak =====================================
let cnta = 0
let cntb = 0
let ns = 0
let sa = 0
let sb = 0
let m = 0
while m lt np
  if (tm[m] gt ts - 5n) & (tm[m] lt ts - 2.5n)
    let sa = sa + av[m]
    let cnta = cnta + 1
  end
  if (tm[m] ge ts - 2.5n) & (tm[m] lt ts)
    let sb = sb + av[m]
    let cntb = cntb + 1
  end
  let m = m + 1
end
let ok = (np gt 60) & (nbad eq 0) & (cnta gt 8) & (cntb gt 8) & (amp gt 0.2) & (tend gt 33.9e-9)
if ok
  let b = (sb/cntb - sa/cnta)/2.5e-9
  let a0 = sb/cntb + b*1.25e-9
  let y = a0 + b*(tm - ts) - av
  let s1 = 0
  let s2 = 0
  let n1 = 0
  let n2 = 0
  let m = 0
  while m lt np
    if (tm[m] gt ts + 4n) & (tm[m] lt ts + 7n)
      let s1 = s1 + y[m]
      let n1 = n1 + 1
    end
    if (tm[m] ge ts + 7n) & (tm[m] lt ts + 10n)
      let s2 = s2 + y[m]
      let n2 = n2 + 1
    end
    let m = m + 1
  end
  let ns = n1 + n2
  let d1 = s1/n1
  let d2 = s2/n2
  let slope = (d2 - d1)/3n
  let pk = -1
  let dpk = 1
  let m = 0
  while m lt np
    if (tm[m] gt ts) & (tm[m] le ts + 4n)
      let dset = d1 + slope*(tm[m] - ts - 5.5n)
      if y[m] - dset gt pk
        let pk = y[m] - dset
        let dpk = dset
      end
    end
    let m = m + 1
  end
  let dv = d1
  let d1_mv = d1*1e3
  let d2_mv = d2*1e3
  let pk_mv = pk*1e3
  echo "reg_step: $&np periods, VCT $&a0 V before the step, settled dip $&d1_mv mV (4-7 ns) and $&d2_mv mV (7-10 ns), largest excursion past it $&pk_mv mV"
end

*==== device voltages of the regulator =========================================
* one line a device: drain gate source bulk
set rdev = ( xtank.xreg.enb en vdd vdd  xtank.xreg.enb en zero zero )
set rdev = ( $rdev xtank.xreg.bps nb zero zero  xtank.xreg.bp en xtank.xreg.bps zero )
set rdev = ( $rdev xtank.xreg.bp xtank.xreg.bp vdd vdd )
set rdev = ( $rdev xtank.xreg.bcs nb zero zero  xtank.xreg.bc en xtank.xreg.bcs zero )
set rdev = ( $rdev xtank.xreg.bc xtank.xreg.bc vdd vdd )
set rdev = ( $rdev xtank.xreg.n1 xtank.vref xtank.xreg.t zero  xtank.xreg.n2 xtank.vct xtank.xreg.t zero )
set rdev = ( $rdev xtank.xreg.ts nb zero zero  xtank.xreg.t en xtank.xreg.ts zero )
set rdev = ( $rdev xtank.xreg.n1 xtank.xreg.bp vdd vdd  xtank.xreg.n2 xtank.xreg.bp vdd vdd )
set rdev = ( $rdev xtank.xreg.f xtank.xreg.bc xtank.xreg.n1 vdd  xtank.xreg.x xtank.xreg.bc xtank.xreg.n2 vdd )
set rdev = ( $rdev xtank.xreg.f xtank.xreg.f zero zero  xtank.xreg.x xtank.xreg.f zero zero )
set rdev = ( $rdev xtank.xreg.q xtank.xreg.bp vdd vdd  xtank.xreg.q xtank.xreg.q zero zero )
set rdev = ( $rdev xtank.xreg.g xtank.xreg.x zero zero  xtank.xreg.g xtank.xreg.g vdd vdd )
set rdev = ( $rdev xtank.vct xtank.xreg.g vdd vdd )
set rdev = ( $rdev xtank.xreg.bs nb zero zero  xtank.vct en xtank.xreg.bs zero  zero xtank.vct zero zero )
set rdev = ( $rdev xtank.xreg.g en vdd vdd  xtank.xreg.bp en vdd vdd  xtank.xreg.bc en vdd vdd )
set rdev = ( $rdev xtank.xreg.x xtank.xreg.enb zero zero  xtank.xreg.q xtank.xreg.enb zero zero )
set rdev = ( $rdev xtank.vct xtank.xreg.enb zero zero )
set rdev = ( $rdev xtank.xreg.d en vdd vdd  xtank.xreg.dr en zero zero  xtank.vct xtank.xreg.d zero zero )
let rs = -1
let k = 0
foreach w $rdev
  if k eq 0
    set nd = $w
  end
  if k eq 1
    set ng = $w
  end
  if k eq 2
    set ns = $w
  end
  if k eq 3
    let p = vector(6)
    let p[0] = vecmax(abs(v($nd) - v($ns)))
    let p[1] = vecmax(abs(v($ng) - v($ns)))
    let p[2] = vecmax(abs(v($ng) - v($nd)))
    let p[3] = vecmax(abs(v($nd) - v($w)))
    let p[4] = vecmax(abs(v($ns) - v($w)))
    let p[5] = vecmax(abs(v($ng) - v($w)))
    if vecmax(p) gt rs
      let rs = vecmax(p)
      set rsdev = "$nd $ng $ns $w"
    end
    let k = -1
  end
  let k = k + 1
end

*==== figures ==================================================================
* a settled dip of 0.5 to 20 mV (the fast path's 0.3 mA against its transconductance), else the
* step did not land or the tank had not settled
if ok
  if (ns ge 15) & (dv gt 0.5e-3) & (dv lt 20e-3)
    let ring_pct = pk/dpk*100
    if ring_pct lt 0
      let ring_pct = 0
    end
    echo "ring_pct = $&ring_pct"
  else
    echo "reg_step: the settled dip is out of range; no ringing printed"
  end
  if (rmx gt 0) & (rmn lt 9)
    let vct_ripple_mv = (rmx - rmn)*1e3
    echo "vct_ripple_mv = $&vct_ripple_mv"
  end
else
  echo "reg_step: $&np periods, peak TP-TN $&amp V before the step; too few periods, no oscillation, or the run stopped early"
end
if rs gt 0
  let reg_stress_v = rs
  echo "reg_stress_v = $&reg_stress_v"
  echo "reg_stress_v worst device (drain gate source bulk): $rsdev"
end
.endc
.end
