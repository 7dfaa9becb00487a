# GUIDOR build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst cells/%.py,%,$(wildcard cells/gd_*.py))
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlists schematics benches pytest signoff test clean
.DELETE_ON_ERROR:

BENCHES := ratio match loops startup supply baseline step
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
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
