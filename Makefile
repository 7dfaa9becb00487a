# GUIDOR build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst cells/%.py,%,$(wildcard cells/gd_*.py))
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlists schematics benches pytest signoff test crossings clean
.DELETE_ON_ERROR:

BENCHES := ratio match loops startup supply baseline step rails
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: netlists benches

schematics: $(SCHEMATICS)
netlists: $(NETLISTS) spice/gd_baseline.sp

# type out the baseline's regular array
spice/gd_baseline.sp: tools/mkbaseline.py
	python3 tools/mkbaseline.py $@

# generate each schematic from its device list
xschem/%.sch: cells/%.py cells/sink_parts.py tools/mksch.py
	python3 tools/mksch.py $< $@

# netlist each schematic as a subcircuit
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# run every bench once at typical, printing its figures
benches: netlists
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/guidor.toml $$bench --corner tt || exit 1; \
	done

pytest:
	python3 -m pytest -q tests

# the whole sign-off on every configuration
signoff: netlists
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

# the shortest benches at the crossings of the ranges, outside CI, recorded with failures
CROSSING_CORNERS := slow_hot fast_cold fast_hot_low slow_cold_high slow_passives_fast fast_passives_slow
CROSSING_BENCHES := ratio loops startup
crossings: netlists
	@mkdir -p runs
	@{ echo "# Written by make crossings on $$(date -u +%Y-%m-%d); rows as signoff sim prints them"; \
	  for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	      echo "## $$bench at $$corner"; \
	      signoff sim crossings/guidor_crossings.toml $$bench --corner $$corner 2>&1 | grep -E '^row |exited|not measured'; \
	    done; \
	  done; } | tee runs/crossings.txt

clean:
	rm -rf build
