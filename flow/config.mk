# girdlesigma digital top on sky130hd

export DESIGN_NAME = girdlesigma_digital
export DESIGN_NICKNAME = girdlesigma_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/clock_gate.sv \
                       $(PROJECT_ROOT)/rtl/cal_ctrl.sv \
                       $(PROJECT_ROOT)/rtl/sinc3.sv \
                       $(PROJECT_ROOT)/rtl/girdlesigma_digital.sv

# Read the SystemVerilog with slang, since the stock reader rejects the decimator's functions
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Repair both corners, since the stock flow repairs only one
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Typical corner for the power after calibration
export TYPICAL_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# Build the clock trees from small buffers and without dummy loads
# The default tree of clkbuf_16 cells took a third of the power after
# calibration, and the clock's 976 ns period needs no tighter skew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}
