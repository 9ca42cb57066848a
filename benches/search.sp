* search: one full binary search of the whole IP (vco_ip) on transistors, from EN to DONE, with
* OVR low: the logic starts at 1000, keeps a bit while the count is above 196, counts the
* neighbour, keeps the nearer code and counts once more there. About 5 us of simulated time and
* hours of CPU: a recorded run (make search), never a sign-off row. The logic logs each
* counting window ("vco_cal: ...") from the simulation wrapper sim/vco_cal_cosim.sv.
* Prints: done, band (the final code), count, f_lo_ghz over the final window, power_mw.
* One method and one fixed TMAX for every frequency bench (DR-8): trapezoidal, 0.7 ps.
.include spice/vco_tank.spice
.include spice/prescaler.spice
.include spice/vco_analog.spice
.include spice/vco_ip.spice

.param ovr=0 code=0 iref_on=1

.model m_vco_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/vco_cal.vvp"] delay=10p

.include benches/vco_ip_stimulus.inc

.save v(vdd) v(lop) v(lon) v(done) v(band3) v(band2) v(band1) v(band0)
+ v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) i(vdd)
.tran 0.7p 5050n 0 0.7p uic

.control
run
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let half = 0.5*vdd_end
let tdone = -1
meas tran tdone when v(done)=$&half rise=1
if tdone lt 0
  echo "search: DONE never rose; no figure printed"
else
  let tend = tdone + 5n
  let ta = tdone - 600n
  let tb = tdone - 150n
  meas tran vdone find v(done) at=$&tend
  meas tran vb3 find v(band3) at=$&tend
  meas tran vb2 find v(band2) at=$&tend
  meas tran vb1 find v(band1) at=$&tend
  meas tran vb0 find v(band0) at=$&tend
  meas tran vc7 find v(cnt7) at=$&tend
  meas tran vc6 find v(cnt6) at=$&tend
  meas tran vc5 find v(cnt5) at=$&tend
  meas tran vc4 find v(cnt4) at=$&tend
  meas tran vc3 find v(cnt3) at=$&tend
  meas tran vc2 find v(cnt2) at=$&tend
  meas tran vc1 find v(cnt1) at=$&tend
  meas tran vc0 find v(cnt0) at=$&tend
  let vlo = v(lop) - v(lon)
  meas tran tlo1 when vlo=0 rise=1 td=$&ta
  meas tran tlo2 when vlo=0 rise=2001 td=$&ta
  meas tran idd avg i(vdd) from=$&ta to=$&tb
  let band_v = 8*(vb3 gt half) + 4*(vb2 gt half) + 2*(vb1 gt half) + (vb0 gt half)
  let count_v = 128*(vc7 gt half) + 64*(vc6 gt half) + 32*(vc5 gt half) + 16*(vc4 gt half)
  let count_v = count_v + 8*(vc3 gt half) + 4*(vc2 gt half) + 2*(vc1 gt half) + (vc0 gt half)
  let f_lo_ghz = 2000/(tlo2 - tlo1)/1e9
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
rusage cputime
.endc
.end
