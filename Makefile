# PufferRail build

SHELL       := bash
export PDK  ?= sky130A
CONFIG      := signoff/pufferrail.toml
CORE_CONFIG := signoff/pr_core.toml
BENCH       ?= powerup
CORNER      ?= tt
PYTHON      ?= python3
JOBS        ?= 4

CELLS       := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(HOME)/.xschem

LAYOUTS     := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/pr_*.tcl))
MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists cosim layout sim powerup signoff test plots layout-plot dr4 crossings flow clean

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
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# test the measurements, then sign off whole
test: all
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# place and route the trim logic, then time and check the routed block
flow:
	bash flow/run.sh

# plot the datasheet curves from the last sign-off run
plots:
	$(PYTHON) scripts/plots.py build/signoff/pufferrail/spec doc/plots

# draw the six core leaves side by side for the datasheet
layout-plot: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds doc/plots/core_layout.png

# run the search against a known offset, -8 to +8 LSB in quarter steps, at slow and fast
DR4_OFFSETS := $(shell $(PYTHON) -c "print(','.join('%g' % (k / 4) for k in range(-32, 33)))")
dr4: all
	signoff sim review/review.toml dr4 --corner slow,fast --samples 0 --at offset_lsb=$(DR4_OFFSETS) -j $(JOBS) --out build/review/dr4

# run each block's shortest testbench at the crossings of the corner ranges
CROSSINGS := slow_high_supply,fast_low_supply,slow_low_passives,fast_high_passives
crossings: all
	signoff sim review/review.toml ea dac buf rep mirror core_latch bias loadstep stability vauxfirst --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/review/crossings

clean:
	rm -rf build
