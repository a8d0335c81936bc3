# Vismil build, simulation and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIG := signoff/vismil.toml
BENCHES := mismatch loop load_step dropout line quiescent function startup bias_startup noise logic
CORNER ?= tt

.PHONY: all sim test measure logic signoff pending cv step plots loop-sweep clean

all: build/rtl/vismil_ctrl.vvp build/rtl/startup_pair.vvp

build/rtl/vismil_ctrl.vvp: rtl/vismil_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# two controllers in one image, since ivlng runs one image per ngspice run
build/rtl/startup_pair.vvp: rtl/vismil_ctrl.sv benches/startup_pair.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s startup_pair -o $@ $^

# every bench at one corner, figures only
sim: all
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 2>&1 | { grep -v '^Not a sign-off' || true; } || exit 1; \
	done

measure:
	$(PYTHON) tests/measure/test_loop_margin.py

logic: all
	$(PYTHON) tests/logic/run.py

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the pending list is printed whatever the verdict
test: all logic measure
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# C-V curve of the compensation capacitor at three corners, for the datasheet, with Cc's bias
# from the loop bench at 100 uA and 20 mA marked
CV_CORNERS := tt ss_cold ff_cold
CV_LOADS := 100u 20m
CV_LOG = build/signoff/vismil.sim.cc_cv/spec/cc_cv/$(1)/run.log

# The loop runs are read for cc_bias_v alone, so their margin verdict is left to the sign-off,
# and the plot script fails if a log lacks the figure.
cv:
	mkdir -p build/cv
	@curves=""; \
	for corner in $(CV_CORNERS); do \
		signoff sim $(CONFIG) cc_cv --corner $$corner || exit 1; \
		cp $(call CV_LOG,$$corner) build/cv/$$corner.log || exit 1; \
		curve="$$corner=build/cv/$$corner.log"; \
		for load in $(CV_LOADS); do \
			signoff sim $(CONFIG) loop --corner $$corner --at iload=$$load --at esr=0 --at test=0 \
				--out build/cv/loop > /dev/null; \
			cp build/cv/loop/spec/loop/*/run.log build/cv/$${corner}_$$load.log || exit 1; \
			curve="$$curve,$$load:build/cv/$${corner}_$$load.log"; \
		done; \
		curves="$$curves $$curve"; \
	done; \
	$(PYTHON) doc/plot_cc_cv.py doc/cc_cv.png $$curves

# load step at tt for the datasheet
step:
	signoff sim $(CONFIG) load_step --corner tt --at esr=0
	$(PYTHON) doc/plot_load_step.py doc/load_step.png build/signoff/vismil.sim.load_step/spec/load_step/tt_esr_0.0/load_step.txt

plots: cv step

# phase margin from no external load to 20 mA, both modes, written to doc/loop_sweep.md
loop-sweep:
	$(PYTHON) benches/loop_sweep.py doc/loop_sweep.md

clean:
	rm -rf build
