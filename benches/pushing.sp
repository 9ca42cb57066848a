pushing: vco_tank frequency against its supply, codes 0000 and 1111 - supply pushing, band ends, device voltages
*******************************************************************************
* pushing.sp  supply pushing and band ends, codes 0000 and 1111
*******************************************************************************
* Every run starts from an operating point with EN high at its own supply, so that no node has
* to settle after a supply step (a step left a ~15 ns tail of ~1 MHz).
* One method and one fixed TMAX for every frequency bench (DR-8): trapezoidal, 0.7 ps.
.include spice/vco_tank.spice

.param ten=0.1n en0=1 tedge=100p tk=0.5n code=0 sel=0
* two supplies 60 mV apart inside 1.14-1.26 V (DR-7): 1.17/1.23 V at 1.20 V, 1.14/1.20 V at
* 1.14 V, 1.20/1.26 V at 1.26 V
.param vlo={min(max(vdd-0.03, 1.14), 1.20)}

VDD vdd 0 {vlo+0.06*sel}
Vvb0 vb0_s 0 0
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 0
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

* the device-voltage nodes are saved by the stimulus
.save v(tp) v(tn) v(vdd) v(en_s)

.control
*==== runs: code, supply (0 vlo, 1 vhi), kick time ============================
* code 0000 at vlo, then again with the kick 0.1003 ns later (the null pair: the waveform
* moves against the fixed time grid, so the two runs differ in their numerics), code 0000 at
* vhi, code 1111 at vlo and at vhi
let rcode = 0*vector(5)
let rsel = 0*vector(5)
let rtk = 0*vector(5)
let rcode[3] = 15
let rcode[4] = 15
let rsel[2] = 1
let rsel[4] = 1
let rtk = rtk + 0.5e-9
let rtk[1] = 0.6003e-9

*==== sentinels: a failed measure keeps them, and then nothing is printed =====
let fr = 0*vector(5) - 1
let vs = 0*vector(5) - 1
let vnom = -1
* kept across the runs' plots
let tw = -1
let tend = -1
let tnow = -1
let tnext = -1
let ta = -1
let tb = -1
let n = 0
let r = 0
while r lt 5
  let cc = rcode[r]
  let ss = rsel[r]
  let kk = rtk[r]
  alterparam code = $&cc
  alterparam sel = $&ss
  alterparam tk = $&kk
  reset
  if (r eq 0) | (r eq 3)
    * first run of a code: halt at 10 ns, then every 1.5 ns until two successive 1.5 ns peaks
    * agree within 1 percent (code 1111 at ss_1p14V_85C takes ~30 ns to grow from the kick).
    * The other run of the code uses the same window. The frequency still drifts by ~0.1 MHz in
    * 4 ns there (VTUNE settling after the varactor's charge moves with the amplitude), alike in
    * every run of a code, so it cancels in each difference, and the band ends read up to
    * ~1 MHz above the settled frequency.
    stop when time > 10n
    tran 0.7p 60n 0 0.7p
    let tw = -1
    let n = 0
    while n lt 20
      let tnow = 10e-9 + n*1.5e-9
      let ta = tnow - 1.5e-9
      let tb = tnow - 3e-9
      let vd = v(tp) - v(tn)
      let p1 = -1
      let p2 = -1
      meas tran p1 max vd from=$&ta to=$&tnow
      meas tran p2 max vd from=$&tb to=$&ta
      if (p1 gt 0.2) & (abs(p1/p2 - 1) lt 0.01)
        let tw = tnow
        break
      end
      let tnext = tnow + 1.5e-9
      delete all
      stop when time > $&tnext
      resume
      let n = n + 1
    end
    delete all
    if tw lt 0
      echo "pushing run $&r: the amplitude did not settle by 40 ns"
      let tw = 40e-9
    end
    let tend = tw + 5.8e-9
    stop when time > $&tend
    resume
    delete all
  else
    let tend = tw + 5.8e-9
    tran 0.7p $&tend 0 0.7p
  end
  * frequency from 24 cycles of TP-TN, rising zero crossings
  let vd = v(tp) - v(tn)
  let t1 = -1
  let t2 = -1
  let amp = -1
  let vsup = -1
  let ven = -1
  meas tran t1 when vd=0 rise=1 td=$&tw
  meas tran t2 when vd=0 rise=25 td=$&tw
  meas tran amp max vd from=$&tw to=$&tend
  meas tran vsup avg v(vdd) from=$&tw to=$&tend
  meas tran ven avg v(en_s) from=$&tw to=$&tend
  if (t1 gt 0) & (t2 gt t1) & (amp gt 0.2) & (vsup gt 1)
    let fr[r] = 24/(t2 - t1)
    let vs[r] = vsup
    let vnom = ven
  end
  let fcur = fr[r]
  echo "pushing run $&r: code $&cc, supply $&vsup V, window from $&tw s, f $&fcur Hz, amplitude $&amp V"

  * device voltages over this run; settled in its frequency window
  set stress_win = ( $&tw $&tend )
  source benches/stress.inc
  let r = r + 1
end

if (vecmin(fr) lt 0) | (vnom lt 1)
  echo "pushing: a measurement failed; no figure printed"
else
  let dv0 = vs[2] - vs[0]
  let dv15 = vs[4] - vs[3]
  let p0 = (fr[2] - fr[0])/dv0/1e6
  let p15 = (fr[4] - fr[3])/dv15/1e6
  * mhz_per_v: the code of larger magnitude, with its sign
  let pw = p0
  if abs(p15) gt abs(p0)
    let pw = p15
  end
  * null_mhz_per_v: the simulator's own spread, two runs at the same supply and code, which
  * must stay far below the pushing it measures (DR-7)
  let null_mhz_per_v = (fr[1] - fr[0])/0.06/1e6
  * each code at the corner's own supply, interpolated between vlo and vhi (exact at 1.14 and
  * 1.26 V), for the band's ends (RV-3)
  let f0000_ghz = (fr[0] + (vnom - vs[0])/dv0*(fr[2] - fr[0]))/1e9
  let f1111_ghz = (fr[3] + (vnom - vs[3])/dv15*(fr[4] - fr[3]))/1e9
  echo "f0000_ghz = $&f0000_ghz"
  echo "f1111_ghz = $&f1111_ghz"
  echo "push0000_mhz_per_v = $&p0"
  echo "push1111_mhz_per_v = $&p15"
  echo "mhz_per_v = $&pw"
  echo "null_mhz_per_v = $&null_mhz_per_v"
  set stress_report
  source benches/stress.inc
end
.endc
.end
