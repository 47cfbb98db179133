# Channel model figure

PYTHON ?= python3
SIGNOFF ?= signoff

# Keep the includer's default goal
MODEL_DEFAULT_GOAL := $(.DEFAULT_GOAL)

MODEL_RUN := build/signoff/channel.sim.model/spec/model/tt

.PHONY: ascan

# model bench at typical, with its A-scan plot
ascan: layout
	$(SIGNOFF) sim signoff/channel.toml model --corner tt
	$(PYTHON) model/plot_ascan.py $(MODEL_RUN) doc/ascan_tt.png

.DEFAULT_GOAL := $(MODEL_DEFAULT_GOAL)
