# Vismil build, simulation and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIG := signoff/vismil.toml
CORE_CONFIG := signoff/ldo_core.toml
LAYOUT := build/layout/ldo_core.gds
BENCHES := mismatch loop load_step dropout line quiescent function startup bias_startup noise model logic flow
CORNER ?= tt

.PHONY: all layout sim test measure model-tests model spread logic flow flow-tests signoff pending electrical cv plots loop-sweep crossings netlists clean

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
	$(PYTHON) tests/measure/test_psrr.py
	$(PYTHON) tests/measure/test_plots.py
	$(PYTHON) tests/measure/test_datasheet_table.py

model-tests:
	$(PYTHON) tests/model/test_model.py

# the accuracy model at one corner
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# the model's spread against the transistor samples of the last sign-off run
spread:
	$(PYTHON) model/spread.py build/signoff/vismil

logic: all
	$(PYTHON) tests/logic/run.py

# the controller through ORFS on sky130hd, work area in build/flow
flow:
	$(PYTHON) flow/run.py

flow-tests:
	$(PYTHON) tests/flow/test_reports.py

# every configuration in signoff/, one after the other
# The core's runs on one core, which keeps KLayout's DRC on one thread.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_ALL = for config in $(CONFIGS); do \
		jobs=; [ $$config = $(CORE_CONFIG) ] && jobs="-j 1"; \
		signoff run $$jobs $$config || status=1; \
	done

signoff: all layout
	@status=0; $(SIGNOFF_ALL); exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# signoff tags mixed netlists as schematic, so we read which core each run simulated
# (the thermal bench simulates the bias and thermal blocks alone, with no core)
netlists:
	@files=$$(find build/signoff/vismil/spec build/signoff/crossings/spec -name cells.spice 2>/dev/null \
		| xargs -r grep -l '^\.subckt ldo_core '); \
	[ -n "$$files" ] || { echo "netlists: no simulated cells under build/signoff" >&2; exit 1; }; \
	missing=$$(grep -L '^\* ldo_core, extracted by Magic' $$files); \
	[ -z "$$missing" ] || { echo "netlists: ldo_core not extracted in" $$missing >&2; exit 1; }; \
	echo "netlists: ldo_core extracted in all $$(echo $$files | wc -w) runs of vismil and crossings"

# the pending list is printed whatever the verdict
test: all layout logic measure model-tests flow-tests
	@status=0; $(SIGNOFF_ALL); \
	$(MAKE) --no-print-directory netlists || status=1; \
	$(MAKE) --no-print-directory spread || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# the datasheet's electrical table from the last sign-off run, which RUN names
electrical:
	@test -n "$(RUN)" || { echo "make electrical RUN=\"NAME\" names the run in build/signoff/vismil" >&2; exit 1; }
	$(PYTHON) doc/datasheet_table.py doc/electrical.rst build/signoff/vismil "$(RUN)"

# C-V curve of the compensation capacitor at three corners, for the datasheet, with Cc's bias
# from the loop bench at 100 uA and 20 mA marked
CV_CORNERS := tt ss_cold ff_cold
CV_LOADS := 100u 20m

# C-V runs into folder $(1), stamped by $(2)
# The loop runs are read for cc_bias_v alone, so their margin verdict is left to the sign-off,
# and the plot script fails if a log lacks the figure.
define cv_runs
	mkdir -p $(1)
	@curves=""; \
	for corner in $(CV_CORNERS); do \
		signoff sim $(CONFIG) cc_cv --corner $$corner --out $(1)/cc_cv || exit 1; \
		cp $(1)/cc_cv/spec/cc_cv/$$corner/run.log $(1)/$$corner.log || exit 1; \
		curve="$$corner=$(1)/$$corner.log"; \
		for load in $(CV_LOADS); do \
			signoff sim $(CONFIG) loop --corner $$corner --at iload=$$load --at esr=0 --at test=0 \
				--out $(1)/loop > /dev/null; \
			cp $(1)/loop/spec/loop/*/run.log $(1)/$${corner}_$$load.log || exit 1; \
			curve="$$curve,$$load:$(1)/$${corner}_$$load.log"; \
		done; \
		curves="$$curves $$curve"; \
	done; \
	$(PYTHON) doc/plot_cc_cv.py doc/cc_cv.png $(2) $$curves
endef

cv: layout
	rm -rf build/cv
	$(PYTHON) doc/plot_run.py stamp build/cv/run.txt make cv
	$(call cv_runs,build/cv,build/cv/run.txt)

# The datasheet curves, all from one run that build/plots/run.txt names. The stamp is taken
# before any picture is rewritten, so that the committed ones do not mark the tree dirty.
# A missed row stops the target, and so does a plot script that finds an input missing.
PLOTS := build/plots
PLOT_STAMP := $(PLOTS)/run.txt
PLOT_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
PLOT_LOADS := 0,10u,20u,50u,100u,300u,1m,3m,10m,20m
PLOT_SIM := signoff sim -j 3 $(CONFIG)
PLOT_SUMMARY := | tee -a $(PLOTS)/summary.txt

plots: all
	rm -rf $(PLOTS)
	$(PYTHON) doc/plot_run.py stamp $(PLOT_STAMP) make plots
	@# the drawn core and its plan view, drawn again from the source
	$(MAKE) --no-print-directory -B layout
	$(call cv_runs,$(PLOTS)/cv,$(PLOT_STAMP))

	@# load step and release at tt, on the extracted core and on its schematic
	$(PLOT_SIM) load_step --corner tt --at esr=0 --out $(PLOTS)/load_step
	$(PLOT_SIM) load_release --corner tt --at esr=0 --at ilight=20m --at iheavy=100u --out $(PLOTS)/load_release
	$(PLOT_SIM) load_step --schematic --corner tt --at esr=0 --out $(PLOTS)/load_step_schematic
	$(PLOT_SIM) load_release --schematic --corner tt --at esr=0 --at ilight=20m --at iheavy=100u \
		--out $(PLOTS)/load_release_schematic
	$(PYTHON) doc/plot_load_step.py doc/load_step.png $(PLOT_STAMP) $(PLOTS)/load_step $(PLOTS)/load_release \
		$(PLOTS)/load_step_schematic $(PLOTS)/load_release_schematic $(PLOT_SUMMARY)

	@# phase margin from no external load to full load, normal mode
	$(PLOT_SIM) loop_load --corner $(PLOT_CORNERS) --at iload=$(PLOT_LOADS) --at esr=0,0.3 --at test=0 \
		--out $(PLOTS)/loop > $(PLOTS)/loop.out
	$(PYTHON) doc/plot_phase_margin.py doc/phase_margin.png $(PLOT_STAMP) $(PLOTS)/loop $(PLOT_CORNERS) \
		$(PLOT_SUMMARY)

	@# dropout at 20 mA
	$(PLOT_SIM) dropout --corner $(PLOT_CORNERS) --out $(PLOTS)/dropout
	$(PYTHON) doc/plot_dropout.py doc/dropout.png $(PLOT_STAMP) $(PLOTS)/dropout $(PLOT_CORNERS) $(PLOT_SUMMARY)

	@# supply rejection, tt drawn as lines and the other corners as a band
	$(PLOT_SIM) psrr --corner $(PLOT_CORNERS) --at iload=100u,20m --out $(PLOTS)/psrr
	$(PYTHON) doc/plot_psrr.py doc/psrr.png $(PLOT_STAMP) $(PLOTS)/psrr $(PLOT_CORNERS) $(PLOT_SUMMARY)

	@# output noise at tt, and start-up at tt on both netlists of the core
	$(PLOT_SIM) noise --corner tt --at iload=100u,20m --out $(PLOTS)/noise
	$(PYTHON) doc/plot_noise.py doc/noise.png $(PLOT_STAMP) $(PLOTS)/noise tt $(PLOT_SUMMARY)
	$(PLOT_SIM) startup --corner tt --at iload=100u,20m --out $(PLOTS)/startup
	$(PLOT_SIM) startup --schematic --corner tt --at iload=100u,20m --out $(PLOTS)/startup_schematic
	$(PYTHON) doc/plot_startup.py doc/startup.png $(PLOT_STAMP) $(PLOTS)/startup tt $(PLOTS)/startup_schematic \
		$(PLOT_SUMMARY)

	@# current limit and foldback at every corner
	$(PLOT_SIM) limit --corner $(PLOT_CORNERS) --out $(PLOTS)/limit
	$(PYTHON) doc/plot_foldback.py doc/foldback.png $(PLOT_STAMP) $(PLOTS)/limit $(PLOT_CORNERS) $(PLOT_SUMMARY)

	@# overload held near 1 V, 0.5 V and 0 V at tt, then released
	$(PLOT_SIM) overload --corner tt --at rover=18,10,1 --at esr=0 --out $(PLOTS)/overload
	$(PYTHON) doc/plot_overload.py doc/overload.png $(PLOT_STAMP) $(PLOTS)/overload tt $(PLOT_SUMMARY)

	@# start-up at tt into a 20 mA constant-current load
	$(PLOT_SIM) startup_cc --corner tt --at constant=1 --at iload=20m --out $(PLOTS)/startup_cc
	$(PYTHON) doc/plot_startup.py --bench startup_cc doc/startup_cc.png $(PLOT_STAMP) $(PLOTS)/startup_cc tt \
		$(PLOT_SUMMARY)

	@# VOUT over the mismatch samples at every corner, with the model's distribution
	$(PLOT_SIM) mismatch model --corner $(PLOT_CORNERS) --out $(PLOTS)/spread > $(PLOTS)/spread.out
	$(PYTHON) doc/plot_vout_spread.py doc/vout_spread.png $(PLOT_STAMP) $(PLOTS)/spread

# phase margin from no external load to 20 mA, both modes, written to doc/loop_sweep.md
loop-sweep: layout
	$(PYTHON) benches/loop_sweep.py doc/loop_sweep.md

# Crossing corners, outside CI: each block's shortest bench once at every crossing,
# then the fs corners at 85 C again on the first cut, whose input pair had its bulk on the tail.
# A failing row does not stop the target, since the record keeps failures.
CROSSINGS := build/crossings
FIRST_CUT := 8136658
CROSSING_SIM := signoff sim -j 3
CROSSING_CORNERS = $(shell $(PYTHON) doc/crossings.py names all)
FS_HOT_CORNERS = $(shell $(PYTHON) doc/crossings.py names fs_hot)

crossings: all
	rm -rf $(CROSSINGS)
	mkdir -p $(CROSSINGS)/head $(CROSSINGS)/before $(CROSSINGS)/first_cut
	$(PYTHON) doc/crossings.py stamp $(CROSSINGS)/run.json
	$(PYTHON) doc/crossings.py config all signoff/vismil.toml $(CROSSINGS)/corners.toml

	@# every block at every crossing
	-$(CROSSING_SIM) --samples 0 --out $(CROSSINGS)/head/blocks $(CROSSINGS)/corners.toml \
		bias_startup load_step dropout quiescent --corner $(CROSSING_CORNERS) 2>&1 | tee $(CROSSINGS)/head/blocks.out
	-$(CROSSING_SIM) --samples 0 --out $(CROSSINGS)/head/loop $(CROSSINGS)/corners.toml \
		loop --corner $(CROSSING_CORNERS) --at iload=100u,20m 2>&1 | tee $(CROSSINGS)/head/loop.out
	-$(CROSSING_SIM) --samples 0 --out $(CROSSINGS)/head/switches $(CROSSINGS)/corners.toml \
		mismatch --corner $(CROSSING_CORNERS) --at iload=1m,0 2>&1 | tee $(CROSSINGS)/head/switches.out
	-$(CROSSING_SIM) --samples 0 --out $(CROSSINGS)/head/startup $(CROSSINGS)/corners.toml \
		startup --corner $(CROSSING_CORNERS) --at iload=100u,20m 2>&1 | tee $(CROSSINGS)/head/startup.out
	-$(CROSSING_SIM) --samples 0 --out $(CROSSINGS)/head/limit $(CROSSINGS)/corners.toml \
		limit --corner $(CROSSING_CORNERS) 2>&1 | tee $(CROSSINGS)/head/limit.out

	@# fs at 85 C on this commit
	-$(CROSSING_SIM) --samples 0 --out $(CROSSINGS)/head/fs_hot_dynamics $(CROSSINGS)/corners.toml \
		load_step loop --corner $(FS_HOT_CORNERS) 2>&1 | tee $(CROSSINGS)/head/fs_hot_dynamics.out
	-$(CROSSING_SIM) --samples 30 --out $(CROSSINGS)/head/fs_hot_mismatch $(CROSSINGS)/corners.toml \
		mismatch --corner $(FS_HOT_CORNERS) --at iload=1m,20m 2>&1 | tee $(CROSSINGS)/head/fs_hot_mismatch.out

	@# fs at 85 C on the first cut, from its own tree
	git archive $(FIRST_CUT) | tar -x -C $(CROSSINGS)/first_cut
	$(PYTHON) doc/crossings.py config fs_hot signoff/vismil.toml $(CROSSINGS)/first_cut/build/fs_hot.toml
	-cd $(CROSSINGS)/first_cut && $(CROSSING_SIM) --samples 0 --out ../before/fs_hot_dynamics build/fs_hot.toml \
		load_step loop --corner $(FS_HOT_CORNERS) 2>&1 | tee ../before/fs_hot_dynamics.out
	-cd $(CROSSINGS)/first_cut && $(CROSSING_SIM) --samples 30 --out ../before/fs_hot_mismatch build/fs_hot.toml \
		mismatch --corner $(FS_HOT_CORNERS) --at iload=1m,20m 2>&1 | tee ../before/fs_hot_mismatch.out

	$(PYTHON) doc/crossings.py report $(CROSSINGS) doc/crossings.rst

clean:
	rm -rf build
