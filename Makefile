# Vismil build, simulation and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIG := signoff/vismil.toml
CORE_CONFIG := signoff/ldo_core.toml
LAYOUT := build/layout/ldo_core.gds
BENCHES := mismatch loop load_step dropout line quiescent function startup bias_startup noise logic
CORNER ?= tt

.PHONY: all layout sim test measure logic signoff pending cv step plots clean

all: build/rtl/vismil_ctrl.vvp build/rtl/startup_pair.vvp

build/rtl/vismil_ctrl.vvp: rtl/vismil_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# two controllers in one image, since ivlng runs one image per ngspice run
build/rtl/startup_pair.vvp: rtl/vismil_ctrl.sv benches/startup_pair.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s startup_pair -o $@ $^

# drawn core and its plan view (doc/ldo_core_layout.png is generated here and committed)
layout: $(LAYOUT)

$(LAYOUT): layout/ldo_core.py
	$(PYTHON) layout/ldo_core.py $@ --png doc/ldo_core_layout.png

# every bench at one corner, figures only
sim: all layout
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 2>&1 | { grep -v '^Not a sign-off' || true; } || exit 1; \
	done

measure:
	$(PYTHON) tests/measure/test_loop_margin.py

logic: all
	$(PYTHON) tests/logic/run.py

# the core's sign-off runs on one core, which keeps KLayout's DRC on one thread
SIGNOFF_BOTH = signoff run $(CONFIG) || status=1; signoff run -j 1 $(CORE_CONFIG) || status=1

signoff: all layout
	@status=0; $(SIGNOFF_BOTH); exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the pending list is printed whatever the verdict
test: all layout logic measure
	@status=0; $(SIGNOFF_BOTH); \
	$(MAKE) --no-print-directory pending; exit $$status

# C-V curve of the compensation capacitor at three corners, for the datasheet
CV_CORNERS := tt ss_cold ff_cold
CV_LOG = build/signoff/vismil.sim.cc_cv/spec/cc_cv/$(1)/run.log

cv: layout
	mkdir -p build/cv
	@for corner in $(CV_CORNERS); do \
		signoff sim $(CONFIG) cc_cv --corner $$corner || exit 1; \
		cp $(call CV_LOG,$$corner) build/cv/$$corner.log || exit 1; \
	done
	$(PYTHON) doc/plot_cc_cv.py doc/cc_cv.png $(foreach corner,$(CV_CORNERS),$(corner)=build/cv/$(corner).log)

# load step at tt for the datasheet
step: layout
	signoff sim $(CONFIG) load_step --corner tt --at esr=0
	$(PYTHON) doc/plot_load_step.py doc/load_step.png build/signoff/vismil.sim.load_step/spec/load_step/tt_esr_0.0/load_step.txt

plots: cv step

clean:
	rm -rf build
