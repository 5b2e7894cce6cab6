PYTHON ?= python3
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1
export MKL_NUM_THREADS = 1
XSCHEM ?= xschem
CELLS := $(notdir $(wildcard cells/*))
LEVELS := $(notdir $(wildcard lane/*.sp))

.PHONY: all netlist lane test pytest signoff plots clean crossed crossed-blocks trims gains strobe mismatch div2-pulse \
	booster-mismatch powerup-seeds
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

RTL := $(wildcard rtl/*.sv)
SYNTH := read_slang $(RTL) --top lane_logic; synth -top lane_logic; \
	select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr t:$$_DLATCH* t:$$_SR_*; \
	check -assert; tee -q -o build/rtl/stat.txt stat

# synthesis of the logic, failing on any latch, with its cell count
.PHONY: rtl
rtl: $(RTL)
	@mkdir -p build/rtl
	TMPDIR=/tmp TERM=dumb yosys -q -l build/rtl/synth.log -p '$(SYNTH)'
	@awk '/ cells$$/ { print "lane_logic cells:", $$1; found = 1 } END { exit !found }' build/rtl/stat.txt

# the nominal wire load alone, where signoff sim would also run the doubled one
lane: netlist
	signoff sim signoff/lane.toml lane --corner tt --at wire_c=1.5e-16

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/lane.toml

# the tests run beside the sign-off run, which keeps its cores busy for much longer, and their
# output follows the verdict; either one failing fails the target
test: rtl netlist
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/lane.toml; verdict=$$?; \
	wait $$tests; status=$$?; \
	echo "== pytest (exit $$status)"; cat build/pytest.log; \
	test $$status -eq 0 && test $$verdict -eq 0

# the delay, ffe and model benches off the locked corners on each die's codes, then the lane
# bench at tt 110 C and at the largest code sum; CROSSED_WORKERS runs at a time, 4 at most
crossed: netlist
	$(PYTHON) tools/crossed.py

# the shortest bench of every other block, and the line behind the front end, at the crossings of
# tools/crossed.py BLOCK_CROSSINGS
crossed-blocks: netlist
	$(PYTHON) tools/crossed.py --blocks

# entries of the trim table that make trims and make gains run, each a die at its corner's
# temperature and supply; a subset can be given, as in make gains DIES=ss_passives_085
DIES := tt ss ff tt_passives_085 tt_passives_115 ss_passives_085 ff_passives_115

# every trim code of the delay bench on each die, which CI leaves out, with the code nearest 62.5 ps
trims: netlist
	$(PYTHON) tools/crossed.py --locked $(DIES)

# every gain code of the delay line on each die, with the code whose section gain lies nearest one;
# every die runs even when one fails
gains: netlist
	@status=0; for die in $(DIES); do \
		options=$$($(PYTHON) benches/trims.py options $$die) || { status=1; continue; }; \
		DELAY_SWEEP=gains signoff sim signoff/lane.toml delay_mismatch $$options \
			--out build/signoff/gains_$$die || status=1; \
	done; exit $$status

# the model's sweep of comparator lags on the blocks of a model bench run at tt
strobe: netlist
	signoff sim signoff/lane.toml model --corner tt --out build/signoff/strobe
	$(PYTHON) tools/strobe_lag.py

# the lane bench at tt on the dies of two fixed mismatch seeds, which CI leaves out; both seeds
# run even when the first fails
MISMATCH_SEEDS := 1 2

mismatch: netlist
	@status=0; for seed in $(MISMATCH_SEEDS); do \
		LANE_DIE_SEED=$$seed signoff sim signoff/lane.toml lane --corner tt --at wire_c=1.5e-16 \
			--out build/mismatch/seed$$seed || status=1; \
	done; exit $$status

# the div2 in the lane's load with narrowing clock pulses at ss, which sets the pi_boundary_pulse bar
div2-pulse: netlist
	signoff sim signoff/lane.toml div2_pulse --corner ss --out build/signoff/div2_pulse_ss

# the combiner's load at the code-sum limit over mismatch seeds 1 to 10, at tt and ss
booster-mismatch: netlist
	@status=0; for corner in tt ss; do \
		signoff sim signoff/lane.toml comb_booster_mismatch --corner $$corner \
			--out build/signoff/booster_mismatch_$$corner || status=1; \
	done; exit $$status

# the power-up at ss on mismatch seeds other than the bench's own; every seed runs even when one fails
POWERUP_SEEDS := 2 3 4 5 6 7 8 9 10
powerup-seeds: netlist
	@status=0; for seed in $(POWERUP_SEEDS); do \
		POWERUP_SEED=$$seed signoff sim signoff/lane.toml powerup --corner ss \
			--out build/signoff/powerup_ss_seed$$seed || status=1; \
	done; exit $$status

plots: netlist
	$(PYTHON) benches/channel.py --plot

clean:
	rm -rf build
