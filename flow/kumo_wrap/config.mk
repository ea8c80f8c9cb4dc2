export DESIGN_NAME = kumo_wrap
export DESIGN_NICKNAME = kumo_wrap
export PLATFORM = ihp-sg13g2

WRAP = $(KUMO_ROOT)/flow/kumo_wrap
export VERILOG_FILES = $(WRAP)/kumo_wrap.v $(WRAP)/kumo_decoders.v
export SDC_FILE = $(WRAP)/constraint.sdc

# OUR CELLS beside the kit's
export ADDITIONAL_LEFS = $(wildcard $(KUMO_ROOT)/lef/kumo_*.lef)
export ADDITIONAL_GDS = $(wildcard $(KUMO_ROOT)/build/gds/kumo_*.gds)
export ADDITIONAL_TYP_LIBS = $(KUMO_ROOT)/lib/kumo_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(KUMO_ROOT)/lib/kumo_slow_1p08V_125C.lib
export LOAD_ADDITIONAL_FILES = 0

export PRE_FLOORPLAN_TCL = $(WRAP)/keep.tcl
export MAKE_TRACKS = $(WRAP)/make_tracks.tcl
export FASTROUTE_TCL = $(WRAP)/fastroute.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
# Synthesis maps the kit-cell decoder to kit cells alone
export DONT_USE_CELLS += kumo_inv_1 kumo_nand2_1 kumo_nand4f_1 kumo_nor2_1 kumo_wldrv kumo_wlload
