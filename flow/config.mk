export DESIGN_NAME = counter
export DESIGN_NICKNAME = counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))/../rtl/counter.sv)
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG))/counter.sdc)
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# CLOCK TREE
# The H-tree splits a region's sinks as unevenly as 60 to 40 by default, which left one leaf buffer
# with 17 loads against the SDC's fanout limit of 16. Even splits keep every leaf near the mean.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clustering_unbalance_ratio 0.5
