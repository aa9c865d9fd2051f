# -----------------------------------------------------------------------------
# config.mk  OpenROAD platform settings for the ocring cells
# -----------------------------------------------------------------------------
export PROCESS = ihp-sg13g2

# technology and cells
export TECH_LEF       = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF         = $(PLATFORM_DIR)/lef/ocring.lef
export LIB_FILES      = $(PLATFORM_DIR)/lib/ocring_tt_1p20V_25C.lib
export GDS_FILES      = $(sort $(wildcard $(PLATFORM_DIR)/gds/ocring_*.gds))
export CDL_FILE       = $(PLATFORM_DIR)/cdl/ocring.cdl

# cells the tools must not pick on their own
export DONT_USE_CELLS = ocring_tap_1 ocring_fill_1 ocring_fill_2 ocring_fill_4
export FILL_CELLS     = ocring_fill_4 ocring_fill_2 ocring_fill_1

# synthesis
export TIEHI_CELL_AND_PORT    = ocring_tiehi L_HI
export TIELO_CELL_AND_PORT    = ocring_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = ocring_buf_1 A X
export LATCH_MAP_FILE         = $(PLATFORM_DIR)/cells_latch.v
export ABC_DRIVER_CELL        = ocring_buf_1
export ABC_LOAD_IN_FF         = 6.0
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif
export MATCH_CELL_FOOTPRINT = 1

# floorplan
export PLACE_SITE  = ocring_site
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export PDN_TCL     = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# placement and routing
export PLACE_DENSITY     ?= 0.65
export MIN_ROUTING_LAYER  = Metal2
export MAX_ROUTING_LAYER  = Metal5
export FASTROUTE_TCL      = $(PLATFORM_DIR)/fastroute.tcl
export OR_SEED            = 1

# layout, extraction and power
export KLAYOUT_TECH_FILE  = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG        = $(PLATFORM_DIR)/fill.json
export RCX_RULES          = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES  = VDD 1.2
export GND_NETS_VOLTAGES  = VSS 0.0
export IR_DROP_LAYER      = Metal1
export KLAYOUT_DRC_FILE   = $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc
