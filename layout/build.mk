# Transimpedance core layout

PYTHON ?= python3

# Keep the includer's default goal
LAYOUT_DEFAULT_GOAL := $(.DEFAULT_GOAL)

LAYOUT_GDS     := build/gds/tia.gds
LAYOUT_SOURCES := layout/tia.py layout/pcells.py cells/fbnet.spice cells/core_amp.spice cells/injector.spice

.PHONY: layout layout-plot antenna density
layout: $(LAYOUT_GDS)
all: layout

# device cells from the kit's PCells at the schematics' sizes, placed and wired by gdstk
$(LAYOUT_GDS): $(LAYOUT_SOURCES) layout/build.mk
	$(PYTHON) layout/tia.py

# the kit's own decks, which signoff does not run
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

# run_kit_deck: run the deck into build/DIR; a crash or a missing report always fails
define run_kit_deck
	rm -rf build/$(1) && mkdir -p build/$(1)
	@echo "$(1): $(KIT_DRC) $(2) on $(LAYOUT_GDS)"
	@$(PYTHON) $(KIT_DRC) --path=$(LAYOUT_GDS) --topcell=tia $(2) --density_thr=1 --run_dir=build/$(1) \
		> build/$(1)/run.log 2>&1; status=$$?; \
	grep -q "Violated rules are" build/$(1)/run.log; violated=$$?; \
	ls build/$(1)/*_$(1).lyrdb > /dev/null 2>&1 || { echo "$(1): no report, see build/$(1)/run.log"; exit 1; }; \
	if [ $$status -ne 0 ] && [ $$violated -ne 0 ]; then echo "$(1): the deck failed, see build/$(1)/run.log"; exit 1; fi
endef

# antenna rules; any violation fails
antenna: $(LAYOUT_GDS)
	$(call run_kit_deck,antenna,--antenna_only)
	@if grep -q "Violated rules are" build/antenna/run.log; then \
		grep "Violated rules are" build/antenna/run.log; echo "antenna: FAIL"; exit 1; fi
	@echo "antenna: no violation"

# density table; reported, not gating, because chip fill supplies the lower metals
density: $(LAYOUT_GDS)
	$(call run_kit_deck,density,--density_only)
	@sed -n 's/.*: \([A-Za-z0-9]* *Density % = .*\)/\1/p' build/density/run.log | tee build/density/density.txt
	@grep "Violated rules are" build/density/run.log | sed 's/.*Violated/density: violated/' || true

# picture for doc/layout.md
layout-plot: $(LAYOUT_GDS)
	$(PYTHON) layout/plot.py $(LAYOUT_GDS) doc/tia_layout.png

.DEFAULT_GOAL := $(LAYOUT_DEFAULT_GOAL)
