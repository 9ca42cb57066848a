* top: the whole IP (vco_ip) on transistors with its calibration logic in the loop, at one corner
*******************************************************************************
* top.sp  whole IP with its logic, OVR preset, one final count
*******************************************************************************
* OVR presets the band code so that only the final count runs: the window opens 117 ns after
* EN and DONE rises at ~842 ns, so the run ends at 860 ns.
* benches/top.py runs this deck with the code of the model's search in place of code=7 (DR-2);
* its .param line must stay as it is, because top.py finds it by its text.
* Prints: done, f_lo_ghz, count, count_vs_lo = |count - f_LO x 40 ns|, power_mw, lo_vpk.
* Fixed step 2.8 ps (trapezoidal), coarser than the 0.7 ps of the short frequency benches:
* halving it moved f_LO by 0.041% at typical (4.8215 against 4.8235 GHz), within the 0.05%
* that the whole-IP decks allow, and the step sets the cost of this deck.
.include spice/vco_tank.spice
.include spice/prescaler.spice
.include spice/vco_analog.spice
.include spice/vco_ip.spice

.param ovr=1 code=7 iref_on=1

* the logic's Icarus image (make build)
.model m_vco_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/vco_cal.vvp"] delay=10p

.include benches/vco_ip_stimulus.inc

.save v(vdd) v(lop) v(lon) v(done) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) i(vdd)
.tran 2.8p 860n 0 2.8p uic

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
meas tran vdone find v(done) at=855n
meas tran vc7 find v(cnt7) at=855n
meas tran vc6 find v(cnt6) at=855n
meas tran vc5 find v(cnt5) at=855n
meas tran vc4 find v(cnt4) at=855n
meas tran vc3 find v(cnt3) at=855n
meas tran vc2 find v(cnt2) at=855n
meas tran vc1 find v(cnt1) at=855n
meas tran vc0 find v(cnt0) at=855n
* LO frequency from 2400 cycles of the differential LO inside the counting window
let vlo = v(lop) - v(lon)
meas tran tlo1 when vlo=0 rise=1 td=200n
meas tran tlo2 when vlo=0 rise=2401 td=200n
meas tran lo_max max vlo from=200n to=750n
meas tran lo_min min vlo from=200n to=750n
* supply current while oscillating and counting (the IP's own supply only)
meas tran idd avg i(vdd) from=200n to=750n
meas tran vddv avg v(vdd) from=200n to=750n
let bad = (vdone lt 0) + (vc7 lt 0) + (vc6 lt 0) + (vc5 lt 0) + (vc4 lt 0) + (vc3 lt 0) + (vc2 lt 0)
let bad = bad + (vc1 lt 0) + (vc0 lt 0) + (tlo1 lt 0) + (tlo2 lt 0) + (lo_max lt 0) + (lo_min gt 0) + (idd gt 0) + (vddv lt 0)
if bad gt 0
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
rusage cputime
.endc
.end
