export DESIGN_NAME = tram_rx
export DESIGN_NICKNAME = tram_rx
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# the package first, then every module below tram_rx
export VERILOG_FILES = $(RTL_DIR)/tram_pkg.sv \
  $(filter-out $(RTL_DIR)/tram_pkg.sv $(RTL_DIR)/tram_tx.sv $(RTL_DIR)/prbs7_gen.sv,$(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 8000
# the training engines trim all 32 slicers in parallel, so the netlist is large and the
# buffers that abc leaves are removed in one step rather than by timing repair
export REMOVE_ABC_BUFFERS = 1
export SDC_FILE = $(FLOW_DIR)/tram_rx.sdc
export TRAM_SDC := $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The core is given rather than taken from a utilisation, because the floorplan would size it on
# the netlist with abc's buffers, which are removed only after it. The mapped cells without
# them take about 0.8 mm2, about half of this core.
export DIE_AREA ?= 0 0 1280 1280
export CORE_AREA ?= 20 20 1260 1260
export PLACE_DENSITY ?= 0.60
# repair after placement closes the timing, and timing-driven placement would double its time
export GPL_TIMING_DRIVEN = 0
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the Liberty fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the clock tree, so timing repair after it runs on the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export HOLD_SLACK_MARGIN ?= 0.05
export SETUP_SLACK_MARGIN ?= 0.05
export TNS_END_PERCENT = 100

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
