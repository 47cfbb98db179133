# soprano-echo build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/channel.toml

.PHONY: all sizing channel test signoff check crossings clean
all: rtl sizing

include rtl/build.mk
include layout/build.mk
include model/build.mk

# gm/ID, switch and delay tables
sizing:
	$(PYTHON) -m sizing build

# whole channel at typical, with its plot
channel: rtl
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

test: all
	$(PYTHON) -m pytest tests -q

signoff: all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# everything that CI runs
check: signoff test

clean:
	rm -rf build
