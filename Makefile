# soprano-echo build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/channel.toml

.PHONY: all sizing channel test signoff check crossings tolerances datasheet datasheet-runs datasheet-doc datasheet-from-run clean
all: rtl netlist sizing

include rtl/build.mk
include flow/build.mk
include layout/build.mk
include model/build.mk

# gm/ID, switch and delay tables
sizing:
	$(PYTHON) -m sizing build

# whole channel at typical, with its plot
channel: rtl netlist layout
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PYTHON) doc/plot_channel.py build/signoff/channel.sim.channel/spec/channel/tt/channel.dat doc/channel_tt.png

# shortest benches at the crossings of the ranges, outside CI
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := ac headroom bias_wake

crossings: rtl layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		for corner in $(CROSSING_CORNERS); do \
			$(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done | tee build/crossings/crossings.log

# element and bias-current tolerances at ss_hot and ff_cold, outside CI;
# the slowest case again under mismatch, for the benches that have a mismatch row
TOLERANCE_CORNERS := ss_hot_70f_9u ss_hot_70f_11u ss_hot_110f_9u ss_hot_110f_11u \
	ff_cold_70f_9u ff_cold_70f_11u ff_cold_110f_9u ff_cold_110f_11u
TOLERANCE_BENCHES := ac noise headroom
TOLERANCE_SAMPLED := ac noise
TOLERANCE_WORST := ss_hot_110f_9u

tolerances: rtl layout
	mkdir -p build/tolerances
	git describe --always --dirty --abbrev=7 > build/tolerances/commit
	rm -f build/tolerances/tolerances.log
	for bench in $(TOLERANCE_BENCHES); do \
		for corner in $(TOLERANCE_CORNERS); do \
			$(SIGNOFF) sim crossings/tolerances.toml $$bench --corner $$corner --samples 0 -j 1 \
				--out build/tolerances/$$bench/$$corner > build/tolerances/run.log 2>&1 || { cat build/tolerances/run.log; exit 1; }; \
			tee -a build/tolerances/tolerances.log < build/tolerances/run.log; \
		done; \
	done
	for bench in $(TOLERANCE_SAMPLED); do \
		$(SIGNOFF) sim crossings/tolerances.toml $$bench --corner $(TOLERANCE_WORST) --samples 16 -j 2 \
			--out build/tolerances/$$bench/$(TOLERANCE_WORST)_mismatch > build/tolerances/run.log 2>&1 || { cat build/tolerances/run.log; exit 1; }; \
		tee -a build/tolerances/tolerances.log < build/tolerances/run.log; \
	done

# datasheet: every bench it quotes at the five corners, one ngspice at a time,
# then its table and curves; mismatch samples at tt only
DATASHEET_DIR     := build/datasheet
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DATASHEET_BENCHES := ac noise loop psrr channel testread headroom linear reset resleep model
DATASHEET_ONCE    := sequencer flow
DATASHEET_SAMPLED := ac testread
DATASHEET_SAMPLES ?= 16

datasheet: datasheet-runs datasheet-doc

# A missed row (the supply row) ends signoff sim non-zero, so every run goes on
# and the table generator refuses any figure that a run failed to print.
datasheet-runs: rtl netlist layout
	mkdir -p $(DATASHEET_DIR)
	git describe --always --dirty --abbrev=7 > $(DATASHEET_DIR)/commit
	for bench in $(DATASHEET_BENCHES); do \
		for corner in $(DATASHEET_CORNERS); do \
			samples=0; \
			case " $(DATASHEET_SAMPLED) " in *" $$bench "*) [ $$corner = tt ] && samples=$(DATASHEET_SAMPLES);; esac; \
			$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples $$samples -j 1 \
				--out $(DATASHEET_DIR)/$$bench/$$corner || echo "datasheet: $$bench at $$corner missed a row"; \
		done; \
	done
	for bench in $(DATASHEET_ONCE); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt -j 1 \
			--out $(DATASHEET_DIR)/$$bench/tt || echo "datasheet: $$bench missed a row"; \
	done

# table and curves from the runs above
datasheet-doc:
	$(PYTHON) doc/datasheet_table.py --run '`make datasheet` at commit '"$$(cat $(DATASHEET_DIR)/commit)" --update doc/datasheet.md $(DATASHEET_DIR)/*/*/spec
	$(PYTHON) doc/plot_datasheet.py $(DATASHEET_DIR) doc

# table and curves from a whole sign-off run, such as CI's build/signoff/channel
datasheet-from-run:
	@test -n "$(RUN)" && test -n "$(RUN_NAME)" || { echo "usage: make datasheet-from-run RUN=build/signoff/channel RUN_NAME='...'"; exit 1; }
	$(PYTHON) doc/datasheet_table.py --run "$(RUN_NAME)" --update doc/datasheet.md $(RUN)/spec
	$(PYTHON) doc/plot_datasheet.py $(RUN) doc "$(RUN_NAME)"

test: all
	$(PYTHON) -m pytest tests -q

signoff: all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# everything that CI runs, with the kit's antenna deck on the drawn core
check: signoff antenna test

clean:
	rm -rf build
