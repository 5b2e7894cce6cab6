PYTHON ?= python3
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1
export MKL_NUM_THREADS = 1
XSCHEM ?= xschem
CELLS := $(notdir $(wildcard cells/*))
LEVELS := $(notdir $(wildcard lane/*.sp))

.PHONY: all netlist lane test pytest signoff plots clean
.SECONDEXPANSION:
.SECONDARY:

all: netlist

netlist: $(CELLS:%=build/netlist/%.spice) $(LEVELS:%=build/lane/%)

build/xschem/%.spice: cells/$$*/$$*.sch xschemrc $(wildcard symbols/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >/dev/null
	@test -s $@

build/netlist/%.spice: build/xschem/%.spice tools/wireload.py
	@mkdir -p build/netlist
	$(PYTHON) tools/wireload.py $< $@

build/lane/%.sp: lane/%.sp tools/wireload.py
	@mkdir -p build/lane
	$(PYTHON) tools/wireload.py $< $@

lane: netlist
	signoff sim signoff/lane.toml lane --corner tt

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/lane.toml

test: pytest signoff

plots: netlist
	$(PYTHON) benches/channel.py --plot

clean:
	rm -rf build
