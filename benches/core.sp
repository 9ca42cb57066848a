core: vco_tank oscillating at code 1000, VTUNE 0.6 V, VB 00 then VB 11 - core current, swing, frequency, tail gap, device voltages
*******************************************************************************
* core.sp  tank at code 1000: current, swing, frequency, regime, stress
*******************************************************************************
* Start from an operating point with EN high (en0=1), so the bias is up at t = 0, and the kick
* at 0.5 ns (DR-4). The amplitude has settled within 2% by 18 ns at every corner, and again
* 10 ns after VB steps to 11 at 27 ns (both checked below; the VB 11 step leaves a tail of
* ~8 ns through the gate bias, RV-21). The run is 44 ns long, about the 1.5 CPU-min budget
* (RV-15); start-up from EN low is the startup bench's.
* One method and one fixed TMAX for every frequency bench (DR-8): trapezoidal, 0.7 ps.
.include spice/vco_tank.spice

.param ten=0.1n en0=1 tedge=100p tk=0.5n code=8

VDD vdd 0 {vdd}

*==== VB1:VB0 = 00 until 27 ns, then 11 =======================================
* VB 11 is the lowest gate bias, where the tail is nearest triode
Vvb0 vb0_s 0 PWL(0 0 27n 0 {27n+tedge} {vdd})
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 PWL(0 0 27n 0 {27n+tedge} {vdd})
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

* the device-voltage nodes are saved by the stimulus
.save i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln)
.save v(tp) v(tn) v(xtank.xcore.cs) v(xtank.xcore.csr) v(xtank.xcore.gp)

*==== sense copies of M1 and MT, bench only ==================================
* Driven by ideal copies of the devices' terminal voltages and loading nothing, they give
* V_DSAT at each time point: the tail's V_DS against its V_DSAT, and the pair's where its gate
* peaks (saturated there, or voltage-limited: in triode at the drain's trough).
Es1d  s1d  0  tp              0  1
Es1g  s1g  0  xtank.xcore.gp  0  1
Es1s  s1s  0  xtank.xcore.cs  0  1
XS1   s1d  s1g  s1s  0  sg13_lv_nmos  w=60u   l=0.13u  ng=20
Estd  std  0  xtank.xcore.cs  0  1
Estg  stg  0  xtank.rep       0  1
XST   std  stg  0    0  sg13_lv_nmos  w=160u  l=0.35u  ng=40
.save @n.xs1.nsg13_lv_nmos[vdss] @n.xst.nsg13_lv_nmos[vdss]

.tran 0.7p 44n 0 0.7p

.control
run
let vd = v(tp) - v(tn)
* core current: into TP through one half-coil, into TN through the other (the centre tap is
* the only DC path into the pair's drains)
let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
let gap = v(xtank.xcore.cs) - v(xtank.xcore.csr)

*==== sentinels: a failed measure keeps them, and then nothing is printed =====
let t1 = -1
let t2 = -1
let ic = -1
let vmx = -1
let vmn = 1
let gp = -1e3
let ic11 = -1
let gp11 = -1e3
let a11 = -1
let a11e = -1
let d11 = -1
let d11e = -1
let a0e = -1
let gpx = -1
let gpn = 10
let tnx = -1
let tnn = 10
meas tran t1 when vd=0 rise=1 td=18n
meas tran t2 when vd=0 rise=41 td=18n
meas tran ic avg icore from=18n to=27n
meas tran vmx max vd from=18n to=27n
meas tran vmn min vd from=18n to=27n
meas tran a0e max vd from=14n to=18n
meas tran gp avg gap from=18n to=27n
meas tran gpx max v(xtank.xcore.gp) from=18n to=27n
meas tran gpn min v(xtank.xcore.gp) from=18n to=27n
meas tran tnx max v(tn) from=18n to=27n
meas tran tnn min v(tn) from=18n to=27n
meas tran ic11 avg icore from=37n to=44n
meas tran gp11 avg gap from=37n to=44n
meas tran a11 max vd from=37n to=44n
meas tran a11e max vd from=33n to=37n
* the pair's V_DS, which settles last
let vds1 = v(tp) - v(xtank.xcore.cs)
meas tran d11 max vds1 from=37n to=44n
meas tran d11e max vds1 from=33n to=37n

*==== regime of the tail and the pair ========================================
let csa = -1
let csa11 = -1
let tds = -1
let tds11 = -1
meas tran csa avg v(xtank.xcore.cs) from=18n to=27n
meas tran csa11 avg v(xtank.xcore.cs) from=37n to=44n
meas tran tds avg @n.xst.nsg13_lv_nmos[vdss] from=18n to=27n
meas tran tds11 avg @n.xst.nsg13_lv_nmos[vdss] from=37n to=44n
let pmg = -10
if gpx gt 0
  let pwin = (time gt 18n) * (time lt 27n) * (v(xtank.xcore.gp) gt (gpx - 0.02))
  let pmrg = (vds1 - @n.xs1.nsg13_lv_nmos[vdss])*pwin + 10*(1 - pwin)
  let pmg = vecmin(pmrg)
end

*==== device voltages ========================================================
* every terminal pair of every listed device over the run; settled in the two windows
set stress_win = ( 18n 27n 37n 44n )
source benches/stress.inc

* settled: the 14-18 ns peak within 2% of the 18-27 ns window's, and the 33-37 ns peaks of
* the amplitude and the pair's V_DS within 2% of the 37-44 ns window's, else a window is
* too early
let bad = (t1 lt 0) + (t2 lt 0) + (ic lt 0) + (vmx lt 0) + (vmn gt 0) + (gp lt -1e2)
let bad = bad + (ic11 lt 0) + (gp11 lt -1e2) + (a11 lt 0.2) + (abs(a0e/vmx - 1) gt 0.02)
let bad = bad + (a11e lt 0) + (d11 lt 0) + (d11e lt 0)
let bad = bad + (abs(a11e/a11 - 1) gt 0.02) + (abs(d11e/d11 - 1) gt 0.02)
let bad = bad + (gpx lt 0) + (gpn gt 9) + (tnx lt 0) + (tnn gt 9)
let bad = bad + (csa lt 0) + (csa11 lt 0) + (tds lt 0) + (tds11 lt 0) + (pmg lt -5)
if bad gt 0
  echo "core: a measurement failed, the amplitude had not settled or the core stopped at VB 11; no figure printed"
else
  let icore_vb00_ma = ic*1e3
  let icore_vb11_ma = ic11*1e3
  let icore_ma = icore_vb00_ma
  if abs(icore_vb11_ma - 3) gt abs(icore_vb00_ma - 3)
    let icore_ma = icore_vb11_ma
  end
  let vtail_gap_vb11_mv = gp11*1e3
  let swing_vpk = vmx
  let f_ghz = 40/(t2 - t1)/1e9
  let vtail_gap_mv = gp*1e3
  let gate_ratio = (gpx - gpn)/(tnx - tnn)
  * icore_ma is the VB 00 (18-27 ns) or VB 11 (37-44 ns) average farther from 3.0 mA, so the
  * icore rows and their mismatch samples hold the lowest gate bias too. At VB 00, swing_vpk is
  * the peak of TP-TN, f_ghz from 40 zero crossings, vtail_gap_mv the core minus the replica
  * common source (DR-1), gate_ratio the peak-to-peak of GP over that of TN.
  echo "icore_ma = $&icore_ma"
  echo "swing_vpk = $&swing_vpk"
  echo "f_ghz = $&f_ghz"
  echo "vtail_gap_mv = $&vtail_gap_mv"
  echo "icore_vb00_ma = $&icore_vb00_ma"
  echo "icore_vb11_ma = $&icore_vb11_ma"
  echo "vtail_gap_vb11_mv = $&vtail_gap_vb11_mv"
  echo "gate_ratio = $&gate_ratio"
  * the tail's V_DS - V_DSAT, window averages, the lower of VB 00 and VB 11; the pair's
  * V_DS - V_DSAT where its gate peaks, VB 00 (negative: voltage-limited)
  let tail_vds_margin_mv = (csa - tds)*1e3
  let tail11 = (csa11 - tds11)*1e3
  if tail11 lt tail_vds_margin_mv
    let tail_vds_margin_mv = tail11
  end
  let pair_vds_margin_mv = pmg*1e3
  echo "tail_vds_margin_mv = $&tail_vds_margin_mv"
  echo "pair_vds_margin_mv = $&pair_vds_margin_mv"
  if pmg ge 0
    echo "pair regime at the gate's peak: saturated"
  else
    echo "pair regime at the gate's peak: voltage-limited (triode at the drain's trough)"
  end
  set stress_report
  source benches/stress.inc
end
.endc
.end
