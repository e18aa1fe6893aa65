# USTRO builds, benches and plots
PYTHON ?= python3
CONFIG := signoff/ustro.toml
CORNER ?= tt
RTL := $(wildcard rtl/*.sv)
LOGIC_BUILD := build/logic
export MPLBACKEND := Agg
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
# one thread a run, the ladder fit's numerical libraries included
export OMP_NUM_THREADS := 1
REACH_CONFIG := benches/reach.toml

.PHONY: all build deps test lint synth logic-icarus lane model driver clock tree offset chopper logic flow channel plots wire crossings reach reach-lane cosim signoff clean

all: build test

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# generated sources, the checked RTL, the logic harness and the trim stepper
build: channel lint synth harness stepper

channel: deps
	$(PYTHON) -m ustro.channel

test: deps harness
	@echo "unit tests: about 1 CPU minute, most of it the deck measure tests' short ngspice runs"
	$(PYTHON) -m pytest -q

# logic: lint, synthesis with every flop on an asynchronous reset, Icarus benches
lint:
	verilator --lint-only -Wall --top-module ustro_logic $(RTL)

synth:
	mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -p 'read_slang $(RTL) --top ustro_logic; synth -top ustro_logic; select -assert-none t:$$_*FF* t:$$_*LATCH* %u t:$$_DFF_??0_ t:$$_DFF_??1_ t:$$_DFFE_??0?_ t:$$_DFFE_??1?_ %u %u %u %d; tee -a $(LOGIC_BUILD)/synth.log stat'

logic-icarus: synth
	mkdir -p $(LOGIC_BUILD)
	for bench in reset_tb trim_tb; do \
	  iverilog -g2012 -I benches/logic -o $(LOGIC_BUILD)/$$bench.vvp -s $$bench $(RTL) benches/logic/$$bench.sv && \
	  vvp -n $(LOGIC_BUILD)/$$bench.vvp | tee $(LOGIC_BUILD)/$$bench.log || exit 1; \
	  grep -q "^$$bench = pass" $(LOGIC_BUILD)/$$bench.log || exit 1; \
	done

# benches at one corner while designing
lane: deps harness
	@echo "lane bench at $(CORNER): signoff sim starts two runs side by side now, wire loads as estimated and doubled, each about 12 CPU minutes (model stage about 7 on four threads, transistor lane about 5), about 9 minutes on eight free cores; the figures print when both end"
	signoff sim $(CONFIG) lane --corner $(CORNER)

model driver clock tree offset chopper: deps harness stepper
	@echo "$@ bench at $(CORNER): one signoff sim starts now (model about 7 CPU minutes on four threads, driver about 11 a run, its decks three at a time, with the wire and crossing rows run beside it, clock 2, tree about 7 a run, its deck and the push-out points of its capture cells side by side in about 5 minutes of wall time, with the wire = 2 rows run beside it at ss and ss_cold, offset 15 on four threads, chopper under 1)"
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic: harness
	signoff sim $(CONFIG) logic

# the logic through the stock OpenROAD flow, then the picture of its routed layout
FLOW_RESULT := flow/results/asap7/ustro_logic/base

flow:
	@echo "flow bench: one signoff sim starts now, the stock OpenROAD flow on ustro_logic, about 33 CPU minutes on eight threads, about 10 minutes of wall time on free cores"
	signoff sim $(CONFIG) flow
	$(PYTHON_EXE) flow/plot_layout.py build/signoff/ustro.sim.flow/spec/flow/tt/$(FLOW_RESULT)/6_final.gds build/logic_layout.png

# one continuous co-simulated trim at tt, the trim_loop RTL inside ngspice against the stepped offset bench
COSIM_LOG := build/signoff/cosim.sim.offset_cosim/spec/offset_cosim/tt/command.log

cosim: deps stepper
	@echo "cosim at tt: one signoff sim starts now, about 5 CPU minutes (the RTL library, the stepped trim of the first worst-sign draw, then 119 ns of continuous trim)"
	signoff sim benches/cosim.toml offset_cosim --corner tt
	@cat $(COSIM_LOG)
	@grep -q "^cosim_codes_agree = 1$$" $(COSIM_LOG) || { echo "cosim: the continuous trim chose other codes than the stepped trim"; exit 1; }

# reach past the stated trace at ss: the model sweep, and one transistor lane at 7 dB loaded
reach: deps harness
	@echo "reach bench at ss: one signoff sim starts now, about 7 CPU minutes (model stage about 7 on four threads, line sweep under 10 s)"
	signoff sim $(REACH_CONFIG) reach --corner ss
	grep -E "^(eye_height_loss|loaded_loss_7db|reach_|note: reach)" build/signoff/reach.sim.reach/spec/reach/ss/command.log
	cp build/signoff/reach.sim.reach/spec/reach/ss/reach.png doc/plots/reach_ss.png

reach-lane: deps harness
	@echo "reach lane at ss, trace stretched to 7 dB with pads and modulator: one signoff sim starts now, about 13 CPU minutes (model stage about 7 on four threads, transistor lane about 6)"
	signoff sim $(REACH_CONFIG) reach_lane --corner ss
	grep -E "^(line_loss|loaded_loss|prbs_|eye_|lane_boost|model_eye)" build/signoff/reach.sim.reach_lane/spec/reach_lane/ss/command.log

# The lane runs go first, on their own, because beside the driver runs a lane ran past its
# 40-minute time-out. The driver runs then go two at a time, because each runs its crossing and
# wire variants side by side, and six at once took the load on eight cores past a hundred, beside
# the clock, tree and offset runs.
# every margin at wire loads as estimated and doubled. Each run works in its own copy of the
# tree, because two runs of one bench would share a sign-off folder. Only the run's own folder is
# read, since signoff sim also runs the at variants of the bench's rows (the driver's crossings)
# in folders beside it.
WIRE_BENCHES := lane driver clock tree offset
WIRE_CORNERS := tt ss ss_cold
WIRE_RUNS := $(foreach bench,$(WIRE_BENCHES),$(foreach corner,$(WIRE_CORNERS),$(foreach wire,1 2,$(bench)-$(corner)-$(wire))))

wire: deps harness stepper
	@echo "wire loads: 30 signoff sim runs (lane, driver, clock, tree and offset at tt, ss and ss_cold, wire 1 and 2) start now, about 260 CPU minutes, about 35 minutes on eight cores; make -j8 wire runs eight at a time"
	rm -rf build/wire
	$(MAKE) $(addprefix build/wire/,$(addsuffix /figures.log,$(filter lane-%,$(WIRE_RUNS))))
	$(MAKE) -j2 $(addprefix build/wire/,$(addsuffix /figures.log,$(filter driver-%,$(WIRE_RUNS))))
	$(MAKE) $(addprefix build/wire/,$(addsuffix /figures.log,$(filter-out lane-% driver-%,$(WIRE_RUNS))))
	$(PYTHON) -m ustro.wire_loads build/wire > build/wire/table.md; status=$$?; \
	  cat build/wire/table.md; exit $$status

build/wire/%/figures.log:
	mkdir -p build/wire/$*/tree/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/wire/$*/tree
	cp -r build/.deps build/harness build/stepper build/wire/$*/tree/build/
	run=$*; bench=$${run%%-*}; rest=$${run#*-}; corner=$${rest%-*}; wire=$${rest##*-}; \
	cd build/wire/$*/tree && { signoff sim $(CONFIG) $$bench --corner $$corner --at wire=$$wire > ../sim.txt 2>&1; \
	  echo "signoff sim exit $$?" >> ../sim.txt; }; \
	$(PYTHON) -m ustro.wire_loads --gather build/signoff/ustro.sim.$$bench/spec $$bench $$corner $$wire > ../figures.log 2>> ../sim.txt || true
	test -s $@

# each block's shortest bench at the eight crossings of the specification's ranges, and the whole
# lane at crossing 4, one copy of the tree a run as for wire. ustro.crossings holds the crossings
# and the runs, and gives each run's options. A run also runs the at variants of its bench's rows on
# top, so only the crossing's own folder is read.
CROSSING_RUNS = $(shell $(PYTHON) -m ustro.crossings --runs)

crossings: deps harness stepper
	@echo "crossed corners: 33 signoff sim runs (driver, clock, tree and offset at crossings 1 to 8, the lane at crossing 4) start now, about 310 CPU minutes, about 45 minutes on eight cores (a run of driver about 11 and its variants beside it, clock 3, tree 7 in two processes, offset 15 on four threads, lane about 30 as two runs of wire 1 and 2); make -j8 crossings runs eight at a time"
	@runs="$(CROSSING_RUNS)"; test -n "$$runs" || { echo "crossings: ustro.crossings --runs listed no run"; exit 1; }
	rm -rf build/crossings
	$(MAKE) $(addprefix build/crossings/,$(addsuffix /figures.log,$(filter lane-%,$(CROSSING_RUNS))))
	$(MAKE) -j2 $(addprefix build/crossings/,$(addsuffix /figures.log,$(filter driver-%,$(CROSSING_RUNS))))
	$(MAKE) $(addprefix build/crossings/,$(addsuffix /figures.log,$(filter-out lane-% driver-%,$(CROSSING_RUNS))))
	$(PYTHON) -m ustro.crossings build/crossings > build/crossings/table.rst; status=$$?; \
	  cat build/crossings/table.rst; exit $$status

build/crossings/%/figures.log:
	mkdir -p build/crossings/$*/tree/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/crossings/$*/tree
	cp -r build/.deps build/harness build/stepper build/crossings/$*/tree/build/
	run=$*; bench=$${run%-*}; options=$$($(PYTHON) -m ustro.crossings --options $${run##*-} $$bench) || exit 1; \
	cd build/crossings/$*/tree || exit 1; \
	echo "signoff sim $(CONFIG) $$bench $$options" > ../sim.txt; \
	signoff sim $(CONFIG) $$bench $$options >> ../sim.txt 2>&1; echo $$? > ../status; \
	own=build/signoff/ustro.sim.$$bench/spec/$$bench/$$($(PYTHON) -m ustro.crossings --folder $${run##*-} $$bench); \
	if [ -d $$own ]; then cat $$own/command.log $$own/run.log > ../figures.log 2>/dev/null; \
	else echo "no run folder $$own" >> ../sim.txt; fi; \
	touch ../figures.log

# the eyes, the boost, the training trace, the bathtub and the routed logic come from the last
# whole sign-off run
plots: deps channel
	cp build/signoff/ustro/spec/lane/tt/eye.png doc/plots/eye_tt.png
	cp build/signoff/ustro/spec/lane/ss/eye.png doc/plots/eye_ss.png
	cp build/signoff/ustro/spec/lane/ss_cold/eye.png doc/plots/eye_ss_cold.png
	$(PYTHON_EXE) flow/plot_layout.py build/signoff/ustro/spec/flow/tt/$(FLOW_RESULT)/6_final.gds doc/plots/logic_layout.png
	cp build/signoff/ustro/spec/driver/ss/boost.png doc/plots/boost_ss.png
	cp build/signoff/ustro/spec/model/ss/model/model_training.png doc/plots/training_ss.png
	cp build/signoff/ustro/spec/model/ss/model/model_bathtub.png doc/plots/bathtub_ss.png

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

include benches/harness/harness.mk
include benches/offset/stepper.mk
