# ----------------------------------------------------------------------------
# Makefile                                  Todrik netlists, co-simulation, checks
# ----------------------------------------------------------------------------

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC        := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)

CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim layouts events channel waveforms check clean

all: netlists cosim layouts

netlists: $(NETLISTS)

# ---------------------------------------------------------------- leaf cells
# xschem wants a user folder even when it reads only the kit's rc file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- layouts
# Each drawn block is one Magic Tcl script that writes build/layout/NAME.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

layouts: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -f $@ || { tail -20 build/layout/$*.log; exit 1; }

# ---------------------------------------------------------------- search logic
# vlnggen names its library after the first .v source, so the SystemVerilog
# files are pulled in through one .v wrapper
COSIM_SOURCES := rtl/trim_search_cosim.sv rtl/trim_search.sv

cosim: build/cosim/trim_search.so

build/cosim/trim_search.so: $(COSIM_SOURCES)
	@rm -rf build/cosim && mkdir -p build/cosim
	printf '`include "../../%s"\n' $(COSIM_SOURCES) > build/cosim/trim_search.v
	cd build/cosim && ngspice -- $(NGSPICE_SCRIPTS)/vlnggen -sv \
	    --top-module trim_search_cosim trim_search.v </dev/null >vlnggen.log 2>&1
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

# ---------------------------------------------------------------- benches
events: benches/channel_spad.spice

benches/channel_spad.spice benches/channel_events.csv: benches/channel_events.py
	python3 benches/channel_events.py

channel: all
	signoff sim signoff/todrik.toml channel --corner typical

# The documentation's waveform plots, from two testbenches with more nodes
# saved (needs matplotlib)
WAVE_RUNS := build/signoff/waveforms.sim

waveforms: all
	python3 doc/waveforms/plot_waveforms.py decks
	signoff sim doc/waveforms/waveforms.toml trial_waves --corner typical
	signoff sim doc/waveforms/waveforms.toml crossing_waves --corner typical
	python3 doc/waveforms/plot_waveforms.py \
	    $(WAVE_RUNS).trial_waves/spec/trial_waves/typical/trial.txt \
	    $(WAVE_RUNS).crossing_waves/spec/crossing_waves/typical/waves.txt

# ---------------------------------------------------------------- checks
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all
	python3 -m pytest -q tests
	@echo "---------------------------------------- signoff/pending"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=$$?; done; \
	echo "---------------------------------------- bench time, one thread a run"; \
	python3 -m todrik.cpu_report $(CONFIGS:signoff/%.toml=build/signoff/%) || status=1; \
	exit $$status

clean:
	rm -rf build
