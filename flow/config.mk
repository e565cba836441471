# huitra_seq through the stock OpenROAD flow (ORFS) on ihp-sg13g2; DESIGN_CONFIG of flow/flow.tcl

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = huitra_seq
export PLATFORM = ihp-sg13g2

# build, logs, results and reports under build/flow, none in $(FLOW_HOME)
export WORK_HOME = $(PROJECT_ROOT)/build/flow

# RTL through yosys's slang reader, as rtl/synth.tcl
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/huitra_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export CONSTRAINT_SDC = $(SDC_FILE)

# kit Liberty: typical for synthesis, slow and fast timed and repaired
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan: the stock grid's TopMetal1 straps (offset 13.6 um) need a
# core over 54 um wide, about 63 um at 15% of 600 um2 of cells
export CORE_UTILIZATION = 15

# Liberty's fanout limit of 8 binds the clock tree too; the root needs a
# buffer distance (50 to 200 um serve)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repaired after the tree, with the port budgets measured on it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# tracks on the cells' grid, and the global router's layer adjustment
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fill without decap cells, placed before detailed routing so that its DRC covers them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

# slack at each corner and antennas, on the final design with its parasitics
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final.tcl

# two cores for each stage
export NUM_CORES = 2
