# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the range controller
# ----------------------------------------------------------------------------

CTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = pura_ctl
export PLATFORM      = sky130hd
export VERILOG_FILES = $(CTL_ROOT)/rtl/pura_ctl.sv
export SDC_FILE      = $(CTL_ROOT)/flow/constraint.sdc
export PDN_TCL       = $(CTL_ROOT)/flow/pdn.tcl
export IO_CONSTRAINTS = $(CTL_ROOT)/flow/io.tcl

# ------------------------------------------------ corners
# Synthesis maps onto the slowest Liberty; the placed design is repaired at
# the slow and the fast corner.
export LIB_FILES      = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------ floorplan and routing
export CORE_UTILIZATION      = 35
export CORE_ASPECT_RATIO     = 1
export CORE_MARGIN           = 5
export PLACE_DENSITY         = 0.55
export MAX_ROUTING_LAYER     = met3
export MIN_CLK_ROUTING_LAYER = met2
export PLACE_PINS_ARGS       = -min_distance 3

# ------------------------------------------------ clock tree
# Twenty-six flip-flops at 32.768 kHz need one small buffer, not a tree of
# clkbuf_16, whose leakage would count against the controller's current.
export CTS_BUF_LIST          = sky130_fd_sc_hd__clkbuf_2
export CTS_CLUSTER_SIZE      = 30

# ------------------------------------------------ supplies
export PWR_NETS_VOLTAGES     = VPWR 1.28
export GND_NETS_VOLTAGES     = VGND 0.0

# ------------------------------------------------ repair
# No buffer goes on the pins, because a floating AUTO must meet only its gate
# with EN.
export DONT_BUFFER_PORTS     = 1
export HOLD_SLACK_MARGIN     = 0.1
export OR_SEED               = 1
export ABC_AREA              = 1
