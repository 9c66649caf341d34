# adc4_logic in the stock flow on ihp-sg13g2
FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ADC4_ROOT := $(abspath $(FLOW_DIR)..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = adc4_logic
export DESIGN_NICKNAME = adc4_logic
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(ADC4_ROOT)/rtl/,cal_engine.sv encoder.sv adc4_logic.sv)
export SDC_FILE = $(ADC4_ROOT)/flow/adc4_logic.sdc
export ADC4_SDC = $(SDC_FILE)

# The flow reads no period from this SDC, so ABC is given the clock itself.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(ADC4_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ADC4_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair runs after the SDC has been read against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ADC4_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(ADC4_ROOT)/flow/corner_slack.tcl
