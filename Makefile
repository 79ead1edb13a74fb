# rawtide-decimator

PYTHON ?= python3
CONFIG := signoff/decimator.toml

.PHONY: all setup build capacitors test signoff demo crossing clean

all: build

# install what the tests and scripts import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# compile the sequencer for co-simulation
build: build/seq.vvp

build/seq.vvp: rtl/sequencer_map.sv rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/sequencer_map.sv rtl/sequencer.sv
	@# ngspice lowercases the d_cosim path, so give a project path with capitals a lowercase twin
	@lower=$$(pwd | tr 'A-Z' 'a-z'); if [ "$$lower" != "$$(pwd)" ] && [ ! -e "$$lower" ]; then \
	  echo "linking $$lower to $$(pwd) for co-simulation"; mkdir -p "$$(dirname "$$lower")"; ln -s "$$(pwd)" "$$lower"; fi

# remake the capacitor arrays from the prototype
capacitors:
	$(PYTHON) -m rawtide.solver --write

# unit tests, then the whole sign-off
test: setup build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff: build
	signoff run $(CONFIG)

# whole filter at the typical corner, with its step and alias plots
demo: setup build
	signoff sim $(CONFIG) run --corner tt --at fast=1
	signoff sim $(CONFIG) alias --corner tt
	$(PYTHON) -m rawtide.plots build/signoff/decimator.sim.run build/signoff/decimator.sim.alias doc

# OTA stability and output stack with fast transistors at 105 C and the lowest supply
crossing:
	signoff sim $(CONFIG) stability --corner fast --at vdd=1.08

clean:
	rm -rf build
