export DESIGN_NAME     = lumen_seq
export DESIGN_NICKNAME = lumen_seq
export PLATFORM        = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/lumen_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the clock tree hook, so the hook reads it here
export LUMEN_SDC = $(FLOW_DIR)/constraint.sdc

# ABC takes the SDC's first number as picoseconds, and the SDC is in nanoseconds
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA               = 1

# TIMING CORNERS
# ss at 1.60 V and ff at 1.95 V lie outside 1.7 to 1.9 V. The registers and
# gates are slower cold at 1.60 V and the registers and buffers faster cold at
# 1.95 V, so both repair corners are at -40 C; the final timing also loads the
# 100 C file of each.
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.65
export IO_CONSTRAINTS   = $(FLOW_DIR)/pins.tcl

# CLOCK TREE
# Timing repair waits for the port budgets to follow the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
