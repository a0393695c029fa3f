# ============================================================================
# config.mk    OpenROAD flow set-up of ted_pipe_soft
# ============================================================================

export DESIGN_NAME     = ted_pipe_soft
export DESIGN_NICKNAME = ted_pipe_soft
export PLATFORM        = ihp-sg13g2

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(BLOCK_DIR)/ted_pipe_soft.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# ibslicegen row cells, as built
# ----------------------------------------------------------------------------

# The project's Makefile names the row cells and their build folder
ifeq ($(strip $(ROW_CELLS)),)
  $(error ROW_CELLS names no row cell)
endif

# The platform adds its corner lists to LIB_FILES, and ADDITIONAL_LIBS only
# names the cells that synthesis keeps as black boxes.
export ADDITIONAL_LEFS      = $(foreach cell,$(ROW_CELLS),$(CELL_DIR)/lef/$(cell).lef)
export ADDITIONAL_GDS       = $(foreach cell,$(ROW_CELLS),$(CELL_DIR)/gds/$(cell).gds)
export ADDITIONAL_LIBS      = $(CELL_DIR)/lib/ted_tt_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS  = $(CELL_DIR)/lib/ted_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(CELL_DIR)/lib/ted_ss_1p08V_125C.lib

# The row cells are marked dont_touch only after the PDN step, because global
# connection skips dont_touch instances and leaves their rails open (ODB-0383).
export POST_PDN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The platform's power ring needs a core of about 100 um
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.60
export OR_SEED       = 1

# Decaps go in after routing, where the router does not space wires from them,
# so plain fill is used
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
