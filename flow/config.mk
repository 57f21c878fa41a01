# Jurvo logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = jurvo_ctrl
export DESIGN_NICKNAME = jurvo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/jurvo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/jurvo_ctrl.sdc

# The SDC is read again after clock tree synthesis, when SDC_FILE is no
# longer set, so its path also goes under a name of our own.
export JURVO_SDC = $(SDC_FILE)

# Corners
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Typical Liberty, read by flow/run.tcl alone for the converter's delays at tt
export JURVO_TYPICAL_LIB = $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Buffer the inputs alone
# An output buffer would add its delay to the logic's share of each decision,
# and the analog gates at the pins load the outputs with a few fF.
export BUFFER_PORTS_ARGS = -inputs

# Clock tree on CLKI alone
# READY1 and READY2 each drive their searches' clock gates, and each gate two
# registers at most, so the pins and the gates drive them directly. A tree of
# its own on each gated net put four clkbuf_16 stages in front of UP and DN.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets CLKI

# Ready buffers kept through placement
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/post_floorplan.tcl

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# One thread, no pictures
export NUM_CORES = 1
