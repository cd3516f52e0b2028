#-------------------------------------------------------------------------------------------
# config.mk                 ORFS configuration of the phase logic
#-------------------------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

#---- design -------------------------------------------------------------------------------
export DESIGN_NAME        = ibacs_phase
export DESIGN_NICKNAME    = ibacs_phase
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ibacs_phase.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/ibacs_phase.sdc
# SDC_FILE is unset by the clock-tree step: the path goes again under its own name.
export IBACS_SDC          = $(SDC_FILE)

#---- corners: the kit's own Liberty -------------------------------------------------------
# The platform's copies are an older revision of the same library.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

#---- floorplan ----------------------------------------------------------------------------
# The power ring needs a core of 100 um and 20 um around it.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.30
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl

#---- clock tree and repair ----------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
