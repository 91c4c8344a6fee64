export DESIGN_NAME = skew_estimator
export DESIGN_NICKNAME = skew_estimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/skew_estimator.sv
export SDC_FILE = $(PROJECT_ROOT)/benches/flow/skew_estimator.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
# The squarer and the accumulators are slowest cold at 1.6 V, so the flow repairs and
# sizes against that corner. The check script still times the hot corner too.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# Cells are spread thinly and padded, because at a placement density of 0.6 the
# detailed router began from about 3400 met1 shorts around crowded pins and took
# nine minutes to clear them.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.35
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
