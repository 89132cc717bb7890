FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tarmon_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tarmon_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/tarmon_trim.sdc

# the flow unsets SDC_FILE before POST_CTS_TCL runs
export TARMON_SDC = $(FLOW_CONFIG_DIR)/tarmon_trim.sdc

# slow for setup, fast and cold for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# timing is repaired after the tree in post_cts.tcl, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl

# trim_run gates the clock ahead of the registers, where report_checks -from never ends
export SKIP_REPORT_METRICS = 1

# a 26-register tree at 10 MHz needs no clkbuf_16, which the tree builder picks by default
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
