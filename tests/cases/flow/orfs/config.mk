# ORFS (sky130hd) on tests/cases/flow/iso2 with Ensora's Liberty over the kit's at the lowest
# corner (docs/flow.md explains each line). Run from a folder of your own:
#   ENSORA_LIB=/path/to/ensora_ss_n40C_1v28.lib ENSORA_TCL=/path/to/ensora/tcl \
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/this/config.mk floorplan
ENSORA_HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ifeq ($(ENSORA_LIB),)
  $(error ENSORA_LIB is not set: Ensora's Liberty (build/ensora_ss_n40C_1v28.lib))
endif
ifeq ($(wildcard $(ENSORA_TCL)/libraries.tcl),)
  $(error ENSORA_TCL ($(ENSORA_TCL)) is not Ensora's ensora/tcl folder)
endif
export ENSORA_LIB ENSORA_TCL

export PLATFORM        = sky130hd
export DESIGN_NAME     = iso2
export DESIGN_NICKNAME = iso2
export VERILOG_FILES   = $(ENSORA_HERE)/../iso2.v
export SDC_FILE        = $(ENSORA_HERE)/../iso2.sdc
# iso2.v is already made of cells: no Yosys, and the hierarchy that the UPF names is kept
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# read_upf before initialize_floorplan (which inserts the isolation cells); the report after
export UPF_FILE           = $(ENSORA_HERE)/../iso2.upf
export PRE_FLOORPLAN_TCL  = $(ENSORA_HERE)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(ENSORA_HERE)/post_floorplan.tcl

# The platform's values first, to change two of them: the platform reads the kit's tt
# library and lists every lpflow cell in DONT_USE_CELLS.
include $(abspath $(dir $(firstword $(MAKEFILE_LIST))))/platforms/$(PLATFORM)/config.mk

# Ensora's cells: look-ups and delays from Ensora's file, every other cell from the kit's
# library of the same corner (OpenSTA takes look-ups from the first library that defines a
# cell and delays from the last one read: docs/flow.md).
KIT_LIB = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
override LIB_FILES := $(ENSORA_LIB) $(KIT_LIB) $(ENSORA_LIB)
export LIB_FILES

# Lift DONT_USE_CELLS for the characterized cells only (the other lpflow cells stay out).
ENSORA_CELLS = $(addprefix sky130_fd_sc_hd__lpflow_,inputiso1p_1 inputiso0n_1 isobufsrc_4 \
                 clkbufkapwr_8 clkinvkapwr_2 inputisolatch_1)
override DONT_USE_CELLS := $(filter-out $(ENSORA_CELLS),$(DONT_USE_CELLS))
export DONT_USE_CELLS
