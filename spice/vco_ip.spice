*******************************************************************************
* vco_ip.spice  whole IP, analog half with the calibration logic
*******************************************************************************
* The logic rtl/vco_cal.sv runs in the loop through ngspice's d_cosim (Icarus image
* build/vco_cal.vvp). The deck that includes this file defines the d_cosim model `m_vco_cal`,
* because only a deck may name the image under the project's root ($ROOT).
.subckt vco_ip VDD VSS EN VB0 VB1 OVR BIN3 BIN2 BIN1 BIN0 REFCLK IREF VTUNE LOP LON
+ BAND3 BAND2 BAND1 BAND0 DONE CNT7 CNT6 CNT5 CNT4 CNT3 CNT2 CNT1 CNT0

Xana VDD VSS EN VB0 VB1 IREF VTUNE B0 B1 B2 B3 LOP LON DIV16 vco_analog

*==== DIV16 into the logic ====================================================
* one standard-cell input as its load, ~50 um of wire; the bridge reads the buffer's output
Xdivbuf DIV16B DIV16 VDD VSS sg13g2_buf_1
XCWdiv  DIV16  VSS   cparasitic  c=10f

*==== analog to logic =========================================================
* mid-rail with 10 ps delay: the default 1 ns would shift the counting window against DIV16
* and REFCLK alike, but it is not what the gates do
Abr_in [DIV16B BIN3 BIN2 BIN1 BIN0 OVR EN REFCLK] [d_div d_b3 d_b2 d_b1 d_b0 d_ovr d_en d_ref] m_ip_adc
.model m_ip_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

*==== calibration logic =======================================================
* din = {clk_div, band_in[3:0], ovr, en_async, clk_ref} and dout = {count[7:0], done,
* band[3:0]}, each listed MSB first (sim/vco_cal_cosim.sv)
Acal [d_div d_b3 d_b2 d_b1 d_b0 d_ovr d_en d_ref]
+ [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_band3 d_band2 d_band1 d_band0] m_vco_cal

*==== logic to analog =========================================================
* Every logic output leaves through a kit standard cell, so no XSPICE bridge drives an analog
* node. The bridge drives only a cell's input, inverted (out_low is VDD), with 50 ps edges (a
* logic gate's own edge); each output cell is an inverter, the logic's last gate.
Abr_out [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_band3 d_band2 d_band1 d_band0]
+ [c7_n c6_n c5_n c4_n c3_n c2_n c1_n c0_n done_n b3_n b2_n b1_n b0_n] m_ip_dac
.model m_ip_dac dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p

*==== band drivers and pins ===================================================
* sg13g2_inv_2 for each band switch (code bit high: switch on), because the bank's switch
* gates and pull resistors are the largest logic load; sg13g2_inv_1 for each pin, so a load on
* a pin never slows the bank
Xbb3  B3     b3_n  VDD  VSS  sg13g2_inv_2
Xbb2  B2     b2_n  VDD  VSS  sg13g2_inv_2
Xbb1  B1     b1_n  VDD  VSS  sg13g2_inv_2
Xbb0  B0     b0_n  VDD  VSS  sg13g2_inv_2
Xpb3  BAND3  b3_n  VDD  VSS  sg13g2_inv_1
Xpb2  BAND2  b2_n  VDD  VSS  sg13g2_inv_1
Xpb1  BAND1  b1_n  VDD  VSS  sg13g2_inv_1
Xpb0  BAND0  b0_n  VDD  VSS  sg13g2_inv_1
* ~200 um from the logic to the bank's switches
XCWb3  B3  VSS  cparasitic  c=30f
XCWb2  B2  VSS  cparasitic  c=30f
XCWb1  B1  VSS  cparasitic  c=30f
XCWb0  B0  VSS  cparasitic  c=30f

*==== DONE and the count test port ============================================
Xpdn  DONE  done_n  VDD  VSS  sg13g2_inv_1
Xpc7  CNT7  c7_n    VDD  VSS  sg13g2_inv_1
Xpc6  CNT6  c6_n    VDD  VSS  sg13g2_inv_1
Xpc5  CNT5  c5_n    VDD  VSS  sg13g2_inv_1
Xpc4  CNT4  c4_n    VDD  VSS  sg13g2_inv_1
Xpc3  CNT3  c3_n    VDD  VSS  sg13g2_inv_1
Xpc2  CNT2  c2_n    VDD  VSS  sg13g2_inv_1
Xpc1  CNT1  c1_n    VDD  VSS  sg13g2_inv_1
Xpc0  CNT0  c0_n    VDD  VSS  sg13g2_inv_1
.ends vco_ip
