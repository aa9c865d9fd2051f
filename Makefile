# -----------------------------------------------------------------------------
# Makefile  ocring library build, tests and sign-off
# -----------------------------------------------------------------------------
CELLS   := ocring_inv_1 ocring_inv_4 ocring_buf_1 ocring_nand2_1 ocring_mux2_1 ocring_tiehi ocring_tielo \
           ocring_dlhq_1 ocring_dfq_1 ocring_dfrq_1 ocring_tap_1 ocring_fill_1 ocring_fill_2 ocring_fill_4
BUILD   := build
OCRING  := $(BUILD)/cmake/ocring
PYTHON  ?= /usr/bin/python3
JOBS    ?= $(shell nproc)
STAGE   := tools/stage

SOURCES := CMakeLists.txt src/main.cpp $(wildcard src/*/*.cpp src/*/*.h tests/unit/*.cpp)

# The characteriser lives in the same program, so a change to it alone must
# not send the cells through the solver again.
GENERATOR     := CMakeLists.txt $(wildcard src/generator/* src/shared/*)
CHARACTERISER := $(wildcard src/characteriser/* src/shared/*)

LIBERTY := $(BUILD)/lib/ocring_tt_1p20V_25C.lib $(BUILD)/lib/ocring_ss_1p08V_125C.lib

# cells are generated side by side, one solver thread each
MAKEFLAGS += --jobs=$(JOBS)

.PHONY: all library cells views datasheet upset-table block block-kit block-table unit signoff test clean

all: library block

# -----------------------------------------------------------------------------
# Packages, generator and cells
# -----------------------------------------------------------------------------
$(BUILD)/packages.stamp: tools/packages tools/install
	tools/install
	mkdir -p $(BUILD) && touch $@

$(OCRING): $(SOURCES) | $(BUILD)/packages.stamp
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS)

$(BUILD)/gds/%.gds: cells/%.spice cells/%.toml tech/template.toml $(GENERATOR) | $(OCRING)
	@$(STAGE) "generate $*" $(OCRING) generate $* --out $(BUILD)

$(BUILD)/netlist/ocring.cdl: $(CELLS:%=cells/%.spice) $(CELLS:%=cells/%.toml) $(GENERATOR) | $(OCRING)
	$(OCRING) library $(CELLS) --out $(BUILD)

cells: $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/netlist/ocring.cdl

# -----------------------------------------------------------------------------
# Extraction, characterisation and Verilog
# -----------------------------------------------------------------------------
$(BUILD)/extracted/stamp: $(CELLS:%=$(BUILD)/gds/%.gds) $(CELLS:%=cells/%.spice) signoff/ocring.toml
	signoff extract signoff/ocring.toml $(CELLS)
	touch $@

# one ngspice run a worker, all corners in one pool
$(LIBERTY) &: $(BUILD)/extracted/stamp tech/characterise.toml $(CELLS:%=cells/%.toml) $(CHARACTERISER) | $(OCRING)
	@$(STAGE) characterise $(OCRING) characterise $(CELLS) -j $(JOBS)

$(BUILD)/verilog/stamp: $(LIBERTY) $(CELLS:%=cells/%.v) $(wildcard src/characteriser/verilog.*) | $(OCRING)
	$(OCRING) verilog $(CELLS) --liberty $(BUILD)/lib/ocring_tt_1p20V_25C.lib --out $(BUILD)/verilog
	touch $@

library: cells $(LIBERTY) $(BUILD)/verilog/stamp

# committed copies of the views that signoff compares with the rebuilt ones
views: library
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/ocring_site.lef lef/
	cp $(LIBERTY) lib/

# datasheet tables, committed with the documents
datasheet: library
	$(OCRING) datasheet --corner tt --out doc/tables/datapoint_tt.rst
	$(OCRING) datasheet --corner ss --out doc/tables/datapoint_ss.rst

# upset tables, from the benches of the last signoff run
upset-table:
	$(PYTHON) tools/upset_table.py --run $(BUILD)/signoff/ocring --out doc/tables/upset.rst

# -----------------------------------------------------------------------------
# Routed block
# -----------------------------------------------------------------------------
FLOW_HOME     ?= /opt/orfs/flow
KIT_PLATFORM  := $(FLOW_HOME)/platforms/ihp-sg13g2
BLOCK_SOURCES := block/ocring_demo.v block/ocring_demo.sdc block/config.mk
BLOCK_RESULTS := $(BUILD)/block/results/ihp-sg13g2/ocring_demo/ocring
KIT_RESULTS   := $(BUILD)/block-kit/results/ihp-sg13g2/ocring_demo/kit

# The flow is a make of its own, so it must not inherit this one's jobs.
FLOW := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile NUM_CORES=$(JOBS)

$(BUILD)/platform/config.mk: tools/block_platform.py $(wildcard block/platform/*) $(CELLS:%=$(BUILD)/gds/%.gds) \
                             $(LIBERTY) $(BUILD)/netlist/ocring.cdl
	$(PYTHON) tools/block_platform.py --kit $(KIT_PLATFORM) --out $(BUILD)/platform $(CELLS)

$(BLOCK_RESULTS)/6_final.gds: $(BUILD)/platform/config.mk $(BLOCK_SOURCES)
	rm -rf $(BUILD)/block && mkdir -p $(BUILD)/block
	@$(STAGE) block sh -c 'cd $(BUILD)/block && $(FLOW) DESIGN_CONFIG=$(abspath block/config.mk) \
	    WORK_HOME=$(abspath $(BUILD)/block) > flow.txt 2>&1 || { tail -n 40 flow.txt; exit 1; }'

block: $(BLOCK_RESULTS)/6_final.gds

# the same RTL on the kit's own cells and platform, outside CI
$(KIT_RESULTS)/6_final.gds: $(BLOCK_SOURCES) block/kit_cells.v
	rm -rf $(BUILD)/block-kit && mkdir -p $(BUILD)/block-kit
	@$(STAGE) block-kit sh -c 'cd $(BUILD)/block-kit && $(FLOW) DESIGN_CONFIG=$(abspath block/config.mk) KIT_CELLS=1 \
	    WORK_HOME=$(abspath $(BUILD)/block-kit) > flow.txt 2>&1 || { tail -n 40 flow.txt; exit 1; }'

block-kit: $(KIT_RESULTS)/6_final.gds

# datasheet table and picture of both blocks, committed with the documents
KIT_LIB_TT := $(KIT_PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_LIB_SS := $(KIT_PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib

block-table: block block-kit
	RESULTS=$(BLOCK_RESULTS) CORNER=tt LIB=$(word 1,$(LIBERTY)) OUT=$(BUILD)/block/report_tt.txt openroad -exit -no_splash block/report.tcl
	RESULTS=$(BLOCK_RESULTS) CORNER=ss LIB=$(word 2,$(LIBERTY)) OUT=$(BUILD)/block/report_ss.txt openroad -exit -no_splash block/report.tcl
	RESULTS=$(KIT_RESULTS) CORNER=tt LIB=$(KIT_LIB_TT) OUT=$(BUILD)/block-kit/report_tt.txt openroad -exit -no_splash block/report.tcl
	RESULTS=$(KIT_RESULTS) CORNER=ss LIB=$(KIT_LIB_SS) OUT=$(BUILD)/block-kit/report_ss.txt openroad -exit -no_splash block/report.tcl
	$(PYTHON) tools/block_table.py --run "make block-table on $$(git describe --always --dirty)" \
	    --ocring $(BUILD)/block/report_tt.txt $(BUILD)/block/report_ss.txt \
	    --kit $(BUILD)/block-kit/report_tt.txt $(BUILD)/block-kit/report_ss.txt --out doc/tables/block.rst
	klayout -zz -r tools/block_picture.py -rd gds=$(BLOCK_RESULTS)/6_final.gds \
	    -rd lyp=$(BUILD)/platform/sg13g2.lyp -rd out=doc/block.png

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
unit: library
	mkdir -p $(BUILD)/test
	rm -f $(BUILD)/test/gtest.xml $(BUILD)/test/pytest.xml
	-cd $(BUILD)/cmake && ctest --output-on-failure > ../test/ctest.out 2>&1
	-$(PYTHON) -m pytest -q -p no:cacheprovider tests/py --junitxml=$(BUILD)/test/pytest.xml > $(BUILD)/test/pytest.out 2>&1
	$(PYTHON) tests/summary.py --misses tests/misses.txt $(BUILD)/test/gtest.xml $(BUILD)/test/pytest.xml

signoff: library block
	signoff run signoff/ocring.toml

test:
	@status=0; \
	$(STAGE) build $(MAKE) --no-print-directory all || exit 1; \
	$(STAGE) unit $(MAKE) --no-print-directory unit || status=1; \
	$(STAGE) signoff $(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
