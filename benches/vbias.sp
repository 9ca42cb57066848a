vbias: vco_tank oscillating at VB 00, 01, 10, 11 - core current against the gate-bias code
*******************************************************************************
* vbias.sp  core current over the four gate-bias codes
*******************************************************************************
* No frequency is measured here, so the step is the simulator's own, capped at 5 ps (a peak
* read low by < 0.3%); vectors are put on a 5 ps grid by linearize.
.param ten=2n en0=0 tedge=100p tk=10n code=8
.include spice/vco_tank.spice

VDD vdd 0 {vdd}

*==== VB1:VB0 00, 01, 10, 11, stepped at 50, 80 and 110 ns ====================
* EN rises at 2 ns
* VB0: 0 -> 1 at 50 ns, 1 -> 0 at 80 ns, 0 -> 1 at 110 ns; VB1: 0 -> 1 at 80 ns
Vvb0 vb0_s 0 PWL(0 0 50n 0 {50n+tedge} {vdd} 80n {vdd} {80n+tedge} 0 110n 0 {110n+tedge} {vdd})
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 PWL(0 0 80n 0 {80n+tedge} {vdd})
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

.save i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln)
.save v(b0) v(b1) v(b2) v(b3) v(lon) v(lop) v(tn) v(tp) v(vtune) v(xtank.rep) v(xtank.xbuf.gn) v(xtank.xbuf.gp) v(xtank.xbuf.s) v(xtank.xcore.a0) v(xtank.xcore.a1) v(xtank.xcore.a2) v(xtank.xcore.a3) v(xtank.xcore.bn0) v(xtank.xcore.bn1) v(xtank.xcore.bn2) v(xtank.xcore.bn3) v(xtank.xcore.cs) v(xtank.xcore.csr) v(xtank.xcore.gn) v(xtank.xcore.gp) v(xtank.xvar.gvn) v(xtank.xvar.gvp)
.tran 5p 140n

.control
run
let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
let vd = v(tp) - v(tn)

*==== last 15 ns of each code =================================================
* sentinels: a failed measure keeps them, and then nothing is printed
let i00 = -1
let i01 = -1
let i10 = -1
let i11 = -1
let a11 = -1
meas tran i00 avg icore from=35n to=50n
meas tran i01 avg icore from=65n to=80n
meas tran i10 avg icore from=95n to=110n
meas tran i11 avg icore from=125n to=140n
* still oscillating at the lowest gate bias
meas tran a11 max vd from=125n to=140n

*==== device voltages over the whole run ======================================
* every device on TP/TN and in the tails, all four codes (RV-1, RV-13)
define vpk(x, y) vecmax(abs(x - y))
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
let bad = (i00 lt 0) + (i01 lt 0) + (i10 lt 0) + (i11 lt 0) + (a11 lt 0.2)
if bad gt 0
  echo "vbias: a measurement failed or the core stopped; no figure printed"
else
  let icore_vb00_ma = i00*1e3
  let icore_vb01_ma = i01*1e3
  let icore_vb10_ma = i10*1e3
  let icore_vb11_ma = i11*1e3
  let iv = vector(4)
  let iv[0] = i00
  let iv[1] = i01
  let iv[2] = i10
  let iv[3] = i11
  * the spread of the four currents, (max - min)/min
  let icore_change_pct = (vecmax(iv) - vecmin(iv))/vecmin(iv)*100
  echo "icore_vb00_ma = $&icore_vb00_ma"
  echo "icore_vb01_ma = $&icore_vb01_ma"
  echo "icore_vb10_ma = $&icore_vb10_ma"
  echo "icore_vb11_ma = $&icore_vb11_ma"
  echo "icore_change_pct = $&icore_change_pct"
  let stress_v = sv
  echo "stress_v = $&stress_v"
  echo "stress_v worst device: $sw"
end
.endc
.end
