reg_loop: tank_reg alone, loads 0-4 mA, VREF 0.80 and 1.00 V - loop gain, phase margin, start-up, droop
*******************************************************************************
* reg_loop.sp  regulator loop gain, phase margin and start-up
*******************************************************************************
* The loop VCT -> error amplifier -> X -> M3 -> G -> pass device -> VCT lies inside tank_reg,
* and the block has no separate sense pin, so no wire carries the loop alone. As in
* loopgain.sp, nothing is broken: an AC current goes into VCT, then into X (the amplifier's
* output, through which every path of the loop passes), in two runs, and
*   A1 = v(X)/v(VCT) with the injection at VCT, A2 = v(VCT)/v(X) with the injection at X,
*   L = -A1*A2, positive at low frequency for negative feedback.
* 1 + L is zero exactly where the closed loop has its poles (the two-node reduction of the
* network). phase_margin_deg = 180 + phase(L) at |L| = 1, worst of the loads 0, 1, 2, 3, 4 mA
* and of VREF 0.80 and 1.00 V (the ends of the control law); ugf_mhz at that point.
* Then two transients at the control law's VREF for the corner's temperature (0.80, 0.88 and
* 0.95 V at -40, 27 and 85 C), from EN rising at 1 ns with no load: VREF ramps from 0 over 15 ns
* (the reference settles within 20 ns of EN), and 3 mA of tail current rises in 2.5 ns at the
* earliest and at the latest tail release, 25 and 38 ns after EN.
* vref_settle_ns and vct_settle_ns are the times from EN to the last excursion of VREF and VCT
* beyond 2% of their final no-load values (the DC point) before the tail starts, and
* vct_after_vref_ns their difference; none is printed if VCT is still outside 2% when the tail
* starts at 25 ns. vct_overshoot_mv is VCT's peak above its final value before the tail starts,
* vct_droop_pct its dip below it after, worse of the two release times, iq_ua the block's
* supply current with no load (amplifier, bias legs, bleeder) and ignd_3ma_ua its own share at
* 3 mA. reg_stress_v is the largest terminal-pair voltage of every regulator device over both
* transients.
* NB comes from the CML tail unit fed 100 uA as in vco_bias and pulled to VSS while EN is low.
* VREF comes from a bench source through 2 kohm of rppd into 0.5 pF: the reference's filter
* capacitor behind its ~1.5 kohm bypass switch, which is closed while EN rises.
.param iload=0 vref=0.9 inj_vct=1 inj_x=0 en0=1 ten=1n tedge=100p istep=0 tstep=26n tramp=15n

VDD vdd 0 {vdd}

*==== EN, NB and VREF =========================================================
Ven  en_s  0  PWL(0 {en0*vdd} {ten} {en0*vdd} {ten+tedge} {vdd})
Ren  en_s  en 50
Inb  0     nb    100u
XMNB nb    nb    0  0  sg13_lv_nmos  w=2u  l=0.5u
XBIP enb   en    vdd vdd sg13_lv_pmos  w=1u  l=0.13u
XBIN enb   en    0  0  sg13_lv_nmos  w=0.5u  l=0.13u
XND  nb    enb   0  0  sg13_lv_nmos  w=1u  l=0.13u
XCNB nb    0     cparasitic  c=15f
Vref vref_s 0    PWL(0 {en0*vref} {ten} {en0*vref} {ten+tramp} {vref})
XRRF vref_s vref 0  rppd  w=0.5u  l=3.8u
Cref vref  0     0.5p
* the corner's temperature as a voltage, for the control law
Btmp tmp   0     V=temper

*==== regulator and load ======================================================
Xreg vdd 0 en vref nb vct tank_reg
XCWV vct   0     cparasitic  c=20f
* VSS by name for the device-voltage list
Vzero zero 0     0
Iload vct  0     PWL(0 {iload} {tstep} {iload} {tstep+2.5n} {iload+istep})

*==== AC test currents into VCT and X ==========================================
Iinj_vct 0 vct    DC 0 AC {inj_vct}
Iinj_x   0 xreg.x DC 0 AC {inj_x}

.control
let pm_worst = 1000
let fu_worst = -1
let nok = 0
let nrun = 0
compose loads values 0 1m 2m 3m 4m
compose vrefs values 0.8 1.0
let iq = -1
let ig3 = -1
let tc = -100
let vlaw = 0.9
let vfin = -1
let rfin = -1
let ten = 1.05e-9
let vset = -1
let rset = -1
let vmx = -1
let vmn = 10
let vend = -1
let tend = 0
let rs = -1
compose trel values 26n 39n

foreach vsel 0 1
  let vr = vrefs[$vsel]
  alterparam vref = $&vr
  foreach lsel 0 1 2 3 4
    let il = loads[$lsel]
    alterparam iload = $&il
    let nrun = nrun + 1

    *==== DC point ===============================================================
    alterparam inj_vct = 1
    alterparam inj_x = 0
    reset
    op
    let vct0 = v(vct)
    let vg0 = v(xreg.g)
    set vct0s = "$&vct0"
    set vg0s = "$&vg0"
    let isup = -i(vdd)
    if ($vsel eq 0) & ($lsel eq 0)
      let iq = isup*1e6
    end
    if ($vsel eq 0) & ($lsel eq 3)
      let ig3 = (isup - 3m)*1e6
    end

    *==== two AC runs =============================================================
    ac dec 40 1e4 1e10
    let a1 = v(xreg.x)/v(vct)
    set plot_vct = $curplot
    alterparam inj_vct = 0
    alterparam inj_x = 1
    reset
    ac dec 40 1e4 1e10
    let a2 = v(vct)/v(xreg.x)
    let lg = -1*{$plot_vct}.a1*a2
    let lmag = db(lg)
    let lph = 180/pi*cph(lg)
    let l0 = real(lg[0])
    let l0db = lmag[0]

    *==== unity crossing ===========================================================
    let fu1 = -1
    let fu2 = -1
    let lpeak = 1000
    meas ac fu1 when lmag=0 fall=1
    if fu1 gt 0
      let fpast = 1.05*fu1
      meas ac lpeak max lmag from=$&fpast to=1e10
      if lpeak gt 0
        meas ac fu2 when lmag=0 fall=2
      end
    end
    let okrun = (l0 gt 0) & (fu1 gt 0) & (lpeak lt 100) & ((lpeak lt 0) | (fu2 gt 0))
    if okrun
      let ph1 = 0
      meas ac ph1 find lph at=$&fu1
      let pm = 180 + ph1
      let fu = fu1
      if fu2 gt 0
        let ph2 = 0
        meas ac ph2 find lph at=$&fu2
        if 180 + ph2 lt pm
          let pm = 180 + ph2
          let fu = fu2
        end
      end
      let fu_mhz = fu/1e6
      let il_ma = il*1e3
      echo "reg_loop VREF $&vr V, load $&il_ma mA: VCT $vct0s V, gate $vg0s V, low-frequency gain $&l0db dB, unity at $&fu_mhz MHz, margin $&pm deg"
      if pm lt pm_worst
        let pm_worst = pm
        let fu_worst = fu_mhz
      end
      let nok = nok + 1
    else
      echo "reg_loop VREF $&vr V, load $&il mA: no negative feedback at low frequency, or no unity crossing"
    end
  end
end
if nok eq nrun
  let phase_margin_deg = pm_worst
  let ugf_mhz = fu_worst
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "reg_loop: an AC run failed; no margin printed"
end
if (iq gt 0) & (ig3 gt 0)
  let iq_ua = iq
  let ignd_3ma_ua = ig3
  echo "iq_ua = $&iq_ua"
  echo "ignd_3ma_ua = $&ignd_3ma_ua"
end

*==== start-up and the tail's turn-on =========================================
* the no-load values first, from the DC point at the law's VREF
reset
op
let tc = v(tmp)
let vlaw = 0.88 + (tc - 27)*(0.95 - 0.88)/58
if tc lt 27
  let vlaw = 0.88 + (tc - 27)*(0.88 - 0.80)/67
end
set vlaws = "$&vlaw"
alterparam vref = $vlaws
alterparam iload = 0
alterparam inj_vct = 0
alterparam inj_x = 0
reset
op
let vfin = v(vct)
let rfin = v(vref)
set vfins = "$&vfin"
set rfins = "$&rfin"

* one run a release time; the first also gives the start-up figures
foreach rsel 0 1
  let tst = trel[$rsel]
  set tsts = "$&tst"
  alterparam en0 = 0
  alterparam istep = 3m
  alterparam tstep = $tsts
  reset
  tran 10p 60n 0 10p
  let vfin = $vfins
  let rfin = $rfins
  let tst = $tsts
  let tend = time[length(time) - 1]
  let pre = (time gt ten) & (time lt tst)
  let post = time gt tst
  let vmnr = vecmin(post*v(vct) + (1 - post)*10)
  if vmnr lt vmn
    let vmn = vmnr
  end
  if $rsel eq 0
    let tlast = vecmax(pre*(abs(v(vct) - vfin) gt 0.02*vfin)*time)
    let rlast = vecmax(pre*(abs(v(vref) - rfin) gt 0.02*rfin)*time)
    let vset = tlast
    let rset = rlast
    let vmx = vecmax(pre*v(vct))
    meas tran vend avg v(vct) from=56n to=60n
  end

  *==== device voltages of the regulator =======================================
  * one line a device: drain gate source bulk
  set rdev = ( xreg.enb en vdd vdd  xreg.enb en zero zero )
  set rdev = ( $rdev xreg.bps nb zero zero  xreg.bp en xreg.bps zero  xreg.bp xreg.bp vdd vdd )
  set rdev = ( $rdev xreg.bcs nb zero zero  xreg.bc en xreg.bcs zero  xreg.bc xreg.bc vdd vdd )
  set rdev = ( $rdev xreg.n1 vref xreg.t zero  xreg.n2 vct xreg.t zero )
  set rdev = ( $rdev xreg.ts nb zero zero  xreg.t en xreg.ts zero )
  set rdev = ( $rdev xreg.n1 xreg.bp vdd vdd  xreg.n2 xreg.bp vdd vdd )
  set rdev = ( $rdev xreg.f xreg.bc xreg.n1 vdd  xreg.x xreg.bc xreg.n2 vdd )
  set rdev = ( $rdev xreg.f xreg.f zero zero  xreg.x xreg.f zero zero )
  set rdev = ( $rdev xreg.q xreg.bp vdd vdd  xreg.q xreg.q zero zero )
  set rdev = ( $rdev xreg.g xreg.x zero zero  xreg.g xreg.g vdd vdd  vct xreg.g vdd vdd )
  set rdev = ( $rdev xreg.bs nb zero zero  vct en xreg.bs zero  zero vct zero zero )
  set rdev = ( $rdev xreg.g en vdd vdd  xreg.bp en vdd vdd  xreg.bc en vdd vdd )
  set rdev = ( $rdev xreg.x xreg.enb zero zero  xreg.q xreg.enb zero zero  vct xreg.enb zero zero )
  set rdev = ( $rdev xreg.d en vdd vdd  xreg.dr en zero zero  vct xreg.d zero zero )
  let zero = 0*time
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
end

let tst = trel[0]
if (tend gt 59.9e-9) & (vfin gt 0.5) & (rfin gt 0.5) & (vend gt 0) & (vmx gt 0.5) & (vmn lt 5) & (rs gt 0) & (rset gt ten)
  let vct_settle_ns = max(vset - ten, 0)*1e9
  let vref_settle_ns = (rset - ten)*1e9
  let vct_after_vref_ns = vct_settle_ns - vref_settle_ns
  let unsettled = vset gt tst - 0.1n
  let vct_overshoot_mv = (vmx - vfin)*1e3
  if vct_overshoot_mv lt 0
    let vct_overshoot_mv = 0
  end
  let vct_droop_pct = (vfin - vmn)/vfin*100
  let vct_3ma_mv = (vend - vfin)*1e3
  let reg_stress_v = rs
  echo "reg_loop start-up: VREF $vlaws V, VCT no-load $&vfin V, at 3 mA (56-60 ns) $&vend V"
  echo "vref_settle_ns = $&vref_settle_ns"
  if unsettled
    echo "reg_loop start-up: VCT was still outside 2% when the tail started; no settling time printed"
  else
    echo "vct_settle_ns = $&vct_settle_ns"
    echo "vct_after_vref_ns = $&vct_after_vref_ns"
  end
  echo "vct_overshoot_mv = $&vct_overshoot_mv"
  echo "vct_droop_pct = $&vct_droop_pct"
  echo "vct_3ma_mv = $&vct_3ma_mv"
  echo "reg_stress_v = $&reg_stress_v"
  echo "reg_stress_v worst device (drain gate source bulk): $rsdev"
else
  echo "reg_loop: the start-up run failed or VCT did not rise; no start-up figure printed"
end
.endc
.end
