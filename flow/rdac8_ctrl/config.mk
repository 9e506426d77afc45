# ORFS design configuration of the code register on sky130hd

export DESIGN_NAME = rdac8_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/rdac8_ctrl.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired by the flow
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# conb_1 beside some cells breaks npc.2, so it gets a site of room on each side at every legalisation.
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl
