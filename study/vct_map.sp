vct_map: study of the centre-tap voltage, gate bias and coupling at one corner (outside the product)
*******************************************************************************
* vct_map.sp  drain peak, trough and regime against VCT and gate bias
*******************************************************************************
* A study bench, not a product bench: the coil's centre tap sits on a bench source VCT, and the
* core's VBIAS is the ladder's VB 00 tap less a bench offset b (an ideal VCVS), so that the map
* shows the operating window before the regulator and the new bias are chosen. Extra bench
* capacitors move the gate coupling ratio k: cg from each gate to VSS lowers it, cx from the
* opposite drain to each gate raises it. The coil stands at lscale x 2.0 nH with its Q held.
* Sense copies of M1 and MT, driven by ideal copies of their terminal voltages and loading
* nothing, give V_DSAT and V_th at each time point.
* Each point starts from the operating point with EN high, is kicked at 0.5 ns and read over
* 12-16 ns (settled: the 9-12 ns peak against it) at a fixed 2 ps step, about 100 points a
* cycle (voltages only; frequency to ~0.1%).
.param vct=1.0 boff=0 cg=1e-18 cx=1e-18 lscale=1 code=8
.param ten=0.1n en0=1 tedge=100p tk=0.5n

*==== coil at lscale x 2.0 nH, Q 12 at 27 C ===================================
.subckt coil_map TP TN CT
Lp   TP1  CT   {0.6667n*lscale}
Ln   CT   TN1  {0.6667n*lscale}
Kpn  Lp   Ln   0.5
Rp   TP   TP1  {2.566*lscale}  rtm2m
Rn   TN1  TN   {2.566*lscale}  rtm2m
.model rtm2m R tc1=3.8e-3 tnom=27
Ctw  TP   TN   10f
.ends coil_map

*==== the tank as vco_tank wires it, the tap on the bench ======================
VDD   vdd  0  {vdd}
Vct   vct  0  {vct}
Xcore  vdd 0 tp tn vbc rep b0 b1 b2 b3 vco_core
Xbias  vdd 0 en vb0 vb1 iref rep vbias vvar nb vco_bias
Ebo    vbx 0 vbias 0 1
Vbo    vbx vbc {boff}
Xcoil  tp tn vct coil_map
Xvar   0 tp tn vtune vvar varactor
Xbuf   vdd 0 tp tn lop lon nb lo_buffer
XCWTP   tp     0  cparasitic  c=15f
XCWTN   tn     0  cparasitic  c=15f
XCWREP  rep    0  cparasitic  c=10f
XCWVB   vbias  0  cparasitic  c=10f
XCWVV   vvar   0  cparasitic  c=10f
XCWNB   nb     0  cparasitic  c=15f
XCWLP   lop    0  cparasitic  c=20f
XCWLN   lon    0  cparasitic  c=20f

*==== coupling ratio moves ====================================================
Cgp   xcore.gp  0         {cg}
Cgn   xcore.gn  0         {cg}
Cxp   tn        xcore.gp  {cx}
Cxn   tp        xcore.gn  {cx}

*==== pins ====================================================================
Vvb0 vb0 0 0
Vvb1 vb1 0 0
Iiref iref 0 300u
Riref iref 0 1meg
Ciref iref 0 1p
Ven  en_s  0   {vdd}
Ren  en_s  en  50
Vb3  b3_s  0   {vdd*floor(code/8)}
Vb2  b2_s  0   {vdd*(floor(code/4)-2*floor(code/8))}
Vb1  b1_s  0   {vdd*(floor(code/2)-2*floor(code/4))}
Vb0  b0_s  0   {vdd*(code-2*floor(code/2))}
Rb3  b3_s  b3  50
Rb2  b2_s  b2  50
Rb1  b1_s  b1  50
Rb0  b0_s  b0  50
Vtune  vt_s   0      0.6
Rtune  vt_s   vtune  1k
Ctune  vtune  0      10p

*==== LO load =================================================================
Xdx   vdd  0  lop lon dxp dxn nb cml_div2
Xdp   vdd  0  lop lon dpp dpn nb cml_div2
Cdxp  dxp  0  10f
Cdxn  dxn  0  10f
Cdpp  dpp  0  10f
Cdpn  dpn  0  10f
Ikick  tn  tp  PWL(0 0 {tk} 0 {tk+10p} 50u)
Ikdx  xdx.mp  xdx.mn  PWL(0 0 {tk+5n} 0 {tk+5.01n} 20u {tk+5.11n} 20u {tk+5.12n} 0)
Ikdp  xdp.mp  xdp.mn  PWL(0 0 {tk+5n} 0 {tk+5.01n} 20u {tk+5.11n} 20u {tk+5.12n} 0)

*==== sense copies (bench only) ===============================================
Es1d  s1d  0  tp 0 1
Es1g  s1g  0  xcore.gp 0 1
Es1s  s1s  0  xcore.cs 0 1
XS1   s1d  s1g  s1s  0  sg13_lv_nmos  w=60u  l=0.13u  ng=20
Estd  std  0  xcore.cs 0 1
Estg  stg  0  rep 0 1
XST   std  stg  0    0  sg13_lv_nmos  w=80u  l=0.35u  ng=40

.save v(tp) v(tn) v(xcore.gp) v(xcore.cs) v(xcore.csr) v(rep) v(vbc) i(vct)
.save @n.xs1.nsg13_lv_nmos[vdss] @n.xst.nsg13_lv_nmos[vdss] @n.xs1.nsg13_lv_nmos[vth]
.tran 2p 16n 0 2p

.control
* points: VCT from 0.75 to 1.05 V at the ladder's VB 00 tap; the gate bias lowered by 0.1 and
* 0.2 V at VCT 0.85 V, and by 0.15 V (the VB 11 tap) at the law's cold and hot ends, 0.80 and
* 0.95 V; at VCT 0.85 V the coupling lowered and raised, and the coil at 1.6 nH. Each row: vct
* boff cg cx L, then the figures.
compose vlist values 0.75 0.80 0.85 0.90 0.95 1.05 0.85 0.85 0.80 0.95 0.85   0.85   0.85
compose blist values 0    0    0    0    0    0    0.1  0.2  0.15 0.15 0      0      0
compose glist values 0    0    0    0    0    0    0    0    0    0    60e-15 0      0
compose xlist values 0    0    0    0    0    0    0    0    0    0    0      30e-15 0
compose llist values 1    1    1    1    1    1    1    1    1    1    1      1      0.8
set npt = 0
echo "map: vct_v boff_v cg_f cx_f l_nh | drain_pk_v trough_v gate_pk_v swing_vpk | pair_vds_gpk_v pair_vdsat_gpk_v regime | cs_v tail_vdsat_v tail_margin_v gap_mv | icore_ma f_ghz settled"
foreach pt 0 1 2 3 4 5 6 7 8 9 10 11 12
  let pv = vlist[$pt]
  let pb = blist[$pt]
  let pcg = glist[$pt] + 1e-18
  let pcx = xlist[$pt] + 1e-18
  let pl = llist[$pt]
  alterparam vct = $&pv
  alterparam boff = $&pb
  alterparam cg = $&pcg
  alterparam cx = $&pcx
  alterparam lscale = $&pl
  reset
  run
  let vd = v(tp) - v(tn)
  let icore = -i(vct)
  let dpk = -1
  let dtr = 10
  let gpk = -1
  let tgp = -1
  let swg = -1
  let swe = -1
  let ic = -1
  let csm = -1
  let rpm = -1
  let csr = -1
  let tdss = -1
  let t1 = -1
  let t2 = -1
  meas tran dpk max v(tp) from=12n to=16n
  meas tran dtr min v(tp) from=12n to=16n
  meas tran gpk max v(xcore.gp) from=12n to=16n
  meas tran swg max vd from=12n to=16n
  meas tran swe max vd from=9n to=12n
  meas tran ic avg icore from=12n to=16n
  meas tran csm avg v(xcore.cs) from=12n to=16n
  meas tran csr avg v(xcore.csr) from=12n to=16n
  meas tran tdss avg @n.xst.nsg13_lv_nmos[vdss] from=12n to=16n
  meas tran t1 when vd=0 rise=1 td=12n
  meas tran t2 when vd=0 rise=17 td=12n
  * the pair's V_DS - V_DSAT where its gate is within 20 mV of the window's peak
  let dssg = -1
  if gpk gt 0
    let win = (time gt 12n) * (time lt 16n) * (v(xcore.gp) gt (gpk - 0.02))
    let mrg = v(tp) - v(xcore.cs) - @n.xs1.nsg13_lv_nmos[vdss]
    let mrgw = mrg*win + 10*(1 - win)
    let regm = vecmin(mrgw)
    let vdsw = (v(tp) - v(xcore.cs))*win + 10*(1 - win)
    let vdsp = vecmin(vdsw)
    let dssg = vdsp - regm
  end
  let bad = (dpk lt 0) + (gpk lt 0) + (swg lt 0) + (ic lt 0) + (csm lt 0) + (t1 lt 0) + (t2 lt 0) + (tdss lt 0) + (dssg lt 0)
  if bad gt 0
    echo "map: $&pv $&pb $&pcg $&pcx $&pl | failed (no oscillation or a failed measure)"
  else
    if regm ge 0
      set rg = saturated
    else
      set rg = triode
    end
    let tmg = csm - tdss
    let gap = (csm - csr)*1e3
    let icm = ic*1e3
    let fg = 16/(t2 - t1)/1e9
    let st = abs(swe/swg - 1)
    let lnh = 2*pl
    echo "map: $&pv $&pb $&pcg $&pcx $&lnh | $&dpk $&dtr $&gpk $&swg | $&vdsp $&dssg $rg | $&csm $&tdss $&tmg $&gap | $&icm $&fg $&st"
  end
end
.endc
.end
