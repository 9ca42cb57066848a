* top: the whole IP (vco_ip) on transistors with its calibration logic in the loop, at one corner.
* OVR presets the band code so that only the final count runs (EN -> about 0.9 us -> DONE).
* The preset code is the one that the recorded full search at typical ended on:
*   runs/search_tt_1p20V_27C.txt  (make search)
* Prints: done, f_lo_ghz, count, count_vs_lo = |count - f_LO x 40 ns|, power_mw, lo_vpk.
* Every input comes through a real source impedance with real edges; LOP/LON are loaded by an
* external CML divide-by-two (the radio's, powered from its own bench supply, so it is not
* counted in the IP's power).
.include spice/vco_tank.spice
.include spice/prescaler.spice
.include spice/vco_analog.spice
.include spice/vco_ip.spice

.param code=8
.param tedge=100p ten=5n

* the logic's Icarus image (make build)
.model m_vco_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/vco_cal.vvp"] delay=10p

VDD vdd 0 {vdd}
* the external divider's own supply and tail bias (100 uA into the NB unit diode)
VDDX vddx 0 {vdd}
Inbx vddx nbx 100u
Xnbx nbx nbx 0 0 sg13_lv_nmos w=2u l=0.5u

* CMOS pins through 50 ohm, 100 ps edges. EN rises at 5 ns.
Ven en_s 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
Ren en_s en 50
Vvb0 vb0 0 0
Vvb1 vb1 0 0
Vovr ovr_s 0 {vdd}
Rovr ovr_s ovr 50
Vbin3 bin3_s 0 {vdd*floor(code/8)}
Vbin2 bin2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vbin1 bin1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vbin0 bin0_s 0 {vdd*(code-2*floor(code/2))}
Rbin3 bin3_s bin3 50
Rbin2 bin2_s bin2 50
Rbin1 bin1_s bin1 50
Rbin0 bin0_s bin0 50
* REFCLK 50 MHz
Vref ref_s 0 PULSE(0 {vdd} 2n {tedge} {tedge} {10n-tedge} 20n)
Rref ref_s refclk 50
* IREF: 300 uA sunk out of the pin by the bench's reference, 1 Mohm and 1 pF of pad beside it
Iiref iref 0 300u
Riref iref 0 1meg
Ciref iref 0 1p
* VTUNE 0.6 V through the loop filter's impedance
Vtune vt_s 0 0.6
Rtune vt_s vtune 1k
Ctune vtune 0 10p

Xip vdd 0 en vb0 vb1 ovr bin3 bin2 bin1 bin0 refclk iref vtune lop lon
+ band3 band2 band1 band0 done cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 vco_ip

* the external divider on LOP/LON, its outputs loaded by its next stage (~10 fF)
Xext vddx 0 lop lon ext_p ext_n nbx cml_div2
Cextp ext_p 0 10f
Cextn ext_n 0 10f
* pin loads of the logic outputs
Cpd done 0 10f
Cpb3 band3 0 10f
Cpb2 band2 0 10f
Cpb1 band1 0 10f
Cpb0 band0 0 10f

.save v(vdd) v(lop) v(lon) v(done) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) i(vdd)
.tran 0.4p 1000n 0 0.4p

.control
run
* each measure starts from a sentinel: a failed measure keeps it, and then nothing is printed
let vdone = -1
let vc7 = -1
let vc6 = -1
let vc5 = -1
let vc4 = -1
let vc3 = -1
let vc2 = -1
let vc1 = -1
let vc0 = -1
let tlo1 = -1
let tlo2 = -1
let lo_max = -1
let lo_min = 1
let idd = 1
let vddv = -1
* DONE and the count, read at the end of the run
meas tran vdone find v(done) at=990n
meas tran vc7 find v(cnt7) at=990n
meas tran vc6 find v(cnt6) at=990n
meas tran vc5 find v(cnt5) at=990n
meas tran vc4 find v(cnt4) at=990n
meas tran vc3 find v(cnt3) at=990n
meas tran vc2 find v(cnt2) at=990n
meas tran vc1 find v(cnt1) at=990n
meas tran vc0 find v(cnt0) at=990n
* LO frequency from 2400 cycles of the differential LO inside the counting window
let vlo = v(lop) - v(lon)
meas tran tlo1 when vlo=0 rise=1 td=200n
meas tran tlo2 when vlo=0 rise=2401 td=200n
meas tran lo_max max vlo from=200n to=800n
meas tran lo_min min vlo from=200n to=800n
* supply current while oscillating and counting (the IP's own supply only)
meas tran idd avg i(vdd) from=200n to=800n
meas tran vddv avg v(vdd) from=200n to=800n
let bad = (vdone < 0) + (vc7 < 0) + (vc6 < 0) + (vc5 < 0) + (vc4 < 0) + (vc3 < 0) + (vc2 < 0)
let bad = bad + (vc1 < 0) + (vc0 < 0) + (tlo1 < 0) + (tlo2 < 0) + (lo_max < 0) + (lo_min > 0) + (idd > 0) + (vddv < 0)
if bad > 0
  echo "top: a measurement failed; no figure printed"
else
  let half = 0.5*vddv
  let done_v = vdone gt half
  let count_v = 128*(vc7 gt half) + 64*(vc6 gt half) + 32*(vc5 gt half) + 16*(vc4 gt half)
  let count_v = count_v + 8*(vc3 gt half) + 4*(vc2 gt half) + 2*(vc1 gt half) + (vc0 gt half)
  let f_lo = 2400/(tlo2 - tlo1)
  let f_lo_ghz = f_lo/1e9
  let count_vs_lo = abs(count_v - f_lo*40e-9)
  let power_mw = -idd*vddv*1e3
  let lo_vpk = (lo_max - lo_min)/2
  echo "done = $&done_v"
  echo "f_lo_ghz = $&f_lo_ghz"
  echo "count = $&count_v"
  echo "count_vs_lo = $&count_vs_lo"
  echo "power_mw = $&power_mw"
  echo "lo_vpk = $&lo_vpk"
end
.endc
.end
