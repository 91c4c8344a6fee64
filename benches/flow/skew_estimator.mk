export DESIGN_NAME = skew_estimator
export DESIGN_NICKNAME = skew_estimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/skew_estimator.sv
export SDC_FILE = $(PROJECT_ROOT)/benches/flow/skew_estimator.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
