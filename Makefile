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

# the eye and the boost come from the last whole sign-off run
plots: deps channel
	cp build/signoff/ustro/spec/lane/tt/eye.png doc/plots/eye_tt.png
	cp build/signoff/ustro/spec/driver/ss/boost.png doc/plots/boost_ss.png

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
