iref_step: vco_tank oscillating, +10% step of IREF with a 1 ns edge - replica-loop stability
*******************************************************************************
* iref_step.sp  replica-loop overshoot after a 10% IREF step
*******************************************************************************
* Start from an operating point with EN high and the kick at 0.5 ns, so the core has settled
* well before the step at every corner (from EN low, ss_1p14V_85C at VB 11 took ~45 ns).
* No frequency is measured here, so the step is the simulator's own, capped at 5 ps (the
* envelope's peak error at 5 ps is < 0.3%); vectors are put on a 5 ps grid by linearize.
.param ten=0.1n en0=1 tedge=100p tk=0.5n vbsel=0 code=8
.include spice/vco_tank.spice

VDD vdd 0 {vdd}
* VB1:VB0 = 00 (vbsel=0) or 11 (vbsel=1), static
Vvb0 vb0_s 0 {vbsel*vdd}
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 {vbsel*vdd}
Rvb1 vb1_s vb1 50
* IREF: 300 uA sunk out of the pin, +10% (300 -> 330 uA) with a 1 ns edge at 35 ns; 1 Mohm
* and 1 pF of pad. The ladder moves with IREF too (DR-5): the settled change is about +10% by
* design.
Iiref iref 0 PWL(0 300u 35n 300u 36n 330u)

.include benches/vco_tank_stimulus.inc

.save v(tp) v(tn) i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln)
.tran 5p 85n

.control
let os_worst = -1
let nok = 0
foreach sel 0 1
  alterparam vbsel=$sel
  reset
  run
  linearize
  let vd = v(tp) - v(tn)
  let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
  let dt = time[1] - time[0]
  let npts = length(time)
  let tend = time[npts-1]
  if (abs(dt - 5e-12) lt 1e-15) & (tend gt 84.9e-9)
    let i0 = mean(icore[4400,7000])
    let i1 = mean(icore[14000,17000])
    let amp = vecmax(vd[14000,17000])
    * 1 ns averages ending at 36 ns + m*0.1 ns, m = 0..340 (to 70 ns)
    let pk = -1
    let m = 0
    while m lt 341
      let hi = 7200 + m*20
      let lo = hi - 200
      let ia = mean(icore[lo,hi])
      if ia gt pk
        let pk = ia
      end
      let m = m + 1
    end
    * the settled band's top: highest 1 ns average ending in 71-85 ns. A 1 ns window holds
    * ~4.9 oscillation cycles, so the 1 ns average of the pulsed core current ripples by about
    * +-2% (+-65 uA) even when settled, which is +-20% of the 10% step. The peak is therefore
    * judged against this band, not against the settled mean, and what exceeds it is the
    * loop's own overshoot (notes, failure 5).
    let pkset = -1
    let m = 0
    while m lt 141
      let hi = 14200 + m*20
      let lo = hi - 200
      let ia = mean(icore[lo,hi])
      if ia gt pkset
        let pkset = ia
      end
      let m = m + 1
    end
    let dset = i1 - i0
    * a settled change of +5..+15% of the current and an oscillating core, else the run fails
    if (dset gt 0.05*i0) & (dset lt 0.15*i0) & (amp gt 0.2)
      * overshoot as a share of the settled change (average 70-85 ns minus 22-35 ns), 0 when
      * the response does not overshoot
      let os = (pk - pkset)/dset*100
      if os lt 0
        let os = 0
      end
      if os gt os_worst
        let os_worst = os
      end
      let nok = nok + 1
      echo "iref_step vbsel $sel: before $&i0 A, settled $&i1 A (band top $&pkset A), 1 ns peak $&pk A, overshoot $&os %"
    else
      echo "iref_step vbsel $sel: settled change $&dset A out of range or no oscillation"
    end
  else
    echo "iref_step vbsel $sel: run incomplete"
  end
end
* overshoot_pct: the worse of VB 00 and 11
if nok eq 2
  let overshoot_pct = os_worst
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "iref_step: a run failed; no figure printed"
end
.endc
.end
