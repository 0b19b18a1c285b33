export DESIGN_NAME = coral_rx_ctrl
export DESIGN_NICKNAME = coral_rx_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/coral_rx_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# TIMING CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# DETAILED ROUTER SEED
export OR_SEED = 1

# FLOORPLAN
# The die is fixed rather than set by utilization, because so few cells would leave no room for the power straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4
