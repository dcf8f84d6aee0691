export DESIGN_NAME = pemtagcam_logic
export PLATFORM = sky130hd

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_FOLDER := $(abspath $(FLOW_FOLDER)/../rtl)
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_FOLDER)/pemtagcam_logic.sv $(RTL_FOLDER)/pemtagcam_ctrl.sv $(RTL_FOLDER)/pemtagcam_trim.sv
export SDC_FILE = $(FLOW_FOLDER)/pemtagcam_logic.sdc

# the SDC builds its period from a variable, which the flow's own reader misses
export ABC_CLOCK_PERIOD_IN_PS = 20000

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# left to itself, the flow buffers the ports with a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.1

# The SDC's port delays follow the built tree, so the repair after clock
# tree synthesis runs in a step of its own once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)
