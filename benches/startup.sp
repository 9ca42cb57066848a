startup: vco_tank from EN low at VB 00 and VB 11 - amplitude and bias settling after enable
* settle_ns: time from EN until the amplitude (peak of TP-TN in 0.5 ns windows) stays within 10%
*   of its final value (mean of the window peaks over 85-100 ns).
* bias_ns: time from EN until the core current averaged over 1 ns (sampled every 0.25 ns) stays
*   within 10% of its final value (average over 85-100 ns).
* Each is the worse of the two VB settings (two runs by alterparam).
* Every input through a real source: CMOS pins 50 ohm / 100 ps edges, EN rises at 2 ns; IREF
* sunk by the bench; VTUNE 0.6 V through 1 kohm + 10 pF; code 1000. LOP/LON load: an external
* cml_div2 and a second one standing for the prescaler's first stage, both fed NB from vco_tank.
* Core current = the coil's current (the only DC path into the pair's drains, see vco_tank).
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

.save v(tp) v(tn) i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln)
.tran 5p 100n

.control
let settle_worst = -1
let bias_worst = -1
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
  * a grid that is not 5 ps, or a run that stopped early, fails the bench
  if (abs(dt - 5e-12) lt 1e-15) & (tend gt 99.9e-9)
    let i85 = 17000
    let i100 = 20000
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
    let m = 0
    while m lt nm
      let hi = 200 + m*50
      let lo = hi - 200
      let ia = mean(icore[lo,hi])
      if (ia lt 0.9*ifin) | (ia gt 1.1*ifin)
        let klastb = m
      end
      let m = m + 1
    end
    * oscillating at the end, settled before the final window, with a current near 3 mA
    if (afin gt 0.2) & (klast lt 170) & (klastb lt 330) & (ifin gt 1e-3)
      let s_ns = (klast + 1)*0.5 - 2
      let b_ns = 1 + (klastb + 1)*0.25 - 2
      if s_ns gt settle_worst
        let settle_worst = s_ns
      end
      if b_ns gt bias_worst
        let bias_worst = b_ns
      end
      let nok = nok + 1
      echo "startup vbsel $sel: final amplitude $&afin V, final current $&ifin A, settle $&s_ns ns, bias $&b_ns ns"
    else
      echo "startup vbsel $sel: did not settle (final amplitude $&afin V, current $&ifin A)"
    end
  else
    echo "startup vbsel $sel: run incomplete"
  end
end
if nok eq 2
  let settle_ns = settle_worst
  let bias_ns = bias_worst
  echo "settle_ns = $&settle_ns"
  echo "bias_ns = $&bias_ns"
else
  echo "startup: a run failed; no figure printed"
end
.endc
.end
