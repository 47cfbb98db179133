# Sequencer synthesised onto the kit's cells, as a transistor netlist

FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT  ?= /opt/pdk

# Keep the includer's default goal
NETLIST_DEFAULT_GOAL := $(.DEFAULT_GOAL)

SYNTH_WORK      := build/flow/synth
SYNTH_NETLIST   := $(SYNTH_WORK)/results/ihp-sg13g2/sequencer/base/1_2_yosys.v
KIT_SPICE       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER_CELLS := build/rtl/sequencer_cells.spice

.PHONY: netlist
netlist: $(SEQUENCER_CELLS)

# The flow's own synthesis (ORFS, ihp-sg13g2), from a clean folder
$(SYNTH_NETLIST): rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/build.mk
	rm -rf $(SYNTH_WORK)
	mkdir -p $(SYNTH_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk PLATFORM=ihp-sg13g2 \
		WORK_HOME=$(CURDIR)/$(SYNTH_WORK) SEQUENCER_ROOT=$(CURDIR) NUM_CORES=2 \
		synth > $(SYNTH_WORK)/synth.log 2>&1 || { tail -20 $(SYNTH_WORK)/synth.log; exit 1; }

# Kit cells in the pin order of their SPICE subcircuits
$(SEQUENCER_CELLS): $(SYNTH_NETLIST) flow/verilog2spice.py $(KIT_SPICE)
	mkdir -p $(dir $@)
	python3 flow/verilog2spice.py $(SYNTH_NETLIST) $(KIT_SPICE) $@ --name sequencer_cells \
		--ports "CLK RST_N RX_EN TEST_EN EN RST INJ TM"

.DEFAULT_GOAL := $(NETLIST_DEFAULT_GOAL)
