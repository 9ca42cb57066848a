startup: vco_tank from EN low at VB 00 and VB 11 - amplitude and bias settling after enable
*******************************************************************************
* startup.sp  settling, start-up order and stress after EN rises
*******************************************************************************
* settle_ns: time from EN until the amplitude (peak of TP-TN in 0.5 ns windows) stays within 10%
*   of its final value (mean of the window peaks over 85-100 ns).
* bias_ns: time from EN until the core current averaged over 1 ns (sampled every 0.25 ns) stays
*   within 10% of its final value (average over 85-100 ns).
* icore_peak_ma: the highest 1 ns average of the core current after EN (same sampling), and
*   icore_peak_ratio the same over the final current (RV-17).
* swing_peak_ratio: the highest 0.5 ns window peak of TP-TN over its final value; bank_min_v the
*   lowest voltage of the bank's A/BN nodes, whose junctions to VSS must not forward-bias.
* vct_settle_ns: time from EN until the coil's centre tap VCT, averaged over 1 ns, stays within
*   2% of its final value (mean over 85-100 ns); vct_overshoot_mv its highest value above the
*   final one (same average). tail_after_vct_ns: the time from which the core current, averaged
*   over 1 ns, stays above 10% of its final value, less the time VCT first enters its 2% band
*   after EN; it must not be negative. The core current is the coil's, so it also carries the
*   tank's charging current while VCT rises: a tail that starts during the rise reads as early.
*   A vco_tank without the net VCT leaves every figure unprinted.
* Each is the worse of the two VB settings (two runs by alterparam).
* stress_v: every terminal pair of every device in benches/stress.inc over both runs, start-up
* included, sampled at the simulator's own points (at most 5 ps apart: a peak read low by
* < 0.3%); stress_margin_v from the 85-100 ns windows.
* Every input through a real source: CMOS pins 50 ohm / 100 ps edges, EN rises at 2 ns; IREF
* sunk by the bench; VTUNE 0.6 V through 1 kohm + 10 pF; code 1000. LOP/LON load: an external
* cml_div2 and a second one standing for the prescaler's first stage, both fed NB from vco_tank.
* No frequency is measured here, so the step is the simulator's own, capped at 5 ps (the
* envelope's peak error at 5 ps is < 0.3%); vectors are put on a 5 ps grid by linearize.
.param ten=2n en0=0 tedge=100p tk=10n vbsel=0 code=8
.include spice/vco_tank.spice

VDD vdd 0 {vdd}
* VB1:VB0 = 00 (vbsel=0) or 11 (vbsel=1), static
Vvb0 vb0_s 0 {vbsel*vdd}
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 {vbsel*vdd}
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

* the device-voltage nodes are saved by the stimulus
.save i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln) v(tp) v(tn) v(xtank.vct)
.tran 5p 100n

.control
let settle_worst = -1
let bias_worst = -1
let peak_worst = -1
let ratio_worst = -1
let swpk_worst = -1
let bank_worst = 10
let vset_worst = -1
let vover_worst = -1e3
let order_worst = 1e3
let nok = 0
foreach sel 0 1
  alterparam vbsel=$sel
  reset
  run

  * device voltages at the simulator's own points, before linearize
  set stress_win = ( 85n 100n )
  source benches/stress.inc

  * the bank's A/BN nodes through start-up, into a vector of the const plot, which linearize
  * does not drop
  let bmin = vecmin(v(xtank.xcore.a0))
  let bmin = min(bmin, vecmin(v(xtank.xcore.a1)))
  let bmin = min(bmin, vecmin(v(xtank.xcore.a2)))
  let bmin = min(bmin, vecmin(v(xtank.xcore.a3)))
  let bmin = min(bmin, vecmin(v(xtank.xcore.bn0)))
  let bmin = min(bmin, vecmin(v(xtank.xcore.bn1)))
  let bmin = min(bmin, vecmin(v(xtank.xcore.bn2)))
  let bmin = min(bmin, vecmin(v(xtank.xcore.bn3)))
  let bank_worst = min(bank_worst, bmin)

  linearize
  let vd = v(tp) - v(tn)
  let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
  * a missing VCT leaves the sentinel, and then no figure is printed
  let vct = 0*time - 1
  let vct = v(xtank.vct)
  * the run's envelope and current for the datasheet's start-up record (make startup-record)
  if $sel eq 0
    wrdata startup_vb0.dat vd icore
  else
    wrdata startup_vb1.dat vd icore
  end
  let dt = time[1] - time[0]
  let npts = length(time)
  let tend = time[npts-1]
  * a grid that is not 5 ps, or a run that stopped early, fails the bench
  if (abs(dt - 5e-12) lt 1e-15) & (tend gt 99.9e-9)
    let i85 = 17000
    let i100 = 20000
    let ien = 400
    let ifin = mean(icore[i85,i100])
    * amplitude: peak of each 0.5 ns window (100 points), final = mean of the 85-100 ns peaks
    let nw = 200
    let pk = vector(nw)
    let k = 0
    while k lt nw
      let lo = k*100
      let hi = lo + 100
      let pk[k] = vecmax(vd[lo,hi])
      let k = k + 1
    end
    let afin = mean(pk[170,199])
    * last window outside +-10% of the final amplitude; settle = its end (k+1)*0.5 ns - EN
    let klast = -1
    let k = 0
    while k lt nw
      if (pk[k] lt 0.9*afin) | (pk[k] gt 1.1*afin)
        let klast = k
      end
      let k = k + 1
    end
    * current: 1 ns average ending at t = 1 ns + m*0.25 ns
    let nm = 396
    let klastb = -1
    let ipk = -1
    let m = 0
    while m lt nm
      let hi = 200 + m*50
      let lo = hi - 200
      let ia = mean(icore[lo,hi])
      if ia gt ipk
        let ipk = ia
      end
      if (ia lt 0.9*ifin) | (ia gt 1.1*ifin)
        let klastb = m
      end
      let m = m + 1
    end

    *==== start-up order: VCT against the core current =========================
    * VCT averaged over 1 ns (200 points, centred), so that its 2f0 ripple, which the
    * decoupling sets, is not read as settling; index vectors pick the first and last points of
    * a set, from EN on
    let idx = vector(npts)
    let aft = idx ge ien
    let vcs = integ(vct)
    let vca = (vcs[200,npts-1] - vcs[0,npts-201])/1e-9
    let ica = vector(npts-200) + 100
    let afa = ica ge ien
    let vfin = mean(vct[i85,i100])
    let inband = abs(vca - vfin) le 0.02*vfin
    let iout = vecmax(ica*afa*(1 - inband))
    let iin = vecmin(ica + 1e9*(1 - afa*inband))
    * the tail is on from the last point after EN where the core current, averaged over 1 ns
    * (centred), is below 10% of its final value: the first crossing would also take the
    * tank's charging current while VCT rises (~1 pF of common mode, 0.3 mA for 1.2 V in 4 ns)
    let ics = integ(icore)
    let ia1 = (ics[200,npts-1] - ics[0,npts-201])/1e-9
    let itail = vecmax(ica*afa*(ia1 lt 0.1*ifin)) + 1
    let vset = max(iout + 1 - ien, 0)*5e-3
    let vover = (vecmax(vca*afa + vfin*(1 - afa)) - vfin)*1e3
    let order = (itail - iin)*5e-3

    * oscillating at the end, settled before the final window, with a current near 3 mA, VCT
    * found, up and settled, and the tail started
    let ok = (afin gt 0.2) & (klast lt 170) & (klastb lt 330) & (ifin gt 1e-3)
    let ok = ok & (vfin gt 0.2) & (iout lt i85) & (iin lt i85) & (itail lt i85)
    if ok
      let s_ns = (klast + 1)*0.5 - 2
      let b_ns = 1 + (klastb + 1)*0.25 - 2
      let ratio = ipk/ifin
      let swpk = vecmax(pk)/afin
      let settle_worst = max(settle_worst, s_ns)
      let bias_worst = max(bias_worst, b_ns)
      let peak_worst = max(peak_worst, ipk)
      let ratio_worst = max(ratio_worst, ratio)
      let swpk_worst = max(swpk_worst, swpk)
      let vset_worst = max(vset_worst, vset)
      let vover_worst = max(vover_worst, vover)
      let order_worst = min(order_worst, order)
      let nok = nok + 1
      echo "startup vbsel $sel: final amplitude $&afin V, final current $&ifin A, settle $&s_ns ns, bias $&b_ns ns, 1 ns peak $&ipk A ($&ratio of final), swing peak $&swpk of final"
      echo "startup vbsel $sel: VCT final $&vfin V, settled $&vset ns after EN, overshoot $&vover mV, tail after VCT $&order ns"
    else
      echo "startup vbsel $sel: did not settle, or no VCT (final amplitude $&afin V, current $&ifin A, VCT $&vfin V; last points out of band: amplitude window $&klast, current $&klastb, VCT $&iout; VCT in band at $&iin, tail on at $&itail)"
    end
  else
    echo "startup vbsel $sel: run incomplete"
  end
end
if nok eq 2
  let settle_ns = settle_worst
  let bias_ns = bias_worst
  let icore_peak_ma = peak_worst*1e3
  let icore_peak_ratio = ratio_worst
  let swing_peak_ratio = swpk_worst
  let bank_min_v = bank_worst
  let vct_settle_ns = vset_worst
  let vct_overshoot_mv = vover_worst
  let tail_after_vct_ns = order_worst
  echo "settle_ns = $&settle_ns"
  echo "bias_ns = $&bias_ns"
  echo "icore_peak_ma = $&icore_peak_ma"
  echo "icore_peak_ratio = $&icore_peak_ratio"
  echo "swing_peak_ratio = $&swing_peak_ratio"
  echo "bank_min_v = $&bank_min_v"
  echo "vct_settle_ns = $&vct_settle_ns"
  echo "vct_overshoot_mv = $&vct_overshoot_mv"
  echo "tail_after_vct_ns = $&tail_after_vct_ns"
  set stress_report
  source benches/stress.inc
else
  echo "startup: a run failed; no figure printed"
end
.endc
.end
