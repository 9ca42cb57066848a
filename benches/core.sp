core: vco_tank oscillating at code 1000, VTUNE 0.6 V, VB 00 then VB 11 - core current, swing, frequency, tail gap, device voltages
*******************************************************************************
* core.sp  tank at code 1000: current, swing, frequency, stress
*******************************************************************************
* Start from an operating point with EN high (en0=1), so the bias is up at t = 0, and the kick
* at 0.5 ns (DR-4). The amplitude has settled within 2% by 18 ns at every corner (checked
* below). The run is 41 ns long, inside the 1.5 CPU-min budget (RV-15); start-up from EN low
* is the startup bench's.
* One method and one fixed TMAX for every frequency bench (DR-8): trapezoidal, 0.7 ps.
.include spice/vco_tank.spice

.param ten=0.1n en0=1 tedge=100p tk=0.5n code=8

VDD vdd 0 {vdd}

*==== VB1:VB0 = 00 until 27 ns, then 11 =======================================
* VB 11 is the lowest gate bias, where the tail is nearest triode
Vvb0 vb0_s 0 PWL(0 0 27n 0 {27n+tedge} {vdd})
Rvb0 vb0_s vb0 50
Vvb1 vb1_s 0 PWL(0 0 27n 0 {27n+tedge} {vdd})
Rvb1 vb1_s vb1 50
Iiref iref 0 300u

.include benches/vco_tank_stimulus.inc

.save i(l.xtank.xcoil.lp) i(l.xtank.xcoil.ln)
.save v(b0) v(b1) v(b2) v(b3) v(lon) v(lop) v(tn) v(tp) v(vtune) v(xtank.rep) v(xtank.xbuf.gn) v(xtank.xbuf.gp) v(xtank.xbuf.s) v(xtank.xcore.a0) v(xtank.xcore.a1) v(xtank.xcore.a2) v(xtank.xcore.a3) v(xtank.xcore.bn0) v(xtank.xcore.bn1) v(xtank.xcore.bn2) v(xtank.xcore.bn3) v(xtank.xcore.cs) v(xtank.xcore.csr) v(xtank.xcore.gn) v(xtank.xcore.gp) v(xtank.xvar.gvn) v(xtank.xvar.gvp)
.tran 0.7p 41n 0 0.7p

.control
run
let vd = v(tp) - v(tn)
* core current: into TP through one half-coil, into TN through the other (the centre tap is
* the only DC path into the pair's drains)
let icore = i(l.xtank.xcoil.ln) - i(l.xtank.xcoil.lp)
let gap = v(xtank.xcore.cs) - v(xtank.xcore.csr)

*==== sentinels: a failed measure keeps them, and then nothing is printed =====
let t1 = -1
let t2 = -1
let ic = -1
let vmx = -1
let vmn = 1
let gp = -1e3
let ic11 = -1
let gp11 = -1e3
let a11 = -1
let a0e = -1
let gpx = -1
let gpn = 10
let tnx = -1
let tnn = 10
meas tran t1 when vd=0 rise=1 td=18n
meas tran t2 when vd=0 rise=41 td=18n
meas tran ic avg icore from=18n to=27n
meas tran vmx max vd from=18n to=27n
meas tran vmn min vd from=18n to=27n
meas tran a0e max vd from=14n to=18n
meas tran gp avg gap from=18n to=27n
meas tran gpx max v(xtank.xcore.gp) from=18n to=27n
meas tran gpn min v(xtank.xcore.gp) from=18n to=27n
meas tran tnx max v(tn) from=18n to=27n
meas tran tnn min v(tn) from=18n to=27n
meas tran ic11 avg icore from=34n to=41n
meas tran gp11 avg gap from=34n to=41n
meas tran a11 max vd from=34n to=41n

*==== device voltages over the whole run ======================================
* every device on TP/TN and in the tails, VB 00 and 11 (RV-1, RV-13)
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

* settled: the 14-18 ns peak within 2% of the window's, else the window is too early
let bad = (t1 lt 0) + (t2 lt 0) + (ic lt 0) + (vmx lt 0) + (vmn gt 0) + (gp lt -1e2)
let bad = bad + (ic11 lt 0) + (gp11 lt -1e2) + (a11 lt 0.2) + (abs(a0e/vmx - 1) gt 0.02)
let bad = bad + (gpx lt 0) + (gpn gt 9) + (tnx lt 0) + (tnn gt 9)
if bad gt 0
  echo "core: a measurement failed, the amplitude had not settled or the core stopped at VB 11; no figure printed"
else
  let icore_vb00_ma = ic*1e3
  let icore_vb11_ma = ic11*1e3
  let icore_ma = icore_vb00_ma
  if abs(icore_vb11_ma - 3) gt abs(icore_vb00_ma - 3)
    let icore_ma = icore_vb11_ma
  end
  let vtail_gap_vb11_mv = gp11*1e3
  let swing_vpk = vmx
  let f_ghz = 40/(t2 - t1)/1e9
  let vtail_gap_mv = gp*1e3
  let gate_ratio = (gpx - gpn)/(tnx - tnn)
  let stress_v = sv
  * icore_ma is the VB 00 (18-27 ns) or VB 11 (34-41 ns) average farther from 3.0 mA, so the
  * icore rows and their mismatch samples hold the lowest gate bias too. At VB 00, swing_vpk is
  * the peak of TP-TN, f_ghz from 40 zero crossings, vtail_gap_mv the core minus the replica
  * common source (DR-1), gate_ratio the peak-to-peak of GP over that of TN.
  echo "icore_ma = $&icore_ma"
  echo "swing_vpk = $&swing_vpk"
  echo "f_ghz = $&f_ghz"
  echo "vtail_gap_mv = $&vtail_gap_mv"
  echo "icore_vb00_ma = $&icore_vb00_ma"
  echo "icore_vb11_ma = $&icore_vb11_ma"
  echo "vtail_gap_vb11_mv = $&vtail_gap_vb11_mv"
  echo "gate_ratio = $&gate_ratio"
  echo "stress_v = $&stress_v"
  let s_pair = vecmax(st[0,5])
  let s_rep = vecmax(st[6,11])
  let s_tail = vecmax(st[12,17])
  let s_bank = vecmax(st[18,29])
  let s_var = vecmax(st[30,31])
  let s_buf = vecmax(st[32,37])
  echo "stress_v worst device: $sw; by group (V): pair $&s_pair, replica $&s_rep, tails $&s_tail, bank $&s_bank, varactor $&s_var, LO buffer $&s_buf"
end
.endc
.end
