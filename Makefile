PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES := ibias_ptat ibias_ctat_lin ibias_ctat_nl ibias_startup ibias_trim ibias_dac_bias ibias_dac
CELLS := $(filter $(LEAVES),$(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists typical generators test check clean

all: typical

netlists: $(NETLISTS)

# xschem exits 1 on a fresh HOME without this folder
build/%.spice: cells/%.sch | build
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build $<
	@test -s $@

build:
	mkdir -p build

BENCHES := function tc fs lin noise line settle iq trim startup loops

typical: netlists
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
	  signoff sim signoff/ibias.toml $$bench --corner tt --samples 0 > build/typical/$$bench.txt 2>&1 \
	    || { cat build/typical/$$bench.txt; exit 1; }; \
	  grep '^row ' build/typical/$$bench.txt; \
	done

# each generator's own supply sensitivity at -40 and 105 C, tt
generators: netlists
	$(PYTHON) benches/generators.py --process tt --temps=-40,105

test: netlists
	$(PYTHON) -m pytest -q tests

check: test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
