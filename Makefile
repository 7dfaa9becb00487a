# GUIDOR build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/gd_*.sch))
NETLISTS := $(CELLS:%=build/spice/%.spice)
DRAWN := gd_array gd_up gd_ref gd_down gd_div1 gd_div2 gd_div3 gd_start
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
LAYOUT_MODULES := $(filter-out $(DRAWN:%=layout/%.py) layout/rules.py layout/picture.py,$(wildcard layout/*.py))
JOBS ?= $(shell nproc)

# Run every script through the project's own environment, and put it first on PATH for signoff, whose
# benches call python3 by name.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
PYTHON_PACKAGES := $(VENV)/packages.stamp
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff
PICTURES := $(DRAWN:%=doc/%_layout.png)
SCHEMATIC_PICTURES := $(CELLS:%=doc/schematics/%.png)

.PHONY: all packages netlists model model-map layout pictures schematic-pictures plots benches pytest signoff test crossings loop-injection clean
.DELETE_ON_ERROR:

BENCHES := ratio match loops startup enable reference_late reference_gap supply baseline \
  step sink_switch starve short overload source_switch rails noise catch_leak
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: packages netlists layout model benches

# install the Python packages that the scripts import, pinned, in a virtual environment
packages: $(PYTHON_PACKAGES)
$(PYTHON_PACKAGES): requirements.txt
	@mkdir -p build
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS) spice/gd_baseline.sp

# type out the baseline's regular array
spice/gd_baseline.sp: tools/mkbaseline.py | $(PYTHON_PACKAGES)
	$(PYTHON) tools/mkbaseline.py $@

# netlist each schematic as a subcircuit
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# compile the Verilog-A model
model: build/model/guidor.osdi
build/model/guidor.osdi: model/guidor.va
	@mkdir -p build/model
	openvaf $< -o $@

# draw each cell with the kit's devices; the kit's PCell library writes and removes fixed files under
# /tmp and in its own folder as it loads, so two drawings at once on the machine, from this tree or a
# copy of it, collide: they take turns on one lock under /tmp
PCELL_LOCK := /tmp/ihp-sg13g2-pcell.lock
layout: $(LAYOUTS)
build/gds/%.gds: layout/%.py $(LAYOUT_MODULES) $(PYTHON_PACKAGES)
	@mkdir -p build/gds
	flock $(PCELL_LOCK) $(PYTHON) layout/$*.py $@

# picture of each drawn cell
pictures: $(PICTURES)
doc/%_layout.png: build/gds/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# picture of each schematic, through SVG (rsvg-convert is in Debian's librsvg2-bin)
schematic-pictures: $(SCHEMATIC_PICTURES)
doc/schematics/%.png: xschem/%.sch
	@mkdir -p build/svg doc/schematics $(HOME)/.xschem
	xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --svg --plotfile $(CURDIR)/build/svg/$*.svg $<
	rsvg-convert -w 1200 -b white build/svg/$*.svg -o $@

# the datasheet's curves from the last sign-off run of the whole circuit
plots: $(PYTHON_PACKAGES)
	$(PYTHON) scripts/plots.py build/signoff/guidor/spec --model-map runs/model_map.txt --out doc/plots

# run every bench once at typical on the machine's cores, each bench's figures on its own line
benches: netlists layout model $(PYTHON_PACKAGES)
	$(SIGNOFF) sim signoff/guidor.toml $(BENCHES) --corner tt -j $(JOBS)

pytest: $(PYTHON_PACKAGES)
	$(PYTHON) -m pytest -q tests

# The whole sign-off on every configuration. The whole circuit's run takes most of the time and keeps
# every core busy, so it runs in the background while the block configurations run one after another on
# two cores, and its report is printed once it has ended, apart from theirs.
WHOLE_CONFIG := signoff/guidor.toml
BLOCK_CONFIGS := $(filter-out $(WHOLE_CONFIG),$(CONFIGS))
signoff: netlists layout model $(PYTHON_PACKAGES)
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@mkdir -p build/logs
	@status=0; times=""; \
	echo "== signoff run $(WHOLE_CONFIG) started in the background, its report follows the blocks'"; \
	whole_start=$$(date +%s); \
	$(SIGNOFF) run $(WHOLE_CONFIG) > build/logs/signoff-whole.log 2>&1 & whole=$$!; \
	for config in $(BLOCK_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config -j 2 || status=1; \
	  seconds=$$(($$(date +%s) - start)); \
	  times="$$times$$(printf '%-26s %4d min %2d s' $$config $$((seconds / 60)) $$((seconds % 60)))\n"; \
	done; \
	wait $$whole || status=1; \
	seconds=$$(($$(date +%s) - whole_start)); \
	times="$$times$$(printf '%-26s %4d min %2d s' $(WHOLE_CONFIG) $$((seconds / 60)) $$((seconds % 60)))\n"; \
	echo "== signoff run $(WHOLE_CONFIG)"; cat build/logs/signoff-whole.log; \
	echo "== time of each configuration"; printf "$$times"; \
	exit $$status

test: pytest signoff

# the shortest benches at the crossings of the ranges, outside CI, recorded with failures
CROSSING_CORNERS := slow_hot fast_cold fast_hot_low slow_cold_high slow_passives_fast fast_passives_slow
CROSSING_BENCHES := ratio loops startup enable reference_late reference_gap
crossings: netlists layout model $(PYTHON_PACKAGES)
	@mkdir -p runs
	@{ echo "# Written by make crossings on $$(date -u +%Y-%m-%d); rows as signoff sim prints them"; \
	  for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	      echo "## $$bench at $$corner"; \
	      $(SIGNOFF) sim crossings/guidor_crossings.toml $$bench --corner $$corner 2>&1 | grep -E '^row |exited|not measured'; \
	    done; \
	  done; } | tee runs/crossings.txt

# The 2.5 uA loop and the up loop by voltage injection at fast with the mirror-drain wire at its estimate and
# at three times it, and the 2.5 uA mirror device's drain current to its pin, outside CI, recorded with failures.
INJECTION_RECORD ?= runs/loop_injection.txt
loop-injection: netlists layout model $(PYTHON_PACKAGES)
	@mkdir -p runs
	@{ echo "# Written by make loop-injection on $$(date -u +%Y-%m-%d); every leaf extracted, fast corner, bench voltages mid-window"; \
	  for bench in injection_estimate injection_upper transfer; do \
	    echo "## $$bench"; \
	    $(SIGNOFF) sim crossings/guidor_injection.toml $$bench --corner fast 2>&1 | grep -E '^(injection|transfer)|^row|exited|FAIL'; \
	  done; \
	  echo "## gd_div3's compensation capacitor as extracted"; \
	  grep -i cap_cmim build/signoff/guidor.sim.transfer/netlists/gd_div3.spice; \
	} | tee $(INJECTION_RECORD)

# the model fitted at each corner, run over the supply and temperature range, outside CI, recorded with failures
MODEL_CORNERS := tt slow fast
model-map: model netlists layout $(PYTHON_PACKAGES)
	@mkdir -p runs
	@{ echo "# Written by make model-map on $$(date -u +%Y-%m-%d); every map figure is the Verilog-A model's, at the parameters that the model bench fitted at each corner"; \
	  echo "## model bench at every corner (the fit, and the model against the transistors)"; \
	  $(SIGNOFF) sim signoff/guidor.toml model 2>&1 | grep -E '^model |^row |exited|not measured|FAIL'; \
	  $(PYTHON) scripts/model_map.py $(foreach corner,$(MODEL_CORNERS),$(corner)=build/signoff/guidor.sim.model/spec/model/$(corner)/guidor_fit.model) 2>&1; \
	} | tee runs/model_map.txt

clean:
	rm -rf build
