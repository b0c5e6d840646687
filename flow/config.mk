export DESIGN_NAME = farms_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(FARMS_ROOT)/rtl/farms_bist.sv
export SDC_FILE = $(FARMS_ROOT)/flow/farms_bist.sdc
export FARMS_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# TIMING CORNERS
# Slow is the macro's low supply, cold, fast its high supply, cold.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The SDC is read again once the tree is built, so port delays count from the real clock latency.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FARMS_ROOT)/flow/post_cts.tcl
