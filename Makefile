# USTRO builds, benches and plots
PYTHON ?= python3
CONFIG := signoff/ustro.toml
CORNER ?= tt
export MPLBACKEND := Agg

.PHONY: all build deps test lane driver clock tree channel plots signoff clean

all: build test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# generated sources
build: channel

channel:
	$(PYTHON) -m ustro.channel

test:
	$(PYTHON) -m pytest -q

# benches at one corner while designing
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

driver:
	signoff sim $(CONFIG) driver --corner $(CORNER)

clock tree:
	$(PYTHON) benches/deck.py benches/$@.sp --corner $(CORNER)

plots:
	$(PYTHON) -m ustro.plots

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
