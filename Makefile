# Ladlux build and test

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PULSE_RUN := build/signoff/ladlux.sim.pulse/spec/pulse/tt

.PHONY: all demo test pytest checks signoff crossings gmid generated clean

all: rtl

include rtl/rtl.mk

# Run the pulse bench at typical and plot its output
demo: rtl
	signoff sim signoff/ladlux.toml pulse --corner tt
	$(PYTHON) scripts/plot_pulse.py $(PULSE_RUN)/pulse_wave.txt build/demo/pulse.png

# Python tests, generated-file checks, then sign-off of every configuration
test: pytest checks rtl signoff

pytest:
	$(PYTHON) -m pytest -v tests

checks:
	$(PYTHON) scripts/gen_probed_core.py --check
	$(PYTHON) scripts/gen_strings.py --check

signoff: rtl
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff: run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Crossings of the corners, run once outside CI
CROSSINGS := slow_cold_bcs fast_hot_3v0 fast_hot_wcs slow_hot_bcs slow_cold_3v6
CROSSING_BENCHES := crossing_stability crossing_ambient crossing_pulse crossing_supply crossing_offset
SHIFTER_CROSSING := slow_cold_3v6
SHIFTER_BENCHES := crossing_startup lvlshift_flip
CROSSINGS_OUT := build/signoff/ladlux_crossings
CROSSING_RUNS := $(SHIFTER_BENCHES:%=$(SHIFTER_CROSSING)/%) \
  $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=%/$(bench)))

# Run the crossings two benches at a time, then tabulate them
crossings: rtl
	rm -rf $(CROSSINGS_OUT)
	$(MAKE) -j2 $(CROSSING_RUNS:%=$(CROSSINGS_OUT)/%.log)
	$(PYTHON) scripts/gen_crossings.py $(CROSSINGS_OUT) doc/crossings.rst

# Start one signoff for each bench and crossing, because signoff -j1 still runs
# a command bench beside a deck. Keep the terminal output, because signoff
# prints the reasons of failed runs only there. A missed row stops nothing.
$(CROSSINGS_OUT)/%.log:
	@mkdir -p $(dir $@)
	@echo "crossings: run $(word 2,$(subst /, ,$*)) at $(word 1,$(subst /, ,$*))"
	@start=$$(date +%s); \
	LADLUX_STARTUP_WORKERS=1 signoff sim crossings/ladlux_crossings.toml $(word 2,$(subst /, ,$*)) \
	  --corner $(word 1,$(subst /, ,$*)) -j1 --out $(CROSSINGS_OUT)/$* > $@ 2>&1; \
	status=$$?; \
	echo "crossing $(word 1,$(subst /, ,$*)) bench $(word 2,$(subst /, ,$*)) exit $$status, from $$start to $$(date +%s) s" >> $@; \
	tail -n 1 $@

# gm/ID tables of sg13_hv NMOS and PMOS
gmid:
	$(PYTHON) scripts/gmid.py --png doc/gmid.png

# Regenerate the generated netlists
generated:
	$(PYTHON) scripts/gen_strings.py
	$(PYTHON) scripts/gen_probed_core.py

clean:
	rm -rf build
