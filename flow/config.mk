FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ambef_sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ambef_sinc3.sv
export SDC_FILE = $(FLOW_DIR)/ambef_sinc3.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the flow repairs the slow and the fast corner together; the slow library is the kit's
# slowest at 1.60 V, below the 1.62 V supply, and the fast one its fastest
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
