FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES   = $(PROJECT_DIR)/rtl/clock_gate.sv $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc
export VERILOG_DEFINES = -DSKY130_HD

# floorplan
# the cutoff search brings synthesis to about 1640 cells and 12600 um2, which
# would fill the former 139 um core past PLACE_DENSITY, so the core grows to
# 154 um square and is about 58% full once taps, port buffers and the clock
# tree are in
export DIE_AREA      = 0 0 165 165
export CORE_AREA     = 5.52 5.44 159.62 159.56
export PLACE_DENSITY = 0.6

# the stock flow repairs one corner, so give it both ends
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# leakage
# the block idles with en low and its leakage adds to the power-down current,
# so half adders and large clock and port buffers are kept out
export ADDER_MAP_FILE    :=
export CTS_BUF_LIST      = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1
