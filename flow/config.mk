# litint_seq on sky130hd (OpenROAD-flow-scripts)

export PLATFORM    = sky130hd
export DESIGN_NAME = litint_seq

# Paths count from this file, so a clone anywhere works
FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set; the corner Liberty files are read from the PDK)
endif

# Sources (SystemVerilog, read by the slang frontend built into Yosys)
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/litint_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synth's own abc pass hangs on sky130hd, so it is left out. The flow maps the cells with abc
# afterwards, which runs once TMPDIR is short (scripts/flow_bench.py sets /tmp).
export SYNTH_ARGS = -noabc

# Corners
# The flow repairs against every corner listed here, not only the platform's typical Liberty.
# Fast is ff_n40C_1v95, not ff_100C_1v95: at -40 C the cells are 3 to 7 % faster at the light
# loads of register-to-register paths, so it is the harder corner for hold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1

# Repair
# Hold is repaired to 100 ps rather than to zero to cover the gap between the flow's parasitics
# and the final extraction.
export HOLD_SLACK_MARGIN = 0.1

# Legalisation
# A conb_1 tie cell against some neighbours breaks npc.2 in the GDS. Every step that legalises
# runs in its own session, so each one gets the tie cell's padding before it starts.
export PRE_DETAIL_PLACE_TCL              = $(FLOW_DIR)/conb_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(FLOW_DIR)/conb_padding.tcl
export PRE_CTS_TCL                       = $(FLOW_DIR)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(FLOW_DIR)/conb_padding.tcl
