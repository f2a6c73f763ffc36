SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES := ibias_ptat ibias_ctat_lin ibias_ctat_nl ibias_startup ibias_trim ibias_dac_bias ibias_dac
CELLS := $(filter $(LEAVES),$(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/%.spice)
CORE_LEAVES := ibias_ptat ibias_ctat_lin ibias_ctat_nl ibias_startup ibias_trim

.PHONY: all netlists layout typical generators test check clean lin-sweep trim-mismatch crossing-yield crossings mc curves

all: typical

netlists: $(NETLISTS) build/ibias_core.spice

# the core's schematic netlist: its five leaves, then the hand-written level that joins them
build/ibias_core.spice: $(CORE_LEAVES:%=build/%.spice) spice/ibias_core.spice
	cat $^ > $@

# xschem exits 1 on a fresh HOME without this folder
build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build $<
	@test -s $@

build:
	mkdir -p build

# THE DRAWN CORE
# Magic exits 0 after a Tcl error, so the log is searched and the GDS must be new.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/ibias_core.gds

build/layout/ibias_core.gds: layout/ibias_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ibias_core.tcl > build/layout/magic.log 2>&1
	@! grep -n "Error" build/layout/magic.log
	@test -s $@

doc/ibias_core_layout.png: build/layout/ibias_core.gds doc/plot_layout.py
	$(PYTHON_KLAYOUT) doc/plot_layout.py $< $@

BENCHES := function tc fs lin noise line settle iq trim startup loops

typical: netlists layout
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
	  signoff sim signoff/ibias.toml $$bench --corner tt --samples 0 > build/typical/$$bench.txt 2>&1 \
	    || { cat build/typical/$$bench.txt; exit 1; }; \
	  grep '^row ' build/typical/$$bench.txt; \
	done

test: netlists
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the core's DRC, LVS and extraction run on one
# core each. Each log is printed whole once its run has ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: test layout
	@mkdir -p build/check
	@pids=(); for config in $(CONFIGS); do \
	  signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status

# RECORDED RUNS OUTSIDE CI
# Each leaves signoff's spec/table.md and spec/values.csv under build/, and the console output
# beside them; doc/crossings.md, doc/trim_mismatch.md and the design notes quote them.
CORNER ?= tt
CROSSINGS := ss_cold,ff_hot_low_supply,ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_cold,ff_rc_high_hot
comma := ,
space := $(subst ,, )
SHEET_CROSSINGS := $(subst $(space),$(comma),$(foreach process,tt ss ff,$(foreach sheet,xhigh_low xhigh_high apart_low apart_high,$(process)_$(sheet))))
RECORDS := signoff sim benches/records.toml
JOBS ?=
# Each record names the commit of its run, taken before the run starts. Without git the recipe
# stops there rather than write a record that names no commit.
COMMIT := commit=$$($(PYTHON) doc/record_commit.py) || exit 1

lin-sweep: netlists layout
	$(RECORDS) lin -D lin=lin_sweep --corner $(CORNER) --samples 0 --out build/lin_sweep \
	  | tee build/lin_sweep.txt

# mismatch moves no wiring, so the trim search over 40 samples runs on the schematic
trim-mismatch: netlists
	$(COMMIT); \
	$(RECORDS) trim_mismatch --corner ss_cold,ff_hot --samples 20 --schematic $(JOBS) --out build/trim_mismatch \
	  | tee build/trim_mismatch.txt; status=$$?; \
	$(PYTHON) doc/trim_mismatch_table.py --commit "$$commit" build/trim_mismatch > doc/trim_mismatch.md \
	  || status=1; exit $$status

# Mismatch moves no wiring, so the lin deck runs on the schematic. The model reads every sample,
# even one that misses a limit, and the target fails after it.
mc: netlists
	$(COMMIT); \
	$(RECORDS) lin --corner tt,ss_cold,ff_hot --samples 20 --schematic $(JOBS) --out build/mc/lin \
	  | tee build/mc_lin.txt; status=$$?; \
	$(PYTHON) model/montecarlo.py build/mc/lin --out build/mc/model.json || status=1; \
	$(PYTHON) doc/monte_carlo_table.py --commit "$$commit" build/mc/model.json doc/monte_carlo.md \
	  || status=1; exit $$status

# the trim search over mismatch at the crossings that differ at 27 C, where the trim is made
YIELD_CROSSINGS := ss_rc_low_hot,ff_rc_high_hot,ff_hot_low_supply

crossing-yield: netlists
	$(COMMIT); \
	$(RECORDS) trim_mismatch --corner $(YIELD_CROSSINGS) --samples 20 --schematic $(JOBS) --out build/crossing_yield \
	  | tee build/crossing_yield.txt; status=$$?; \
	$(PYTHON) doc/trim_mismatch_table.py --target=crossing-yield --commit "$$commit" build/crossing_yield \
	  > doc/crossing_yield.md || status=1; exit $$status

# the second sweep runs even when a case of the first misses, and the target fails after both
crossings: netlists layout
	$(RECORDS) startup trim loops fs --corner $(CROSSINGS) --samples 0 $(JOBS) --out build/crossings \
	  | tee build/crossings.txt; status=$$?; \
	$(RECORDS) tc fs --corner $(SHEET_CROSSINGS) --samples 0 $(JOBS) --out build/crossings_ratio \
	  | tee build/crossings_ratio.txt || status=1; exit $$status

# each generator's own supply sensitivity at -40 and 105 C on the extracted core
generators: netlists layout
	$(RECORDS) generators --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/generators \
	  | tee build/generators.txt

# the datasheet's curves on the extracted core, plotted into doc/ with doc/curves.md
curves: netlists layout
	$(RECORDS) curves --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/curves | tee build/curves.txt
	$(PYTHON) doc/plot_curves.py build/curves doc

clean:
	rm -rf build
