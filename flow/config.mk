# sram_ctrl on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sram_ctrl
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sram_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/sram_ctrl.sdc

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Ports
# The ports drive cells inside the macro, so they are left unbuffered.
export DONT_BUFFER_PORTS = 1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Clock tree
# clk reaches only the gates that join it with the delay line's taps, and every
# latch takes its enable from one of them. Build the tree without latency
# balancing, which would delay clk to match the latches behind those gates.
# Repair after the tree stops with ODB-0445 unless the tree is built without
# non-default rules. The tree is built on clk alone. Behind the clock gates it
# put a second tree on the latch enable, and it buffered d0 as a clock.
# latch_enable.tcl sizes up the gates that drive each group of latch enables
# in its place.
export CTS_ARGS    = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -apply_ndr none -clk_nets clk
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/latch_enable.tcl
