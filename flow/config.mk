# ---------------------------------------------------------------------------
# config.mk    sequencer design settings for the stock flow
# ---------------------------------------------------------------------------

HAKPUF_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = hakpuf_seq
export DESIGN_NICKNAME    = hakpuf_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(HAKPUF_ROOT)/rtl/hakpuf_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HAKPUF_ROOT)/flow/hakpuf_seq.sdc

# Floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# Repair at the slow and the fast corner
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# The port budgets count from the built tree, so timing is repaired once the
# SDC has been read again after clock tree synthesis.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HAKPUF_ROOT)/flow/post_cts.tcl
export HAKPUF_SDC             = $(HAKPUF_ROOT)/flow/hakpuf_seq.sdc
