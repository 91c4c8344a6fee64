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

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# ROUTING
# Signals are kept off met1, which the cells' own pins crowd. With met1 open to them
# the detailed router began from about 3400 violations, most of them met1 shorts,
# and took nine minutes to clear them.
export MIN_ROUTING_LAYER = met2
