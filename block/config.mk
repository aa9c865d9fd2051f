# -----------------------------------------------------------------------------
# config.mk  flow settings of the ocring_demo block
# -----------------------------------------------------------------------------
BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = ocring_demo
export DESIGN_NICKNAME = ocring_demo
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(BLOCK_HOME)/ocring_demo.v
export SDC_FILE        = $(BLOCK_HOME)/ocring_demo.sdc

# KIT_CELLS=1 builds the same RTL on the installed platform with the kit's cells
ifeq ($(KIT_CELLS),1)
export FLOW_VARIANT     = kit
export VERILOG_FILES   += $(BLOCK_HOME)/kit_cells.v
export OR_SEED          = 1
else
export FLOW_VARIANT     = ocring
export PLATFORM_DIR     = $(abspath $(BLOCK_HOME)/../build/platform)
endif

# The same floorplan serves both blocks. The core origin lies on a multiple of
# 0.48 um (the pin tracks) and of 0.42 um (the Metal1 tracks), and the kit's
# power ring needs the 20 um margin.
export DIE_AREA  = 0 0 107.52 107.52
export CORE_AREA = 20.16 20.16 87.36 87.36

export PLACE_DENSITY = 0.60
