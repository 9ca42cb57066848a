* cosim_smoke: vco_cal through ngspice's d_cosim on Icarus (build/vco_cal.vvp)
*******************************************************************************
* cosim_smoke.sp  d_cosim mechanics: vector order, bridges, timing
*******************************************************************************
* Run from the project root:  ngspice -b tests/cosim/cosim_smoke.sp

.param vdd=1.2 tedge=100p

vdd vdd 0 {vdd}

*==== clocks ==================================================================
* REFCLK 50 MHz, 100 ps edges, through 50 ohm into the bridge's (ideal) input
vref refsrc 0 PULSE(0 {vdd} 5n {tedge} {tedge} {10n-tedge} 20n)
rref refsrc refclk 50
* DIV16: 306.25 MHz square, 100 ps edges; divon gates it off for run 3
vdiv divraw 0 PULSE(0 {vdd} 1.3n {tedge} {tedge} {0.5/306.25e6-tedge} {1/306.25e6})
vdon divon 0 PWL(0 1 8.6u 1 8.601u 0)
* run 4's DIV16: a phase accumulator (1 F, so v(ph) counts DIV16 cycles) and a smooth square;
* the code is read from the band outputs, so a band change retunes it within their 100 ps edges
.param f0=4.90e9 fstep=50e6 c0=7.7
* (the same three figures are typed into the control section's run 4 check)
bph 0 ph I = v(beh)*({f0} + ({c0} - (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/{vdd})*{fstep})/16
cph ph 0 1
rph ph 0 1e12
vbeh beh 0 PWL(0 0 10.5u 0 10.5001u 1)
bdiv div16 0 V = v(divraw)*v(divon)*(1 - v(beh)) + v(beh)*{vdd/2}*(1 + tanh(8*sin(2*pi*v(ph))))

*==== runs ====================================================================
* One transient, the runs separated by EN low.
*   run 1  0.04-7.0 us  OVR low, DIV16 a fixed 306.25 MHz pulse (4.90 GHz / 16): full search;
*                       every code counts the same, so the search ends at 0000 or 1111 and
*                       the final count must be within one of 306.25 MHz x 640 ns = 196.0.
*   run 2  7.2-8.6 us   OVR high, BIN 1010: band = 1010 at once, final count only, DONE high.
*   run 3  8.8-10.4 us  DIV16 stopped (no oscillation): the first window and its two repeats
*                       time out, DONE low.
*   run 4  10.6-16 us   OVR low, DIV16 from a behavioural VCO whose frequency follows BAND3:0:
*                       f_LO(code) = 4.90 GHz + (7.7 - code) x 50 MHz, so code 7 counts 197.4
*                       and code 8 counts 195.4: the search ends at 0111 against its
*                       neighbour 1000 (DR-3). Read as 197 and 195 the two tie, both are
*                       counted once more, and on a second tie 0111 is kept (count 197).
* EN: high 0.04-7.0 us, 7.2-8.6 us, 8.8-10.4 us, 10.6 us on
ven en 0 PWL(0 0 40n 0 40.1n {vdd} 7.0u {vdd} 7.0001u 0 7.2u 0 7.2001u {vdd}
+ 8.6u {vdd} 8.6001u 0 8.8u 0 8.8001u {vdd} 10.4u {vdd} 10.4001u 0 10.6u 0 10.6001u {vdd})
* OVR and BIN change only while EN is low (static pins, sampled at EN rise)
vovr ovr 0 PWL(0 0 7.1u 0 7.1001u {vdd} 8.7u {vdd} 8.7001u 0)
vb3 bin3 0 PWL(0 0 7.1u 0 7.1001u {vdd})
vb2 bin2 0 0
vb1 bin1 0 PWL(0 0 7.1u 0 7.1001u {vdd})
vb0 bin0 0 0

*==== logic under test ========================================================
* analog -> digital at mid-rail, 10 ps delay (the default would be 1 ns)
abr_in [div16 bin3 bin2 bin1 bin0 ovr en refclk] [d_div d_b3 d_b2 d_b1 d_b0 d_ovr d_en d_ref] m_adc
.model m_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the logic: din = {clk_div, band_in[3:0], ovr, en_async, clk_ref}, listed MSB first;
* dout = {count[7:0], done, band[3:0]}, listed MSB first
acal [d_div d_b3 d_b2 d_b1 d_b0 d_ovr d_en d_ref]
+ [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_band3 d_band2 d_band1 d_band0] m_cal
.model m_cal d_cosim simulation="ivlng" sim_args=["build/vco_cal.vvp"] delay=10p

* digital -> analog, 100 ps edges
abr_out [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_band3 d_band2 d_band1 d_band0]
+ [c7 c6 c5 c4 c3 c2 c1 c0 done band3 band2 band1 band0] m_dac
.model m_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

.options method=trap
.control
set num_threads=1
save done band3 band2 band1 band0 c7 c6 c5 c4 c3 c2 c1 c0 en div16 refclk
tran 20p 16u 0 50p
let fdiv = 306.25e6
let nexp = fdiv*32*20e-9
echo "count_expected = $&nexp"
* read each run near its end (DONE settled, EN still high); a bit is 1 above mid-rail.
* (">" would be output redirection in a control line: compare with gt)
let tends = vector(4)
let tends[0] = 6.95u
let tends[1] = 8.55u
let tends[2] = 10.35u
let tends[3] = 15.95u
foreach run 1 2 3 4
  let tend = tends[$run - 1]
  meas tran vdone find v(done) at=$&tend
  meas tran vb3 find v(band3) at=$&tend
  meas tran vb2 find v(band2) at=$&tend
  meas tran vb1 find v(band1) at=$&tend
  meas tran vb0 find v(band0) at=$&tend
  meas tran vc7 find v(c7) at=$&tend
  meas tran vc6 find v(c6) at=$&tend
  meas tran vc5 find v(c5) at=$&tend
  meas tran vc4 find v(c4) at=$&tend
  meas tran vc3 find v(c3) at=$&tend
  meas tran vc2 find v(c2) at=$&tend
  meas tran vc1 find v(c1) at=$&tend
  meas tran vc0 find v(c0) at=$&tend
  let hm = 0.6
  let dn = vdone gt hm
  let bd = 8*(vb3 gt hm) + 4*(vb2 gt hm) + 2*(vb1 gt hm) + (vb0 gt hm)
  let cn = 128*(vc7 gt hm) + 64*(vc6 gt hm) + 32*(vc5 gt hm) + 16*(vc4 gt hm)
  let cn = cn + 8*(vc3 gt hm) + 4*(vc2 gt hm) + 2*(vc1 gt hm) + (vc0 gt hm)
  if $run = 4
    let nexp = (4.90e9 + (7.7 - bd)*50e6)*40e-9
    echo "run4_count_expected = $&nexp"
  end
  let err = abs(cn - nexp)
  echo run{$run}_done = $&dn
  echo run{$run}_band = $&bd
  echo run{$run}_count = $&cn
  if $run <> 3
    echo run{$run}_count_err = $&err
  end
end
* time of the DONE rise in runs 1 and 2 (from each EN rise)
meas tran t_done1 when v(done)=0.6 rise=1
meas tran t_done2 when v(done)=0.6 rise=2
meas tran t_done4 when v(done)=0.6 rise=3
let td1 = (t_done1 - 40n)*1e9
let td2 = (t_done2 - 7.2u)*1e9
let td4 = (t_done4 - 10.6u)*1e9
echo "run1_done_ns = $&td1"
echo "run2_done_ns = $&td2"
echo "run4_done_ns = $&td4"
.endc
.end
