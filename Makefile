PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODULATOR := $(PYTHON) model/modulator.py
STREAMS := build/streams/tone20k.txt build/streams/tone1k.txt build/streams/step.txt \
           build/streams/code24.txt build/streams/wake.txt

.PHONY: all setup streams rtl layout tone check test signoff plots clean

all: tone

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# STREAMS
streams: $(STREAMS)

build/streams:
	mkdir -p $@

build/streams/tone20k.txt: model/modulator.py Makefile | build/streams
	$(MODULATOR) --tone 0 20e3 --cycles 110 --out $@

build/streams/tone1k.txt: model/modulator.py Makefile | build/streams
	$(MODULATOR) --tone 0 1e3 --cycles 30 --out $@

# The step waits 20 clocks for the chain to finish starting at ss_hot. Code 26 reaches the units
# at 9.13 us for the droop.
build/streams/step.txt: model/modulator.py Makefile | build/streams
	$(MODULATOR) --levels 0 20 30 36 26 1 --cycles 62 --out $@

build/streams/code24.txt: model/modulator.py Makefile | build/streams
	$(MODULATOR) --code 24 --cycles 22 --out $@

# Code 16 reaches the units at 9.37 us, as soon as the wake bench's settled window allows.
build/streams/wake.txt: model/modulator.py Makefile | build/streams
	$(MODULATOR) --levels 15 57 16 1 --cycles 72 --out $@

# SEQUENCER
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER := build/sequencer/sequencer.vvp build/sequencer/sequencer_syn.sp

rtl: $(SEQUENCER)

build/sequencer/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/sequencer
	iverilog -g2012 -s sequencer -o $@ rtl/sequencer.sv \
	  $(KIT_CELLS)/verilog/sg13g2_stdcell.v $(KIT_CELLS)/verilog/sg13g2_udp.v

build/sequencer/sequencer_syn.json: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p build/sequencer
	yosys -q -c rtl/synth.tcl -l build/sequencer/synth.log

build/sequencer/sequencer_syn.sp: build/sequencer/sequencer_syn.json rtl/sequencer_spice.py
	$(PYTHON) rtl/sequencer_spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@

# LAYOUT
# The script takes about a second, so it runs every time and a patched copy never keeps a stale GDS.
layout:
	mkdir -p build/gds
	$(PYTHON) layout/core.py build/gds/core.gds

doc/core.png: layout layout/picture.py
	$(PYTHON) layout/picture.py build/gds/core.gds $@

# RUNS
tone: setup streams rtl
	$(SIGNOFF) sim signoff/recsdac.toml tone --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: streams rtl layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $${JOBS:-$$(nproc)} || exit 1; \
	done

check: streams rtl layout test signoff

# CROSSINGS
# The configurations sit outside signoff/ so that CI never runs them. A missed row stops neither
# run, because doc/crossings.rst keeps the misses as rows.
.PHONY: crossings
crossings: streams rtl
	-$(SIGNOFF) run crossings/crossings.toml -j $${JOBS:-$$(nproc)}
	-$(SIGNOFF) run crossings/short_en.toml -j 1
	$(PYTHON) crossings/record.py

# PLOTS
# Remakes every committed PNG from the waves of a whole signoff run (RUN), so run `make signoff` first.
RUN ?= build/signoff/recsdac
plots: doc/core.png
	$(PYTHON) -m pip install --quiet matplotlib numpy
	$(PYTHON) doc/plots.py $(RUN)

clean:
	rm -rf build
