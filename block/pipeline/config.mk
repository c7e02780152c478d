# OpenROAD flow configuration of the pipeline block
#
# Run by `egrv block pipeline`, which passes DESIGN_CONFIG, EGRV_ROOT (the
# project root), WORK_HOME and NUM_CORES. The GDS comes from `egrv build`.

export EGRV_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))../..)
export BLOCK_DIR = $(EGRV_ROOT)/block/pipeline

export DESIGN_NAME = pipeline
export PLATFORM = ihp-sg13g2

# Hand netlist, no synthesis
# SYNTH_NETLIST_FILES makes the synthesis step copy the netlist as it is, which
# also keeps Yosys away from the statetable in our Liberty.
export VERILOG_FILES = $(BLOCK_DIR)/pipeline.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/pipeline.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# egrv views
# The platform reads LIB_FILES from TYP_LIB_FILES and never ADDITIONAL_LIBS.
# We have no fast Liberty, so the fast corner takes the typical one. A run that
# sets CORNERS then still links our cells (with no Liberty of ours at the fast
# corner, link_design stops with STA-1112). The typical data are slower than the
# fast corner, which could hide a hold failure, but the block has no clock.
EGRV_CELLS = eg_c2wk_1 eg_c2_1 eg_c2rst_1 eg_c2sym_1 eg_c2asym_1 eg_c2rs_1 eg_c2wk_2 eg_c3_1
export ADDITIONAL_LEFS = $(foreach cell,$(EGRV_CELLS),$(EGRV_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(EGRV_CELLS),$(EGRV_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(EGRV_ROOT)/lib/egrv_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(EGRV_ROOT)/lib/egrv_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(EGRV_ROOT)/lib/egrv_typ_1p20V_27C.lib

# Floorplan
# The platform's power ring takes 16.5 um outside the core, and it needs a core
# of at least 100 um on a side. The core snaps to 104.64 by 102.06 um (27 rows).
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125

# Keep the hand netlist
# Timing-driven placement removes buffers, and the resizer may swap C-elements
# of one function. dont_touch.tcl marks every instance after the PDN step has
# connected the supplies. Marked before that, every instance is skipped by
# global_connect (ODB-0383) and gets no VDD or VSS.
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export POST_PDN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# The control has no clock, so CTS has no timing to repair.
export SKIP_CTS_REPAIR_TIMING = 1

export OR_SEED = 42
