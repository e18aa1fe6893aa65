# USTRO builds, benches and plots
PYTHON ?= python3
CONFIG := signoff/ustro.toml
CORNER ?= tt
RTL := $(wildcard rtl/*.sv)
LOGIC_BUILD := build/logic
export MPLBACKEND := Agg
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all build deps test lint synth logic-icarus lane model driver clock tree logic channel plots signoff clean

all: build test

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# generated sources, the checked RTL and the logic harness
build: channel lint synth harness

channel: deps
	$(PYTHON) -m ustro.channel

test: deps harness
	@echo "unit tests: about 10 CPU seconds"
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
	@echo "lane bench at $(CORNER): signoff sim starts two runs side by side now, wire loads as estimated and doubled, each about 7 CPU minutes (model stage about 3, transistor lane about 4); the figures print when both end"
	signoff sim $(CONFIG) lane --corner $(CORNER)

model driver clock tree: deps harness
	@echo "$@ bench at $(CORNER): one signoff sim starts now (model about 3 CPU minutes, driver 1, clock 1, tree 2)"
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic: harness
	signoff sim $(CONFIG) logic

# the eye, the boost, the training trace and the bathtub come from the last whole sign-off run
plots: deps channel
	cp build/signoff/ustro/spec/lane/tt/eye.png doc/plots/eye_tt.png
	cp build/signoff/ustro/spec/driver/ss/boost.png doc/plots/boost_ss.png
	cp build/signoff/ustro/spec/model/ss/model/model_training.png doc/plots/training_ss.png
	cp build/signoff/ustro/spec/model/ss/model/model_bathtub.png doc/plots/bathtub_ss.png

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

include benches/harness/harness.mk
