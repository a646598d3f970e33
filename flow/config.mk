FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_DIR)/build/flow

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# keep the adders out of yosys's own abc pass, which leaves slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# repair at both ends of the timed corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# room for the 5 % derate and the cold slow corner, which the flow does not see
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1

# one thread, since signoff runs the flow beside the simulations. the same
# result took 350 s of cpu on one thread and 348 to 560 s on eight
export NUM_CORES = 1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/conb_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/conb_padding.tcl

# the figures come from flow/sta.tcl, so the flow's own reports and IR drop are skipped
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
