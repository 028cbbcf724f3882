# Byte logic of Dapod through OpenROAD-flow-scripts on sky130hd (flow/run_flow.sh sets PROJECT_ROOT)
LANES ?= 8
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dapod_top
export DESIGN_NICKNAME = dapod
export PLATFORM = sky130hd

# Design
export SYNTH_HDL_FRONTEND = slang
RTL_DIR ?= $(PROJECT_ROOT)/rtl
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export VERILOG_TOP_PARAMS = N $(LANES)
export SDC_FILE = $(PROJECT_ROOT)/flow/dapod.sdc
export DAPOD_SDC = $(SDC_FILE)

# abc's delay target: the clk2x period (the flow would take the SDC's first period as picoseconds)
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Yosys's own abc pass turns the adders into ripple chains before the flow's mapping
export SYNTH_ARGS = -noabc

# Timing repair at both corners, hold with a margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN ?= 0.1
export SETUP_SLACK_MARGIN ?= 0.05

# Timing repair after the tree with the port budgets moved to the mean clock arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_netlist.tcl

# Floorplan and placement
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.55

# Routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export DAPOD_MET1_ADJUSTMENT ?= 0.6
export DAPOD_MET2_ADJUSTMENT ?= 0.4
export DAPOD_UPPER_ADJUSTMENT ?= 0.15
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/post_grt.tcl
export DAPOD_ANTENNA_MARGIN ?= 50
