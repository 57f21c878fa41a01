# Jurvo build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.DELETE_ON_ERROR:

.PHONY: all xschem rtl stimulus layout packages test check levels model model-params logic-bench signoff agreement crossed flow clean

all: xschem rtl stimulus layout

# Cell netlists
# xschem exits 1 with no netlist when HOME has no .xschem, so it gets a home of its own.
# Its exit code is not reliable (10 on complete netlists), so the netlist itself is checked.
# Runs at once race for xschem's TCP port and then misread symbol pins, so a
# lock lets one run at a time.
xschem: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/gates/*.s?? xschem/parts/*.s??)
	@mkdir -p build/xschem build/xschem_home/.xschem
	@echo "netlist $*"
	@rm -f $@
	@cd xschem && HOME=$(abspath build/xschem_home) flock ../build/xschem/.lock xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/xschem $*.sch >../build/xschem/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ && ! grep -qi 'error' build/xschem/$*.log \
	  || { echo "xschem gave no complete netlist for $*"; cat build/xschem/$*.log; exit 1; }

# Residue stage layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/resamp.gds build/layout/resamp.spice build/layout/resamp.checked

build/layout/resamp.gds: layout/resamp.tcl
	@mkdir -p build/layout
	@echo "layout resamp"
	@rm -f $@ build/layout/resamp.devices
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/resamp.tcl resamp.gds \
	  </dev/null >resamp.log 2>&1 || { cat resamp.log; exit 1; }
	@grep '^resamp:' build/layout/resamp.log
	@test -s $@ && test -s build/layout/resamp.devices

# Every drawn device must be an instance of the schematic with the same name,
# model, W, L and fingers. LVS cannot see a split, because it merges parallel
# devices and compares their total width.
build/layout/resamp.checked: build/layout/resamp.gds build/layout/resamp.spice layout/check_devices.py
	@rm -f $@
	$(PYTHON) layout/check_devices.py build/layout/resamp.devices build/layout/resamp.spice resamp
	@touch $@

# The drawn stage's schematic, without the estimated wire loads (ideal
# capacitors) that the extracted layout replaces
build/layout/resamp.spice: build/xschem/resamp.spice
	@mkdir -p build/layout
	awk 'toupper(substr($$1, 1, 1)) != "C"' $< >$@

# Picture of the layout for the documentation (needs the klayout Python module)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout-png
layout-png: build/layout/resamp.gds
	$(KLAYOUT_PYTHON) doc/resamp_layout.py

# Schematic pictures for the documentation
# xschem draws only on a display, so it runs under xvfb-run (apt package xvfb).
SCHEMATIC_PNGS := doc/resamp_schematic.png doc/comparator_schematic.png
PNG_SIZE_resamp := 3200 2400
PNG_SIZE_comparator := 3200 2100

.PHONY: schematic-png
schematic-png: $(SCHEMATIC_PNGS)

doc/%_schematic.png: xschem/%.sch
	@mkdir -p build/xschem build/xschem_home/.xschem
	@echo "picture $*"
	@rm -f $@
	@cd xschem && HOME=$(abspath build/xschem_home) flock ../build/xschem/.lock xvfb-run -a xschem \
	  --rcfile $(XSCHEMRC) -q --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print png $(abspath $@) $(PNG_SIZE_$*); exit' \
	  $*.sch >../build/xschem/$*_png.log 2>&1 || true
	@test -s $@ || { echo "xschem drew no picture of $*"; cat build/xschem/$*_png.log; exit 1; }

# Conversion logic for d_cosim
rtl: build/rtl/jurvo_ctrl.vvp

build/rtl/jurvo_ctrl.vvp: rtl/jurvo_ctrl.sv rtl/jurvo_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s jurvo_ctrl_cosim -o $@ $^

# Logic testbench
# vvp exits 0 even when checks fail, so the verdict is read from the closing line.
.PHONY: logic-test
# The second run starts with PD high from time 0.
logic-test: build/rtl/jurvo_ctrl_tb.vvp build/rtl/jurvo_ctrl_tb_pd_high.vvp
	@set -o pipefail; vvp -n build/rtl/jurvo_ctrl_tb.vvp | tee build/rtl/jurvo_ctrl_tb.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/jurvo_ctrl_tb.log
	@set -o pipefail; vvp -n build/rtl/jurvo_ctrl_tb_pd_high.vvp | tee build/rtl/jurvo_ctrl_tb_pd_high.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/jurvo_ctrl_tb_pd_high.log

build/rtl/jurvo_ctrl_tb.vvp: rtl/jurvo_ctrl.sv rtl/jurvo_ctrl_cosim.sv tests/logic/jurvo_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s jurvo_ctrl_tb -o $@ $^

build/rtl/jurvo_ctrl_tb_pd_high.vvp: rtl/jurvo_ctrl.sv rtl/jurvo_ctrl_cosim.sv tests/logic/jurvo_ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s jurvo_ctrl_tb -P jurvo_ctrl_tb.PD_AT_START=1 -o $@ $^

# Conversion logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	PDK_ROOT=$(PDK_ROOT) tclsh flow/run.tcl

# The routed logic's delays and loads for the converter netlist, from the last make flow
.PHONY: logic-netlist
logic-netlist:
	tclsh flow/logic_netlist.tcl build/flow/logic_timing.txt spice/jurvo_logic.spice

# Logic bench on the real-number model, with ideal blocks
logic-bench:
	tclsh tests/logic/run_model_bench.tcl build/logic_bench

# Bench stimulus
stimulus: build/stim/dc16.txt

build/stim/dc16.txt: tests/cases/dc16_levels.txt benches/stimulus.tcl
	tclsh benches/stimulus.tcl $< $@

# Python packages that the measurement and its tests import
packages:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest

# Measurement tests
test: packages
	$(PYTHON) -m pytest -q tests

# The 16 levels at tt with nominal devices, codes and INL
# --samples 0 leaves out the mismatch rows, which would add two more runs.
levels: all packages
	signoff sim signoff/jurvo.toml dc16 --corner tt --samples 0

# Real-number model at ss with the test parameter file, both sample rates
model: packages
	tclsh model/run.tcl tests/cases/model_params_ss.txt build/model

# Test parameter files of the model, drawn with fixed seeds
model-params:
	tclsh tests/cases/model_params.tcl

# Whole sign-off of every configuration, with its CPU time
# GNU time counts the simulations too, because signoff waits for each of them.
# Half the cores run at once (two at least): a converter run took 9 minutes of
# CPU on a quiet machine and 16 with every core busy, so a full machine costs
# far more CPU for little gain in time.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n / 2 > 2 ? n / 2 : 2 )))

signoff: all
	@rm -f build/signoff_cpu.txt; status=0; \
	for config in $(CONFIGS); do \
	  /usr/bin/time -a -o build/signoff_cpu.txt -f "$$config %U %S" signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	awk '{ printf "sign-off CPU time of %s: %.1f core-minutes\n", $$1, ($$2 + $$3) / 60; total += $$2 + $$3 } \
	  END { printf "sign-off CPU time in all: %.1f core-minutes (budget 200)\n", total / 60 }' build/signoff_cpu.txt; \
	exit $$status

# Datasheet curves from a finished sign-off and a model record (needs matplotlib)
PLOT_RUNS ?= build/signoff
MODEL_RECORD ?= build/model/sine_10msps.txt

.PHONY: plots
plots:
	$(PYTHON) doc/plots.py $(PLOT_RUNS)/jurvo/spec $(PLOT_RUNS)/resamp/spec $(MODEL_RECORD)

# Model against transistors on the 16 levels at tt, ss and ff, as the sign-off runs it
agreement: all packages
	@status=0; for corner in tt ss ff; do \
	  signoff sim signoff/jurvo.toml agreement --corner $$corner --out build/agreement/$$corner -j 1 || status=1; \
	done; exit $$status

# Crossed corners, outside CI: each block's shortest benches
crossed: all packages
	tclsh benches/crossed.tcl

# Residue-stage loop gain on the extracted stage at ss and -40 C and at tt and 27 C, outside CI
.PHONY: loopgain
loopgain: all packages
	@status=0; for point in ss:-40 tt:27; do \
	  corner=$${point%%:*}; temp=$${point#*:}; \
	  signoff sim benches/residue_loopgain.toml residue_loopgain --corner $$corner --at temp=$$temp \
	    --out build/loopgain/$${corner}_$$temp -j 1 || status=1; \
	done; exit $$status

# Everything that CI runs: the build, the tests and the whole sign-off
check: all packages
	$(MAKE) test
	$(MAKE) logic-test
	$(MAKE) signoff

clean:
	rm -rf build
