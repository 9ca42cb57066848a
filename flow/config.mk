#==============================================================================
# config.mk  ORFS design configuration of vco_cal on ihp-sg13g2
#==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

#==== design ==================================================================
export DESIGN_NAME        = vco_cal
export DESIGN_NICKNAME    = vco_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/vco_cal.sv
export SDC_FILE           = $(FLOW_DIR)/vco_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC's first period is REFCLK's; ABC maps for DIV16, the faster one.
export ABC_CLOCK_PERIOD_IN_PS = 2850

#==== corners =================================================================
# The stock flow repairs one corner unless it is given both.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

#==== floorplan and placement =================================================
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cells' grid (sites 0.48 um wide, rows 9 x 0.42 um).
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

#==== clock tree ==============================================================
# Liberty's fanout limit of 8 binds the tree too. At a buffer distance of 100 um the
# REFCLK root drove all 16 leaf buffers; at 50 um every level of the H-tree is buffered.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

#==== routing =================================================================
# Detailed routing stops after this many iterations, clean or not.
export DETAILED_ROUTE_END_ITERATION = 20

#==== fill ====================================================================
# Decap cells placed after detailed routing short to its wires: fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

#==== run =====================================================================
# Two threads: the machine is shared with the simulations.
export NUM_CORES = 2

#==== final figures ===========================================================
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_figures.tcl

# The flow's `make lvs` fails as installed on this machine: it is never run here.
