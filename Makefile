# USTRO builds, benches and plots
PYTHON ?= python3
CONFIG := signoff/ustro.toml
CORNER ?= tt
export MPLBACKEND := Agg
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all build deps test lane driver clock channel plots signoff clean

all: build test

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# generated sources
build: channel

channel: deps
	$(PYTHON) -m ustro.channel

test: deps
	$(PYTHON) -m pytest -q

# benches at one corner while designing
lane driver clock: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the eye comes from the last lane run at tt
plots: deps channel
	cp build/signoff/ustro.sim.lane/spec/lane/tt/eye.png doc/plots/eye_tt.png

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
