search: one full binary search of the whole IP (vco_ip) on transistors, EN to DONE
*******************************************************************************
* search.sp  full band search on transistors, a recorded run
*******************************************************************************
* OVR low: the logic starts at 1000, keeps a bit while the count is above 196, and keeps the
* nearer of c and c+1 with the counts it already took there: four windows, five when c = 0000.
* About 3.3 us of simulated time and about 75 minutes of CPU: a recorded run (make search),
* never a sign-off row. The logic logs each counting window ("vco_cal: ...") from the
* simulation wrapper sim/vco_cal_cosim.sv.
* Fixed step 2.8 ps, the same as top: halving it moved top's f_LO by 0.041% at typical.
* The run stops 150 ns after DONE, or at 4.3 us, past the longest search (five windows, DONE
* at ~4.1 us).
.include spice/vco_tank.spice
.include spice/prescaler.spice
.include spice/vco_analog.spice
.include spice/vco_ip.spice

.param ovr=0 code=0 iref_on=1

.model m_vco_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/vco_cal.vvp"] delay=10p

.include benches/vco_ip_stimulus.inc

.save v(vdd) v(lop) v(lon) v(done) v(band3) v(band2) v(band1) v(band0)
+ v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) i(vdd)
.tran 2.8p 4300n 0 2.8p uic

.control
*==== run to DONE, then 150 ns more ===========================================
* The breakpoint only ends the run early; DONE's time is measured below. A crossing before
* 50 ns (the pins settling from zero) is stepped over, at most twice.
stop when v(done) gt 0.55
run
let npass = 0
let tlast = time[length(time) - 1]
while (tlast lt 50e-9) & (npass lt 2)
  delete all
  stop when v(done) lt 0.3
  resume
  delete all
  stop when v(done) gt 0.55
  resume
  let tlast = time[length(time) - 1]
  let npass = npass + 1
end
if tlast lt 4299e-9
  let tstop = tlast + 150e-9
  delete all
  stop when time gt $&tstop
  resume
end

*==== figures ===================================================================
* done, done_ns, band (the final code) and count, then f_lo_ghz and power_mw over 20-140 ns
* after DONE, at the final code
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let half = 0.5*vdd_end
let tend = time[length(time) - 1]
let tdone = -1
meas tran tdone when v(done)=$&half rise=1 td=50n
if (tdone lt 0) | (tend lt tdone + 145e-9)
  echo "search: DONE never rose, or the run ended early; no figure printed"
else
  let tread = tdone + 5e-9
  let ta = tdone + 20e-9
  let tb = tdone + 140e-9
  let vdone = -1
  let vb3 = -1
  let vb2 = -1
  let vb1 = -1
  let vb0 = -1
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
  let idd = 1
  meas tran vdone find v(done) at=$&tread
  meas tran vb3 find v(band3) at=$&tread
  meas tran vb2 find v(band2) at=$&tread
  meas tran vb1 find v(band1) at=$&tread
  meas tran vb0 find v(band0) at=$&tread
  meas tran vc7 find v(cnt7) at=$&tread
  meas tran vc6 find v(cnt6) at=$&tread
  meas tran vc5 find v(cnt5) at=$&tread
  meas tran vc4 find v(cnt4) at=$&tread
  meas tran vc3 find v(cnt3) at=$&tread
  meas tran vc2 find v(cnt2) at=$&tread
  meas tran vc1 find v(cnt1) at=$&tread
  meas tran vc0 find v(cnt0) at=$&tread
  * f_LO from 500 cycles at the final code, after its bank switches have settled
  let vlo = v(lop) - v(lon)
  meas tran tlo1 when vlo=0 rise=1 td=$&ta
  meas tran tlo2 when vlo=0 rise=501 td=$&ta
  meas tran idd avg i(vdd) from=$&ta to=$&tb
  let bad = (vdone lt 0) + (vb3 lt 0) + (vb2 lt 0) + (vb1 lt 0) + (vb0 lt 0) + (vc7 lt 0)
  let bad = bad + (vc6 lt 0) + (vc5 lt 0) + (vc4 lt 0) + (vc3 lt 0) + (vc2 lt 0) + (vc1 lt 0)
  let bad = bad + (vc0 lt 0) + (tlo1 lt 0) + (tlo2 lt 0) + (idd gt 0)
  if bad gt 0
    echo "search: a measurement failed; no figure printed"
  else
    let band_v = 8*(vb3 gt half) + 4*(vb2 gt half) + 2*(vb1 gt half) + (vb0 gt half)
    let count_v = 128*(vc7 gt half) + 64*(vc6 gt half) + 32*(vc5 gt half) + 16*(vc4 gt half)
    let count_v = count_v + 8*(vc3 gt half) + 4*(vc2 gt half) + 2*(vc1 gt half) + (vc0 gt half)
    let f_lo_ghz = 500/(tlo2 - tlo1)/1e9
    let power_mw = -idd*vdd_end*1e3
    let done_v = vdone gt half
    let tdone_ns = tdone*1e9
    echo "done = $&done_v"
    echo "done_ns = $&tdone_ns"
    echo "band = $&band_v"
    echo "count = $&count_v"
    echo "f_lo_ghz = $&f_lo_ghz"
    echo "power_mw = $&power_mw"
  end
end
rusage cputime
.endc
.end
