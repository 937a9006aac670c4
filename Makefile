# Ladlux build and test

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PULSE_RUN := build/signoff/ladlux.sim.pulse/spec/pulse/tt

.PHONY: all demo test pytest checks logic signoff layout crossings curves gmid generated model model-report flow clean

all: rtl model

include rtl/rtl.mk

# Run the pulse bench at typical and plot its output
demo: rtl build/gds/rgc.gds
	signoff sim signoff/ladlux.toml pulse --corner tt
	$(PYTHON) scripts/plot_pulse.py $(PULSE_RUN)/pulse_wave.txt build/demo/pulse.png

# Self-checking bench and reset test of the control logic
logic:
	$(PYTHON) -m ladlux.logic

# Python tests, generated-file checks, then sign-off of every configuration
test: pytest checks rtl model signoff

pytest:
	$(PYTHON) -m pytest -v tests

checks:
	$(PYTHON) scripts/gen_probed_core.py --check
	$(PYTHON) scripts/gen_strings.py --check

# Run every configuration side by side, then print each log in turn
signoff: rtl model build/gds/rgc.gds
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending
	@mkdir -p build/logs
	@pids=""; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff: run $$config (log in build/logs/$$name.log)"; \
	  signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff: log of $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Behavioural model, compiled for ngspice
MODEL_OSDI := build/model/ladlux.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ladlux.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Model eye over a long record, outside CI, from the model bench at tt
MODEL_RUN := build/signoff/model_report

model-report: rtl model build/gds/rgc.gds
	signoff sim signoff/ladlux.toml model --corner tt --out $(MODEL_RUN)
	$(PYTHON) scripts/model_report.py $(MODEL_RUN)/spec/model/tt/model doc/eye.png

# Drawn input core and its plot
layout: build/gds/rgc.gds doc/rgc_layout.png

build/gds/rgc.gds: layout/rgc.py
	$(KLAYOUT_PYTHON) layout/rgc.py

doc/rgc_layout.png: build/gds/rgc.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py

# Crossings of the corners, run once outside CI
CROSSINGS := slow_cold_bcs fast_hot_3v0 fast_hot_wcs slow_hot_bcs slow_cold_3v6
CROSSING_BENCHES := crossing_stability crossing_ambient crossing_pulse crossing_supply crossing_offset
SHIFTER_CROSSING := slow_cold_3v6
SHIFTER_BENCHES := crossing_startup lvlshift_flip
CROSSINGS_OUT := build/signoff/ladlux_crossings
CROSSING_RUNS := $(SHIFTER_BENCHES:%=$(SHIFTER_CROSSING)/%) \
  $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=%/$(bench)))

CROSSING_JOBS ?= 2

# Run the crossings a few benches at a time, then tabulate them
crossings: rtl build/gds/rgc.gds
	rm -rf $(CROSSINGS_OUT)
	$(MAKE) -j$(CROSSING_JOBS) $(CROSSING_RUNS:%=$(CROSSINGS_OUT)/%.log)
	$(PYTHON) scripts/gen_crossings.py $(CROSSINGS_OUT) doc/crossings.rst

# Start one signoff for each bench and crossing, because signoff -j1 still runs
# a command bench beside a deck. Keep the terminal output, because signoff
# prints the reasons of failed runs only there. A missed row stops nothing.
$(CROSSINGS_OUT)/%.log:
	@mkdir -p $(dir $@)
	@crossing=$(word 1,$(subst /, ,$*)); bench=$(word 2,$(subst /, ,$*)); \
	echo "crossings: run $$bench at $$crossing"; \
	start=$$(date +%s); \
	LADLUX_STARTUP_WORKERS=1 signoff sim crossings/ladlux_crossings.toml $$bench \
	  --corner $$crossing -j1 --out $(CROSSINGS_OUT)/$* > $@ 2>&1; \
	status=$$?; \
	echo "crossing $$crossing bench $$bench exit $$status, from $$start to $$(date +%s) s" >> $@; \
	tail -n 1 $@

# Datasheet curves, run once outside CI into doc/*.png
CURVES_OUT := build/signoff/curves
CURVE_BENCHES := curve_trim curve_response curve_noise curve_supply
CURVE_AT_curve_noise := --at temp=27,85

# Run the curve benches two at a time, then plot them. The noise bench runs its
# two temperatures one after the other, so never more than two ngspice run.
curves: build/gds/rgc.gds
	rm -rf $(CURVES_OUT)
	$(MAKE) -j2 $(CURVE_BENCHES:%=$(CURVES_OUT)/%.log)
	$(PYTHON) scripts/plot_curves.py $(CURVES_OUT) doc

$(CURVES_OUT)/%.log:
	@mkdir -p $(dir $@)
	@echo "curves: run $*"
	@start=$$(date +%s); \
	signoff sim curves/ladlux_curves.toml $* --corner tt $(CURVE_AT_$*) -j1 \
	  --out $(CURVES_OUT)/$* > $@ 2>&1; \
	status=$$?; \
	echo "curves: $* exit $$status after $$(( $$(date +%s) - start )) s" | tee -a $@; \
	if [ $$status -ne 0 ]; then tail -n 5 $@; fi; \
	exit $$status

# gm/ID tables of sg13_hv NMOS and PMOS
gmid:
	$(PYTHON) scripts/gmid.py --png doc/gmid.png

# Regenerate the generated netlists
generated:
	$(PYTHON) scripts/gen_strings.py
	$(PYTHON) scripts/gen_probed_core.py

# Control logic through the stock OpenROAD flow
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
