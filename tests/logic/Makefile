# cocotb bench of rtl/vco_cal.sv on Icarus (cocotb 2.1.0, iverilog 13).
#   make -C tests/logic          runs every case; exits non-zero if any case fails
# The closing line reads "N passed, N failed"; "failures = N" is the same count as a figure.
SIM ?= icarus
TOPLEVEL_LANG ?= verilog
PROJ := $(abspath $(CURDIR)/../..)
VERILOG_SOURCES := $(PROJ)/rtl/vco_cal.sv
COCOTB_TOPLEVEL := vco_cal
COCOTB_TEST_MODULES := test_vco_cal
COMPILE_ARGS += -g2012
# fixed seed (the bench draws nothing at random, but keep runs reproducible)
export COCOTB_RANDOM_SEED := 1
include $(shell cocotb-config --makefiles)/Makefile.sim
