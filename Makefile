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

include mk/cosim.mk

.PHONY: all netlists cosim sim powerup signoff test plots clean

all: netlists cosim

netlists: $(NETLISTS)

cosim: $(COSIM_LIBRARY)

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
