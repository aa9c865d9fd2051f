# -----------------------------------------------------------------------------
# Makefile  ocring library build, tests and sign-off
# -----------------------------------------------------------------------------
CELLS   := ocring_inv_1 ocring_dlhq_1 ocring_dfq_1
BUILD   := build
OCRING  := $(BUILD)/cmake/ocring
PYTHON  ?= /usr/bin/python3
JOBS    ?= $(shell nproc)
STAGE   := tools/stage

SOURCES := CMakeLists.txt $(wildcard src/*.cpp src/*.h tests/unit/*.cpp)

# cells are generated side by side, one solver thread each
MAKEFLAGS += --jobs=$(JOBS)

.PHONY: all library views unit signoff test clean

all: library

# -----------------------------------------------------------------------------
# Packages, generator and cells
# -----------------------------------------------------------------------------
$(BUILD)/packages.stamp: tools/packages tools/install
	tools/install
	mkdir -p $(BUILD) && touch $@

$(OCRING): $(SOURCES) | $(BUILD)/packages.stamp
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS)

$(BUILD)/gds/%.gds: cells/%.spice cells/%.toml tech/template.toml $(OCRING)
	@$(STAGE) "generate $*" $(OCRING) generate $* --out $(BUILD)

$(BUILD)/netlist/ocring.cdl: $(CELLS:%=cells/%.spice) $(CELLS:%=cells/%.toml) $(OCRING)
	$(OCRING) library $(CELLS) --out $(BUILD)

library: $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/netlist/ocring.cdl

# committed copies of the views that signoff compares with the rebuilt ones
views: library
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/ocring_site.lef lef/

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
unit: library
	mkdir -p $(BUILD)/test
	rm -f $(BUILD)/test/gtest.xml $(BUILD)/test/pytest.xml
	-cd $(BUILD)/cmake && ctest --output-on-failure > ../test/ctest.out 2>&1
	-$(PYTHON) -m pytest -q -p no:cacheprovider tests/py --junitxml=$(BUILD)/test/pytest.xml > $(BUILD)/test/pytest.out 2>&1
	$(PYTHON) tests/summary.py --misses tests/misses.txt $(BUILD)/test/gtest.xml $(BUILD)/test/pytest.xml

signoff: library
	signoff run signoff/ocring.toml

test:
	@status=0; \
	$(STAGE) build $(MAKE) --no-print-directory library || exit 1; \
	$(STAGE) unit $(MAKE) --no-print-directory unit || status=1; \
	$(STAGE) signoff $(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
