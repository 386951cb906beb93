FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/controller.sv
export SDC_FILE = $(FLOW_DIR)/controller.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export CORE_MARGIN = 5
export PLACE_DENSITY = 0.5
export OR_SEED = 7
