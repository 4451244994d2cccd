# PufferRail build

SHELL       := bash
export PDK  ?= sky130A
CONFIG      := signoff/pufferrail.toml
BENCH       ?= powerup
CORNER      ?= tt
PYTHON      ?= python3

CELLS       := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(HOME)/.xschem

LAYOUTS     := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/pr_*.tcl))
MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists cosim layout sim powerup signoff test plots clean

all: netlists cosim layout

include mk/cosim.mk

netlists: $(NETLISTS)

cosim: $(COSIM_LIBRARY)

layout: $(LAYOUTS)

# draw one leaf cell
# Each script runs in a folder of its own, so that cells drawn at once keep their files apart.
build/gds/%.gds: layout/%.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log 2>&1 || { tail -20 magic.log; false; }
	test -s build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

# netlist one leaf cell
# xschem wants its user folder, and undo kept in memory when several run at once.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschemrc
	mkdir -p build/netlist $(XSCHEM_HOME)
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlist $<
	test -s $@

# run one bench at one corner
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# run the power-up at typical
powerup: all
	signoff sim $(CONFIG) powerup --corner tt --samples 0

signoff: all
	signoff run $(CONFIG)

# test the measurements, then sign off whole
test: all
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)

# plot the datasheet curves from the last sign-off run
plots:
	$(PYTHON) scripts/plots.py build/signoff/pufferrail/spec doc/plots

clean:
	rm -rf build
