###############################################################################
# Makefile  build, test and record targets of shimmer-tank
###############################################################################
# `make test` is the test command that CI runs; every target runs from the project's root and
# build/ holds everything generated.

SHELL      := /bin/bash
# the Python packages that .ci/run installs (numpy for the model, cocotb, matplotlib)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk
CONFIG     := signoff/vco.toml
CORNER     ?= tt_1p20V_27C
RTL        := rtl/vco_cal.sv
COSIM      := sim/vco_cal_cosim.sv

.PHONY: all build layout layout-png rules crossings vct-map search fit-record startup-record logic-flow iref-open script-test logic-image logic-test signoff demo search bench lock clean help

help:
	@echo "make build       build what the benches need (the logic's Icarus image)"
	@echo "make logic-test  the calibration logic's cocotb bench on Icarus"
	@echo "make script-test short tests of the Leeson estimate and the search record"
	@echo "make signoff     signoff run $(CONFIG), whole (every corner; minutes)"
	@echo "make test        build, logic bench, script tests, then the sign-off run (the CI test command)"
	@echo "make demo        the whole circuit with its logic at typical (signoff sim, top)"
	@echo "make bench B=core [CORNER=...]  one bench at one corner while designing"
	@echo "make search      one full binary search on transistors at typical, recorded in runs/"
	@echo "make fit-record  the model's fit at six corners, written to model/fit_record.json"
	@echo "make vct-map     the centre-tap study map at every corner and crossing, recorded in runs/"

all: build

build: logic-image layout

# The drawn core: GDS from the kit's PCells, Magic's extraction, parallel fingers merged.
LAYOUT_DIR := build/layout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: $(LAYOUT_DIR)/vco_core_merged.spice layout-png
$(LAYOUT_DIR)/vco_core.gds: layout/vco_core.py spice/vco_core.spice
	@mkdir -p $(LAYOUT_DIR)
	$(KLAYOUT_ENV) $(PYTHON_EXE) layout/vco_core.py $@
$(LAYOUT_DIR)/vco_core_merged.spice: $(LAYOUT_DIR)/vco_core.gds layout/merge_extracted.py
	signoff extract layout/extract.toml vco_core
	$(PYTHON) layout/merge_extracted.py build/extracted/vco_core.spice $@
layout-png: $(LAYOUT_DIR)/vco_core.gds
	$(KLAYOUT_ENV) $(PYTHON_EXE) layout/plot.py $< $(LAYOUT_DIR)/vco_core.png

# The kit's latch-up and wide-metal rules, measured by the project's own script on the drawn core.
rules: $(LAYOUT_DIR)/vco_core.gds
	$(PYTHON) layout/rules.py $<

# The logic's Icarus image, loaded by the top deck's d_cosim instance.
logic-image: build/vco_cal.vvp
build/vco_cal.vvp: $(RTL) $(COSIM)
	@mkdir -p build
	iverilog -g2012 -Wall -s vco_cal_cosim -o $@ $(RTL) $(COSIM)

logic-test:
	$(MAKE) -C tests/logic

# Short tests of the project's own measurement and record code (known answers, garbled input).
script-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

lock:
	signoff lock

# Every configuration in signoff/; any that fails fails the target.
# They run side by side (the short configurations fill the cores while the whole-IP runs of
# vco.toml take their 20 minutes); each one's output is printed whole once all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: build
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/signoff_$$(basename $$config .toml).log; done; \
	exit $$status

test: build logic-test script-test rules signoff

demo: build
	signoff sim $(CONFIG) top --corner tt_1p20V_27C

bench: build
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

# One full search at typical, EN to DONE (about an hour of CPU), recorded in runs/.
SEARCH_OUT := build/search
# ngspice prints no CPU time here, so /usr/bin/time takes it (user + system, in seconds).
search: build
	/usr/bin/time -f '%U %S' -o $(SEARCH_OUT).cpu \
	  signoff sim $(CONFIG) search --corner tt_1p20V_27C --samples 0 --out $(SEARCH_OUT) ; \
	$(PYTHON) scripts/search_record.py $(SEARCH_OUT)/spec/search/tt_1p20V_27C/run.log \
	  "make search (signoff sim $(CONFIG) search --corner tt_1p20V_27C)" \
	  $$(awk 'END {print $$1 + $$2}' $(SEARCH_OUT).cpu) \
	  > runs/search_tt_1p20V_27C.txt; cat runs/search_tt_1p20V_27C.txt

# The short benches at the crossings of the specification's ranges (RV-4), recorded in runs/:
# the command, the commit, and what signoff printed for each row at each crossing.
CROSS_CMD := signoff sim signoff/crossings.toml core startup vbias prescaler --samples 0 -j 5
crossings: build
	{ echo "Short benches at the crossings, made by: make crossings ($(CROSS_CMD) --out build/crossings)"; \
	  echo "Commit: $$(git rev-parse --short HEAD)$$(git diff --quiet || echo ', with uncommitted changes')"; \
	  echo; $(CROSS_CMD) --out build/crossings; } > runs/crossings.txt 2>&1; cat runs/crossings.txt

# The centre-tap map, a study outside the product (study/vct_map.sp): the tank with its tap on a
# bench source, the gate bias and coupling moved, at every locked corner and crossing; recorded
# in runs/vct_map.txt with its CPU time (about 30 CPU-min).
MAP_CMD := signoff sim study/vct_map.toml vct_map --samples 0 -j 1
vct-map: build
	/usr/bin/time -f '%U %S' -o build/map.cpu $(MAP_CMD) --out build/map
	$(PYTHON) scripts/map_record.py build/map "make vct-map ($(MAP_CMD))" \
	  $$(awk 'END {print $$1 + $$2}' build/map.cpu) > build/vct_map.txt
	mv build/vct_map.txt runs/vct_map.txt; cat runs/vct_map.txt

# The model's fit record, read by the logic's bench (fsm_bench): the model bench at both ends of
# the temperature range for each process (model/record.toml), about 45 CPU-min.
RECORD_CMD := signoff sim model/record.toml model --samples 0 -j 3 --out build/record
fit-record: build
	$(RECORD_CMD)
	$(PYTHON) model/record.py build/record "make fit-record ($(RECORD_CMD))" > build/fit_record.json
	mv build/fit_record.json model/fit_record.json

# Start-up of amplitude and core current at the start-up row's corner, for the datasheet.
STARTUP_CORNER := ss_1p14V_m40C
STARTUP_CMD := signoff sim $(CONFIG) startup --corner $(STARTUP_CORNER) --samples 0 --out build/startup
# signoff sim exits non-zero on a missed row (device_voltage_startup is pending); the record
# script fails by itself when the run left no data.
startup-record: build
	-$(STARTUP_CMD)
	$(PYTHON) scripts/startup_record.py build/startup/spec/startup/$(STARTUP_CORNER) \
	  "make startup-record ($(STARTUP_CMD))" > runs/startup_$(STARTUP_CORNER).txt

# The logic through the stock OpenROAD flow, slow and fast corners; about 5 CPU-min.
logic-flow:
	$(PYTHON) benches/fsm_flow.py

# The whole IP with IREF open at typical: DONE must stay low (DR-6); about an hour of CPU.
iref-open: build
	signoff sim $(CONFIG) top_iref_open --corner tt_1p20V_27C --samples 0 --out build/iref_open

clean:
	rm -rf build
