XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias array latch_driver vlow_buffer clock_buffer load decap pd_control
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
export TMPDIR := /tmp

# The Python packages live in the clone's own virtual environment, which tools/setup.sh makes.
# PATH carries it to every step below and to the benches that signoff starts, whose posts and
# commands call python3. KLayout's module stays with PYTHON_EXE.
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all setup netlists layout figure rtl model stimuli sim check test blocks crossings flow budget sweep switchpath reference adjust curves clean

all: setup netlists layout rtl model stimuli

# LEAF NETLISTS
# xschem comments out the top .subckt; the sed takes that back so that decks can include the file.
netlists: $(NETLISTS) build/netlist/array_sizes.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	xschem -n -s -q --no_x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' build/xschem/$*.spice > $@

xschem/array.sch: xschem/array_gen.py
	$(PYTHON) $< > $@

build/netlist/array_sizes.spice: xschem/array_gen.py
	@mkdir -p build/netlist
	$(PYTHON) $< --params > $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/array.gds

build/layout/array.gds: layout/array.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/array.log 2>&1 || (cat build/layout/array.log; exit 1)
	@test -s $@

# The picture is committed, so it is remade only on request.
figure: build/layout/array.gds
	$(PYTHON_EXE) layout/plot.py $< doc/figures/array_layout.png

# DECODER IMAGE FOR D_COSIM
rtl: build/decoder.vvp

build/decoder.vvp: rtl/decoder.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# REAL-NUMBER MODEL
model: build/model.vvp

build/model.vvp: model/nansteer_model.sv model/model_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ model/nansteer_model.sv model/model_tb.sv

# STIMULI
stimuli: build/stimuli/function.dsrc

build/stimuli/function.dsrc: nansteer/stimulus.py nansteer/timing.py | setup
	$(PYTHON) -m nansteer.stimulus build/stimuli

setup:
	tools/setup.sh

# MAIN JOB
sim: setup all
	signoff sim signoff/nansteer.toml sfdr --corner tt
	$(PYTHON) -m nansteer.plot spectrum build/signoff/nansteer.sim.sfdr/spec/sfdr/tt build/spectrum.png

# BLOCK BENCHES
# Outside CI: each block testbench at the three locked corners, results in build/blocks/CORNER/.
BLOCK_BENCHES := benches/block/latch_driver_tb.sp benches/block/clock_buffer_tb.sp benches/frontend_check.sp

blocks: all
	@status=0; for corner in tt slow fast; do for deck in $(BLOCK_BENCHES); do \
	  $(PYTHON) tools/block_bench.py $$deck $$corner build/blocks/$$corner || status=1; \
	done; done; exit $$status

# DECODER FLOW
# Outside make all: CI runs the flow through its bench in the sign-off run.
flow:
	flow/run.sh

# TESTS AND SIGN-OFF
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: setup
	$(PYTHON) -m pytest -q tests

# Four runs side by side at most, and no more than the machine has cores, so that every run keeps a
# core to itself against signoff's limit of minutes a run, which counts wall time. With eight side by
# side each run took about twice its CPU time on this machine's shared cores. The model bench alone
# runs three simulators at once while its block runs last, and two after them.
JOBS := $(shell cores=$$(nproc); if [ $$cores -lt 4 ]; then echo $$cores; else echo 4; fi)

check: setup all
	$(PYTHON) -m pytest -q tests
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# CROSSINGS
# Run outside CI, four at a time. The model runs, which hold the whole circuit's record at bin 19, and
# the function runs go first because they are the longest.
CROSSING_CORNERS := slow_cold_high fast_hot_low fast_passives_high slow_passives_low split_avdd_low split_avdd_high slow_hot_low
CROSSING_RUNS := slow_cold_high.model fast_hot_low.model fast_passives_high.function split_avdd_low.function \
	slow_cold_high.function fast_hot_low.function slow_cold_high.powerdown fast_hot_low.powerdown \
	$(foreach corner,$(CROSSING_CORNERS),$(corner:%=%.glitch) $(corner:%=%.step) $(corner:%=%.startup) $(corner:%=%.headroom))

# The counts are summed from the run folders, since signoff's summary line rounds them to five digits.
crossings: setup all
	rm -rf build/crossings
	printf '%s\n' $(CROSSING_RUNS) | xargs -P 4 -n 1 crossings/run.sh
	@grep -h '^row ' $(CROSSING_RUNS:%=build/crossings/%.log)
	@runs=$$(ls -d build/crossings/*/*/spec/*/*/ | wc -l); \
	cat $$(ls build/crossings/*/*/spec/*/*/run.log build/crossings/*/*/spec/*/*/post.log \
	  build/crossings/*/*/spec/*/*/command.log 2>/dev/null) | awk -v runs=$$runs ' \
	  /^cpu_seconds = / { timed++; cpu += $$3 } \
	  /^iterations = / { counted++; iterations += $$3 } \
	  /^time_points = / { points += $$3 } \
	  END { if (timed != runs || counted != runs) { printf "crossings: %d runs, but %d printed cpu_seconds and %d iterations\n", runs, timed, counted; exit 1 } \
	        printf "crossings: %d runs, %.0f CPU seconds, %d iterations, %d time points\n", runs, cpu, iterations, points }'

# ERROR BUDGET AND FREQUENCY SWEEP
# Outside CI. model_mc draws its 8 mismatch samples at each corner. signoff sim exits 1 when the
# stretch row misses, which is a result; the budget step fails on its own when a sample is missing.
BUDGET_CORNERS := tt slow fast
SWEEP_BINS := 7 13 19
CPU_SUM = grep -ho '^cpu_seconds = [0-9.]*' $(1) | awk '{ total += $$3 } END { printf "$(2): %d runs, %.0f CPU seconds of simulation\n", NR, total }'

budget: setup all
	@mkdir -p build/budget
	@for corner in $(BUDGET_CORNERS); do \
	  signoff sim signoff/nansteer.toml model_mc --corner $$corner --samples 8 --out build/budget/$$corner -j 2 \
	    > build/budget/$$corner.log 2>&1; status=$$?; \
	  if [ $$status -gt 1 ]; then cat build/budget/$$corner.log; exit 1; fi; \
	done
	$(PYTHON) -m nansteer.budget build/budget build/budget/budget.json --samples 8
	@$(call CPU_SUM,build/budget/*/spec/model_mc/*/command.log,budget)

sweep: setup all
	@mkdir -p build/sweep
	printf '%s\n' $(BUDGET_CORNERS) | xargs -P 2 -I CORNER sh -c \
	  'signoff sim signoff/nansteer.toml model_cells --corner CORNER --out build/sweep/model_CORNER > build/sweep/model_CORNER.log 2>&1; test $$? -le 1'
	printf '%s\n' $(SWEEP_BINS) | xargs -P 2 -I BIN sh -c \
	  'signoff sim sweep/sweep.toml sweep_binBIN --corner tt --out build/sweep/transistor_binBIN > build/sweep/transistor_binBIN.log 2>&1; test $$? -le 1'
	$(PYTHON) -m nansteer.sweep table build/sweep build/sweep/sweep.json
	@$(call CPU_SUM,build/sweep/*/spec/*/*/command.log,sweep)

# SWITCHING PATH AT 29.7 MHZ
# Outside CI. signoff sim exits 0 when a command bench fails, so each run must leave its point file.
SWITCHPATH_MECHANISMS := baseline s_node triode gate_edge delay_spread output_cap rails mismatch
SWITCHPATH_RUNS := $(foreach mechanism,$(SWITCHPATH_MECHANISMS),$(mechanism)_tt $(mechanism)_slow)

switchpath: setup all
	rm -rf build/switchpath
	@mkdir -p build/switchpath
	printf '%s\n' $(SWITCHPATH_RUNS) | xargs -P 3 -n 1 sh -c \
	  'mechanism=$${1%_*}; corner=$${1##*_}; \
	  signoff sim switchpath/switchpath.toml switchpath_$$mechanism --corner $$corner --out build/switchpath/$$1 \
	    > build/switchpath/$$1.log 2>&1; \
	  test -s build/switchpath/$$1/spec/switchpath_$$mechanism/$$corner/switchpath.json || \
	    { echo "switchpath: run $$1 failed, see build/switchpath/$$1.log" >&2; exit 1; }' sh
	$(PYTHON) -m nansteer.switchpath table build/switchpath build/switchpath/switchpath.json

# Outside CI: the row's bin-19 record and its two references at reltol 1e-3 (100 and 50 ps) at each corner.
REFERENCE_CORNERS := tt slow fast

reference: setup all
	rm -rf build/reference
	@mkdir -p build/reference
	printf '%s\n' $(REFERENCE_CORNERS) | xargs -P 3 -I CORNER $(PYTHON) -m nansteer.reference corner CORNER build/reference/CORNER
	$(PYTHON) -m nansteer.reference table build/reference

# Outside CI: INL and DNL over the static rows' 12 mismatch samples at 0.5, 1 and 2 mA full scale,
# and the full scale against iref from operating points, all at tt, for the datasheet.
ADJUST_IREF := 15.7u,31.4u,62.75u
ADJUST_CURVE := 15.7u,23.5u,31.4u,39.2u,47.1u,54.9u,62.75u
adjust: setup all
	rm -rf build/adjust
	@mkdir -p build/adjust
	signoff sim signoff/nansteer.toml static --corner tt --at iref_dc=$(ADJUST_IREF) --out build/adjust/static -j 4 \
	  > build/adjust/static.log 2>&1; test $$? -le 1
	signoff sim signoff/nansteer.toml headroom --corner tt --at iref_dc=$(ADJUST_CURVE) --out build/adjust/headroom \
	  > build/adjust/headroom.log 2>&1; test $$? -le 1
	$(PYTHON) -m nansteer.adjust build/adjust doc/figures/full_scale_iref.png

# The figures are committed, so they are remade only on request, each from the run folder named here.
STEP_RUN ?= build/signoff/nansteer.sim.step/spec/step/tt
GLITCH_RUN ?= build/signoff/nansteer.sim.glitch/spec/glitch/tt
STATIC_RUNS ?= build/signoff/nansteer.sim.static/spec/static

curves: setup
	$(PYTHON) -m nansteer.plot sweep build/sweep/sweep.json doc/figures/own_spur_sweep.png
	$(PYTHON) -m nansteer.plot budget build/budget/budget.json doc/figures/budget.png
	$(PYTHON) -m nansteer.plot waveforms $(STEP_RUN) $(GLITCH_RUN) doc/figures/step_glitch.png
	$(PYTHON) -m nansteer.plot linearity $(STATIC_RUNS) doc/figures/inl_dnl.png

clean:
	rm -rf build
