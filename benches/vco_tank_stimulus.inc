*******************************************************************************
* vco_tank_stimulus.inc  sources and loads around vco_tank
*******************************************************************************
* The including deck must set .param ten (EN rise), en0 (EN before ten: 0, or 1 for an
* operating point with EN high), tedge, tk (kick time) and code (band code, 0-15), and drive
* vdd, vb0, vb1 and iref (sunk out of the pin) itself.

*==== CMOS pins ===============================================================
* 50 ohm and 100 ps edges
Ven  en_s  0   PWL(0 {en0*vdd} {ten} {en0*vdd} {ten+tedge} {vdd})
Ren  en_s  en  50
Vb3  b3_s  0   {vdd*floor(code/8)}
Vb2  b2_s  0   {vdd*(floor(code/4)-2*floor(code/8))}
Vb1  b1_s  0   {vdd*(floor(code/2)-2*floor(code/4))}
Vb0  b0_s  0   {vdd*(code-2*floor(code/2))}
Rb3  b3_s  b3  50
Rb2  b2_s  b2  50
Rb1  b1_s  b1  50
Rb0  b0_s  b0  50
* pad capacitance and the reference's own output resistance on IREF
Riref  iref  0  1meg
Ciref  iref  0  1p
* VTUNE 0.6 V through the loop filter's 1 kohm and 10 pF
Vtune  vt_s   0      0.6
Rtune  vt_s   vtune  1k
Ctune  vtune  0      10p

*==== tank ====================================================================
Xtank  vdd  0  en vb0 vb1 iref vtune b0 b1 b2 b3 tp tn lop lon nb vco_tank

*==== LO load =================================================================
* the radio's external cml_div2 and a second one standing for the prescaler's first stage,
* both fed NB from vco_tank, their outputs ~10 fF
Xdx   vdd  0  lop lon dxp dxn nb cml_div2
Xdp   vdd  0  lop lon dpp dpn nb cml_div2
Cdxp  dxp  0  10f
Cdxn  dxn  0  10f
Cdpp  dpp  0  10f
Cdpn  dpn  0  10f
* estimated wire loads as vco_analog and the prescaler carry them (about 0.2 fF/um): LOP/LON
* ~100 um to the prescaler's first stage and its own ~25 um input run, NB ~150 um to the
* prescaler's tails
XCWlp  lop  0  cparasitic  c=20f
XCWln  lon  0  cparasitic  c=20f
XCWip  lop  0  cparasitic  c=5f
XCWin  lon  0  cparasitic  c=5f
XCWnb  nb   0  cparasitic  c=30f

* 1 mV differential kick (a 50 uA step in 10 ps into the tank) once EN has risen (DR-4)
Ikick  tn  tp  PWL(0 0 {tk} 0 {tk+10p} 50u)

*==== divider start ===========================================================
* The dividers are symmetric. A 2 fC differential kick (20 uA for 100 ps) into each master,
* 5 ns after the tank's kick when NB is up, stands for the mismatch that starts a real one.
Ikdx  xdx.mp  xdx.mn  PWL(0 0 {tk+5n} 0 {tk+5.01n} 20u {tk+5.11n} 20u {tk+5.12n} 0)
Ikdp  xdp.mp  xdp.mn  PWL(0 0 {tk+5n} 0 {tk+5.01n} 20u {tk+5.11n} 20u {tk+5.12n} 0)

*==== device-voltage nodes ====================================================
* every node that benches/stress.inc reads
.save v(tp) v(tn) v(b0) v(b1) v(b2) v(b3) v(vtune) v(lop) v(lon) v(nb)
.save v(xtank.rep) v(xtank.vbias)
.save v(xtank.xcore.gp) v(xtank.xcore.gn) v(xtank.xcore.cs) v(xtank.xcore.csr)
.save v(xtank.xcore.a0) v(xtank.xcore.a1) v(xtank.xcore.a2) v(xtank.xcore.a3)
.save v(xtank.xcore.bn0) v(xtank.xcore.bn1) v(xtank.xcore.bn2) v(xtank.xcore.bn3)
.save v(xtank.xcore.bb0) v(xtank.xcore.bb1) v(xtank.xcore.bb2) v(xtank.xcore.bb3)
.save v(xtank.xvar.gvp) v(xtank.xvar.gvn)
.save v(xtank.xbuf.gp) v(xtank.xbuf.gn) v(xtank.xbuf.s)
.save v(xdx.xma.sa) v(xdx.xma.sb) v(xdx.xma.t) v(xdx.xsl.sa) v(xdx.xsl.sb) v(xdx.xsl.t)
.save v(xdp.xma.sa) v(xdp.xma.sb) v(xdp.xma.t) v(xdp.xsl.sa) v(xdp.xsl.sb) v(xdp.xsl.t)
.save v(vdd) v(xtank.vct) v(xtank.vref) v(xtank.xreg.g) v(xtank.xreg.x) v(xtank.xreg.n1) v(xtank.xreg.n2)
.save v(xtank.xreg.t) v(xtank.xreg.d) v(xtank.xreg.enb)
