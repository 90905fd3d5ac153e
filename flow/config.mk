# read from the run-time copy that flow/cal_flow.tcl makes beside the flow's outputs
DESIGN_COPY := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_COPY)/cal_logic.sv
export SDC_FILE = $(DESIGN_COPY)/cal_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# the logic runs on VDDA, 1.62 to 1.98 V, from -20 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# two straps of each power layer cross the core
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.4
