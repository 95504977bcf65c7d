# practicecell block: every reference cell placed and routed with kit cells,
# around a three-stage four-phase ring of our C-elements holding one token.
# Run through practicecell/block.py (`make block`), which first writes
# $(BLOCK_GEN): the Verilog top and cells.mk, both made from cells.names().

export DESIGN_NAME     = pc_block
export DESIGN_NICKNAME = pc_block
export PLATFORM        = ihp-sg13g2

BLOCK_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BLOCK_GEN  ?= $(abspath $(BLOCK_DIR)/../build/block/gen)

# Our cells (LEF, typ/slow/fast Liberty from cells/<name>/, GDS rebuilt from
# source) and DONT_USE_CELLS: written by block.py for every cell with views.
include $(BLOCK_GEN)/cells.mk

export VERILOG_FILES = $(BLOCK_GEN)/pc_block.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# The platform's power ring and TopMetal stripes need a core of about 56 um
# square; the block itself fills a few percent of it.  Edges on the site grid
# (0.48 um) and on whole rows (3.78 um).
export DIE_AREA  = 0 0 92.16 94.5
export CORE_AREA = 17.76 18.9 74.4 75.6

# Hand-placed structure: global_connect, then dont_touch (see the file).
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/pre_floorplan.tcl

# Filler only: the kit's decap cells have been seen to break M1.b in the
# kit's full DRC deck, which the sign-off runs on this GDS.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# A tiny block in a large core: keep the cells together for short ring wires.
export PLACE_DENSITY = 0.60

# No clock net (constraint.sdc has a virtual clock only): nothing for CTS to repair.
export SKIP_CTS_REPAIR_TIMING = 1
