# ----------------------------------------------------------------------------
# config.mk: OpenROAD flow settings of sarlogic
# ----------------------------------------------------------------------------

CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# ---- design -----------------------------------------------------------------

export DESIGN_NAME         = sarlogic
export PLATFORM            = sky130hd
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synth/sarlogic.synth.v
export SDC_FILE            = $(CONFIG_DIR)constraint.sdc
export GIMCAP_KEEP_LIST    = $(WORK_HOME)/synth/keep.txt

# ---- floorplan --------------------------------------------------------------

export DIE_AREA            = 0 0 54.28 54.40
export CORE_AREA           = 5.06 5.44 49.22 48.96
export PLACE_DENSITY       = 0.85
export IO_CONSTRAINTS      = $(CONFIG_DIR)pins.tcl
export PDN_TCL             = $(CONFIG_DIR)pdn.tcl
export MAX_ROUTING_LAYER   = met4

# kept instances as drawn in logic.v
export PRE_FLOORPLAN_TCL      = $(CONFIG_DIR)keep.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN      = 0
export DONT_BUFFER_PORTS      = 1

# ---- fill and repeatability -------------------------------------------------

export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
export OR_SEED    = 42
