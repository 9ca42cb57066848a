startup: vco_tank from EN low at VB 00 and VB 11 - amplitude and bias settling after enable
* settle_ns: time from EN until the amplitude (peak of TP-TN in 0.5 ns windows) stays within 10%
*   of its final value (mean of the window peaks over 85-100 ns).
* bias_ns: time from EN until the core current averaged over 1 ns (sampled every 0.25 ns) stays
*   within 10% of its final value (average over 85-100 ns).
* icore_peak_ma: the highest 1 ns average of the core current after EN (same sampling).
* Each is the worse of the two VB settings (two runs by alterparam).
* stress_v: the largest |V_DS|, |V_GD| and |V_GS| over both runs of every device on TP/TN and
* in the tails (RV-1, RV-13), start-up included; an echo line names the device and terminal
* pair. Sampled at the simulator's own points (at most 5 ps apart): a peak read low by < 0.3%.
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

.save i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln)
.save v(b0) v(b1) v(b2) v(b3) v(lon) v(lop) v(tn) v(tp) v(vtune) v(xtank.rep) v(xtank.xbuf.gn) v(xtank.xbuf.gp) v(xtank.xbuf.s) v(xtank.xcore.a0) v(xtank.xcore.a1) v(xtank.xcore.a2) v(xtank.xcore.a3) v(xtank.xcore.bn0) v(xtank.xcore.bn1) v(xtank.xcore.bn2) v(xtank.xcore.bn3) v(xtank.xcore.cs) v(xtank.xcore.csr) v(xtank.xcore.gn) v(xtank.xcore.gp) v(xtank.xvar.gvn) v(xtank.xvar.gvp)
.tran 5p 100n

.control
let settle_worst = -1
let bias_worst = -1
let peak_worst = -1
let stress_worst = -1
let stress_run = -1
set stress_dev = none
let nok = 0
define vpk(x, y) vecmax(abs(x - y))
foreach sel 0 1
  alterparam vbsel=$sel
  reset
  run

  * device voltages at the simulator's own points, before linearize
  let vz = 0*time
  let st = vector(38)
  let st[0] = vpk(v(tp), v(xtank.xcore.cs))
  let st[1] = vpk(v(xtank.xcore.gp), v(tp))
  let st[2] = vpk(v(xtank.xcore.gp), v(xtank.xcore.cs))
  let st[3] = vpk(v(tn), v(xtank.xcore.cs))
  let st[4] = vpk(v(xtank.xcore.gn), v(tn))
  let st[5] = vpk(v(xtank.xcore.gn), v(xtank.xcore.cs))
  let st[6] = vpk(v(xtank.rep), v(xtank.xcore.csr))
  let st[7] = vpk(v(xtank.xcore.gp), v(xtank.rep))
  let st[8] = vpk(v(xtank.xcore.gp), v(xtank.xcore.csr))
  let st[9] = vpk(v(xtank.rep), v(xtank.xcore.csr))
  let st[10] = vpk(v(xtank.xcore.gn), v(xtank.rep))
  let st[11] = vpk(v(xtank.xcore.gn), v(xtank.xcore.csr))
  let st[12] = vpk(v(xtank.xcore.cs), vz)
  let st[13] = vpk(v(xtank.rep), v(xtank.xcore.cs))
  let st[14] = vpk(v(xtank.rep), vz)
  let st[15] = vpk(v(xtank.xcore.csr), vz)
  let st[16] = vpk(v(xtank.rep), v(xtank.xcore.csr))
  let st[17] = vpk(v(xtank.rep), vz)
  let st[18] = vpk(v(xtank.xcore.a0), v(xtank.xcore.bn0))
  let st[19] = vpk(v(b0), v(xtank.xcore.a0))
  let st[20] = vpk(v(b0), v(xtank.xcore.bn0))
  let st[21] = vpk(v(xtank.xcore.a1), v(xtank.xcore.bn1))
  let st[22] = vpk(v(b1), v(xtank.xcore.a1))
  let st[23] = vpk(v(b1), v(xtank.xcore.bn1))
  let st[24] = vpk(v(xtank.xcore.a2), v(xtank.xcore.bn2))
  let st[25] = vpk(v(b2), v(xtank.xcore.a2))
  let st[26] = vpk(v(b2), v(xtank.xcore.bn2))
  let st[27] = vpk(v(xtank.xcore.a3), v(xtank.xcore.bn3))
  let st[28] = vpk(v(b3), v(xtank.xcore.a3))
  let st[29] = vpk(v(b3), v(xtank.xcore.bn3))
  let st[30] = vpk(v(xtank.xvar.gvp), v(vtune))
  let st[31] = vpk(v(xtank.xvar.gvn), v(vtune))
  let st[32] = vpk(v(lon), v(xtank.xbuf.s))
  let st[33] = vpk(v(xtank.xbuf.gp), v(lon))
  let st[34] = vpk(v(xtank.xbuf.gp), v(xtank.xbuf.s))
  let st[35] = vpk(v(lop), v(xtank.xbuf.s))
  let st[36] = vpk(v(xtank.xbuf.gn), v(lop))
  let st[37] = vpk(v(xtank.xbuf.gn), v(xtank.xbuf.s))
  let sv = vecmax(st)
  let k = 0
  set sw = none
  foreach nm M1:V_DS M1:V_GD M1:V_GS M2:V_DS M2:V_GD M2:V_GS MR1:V_DS MR1:V_GD MR1:V_GS MR2:V_DS MR2:V_GD MR2:V_GS MT:V_DS MT:V_GD MT:V_GS MTR:V_DS MTR:V_GD MTR:V_GS SW0:V_DS SW0:V_GD SW0:V_GS SW1:V_DS SW1:V_GD SW1:V_GS SW2:V_DS SW2:V_GD SW2:V_GS SW3:V_DS SW3:V_GD SW3:V_GS MVP:V_GS MVN:V_GS BUF1:V_DS BUF1:V_GD BUF1:V_GS BUF2:V_DS BUF2:V_GD BUF2:V_GS
    if st[k] eq sv
      set sw = $nm
    end
    let k = k + 1
  end
  let stress_run = sv
  if sv gt stress_worst
    let stress_worst = sv
    set stress_dev = "$sw"
  end

  linearize
  let vd = v(tp) - v(tn)
  let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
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
      if ipk gt peak_worst
        let peak_worst = ipk
      end
      let nok = nok + 1
      echo "startup vbsel $sel: final amplitude $&afin V, final current $&ifin A, settle $&s_ns ns, bias $&b_ns ns, 1 ns peak $&ipk A, stress $&stress_run V ($sw)"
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
  let icore_peak_ma = peak_worst*1e3
  let stress_v = stress_worst
  echo "icore_peak_ma = $&icore_peak_ma"
  echo "stress_v = $&stress_v"
  echo "stress_v worst device: $stress_dev"
else
  echo "startup: a run failed; no figure printed"
end
.endc
.end
