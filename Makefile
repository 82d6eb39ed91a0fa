SHELL := /bin/bash
PYTHON ?= python3
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(XSCHEM_CELLS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlist rtl layout sim test signoff flow autorange crossings floor-mismatch swapwave plots sweep rebuild clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem runs started together can drop netlists without an in-memory undo buffer
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/hvn.sym xschem/hvp.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }

rtl: build/rtl/ctrl.vvp

# d_cosim takes the first root module as its model, so the wrapper is made the only root
build/rtl/ctrl.vvp: $(RTL) spice/ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s ctrl_cosim -o $@ $(RTL) spice/ctrl_cosim.sv

layout: build/layout/core1.gds build/layout/core1.spice

# Magic reads a script error as the end of its input, so the log must reach the script's last line
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
build/layout/core1.gds: layout/core1.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core1.tcl < /dev/null > build/layout/core1.log 2>&1
	@grep -q '^core1 written' build/layout/core1.log || { tail -5 build/layout/core1.log; rm -f $@; exit 1; }
	@! grep -qi 'error\|problems occurred' build/layout/core1.log || { grep -i 'error\|problems occurred' build/layout/core1.log | head -5; rm -f $@; exit 1; }

# the schematic that LVS compares, without the wire-load estimates that the extraction replaces
build/layout/core1.spice: spice/core1.spice build/xschem/sw.spice build/xschem/tg.spice build/xschem/disc.spice
	@mkdir -p build/layout
	{ echo '* core1 with its leaves, for LVS'; cat $(filter build/xschem/%,$^); grep -v '^cw' spice/core1.spice; } > $@

sim: all
	signoff sim signoff/orcif.toml conv --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/orcif.toml

# stock OpenROAD flow of the controller, with its violations, slacks and slowest output
flow:
	signoff sim signoff/orcif.toml flow --out build/flow

# outside CI; results are recorded in the auto-ranging and crossings documents
autorange: all
	signoff sim bench/longruns.toml autorange_up autorange_step --corner tt -j 2 --out build/autorange

CROSSINGS := ss_cold_high,ff_hot_low,tt_cold,tt_hot,ss_cold_rc_fast,ff_hot_rc_slow
crossings: all
	signoff sim bench/longruns.toml disc startup loop conv --corner $(CROSSINGS) -j 4 --out build/crossings

# waveform of the swap figure, outside CI
swapwave: all
	signoff sim bench/longruns.toml swapwave --corner tt --out build/swapwave

# datasheet figures from a full run (lin at four corners, the model's parameters at tt) and the
# swapwave run; needs matplotlib
LIN_RUN ?= build/signoff/orcif
SWAP_RUN ?= build/swapwave
MODEL_PARAMS ?= $(LIN_RUN)/spec/model/tt/params.json
plots:
	$(PYTHON) doc/plots.py nonlinearity $(LIN_RUN)
	$(PYTHON) doc/plots.py swap $(SWAP_RUN)
	$(PYTHON) doc/plots.py rate $(LIN_RUN) --params $(MODEL_PARAMS)
	$(PYTHON) doc/plots.py hysteresis --params $(MODEL_PARAMS)

# five mismatch samples of the floor bench at ff_hot, outside CI; result in doc/floor_mismatch.rst
floor-mismatch: all
	signoff sim signoff/orcif.toml floor --samples 5 --corner ff_hot -j 2 --out build/floor_mismatch

# the model with parameters from one extraction at tt (the model bench), outside CI; results in
# the model document
SWEEP_PARAMS := build/model_tt/spec/model/tt/params.json
$(SWEEP_PARAMS): | all
	signoff sim signoff/orcif.toml model --corner tt --out build/model_tt

sweep: $(SWEEP_PARAMS)
	set -o pipefail; $(PYTHON) -m model.sweep $(SWEEP_PARAMS) | tee build/sweep.txt

rebuild: $(SWEEP_PARAMS)
	set -o pipefail; $(PYTHON) -m model.rebuild $(SWEEP_PARAMS) | tee build/rebuild.txt

clean:
	rm -rf build
