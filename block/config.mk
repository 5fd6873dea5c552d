# OpenROAD-flow-scripts design config for the abrail test block (see src/abrail/verification/block.py,
# which sets the ABRAIL_* variables below to files it builds under build/block).
export DESIGN_NAME     = abrail_block
export DESIGN_NICKNAME = abrail_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ABRAIL_BLOCK_BUILD)/abrail_block.v
export SDC_FILE      = $(ABRAIL_BLOCK_SRC)/constraint.sdc

# our cells: LEF written from the GDS, typical Liberty, the built GDS merged into one file
export ADDITIONAL_LEFS     = $(ABRAIL_LEF)
export ADDITIONAL_TYP_LIBS = $(ABRAIL_TYP_LIB)
export ADDITIONAL_GDS      = $(ABRAIL_GDS)

# synthesis and the resizer must not map logic onto our cells: the block instantiates them by hand,
# and block/dont_touch.tcl keeps the resizer from removing or swapping those instances
export DONT_USE_CELLS += $(ABRAIL_CELLS)
export PRE_FLOORPLAN_TCL = $(ABRAIL_BLOCK_SRC)/dont_touch.tcl

# fillers only: the default decaps give one M1.b next to a router via (toolchain note, trap 7)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# a fixed floorplan: the platform's power grid (TopMetal1/2 straps at a 75.6 um pitch inside a core ring)
# needs a core of about 80 um; the logic itself is small
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.60
