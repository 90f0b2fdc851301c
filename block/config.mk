# busk routed block
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUSK_ROOT := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = busk_block
export PLATFORM = sky130hd
export VERILOG_FILES = $(BLOCK_DIR)/busk_block.v
export SDC_FILE = $(BLOCK_DIR)/busk_block.sdc

# Take the slices as they are built now, with the typical Liberty
BUSK_CELLS = busk_sdff_1 busk_sdff_2 busk_clkdrv busk_endcap
export ADDITIONAL_LEFS = $(foreach cell,$(BUSK_CELLS),$(BUSK_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(BUSK_CELLS),$(BUSK_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(BUSK_ROOT)/lib/busk__tt_025C_1v80.lib

# Keep the synthesiser and the resizer from using the slices elsewhere
export DONT_USE_CELLS += $(BUSK_CELLS)

# Fix the floorplan, so that stripes and rows stay where the report says
export DIE_AREA = 0 0 56.12 54.40
export CORE_AREA = 5.52 5.44 50.60 48.96
export PLACE_DENSITY = 0.35

# Stack the column under the met4 stripe at x 32.66, then add the taps
# around it, and keep the clock pair out of CTS and the resizer
export COLUMN_ROW = 3
export COLUMN_SITE = 41
export COLUMN_SHIFT_BIT = 4
export PRE_TAPCELL_TCL = $(BLOCK_DIR)/column.tcl

# Build no tree past the driver: CK has one sink, so CTS skips it too
export CTS_ARGS = -clk_nets CK
