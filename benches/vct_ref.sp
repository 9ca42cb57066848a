vct_ref: VREF against its temperature law, start-up from EN, noise, supply rejection, current
*******************************************************************************
* vct_ref.sp  reference alone: law error, start-up, noise, rejection
*******************************************************************************
* The final value is the operating point with EN held high (Vhold at VDD); the transient
* then starts from EN low (Vhold at 0) and runs past the end of the bypass (55-80 ns) and
* of the buffer's boost (~90-120 ns). The law is 0.80, 0.88 and 0.95 V at -40, 27 and
* 85 C, linear between.

.param ten=2n tedge=100p

*==== supplies ================================================================
* the block alone on VDD (AC 1 for the rejection run); the bench's IREF diode on its own
VDD   vdd   0  DC {vdd} AC 1
VDDI  vddi  0  {vdd}
Vvss  vss   0  0

*==== EN, 50 ohm and 100 ps ===================================================
Ven   ens   enh  PWL(0 0 {ten} 0 {ten+tedge} {vdd})
Vhold enh   0    DC {vdd} AC 0
Ren   ens   en   50

*==== IREF: vco_bias's reference diode, its mirror gates and the pad ============
XPI0  iref  iref  vddi  vddi  sg13_lv_pmos  w=60u  l=0.5u  ng=12
XPIG  vddi  iref  vddi  vddi  sg13_lv_pmos  w=80u  l=0.5u  ng=16
XPIU  iref  en    vddi  vddi  sg13_lv_pmos  w=4u   l=0.13u
Iiref iref  0  300u
Riref iref  0  1meg
Ciref iref  0  1p

*==== block and its load ======================================================
* the regulator's input gate (~0.1 pF, channel at 0.45 V) and ~50 um of wire
Xref  vdd  0  en  iref  vref  vct_ref
XML   vls  vref  vls  0  sg13_lv_nmos  w=10u  l=1u
Vls   vls  0  0.45
XCW   vref  0  cparasitic  c=10f

*==== temperature as a node ===================================================
Btemp tv  0  V=temper

.save v(vref) v(en) v(vdd) v(vss) v(iref) i(vdd) v(tv) onoise_spectrum
.save v(xref.bk) v(xref.bki) v(xref.bx) v(xref.byn) v(xref.byp) v(xref.cz) v(xref.d1)
+ v(xref.d2) v(xref.dly) v(xref.dlyb) v(xref.enb) v(xref.f1) v(xref.f2) v(xref.f3)
+ v(xref.f4) v(xref.f5) v(xref.f6) v(xref.f7) v(xref.gs) v(xref.nbi) v(xref.o1) v(xref.pdd)
+ v(xref.pg) v(xref.qa) v(xref.qb) v(xref.qn) v(xref.rsn) v(xref.s21) v(xref.s22) v(xref.su)
+ v(xref.sub) v(xref.sud) v(xref.sun) v(xref.sux) v(xref.t1) v(xref.t2) v(xref.tx)
+ v(xref.ty) v(xref.vbuf) v(xref.vfb) v(xref.vx)

.control
*==== final value and current, EN held high ===================================
* each figure is kept as a variable, since vectors stay in their own analysis's plot
set vfin_s = -1
set tc_s = -1000
set idd_s = -1
set vnz_s = -1
set psr_s = -1
op
let x = v(vref)
set vfin_s = $&x
let x = v(tv)
set tc_s = $&x
let x = -i(vdd)
set idd_s = $&x

*==== noise at 1 MHz ==========================================================
let x = -1
noise v(vref) vhold lin 1 1meg 1meg
setplot noise1
let x = -1
let x = onoise_spectrum
set vnz_s = $&x

*==== supply rejection at 1 MHz ===============================================
let x = -1
ac lin 1 1meg 1meg
let x = -db(v(vref))
set psr_s = $&x

*==== start-up from EN low ====================================================
alter vhold dc = 0
* With EN low at -40 C the HBTs carry no current, and the transient's operating point stalls
* (tt and ss, 1.26 V) unless gmin is raised; the final value above is taken without it.
option gmin=1e-10 rshunt=1e12
tran 5p 160n
let vfin = $vfin_s
let tc = $tc_s
let idd = $idd_s
let vnz = $vnz_s
let psr = $psr_s
let voff = -1
let ioff = 1
let vmx = -1
let iend = 1
let tset = -1
let tbyp = -1
meas tran voff find v(vref) at=1.9n
meas tran ioff find i(vdd) at=1.9n
meas tran vmx max v(vref) from=2n to=160n
meas tran iend avg i(vdd) from=140n to=160n

* the last exit from the 2% band around the final value, after EN rises at 2 ns
let lo = 0.98*vfin
let hi = 1.02*vfin
let vv = v(vref)
let tt = time
let n = length(tt)
let k = n - 1
let outside = 0
while k ge 0
  if (vv[k] lt lo) | (vv[k] gt hi)
    let outside = 1
    break
  end
  let k = k - 1
end
if (vfin gt 0) & (outside eq 1) & (k lt n - 1)
  let tset = tt[k+1] - 2n
end

* the bypass opens when BYP rises through VDD/2 after the start-up; VREF 2 ns before that
* against VREF 15 ns after it
let vhalf = 0.5*vecmax(v(vdd))
meas tran tbyp when v(xref.byp)=$&vhalf rise=1 from=10n
let vbefore = -1
let vafter = -1
if tbyp gt 10n
  let t1 = tbyp - 2n
  let t2 = tbyp + 15n
  meas tran vbefore find v(vref) at=$&t1
  meas tran vafter find v(vref) at=$&t2
end

*==== device voltages =========================================================
* every terminal pair of every MOS (bulk included) and the HBTs' V_BE, V_CE and V_CB, over
* EN low, the start-up, the bypass's and the boost's ends and the settled state
set mos_a = ( xref.enb xref.enb en xref.enb en xref.pg xref.pg xref.o1 xref.o1 xref.vbuf
+ xref.vbuf xref.dly xref.dly xref.qa xref.qa xref.qb xref.qb xref.vx xref.vx xref.pg
+ xref.qa xref.pg xref.t1 xref.qa xref.d1 xref.d1 xref.qb xref.d1 xref.qb xref.d1 xref.pg
+ xref.t1 xref.nbi xref.nbi xref.nbi xref.su xref.su xref.sub xref.sub xref.sub xref.sub
+ xref.su xref.sub xref.sun xref.su xref.sun xref.sux xref.sux xref.sux xref.sud xref.sud
+ xref.sud xref.pdd xref.pg xref.pg xref.sud xref.rsn xref.rsn xref.sux xref.rsn xref.gs
+ xref.gs xref.o1 xref.o1 xref.vx xref.o1 xref.s21 xref.vx xref.d2 xref.d2 xref.vfb xref.d2
+ xref.s22 xref.vfb xref.d2 xref.o1 xref.t2 xref.t2 xref.t2 xref.nbi xref.tx xref.tx xref.bk
+ xref.vbuf xref.vbuf xref.vbuf xref.vbuf xref.nbi xref.ty xref.ty xref.dlyb xref.dlyb
+ xref.dly xref.dlyb xref.bki xref.bki xref.bki xref.byp xref.byp xref.byp xref.byp
+ xref.dlyb xref.byp xref.bx xref.bx xref.byn xref.byn xref.byn xref.vbuf xref.vbuf xref.byp
+ vref xref.vbuf xref.byn vref vref xref.byp xref.f2 xref.byn xref.f2 vref xref.byp xref.f4
+ xref.byn xref.f4 vref xref.byp xref.f6 xref.byn xref.f6 )
set mos_b = ( vdd en vdd vss vss vdd en vdd en vss xref.enb vss xref.enb vdd xref.pg vdd
+ xref.pg vdd xref.pg xref.t1 xref.t1 vss vss vss xref.t1 xref.qb xref.t1 vss vss vdd
+ xref.d1 xref.nbi vss vdd xref.pg vdd en vdd xref.su en xref.sun xref.sun vss vss vss en
+ vdd xref.sub vss vdd xref.sux vss vdd xref.pdd xref.sud xref.pdd xref.gs xref.sux xref.gs
+ vss vss en xref.s21 xref.vx xref.s21 vss vss vss xref.s22 xref.vfb xref.s22 vss vss vss
+ vdd xref.d2 vss xref.nbi xref.tx xref.tx vss xref.bk vss vdd xref.o1 xref.nbi xref.ty
+ xref.ty vss xref.bk vdd xref.dly vdd vss vdd xref.dly vss vdd xref.dlyb xref.sub xref.bx
+ xref.bx vss vss xref.sub vdd xref.byp vss vref xref.byp vref vdd xref.byn vref vss xref.f2
+ xref.f2 vdd xref.f2 vss xref.f4 xref.f4 vdd xref.f4 vss xref.f6 xref.f6 vdd xref.f6 vss )
set hbt_b = ( xref.qa xref.qn xref.qn xref.qa xref.qa )
set hbt_e = ( vss vss vss vss vss )
set hbt_c = ( xref.qa xref.qn xref.qn xref.su xref.su )
let mos_max = 0
let nmos = 0
set worst = none
foreach a $mos_a
  let nmos = nmos + 1
end
let k = 1
while k le nmos
  set kk = "$&k"
  set na = $mos_a[$kk]
  set nb = $mos_b[$kk]
  let w = -1
  let w = vecmax(abs(v($na) - v($nb)))
  if w lt 0
    let mos_max = -1
    break
  end
  if w gt mos_max
    let mos_max = w
    set worst = "$na $nb"
  end
  let k = k + 1
end
let vbe_max = 0
let vce_max = 0
let vcb_max = 0
let k = 1
while k le 5
  set kk = "$&k"
  set nb = $hbt_b[$kk]
  set ne = $hbt_e[$kk]
  set nc = $hbt_c[$kk]
  let w = -1
  let u = -1
  let z = -1
  let w = vecmax(abs(v($nb) - v($ne)))
  let u = vecmax(abs(v($nc) - v($ne)))
  let z = vecmax(abs(v($nc) - v($nb)))
  if (w lt 0) | (u lt 0) | (z lt 0)
    let vbe_max = -1
    break
  end
  if w gt vbe_max
    let vbe_max = w
  end
  if u gt vce_max
    let vce_max = u
  end
  if z gt vcb_max
    let vcb_max = z
  end
  let k = k + 1
end

*==== figures =================================================================
if tc gt 27
  let vlaw = 0.88 + (tc - 27)*0.07/58
else
  let vlaw = 0.80 + (tc + 40)*0.08/67
end
if (vfin gt 0) & (tc gt -100)
  let vref_v = vfin
  let vref_law_v = vlaw
  let vref_err_pct = 100*(vfin/vlaw - 1)
  echo "temp_c = $&tc"
  echo "vref_v = $&vref_v"
  echo "vref_law_v = $&vref_law_v"
  echo "vref_err_pct = $&vref_err_pct"
end
if idd gt 0
  let i_vdd_ua = 1e6*idd
  echo "i_vdd_ua = $&i_vdd_ua"
end
if iend lt 0
  let i_vdd_tran_ua = -1e6*iend
  echo "i_vdd_tran_ua = $&i_vdd_tran_ua"
end
if (ioff lt 1) & (voff gt -1)
  let i_off_na = -1e9*ioff
  let vref_off_mv = 1e3*voff
  echo "i_off_na = $&i_off_na"
  echo "vref_off_mv = $&vref_off_mv"
end
if tset gt 0
  let vref_settle_ns = 1e9*tset
  echo "vref_settle_ns = $&vref_settle_ns"
end
if (vmx gt 0) & (vfin gt 0)
  let vref_overshoot_pct = 100*(vmx/vfin - 1)
  let vref_end_pct = 100*(vv[n-1]/vfin - 1)
  echo "vref_overshoot_pct = $&vref_overshoot_pct"
  echo "vref_end_pct = $&vref_end_pct"
end
if (vbefore gt 0) & (vafter gt 0)
  let bypass_end_ns = 1e9*(tbyp - 2n)
  let vref_bypass_step_pct = 100*(vafter/vbefore - 1)
  echo "bypass_end_ns = $&bypass_end_ns"
  echo "vref_bypass_step_pct = $&vref_bypass_step_pct"
end
if vnz gt 0
  let vref_noise_1m_nv = 1e9*vnz
  echo "vref_noise_1m_nv = $&vref_noise_1m_nv"
end
if psr gt 0
  let psr_1m_db = psr
  echo "psr_1m_db = $&psr_1m_db"
end
if mos_max gt 0
  let mos_vmax_v = mos_max
  echo "mos_vmax_v = $&mos_vmax_v"
  echo "worst MOS pair: $worst"
end
if vbe_max gt 0
  let hbt_vbe_max_v = vbe_max
  let hbt_vce_max_v = vce_max
  let hbt_vcb_max_v = vcb_max
  echo "hbt_vbe_max_v = $&hbt_vbe_max_v"
  echo "hbt_vce_max_v = $&hbt_vce_max_v"
  echo "hbt_vcb_max_v = $&hbt_vcb_max_v"
end
.endc
.end
