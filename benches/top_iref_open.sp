top_iref_open: the whole IP with IREF left open (design review DR-6) - done and supply current
*******************************************************************************
* top_iref_open.sp  whole IP with IREF open, bounded time-out
*******************************************************************************
* With no reference current nothing is biased and the tank cannot start; the logic, searching
* (OVR low), must end its run by its bounded time-out with DONE low. The run lasts past that
* time-out (57 REFCLK cycles after the first window opens, about 1.3 us from EN).
* A recorded run (make iref-open), used by no row. Fixed step 2.8 ps, as in top.
.include spice/vco_tank.spice
.include spice/prescaler.spice
.include spice/vco_analog.spice
.include spice/vco_ip.spice

.param ovr=0 code=0 iref_on=0

.model m_vco_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/vco_cal.vvp"] delay=10p

.include benches/vco_ip_stimulus.inc

.save v(vdd) v(done) v(lop) v(lon) i(vdd)
.tran 2.8p 1600n 0 2.8p uic

.control
run
let vdone = -1
let vlo = -1
let idd = 1
meas tran vdone find v(done) at=1595n
meas tran vlo pp v(lop) from=1000n to=1595n
meas tran idd avg i(vdd) from=1000n to=1595n
let bad = (vdone lt 0) + (vlo lt 0) + (idd gt 1)
if bad gt 0
  echo "top_iref_open: a measurement failed; no figure printed"
else
  let done_v = vdone gt 0.6
  let lop_pp_mv = vlo*1e3
  let idd_ua = -idd*1e6
  echo "done = $&done_v"
  echo "lop_pp_mv = $&lop_pp_mv"
  echo "idd_ua = $&idd_ua"
end
rusage cputime
.endc
.end
