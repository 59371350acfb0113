export DESIGN_NAME = mbist
export DESIGN_NICKNAME = mbist
export PLATFORM = sky130hd

export VERILOG_FILES = $(MEKTA_ROOT)/rtl/mbist.sv
export SDC_FILE = $(MEKTA_FLOW)/mbist.sdc

# slow bounds 1.5 V at 0 C and fast bounds 1.95 V at 85 C
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
