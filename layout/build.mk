# Transimpedance core layout

PYTHON ?= python3

# Keep the includer's default goal
LAYOUT_DEFAULT_GOAL := $(.DEFAULT_GOAL)

LAYOUT_GDS     := build/gds/tia.gds
LAYOUT_SOURCES := layout/tia.py layout/pcells.py

.PHONY: layout layout-plot
layout: $(LAYOUT_GDS)
all: layout

# device cells from the kit's PCells, placed and wired by gdstk
$(LAYOUT_GDS): $(LAYOUT_SOURCES) layout/build.mk
	$(PYTHON) layout/tia.py

# picture for doc/layout.md
layout-plot: $(LAYOUT_GDS)
	$(PYTHON) layout/plot.py $(LAYOUT_GDS) doc/tia_layout.png

.DEFAULT_GOAL := $(LAYOUT_DEFAULT_GOAL)
