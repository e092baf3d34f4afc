# Calibration logic on sky130hd
export DESIGN_NAME = calibration
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/calibration.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time at both Liberty extremes
# At 1.6 V the cells are slower at -40 C than at 100 C, so the slow corner is the cold one.
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# Buffer the ports with a plain buffer
# Left to choose, buffer_ports picks the delay cell clkdlybuf4s15_1, which is 0.1 to 0.2 ns slower than buf_2
# on COMP and START with ss_100C_1v60.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Pad the tie cell at every legalisation
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl

export OR_SEED = 1
