# AROW: 16 x 16 register file, two read ports, one write port, IHP SG13G2.
# `make demo` simulates the macro at the typical corner writing and reading words and draws
# one read; `make test` runs the project's sign-off (only SIGNOFF PASS is signed off).

PY      ?= python3
VENV    := build/venv
VPY     := $(VENV)/bin/python
CONFIG  := signoff/arow.toml
CORNER  ?= tt
BENCH   ?= boost

.PHONY: all setup macro benches check-generated demo plots sim test crossings clean unit layout \
	model model-mc model-plot timing datasheet-plots \
	selftest flow cosim bounce-twin

all: demo

# Python packages the project imports (plots; the model later): a venv of its own.
$(VPY):
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q numpy scipy matplotlib

setup: $(VPY)

# Generated netlists and decks, from their generators.
macro:
	$(PY) macro/gen_macro.py

benches:
	$(PY) benches/gen_benches.py

check-generated:
	$(PY) macro/gen_macro.py --check
	$(PY) benches/gen_benches.py --check

# One bench at one corner while designing: make sim BENCH=boost CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The demo: the readpath bench writes words 0 and 1 and reads them back on both ports at
# the typical corner; build/demo/read.png shows one read (CLK, RWL, LBL, GBL, Q).
# A missed row makes signoff sim exit non-zero; the demo goes on to draw the read, and the
# plot fails if the run left no waveform.
demo: $(VPY) layout
	-signoff sim $(CONFIG) readpath --corner tt
	mkdir -p build/demo
	$(VPY) doc/plot_read.py build/signoff/arow.sim.readpath/spec/readpath/tt/readpath.dat build/demo/read.png

# The committed plot of one read, doc/plots/read.png, from the same run
plots: demo
	cp build/demo/read.png doc/plots/read.png

# The project's sign-off, after the unit tests of the measurement scripts: every configuration
# in signoff/ (the macro's rows at every corner they name, and the drawn segment's DRC, LVS and extracted rows), each with its own verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: unit layout
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

# Unit tests of the benches' own scripts (schedules, post scripts, hvcheck): synthetic
# waveforms and netlists only, no simulator, no network.
unit:
	python3 -m unittest discover -s tests/unit -v

# The crossings of the specification's ranges, outside CI: each block's shortest bench at
# every corner of crossings/arow_crossings.toml, recorded in doc/crossings.md.
XBENCHES := write droop leak boost readpath
crossings: layout
	mkdir -p build/crossings
	git diff --quiet HEAD -- cells macro benches layout signoff crossings || { echo "crossings: commit the design first"; exit 1; }
	git rev-parse --short HEAD > build/crossings/commit
	for b in $(XBENCHES); do signoff sim crossings/arow_crossings.toml $$b > build/crossings/$$b.log 2>&1; done
	$(PY) crossings/report.py build/crossings crossings/arow_crossings.toml doc/crossings.md

# The drawn segment rf_core (IHP PCells through KLayout): build/layout/rf_core.gds
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/rf_core.py

# The read-path model (model/) at one corner: characterises the extracted rf_core, integrates
# the model's node equations against the simulated read, estimates the false-read rate.
# It imports numpy and scipy (Debian: python3-numpy python3-scipy).
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1

# The committed plot of the model's read against the simulated one at tt
model-plot: $(VPY) model
	$(VPY) model/plot_model.py build/signoff/arow.sim.model/spec/model/$(CORNER) doc/plots/model_read.png

# The long Monte Carlo of the noise margin at the five corners, on the inputs that the bench
# model characterises there (each corner's figures kept in build/model-mc/CORNER.figures): the
# false reads counted, their count bound at 95 % and the trip's margin in sigma, in
# build/model-mc/table.md; doc/model.md records its table with the seed.
MC_CORNERS := tt ss_hot ss_cold sf_hot ff_hot
MC_SAMPLES ?= 1e8
MC_SEED    ?= 1
model-mc: layout
	mkdir -p build/model-mc
	for c in $(MC_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$c -j 1 > build/model-mc/$$c.log 2>&1 || exit 1; \
	  cp build/signoff/arow.sim.model/spec/model/$$c/model_mc.json build/model-mc/$$c.json || exit 1; \
	  cp build/signoff/arow.sim.model/spec/model/$$c/command.log build/model-mc/$$c.figures || exit 1; \
	done
	$(PY) model/mc.py $(foreach c,$(MC_CORNERS),build/model-mc/$(c).json) \
	  --samples $(MC_SAMPLES) --seed $(MC_SEED) | tee build/model-mc/table.md

# The March C- self-test engine: its Icarus bench around the macro's behavioural model
# (build/selftest), and the kit's stock OpenROAD flow with its timing (build/flow)
selftest:
	bash rtl/tb/run_selftest.sh

flow:
	bash flow/run_flow.sh

# The engine in Icarus through ngspice's d_cosim on the transistor macro at tt, a March C- over
# words 0 to 3 (build/cosim; about 25 minutes on one core, outside CI)
cosim:
	$(PY) rtl/cosim/run_cosim.py

# AROW's column and its all-sg13_lv, unboosted twin under the same rail bounce, outside CI: the
# bounce bench (AROW's deck) and the twin's deck that bounce_twin/gen_deck.py derives from it,
# at BT_CORNERS, the nominal run and BT_SAMPLES mismatch samples each (signoff's fixed seeds),
# under bounce_twin/arow_bounce_twin.toml; the table goes to build/bounce-twin/table.md.
# BT_SIDES=bounce_twin runs the twin alone (AROW's rows then read "not run"). About 10
# core-minutes for both sides (AROW's runs 1.2 min each, the twin's 0.5), BT_JOBS cores.
BT         := build/bounce-twin
BT_CONFIG  := bounce_twin/arow_bounce_twin.toml
BT_SIDES   ?= bounce bounce_twin
BT_CORNERS ?= sf_hot ff_hot
BT_SAMPLES ?= 2
BT_JOBS    ?= 2
bounce-twin: layout
	git diff --quiet HEAD -- cells macro benches layout bounce_twin || { echo "bounce-twin: commit the design first"; exit 1; }
	$(PY) bounce_twin/gen_deck.py
	rm -rf $(BT)/runs $(BT)/table.md
	for s in $(BT_SIDES); do for c in $(BT_CORNERS); do \
	  echo "== $$s $$c"; \
	  signoff sim $(BT_CONFIG) $$s --corner $$c -j $(BT_JOBS) --samples $(BT_SAMPLES) --out $(BT)/runs/$${s}_$$c \
	    > $(BT)/runs_$${s}_$$c.log 2>&1; tail -4 $(BT)/runs_$${s}_$$c.log; \
	done; done
	$(PY) bounce_twin/report.py $(BT)/runs --sides $(BT_SIDES) --corners $(BT_CORNERS) \
	  --samples $(BT_SAMPLES) --commit $$(git rev-parse --short HEAD) > $(BT)/table.md
	cat $(BT)/table.md

# Setup and hold of the input classes at the pins, outside CI: bisection of the data edge
# against CLK on the input path alone (benches/timing_pins.sp), at three corners; the table
# goes to build/timing/timing.md.
TIMING_CORNERS := tt ss_hot ff_hot
timing:
	mkdir -p build/timing
	$(PY) doc/timing.py build/timing $(TIMING_CORNERS) --steps 8

# The datasheet's curves: each bench runs once a corner into build/signoff/ds_BENCH_CORNER
# (skipped when that run's values.csv is there), the plots go to build/plots, then to doc/plots.
# A missed row makes signoff sim exit non-zero; the curves are drawn all the same, and a plot
# fails if its run left no figures or waveform.
DS := build/signoff/ds
DS_SIM = signoff sim $(CONFIG) $(1) --corner $(2) -j 1 --out $(DS)_$(1)_$(2) $(3)
DS_BOUNCE_SAMPLES ?= 5
$(DS)_readpath_%/spec/values.csv: | layout
	-$(call DS_SIM,readpath,$*)
$(DS)_boost_%/spec/values.csv:
	-$(call DS_SIM,boost,$*,--samples 0)
$(DS)_droop_%/spec/values.csv: | layout
	-$(call DS_SIM,droop,$*)
$(DS)_bounce_%/spec/values.csv: | layout
	-$(call DS_SIM,bounce,$*,--samples $(DS_BOUNCE_SAMPLES))
FIVE := tt ss_hot ss_cold sf_hot ff_hot
datasheet-plots: $(VPY) layout $(foreach c,$(FIVE),$(DS)_readpath_$(c)/spec/values.csv $(DS)_bounce_$(c)/spec/values.csv) \
		$(DS)_boost_tt/spec/values.csv $(DS)_droop_ff_hot/spec/values.csv
	mkdir -p build/plots
	$(VPY) doc/plot_read.py $(DS)_readpath_ss_cold/spec/readpath/ss_cold/readpath.dat build/plots/read_ss_cold.png ss_cold
	$(VPY) doc/plot_datasheet.py access build/plots/read_access.png $(foreach c,$(FIVE),$(DS)_readpath_$(c)/spec/values.csv)
	$(VPY) doc/plot_wave.py $(DS)_boost_tt/spec/boost/tt build/plots/boost_tt build/plots/boost.dat \
	  'v(vdd)' 'v(rs)' 'v(rwl05)' 'v(rwl1)' 'v(rwl2)'
	$(VPY) doc/plot_datasheet.py boost build/plots/boost.png build/plots/boost.dat
	$(VPY) doc/plot_wave.py $(DS)_droop_ff_hot/spec/droop/ff_hot build/plots/droop_ff_hot build/plots/droop.dat \
	  'v(vdd)' 'v(lbla)' 'v(pchlb)' 'v(rwla0)'
	$(VPY) doc/plot_datasheet.py droop build/plots/droop.png build/plots/droop.dat
	$(VPY) doc/plot_datasheet.py nand build/plots/nand_margin.png $(foreach c,$(FIVE),$(DS)_bounce_$(c)/spec/values.csv)
	KLAYOUT_PATH=$(KIT_KLAYOUT) RF_CORE_PNG=build/plots/rf_core_layout_full.png klayout -zz -r layout/plot_layout.py
	$(VPY) doc/plot_datasheet.py shrink build/plots/rf_core_layout.png build/plots/rf_core_layout_full.png
	cp build/plots/read_ss_cold.png build/plots/read_access.png build/plots/boost.png \
	  build/plots/droop.png build/plots/nand_margin.png build/plots/rf_core_layout.png doc/plots/

clean:
	rm -rf build
