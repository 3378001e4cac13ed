# felhr_ctrl on ihp-sg13g2, read by the stock flow in $(FLOW_HOME)
export FELHR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export FELHR_ROOT := $(patsubst %/,%,$(dir $(FELHR_FLOW)))

export DESIGN_NAME = felhr_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FELHR_ROOT)/rtl/felhr_ctrl.sv
export SDC_FILE = $(FELHR_FLOW)/felhr_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this name
export FELHR_SDC = $(SDC_FILE)

# kit Liberty, the same views the transistor netlist is mapped with
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
# The core's corners sit on the site grid (0.48 by 3.78 um), so on every Metal1 to Metal5
# track too. The platform's TopMetal2 straps need about 55 um of core, far more than the cells.
export DIE_AREA = 0 0 114.72 117.18
export CORE_AREA = 17.28 18.90 97.44 98.28
export PLACE_DENSITY = 0.55

export MAKE_TRACKS = $(FELHR_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(FELHR_FLOW)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# The stock repair after the tree is replaced by our own hook, which first reads the
# SDC again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FELHR_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fill without decaps, which break the routed metal
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FELHR_FLOW)/figures.tcl
