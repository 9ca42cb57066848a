ring: vco_tank oscillating, 1.5% IREF step with a 20 ps edge - replica-loop ringing
*******************************************************************************
* ring.sp  replica-loop ringing on period-averaged current and REP
*******************************************************************************
* IREF steps 300 -> 304.5 uA at 25 ns, once the amplitude has settled, at VB 00 and VB 11 (two
* runs by alterparam); code 1000, VTUNE 0.6 V.
* The core current and REP are averaged over each whole oscillation period, between rising
* zero crossings of TP-TN, so no class-C ripple is left to hide or fake ringing. A linear trend
* fitted over the 5 ns before the step (the amplitude still creeps) is taken off both.
* ring_pct: peak of the core current within 8 ns of the step above its settled change (the
*   average over 8-13 ns after the step, when the ladder's filtered leg has settled too), as a
*   share of that change; 0 when it does not overshoot. Worse of VB 00 and 11.
* ring_rep_pct: the same on REP, judged before the ladder's filtered leg moves (its gate
*   settles with tau ~1.4 ns and then pulls REP back, DR-5): peak within 1.5 ns of the step
*   above REP's average over 1.25-1.75 ns, as a share of that change.
* The step's edge is 20 ps at the bench's source; the pad's 1 pF and the mirror's gates slow it
*   to ~0.4 ns at P1, as in use.
* Every input through a real source: CMOS pins 50 ohm / 100 ps edges; an operating point with EN
* high starts the run and a 1 mV kick at 0.5 ns starts the tank (start-up is the startup bench's); IREF
* sunk by the bench; LOP/LON loaded by an external cml_div2 and a second one for the prescaler.
* Fixed step 2 ps: the period averages scatter by < 0.01% of the current before the step.
.param ten=0.1n en0=1 tedge=100p tk=0.5n vbsel=0 code=8 tstep=25n
.include spice/vco_tank.spice

VDD vdd 0 {vdd}
* VB1:VB0 = 00 (vbsel=0) or 11 (vbsel=1), static
Vvb0 vb0_s 0 {vbsel*vdd}
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 {vbsel*vdd}
Rvb1 vb1_s vb1 50
* IREF: 300 uA sunk out of the pin, +1.5% with a 20 ps edge at 25 ns
Iiref iref 0 PWL(0 300u {tstep} 300u {tstep+20p} 304.5u)

.include benches/vco_tank_stimulus.inc

.save v(tp) v(tn) v(xtank.rep) i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln)
.tran 2p 38n 0 2p

.control
let ts = 25e-9
let ring_worst = -1
let rep_worst = -1
let nok = 0
foreach sel 0 1
  alterparam vbsel=$sel
  reset
  run
  let vd = v(tp) - v(tn)
  let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
  let qi = integ(icore)
  let qr = integ(v(xtank.rep))
  let tend = time[length(time) - 1]
  let amp = -1
  meas tran amp max vd from=20n to=25n

  *==== period averages from 20 to 38 ns ========================================
  let nmax = 100
  let tz = vector(nmax)
  let nz = 0
  let k = 1
  let tk = 0
  while (k le nmax) & (tk ge 0) & (tk lt 37e-9)
    let tk = -1
    meas tran tk when vd=0 rise=$&k td=20n
    if tk gt 0
      let tz[nz] = tk
      let nz = nz + 1
    end
    let k = k + 1
  end
  let np = nz - 1
  let tm = vector(nmax)
  let ai = vector(nmax)
  let ar = vector(nmax)
  let m = 0
  let nbad = 0
  while m lt np
    let t1 = tz[m]
    let t2 = tz[m + 1]
    let qi1 = -1e9
    let qi2 = -1e9
    let qr1 = -1e9
    let qr2 = -1e9
    meas tran qi1 find qi at=$&t1
    meas tran qi2 find qi at=$&t2
    meas tran qr1 find qr at=$&t1
    meas tran qr2 find qr at=$&t2
    let nbad = nbad + (qi1 eq -1e9) + (qi2 eq -1e9) + (qr1 eq -1e9) + (qr2 eq -1e9)
    let tm[m] = 0.5*(t1 + t2)
    let ai[m] = (qi2 - qi1)/(t2 - t1)
    let ar[m] = (qr2 - qr1)/(t2 - t1)
    let m = m + 1
  end

  *==== trend before the step, change, peaks ====================================
  * window sums: s* over periods whose midpoint lies in each window, n* their counts
  let na = 0
  let nb = 0
  let ns = 0
  let nr = 0
  let sia = 0
  let sib = 0
  let sra = 0
  let srb = 0
  let m = 0
  while m lt np
    if (tm[m] gt ts - 5n) & (tm[m] lt ts - 2.5n)
      let sia = sia + ai[m]
      let sra = sra + ar[m]
      let na = na + 1
    end
    if (tm[m] ge ts - 2.5n) & (tm[m] lt ts)
      let sib = sib + ai[m]
      let srb = srb + ar[m]
      let nb = nb + 1
    end
    let m = m + 1
  end
  if (np gt 60) & (nbad eq 0) & (na gt 8) & (nb gt 8) & (amp gt 0.2) & (tend gt 37.9e-9)
    * trend lines through the two half-window means (taken at ts - 3.75 ns and ts - 1.25 ns)
    let bi = (sib/nb - sia/na)/2.5e-9
    let ai0 = sib/nb + bi*1.25e-9
    let br = (srb/nb - sra/na)/2.5e-9
    let ar0 = srb/nb + br*1.25e-9
    let yi = ai - (ai0 + bi*(tm - ts))
    let yr = ar - (ar0 + br*(tm - ts))
    let si = 0
    let sr = 0
    let pki = -1
    let pkr = -1
    let m = 0
    while m lt np
      if (tm[m] gt ts + 8n) & (tm[m] lt ts + 13n)
        let si = si + yi[m]
        let ns = ns + 1
      end
      if (tm[m] gt ts + 1.25n) & (tm[m] lt ts + 1.75n)
        let sr = sr + yr[m]
        let nr = nr + 1
      end
      if (tm[m] gt ts) & (tm[m] lt ts + 8n) & (yi[m] gt pki)
        let pki = yi[m]
      end
      if (tm[m] gt ts) & (tm[m] lt ts + 1.5n) & (yr[m] gt pkr)
        let pkr = yr[m]
      end
      let m = m + 1
    end
    let di = si/ns
    let dr = sr/nr
    echo "ring vbsel $sel: $&ns and $&nr periods averaged; change $&di A and $&dr V from $&ai0 A"
    * a settled change of +0.75..+2.25% of the current (the step is 1.5%), and REP up by more
    * than 0.2 mV, else fail: a larger change means the core had not settled before the step
    if (ns ge 15) & (nr ge 2) & (di gt 0.0075*ai0) & (di lt 0.0225*ai0) & (dr gt 0.2e-3)
      let ringi = (pki - di)/di*100
      let ringr = (pkr - dr)/dr*100
      if ringi lt 0
        let ringi = 0
      end
      if ringr lt 0
        let ringr = 0
      end
      if ringi gt ring_worst
        let ring_worst = ringi
      end
      if ringr gt rep_worst
        let rep_worst = ringr
      end
      let nok = nok + 1
      let di_ua = di*1e6
      let dr_mv = dr*1e3
      echo "ring vbsel $sel: $&np periods, current $&ai0 A, change $&di_ua uA, ringing $&ringi %; REP change $&dr_mv mV, ringing $&ringr %"
    else
      echo "ring vbsel $sel: settled change out of range, or REP did not rise"
    end
  else
    echo "ring vbsel $sel: $&np periods, peak TP-TN $&amp V before the step; too few periods, no oscillation, or the run stopped early"
  end
end
if nok eq 2
  let ring_pct = ring_worst
  let ring_rep_pct = rep_worst
  echo "ring_pct = $&ring_pct"
  echo "ring_rep_pct = $&ring_rep_pct"
else
  echo "ring: a run failed; no figure printed"
end
.endc
.end
