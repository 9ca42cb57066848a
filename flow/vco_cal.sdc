#==============================================================================
# vco_cal.sdc  clocks, crossings and pins of the calibration logic
#==============================================================================

current_design vco_cal

proc registers {pattern} {
  set found [get_cells $pattern]
  if {[llength $found] == 0} { error "vco_cal.sdc: no register matches $pattern" }
  return $found
}

#==== clocks ==================================================================
create_clock -name REFCLK -period 20.0 [get_ports clk_ref]

# DIV16 at the band's top, 5.6 GHz / 16
create_clock -name DIV16  -period 2.85 [get_ports clk_div]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The prescaler's divider and the reference have no phase relation.
set_clock_groups -asynchronous -group [get_clocks REFCLK] -group [get_clocks DIV16]

#==== derate ==================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#==== crossings ===============================================================
# Each of these enters its domain through the first of two flops: the counting gate and
# the REFCLK watch's tick into DIV16, the acknowledgement and DIV16's heartbeat back.
set_false_path -from [get_clocks REFCLK] -to [registers gate_s1*]
set_false_path -from [get_clocks REFCLK] -to [registers tick_s1*]
set_false_path -from [get_clocks DIV16]  -to [registers ack_s1*]
set_false_path -from [get_clocks DIV16]  -to [registers beat_s1*]

# The count and the REFCLK-pause flag are read only after the acknowledgement has fallen,
# by then frozen for at least one DIV16 and one REFCLK cycle, so they are quasi-static.
set_false_path -from [registers cnt_div*] -to [get_clocks REFCLK]
set_false_path -from [registers cut_div*] -to [get_clocks REFCLK]

#==== reset ===================================================================
# EN clears both domains at once, and each releases through its own two-flop synchroniser
# (rst_ref_q, rst_div_q), whose outputs are timed as recovery and removal in their domain.
# EN itself has no clock: a bound keeps its wire to the synchronisers short, with no hold.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en_async]
set_false_path -hold -from [get_ports en_async]

#==== pins ====================================================================
set static_inputs  [get_ports {ovr band_in[*]}]
set cmos_outputs   [get_ports {band[*] done count[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# OVR and BIN are set before EN rises and are sampled once after the reset's release, so
# half a REFCLK period is ample and still keeps their paths short.
set_input_delay  -clock REFCLK -max 10.0 $static_inputs
set_input_delay  -clock REFCLK -min  0.0 $static_inputs

# BAND drives the bank's kit inverters, which settle within SETTLE_CYC; DONE and CNT are
# read by the CPU's logic through its own synchroniser. Half a period for each.
set_output_delay -clock REFCLK -max 10.0 $cmos_outputs
set_output_delay -clock REFCLK -min  0.0 $cmos_outputs
