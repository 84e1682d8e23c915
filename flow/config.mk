# osavia_seq through the stock flow on sky130hd at 10 MHz (flow/run.py)
ifndef OSAVIA_ROOT
OSAVIA_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif

export DESIGN_NAME = osavia_seq
export DESIGN_NICKNAME = osavia_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(OSAVIA_ROOT)/rtl/osavia_seq.sv
export SDC_FILE = $(OSAVIA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, each repaired by the flow
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.05

# plain buffers on the ports, not the delay cells that the flow picks by default
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export NUM_CORES ?= 2
