# rawtide-decimator

PYTHON ?= python3
CONFIG := signoff/decimator.toml
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup build capacitors layout drc extract picture test signoff demo crossings skew monitor_alias clean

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

# drawn integrator, with the kit's PCells
layout:
	$(PYTHON_EXE) layout/integrator_d.py

# kit DRC of the drawn integrator, failing on any violation
drc: layout
	layout/drc.sh build/layout/integrator_d.gds integrator_d build/drc/integrator_d

# extracted integrator with its fingers merged, which the whole-filter benches simulate
# Magic gives one device a finger, which made each whole-filter run about 45 % slower.
# The merged netlist is taken out of the configuration with -D merged=, because signoff extract hands
# back a cell's own extraction where the configuration names one, and Magic's netlist is needed here.
extract: layout
	signoff extract -D merged= signoff/integrator_d.toml integrator_d
	$(PYTHON) -m rawtide.fingers build/extracted/integrator_d.spice build/extracted/integrator_d_fingers.spice

# picture of the drawn integrator for the documents
picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/integrator_d.gds doc/integrator_d_layout.png

# unit tests, then the whole sign-off
test: setup build extract
	$(PYTHON) -m pytest -q tests
	signoff run signoff/integrator_d.toml
	signoff run $(CONFIG)

signoff: build extract
	signoff run $(CONFIG)

# whole filter at the typical corner, with its step and alias plots
# signoff sim exits non-zero on every missed row, open ones and the monitoring-range rows that the burst run
# feeds here included, so each run is judged by its log instead: a row left unmeasured stops the demo.
demo_check = if grep -q "not measured" $(1) || ! grep -q "^row" $(1); then \
	  echo "demo: a bench gave no figure, see $(1)"; exit 1; fi
demo: setup build extract
	@mkdir -p build/demo
	signoff sim $(CONFIG) run --corner tt --at fast=1 2>&1 | tee build/demo/run.log
	@$(call demo_check,build/demo/run.log)
	signoff sim $(CONFIG) alias --corner tt 2>&1 | tee build/demo/alias.log
	@$(call demo_check,build/demo/alias.log)
	$(PYTHON) -m rawtide.plots build/signoff/decimator.sim.run build/signoff/decimator.sim.alias doc

# shortest bench of each block at the crossings of the ranges: fast and hot at low supply, slow and cold at high supply
CROSSING_BENCHES := switch stability bias tap sample_hold ota_step phase_stage
crossings: build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  for crossing in "fast 1.08" "slow 1.32"; do set -- $$crossing; \
	    echo "crossings: $$bench at $$1 with vdd $$2"; \
	    signoff sim $(CONFIG) $$bench --corner $$1 --at vdd=$$2 --out build/signoff/crossing_$${bench}_$$1 \
	      > build/crossings/$${bench}_$$1.log 2>&1; \
	    if grep -q "ngspice: Error\|^Traceback" build/crossings/$${bench}_$$1.log || ! grep -q "^row" build/crossings/$${bench}_$$1.log; then \
	      echo "crossings: $$bench at $$1 did not run, see build/crossings/$${bench}_$$1.log"; exit 1; fi; \
	    grep "^row" build/crossings/$${bench}_$$1.log; \
	  done; \
	done

# alias rejection with +/-50 ps on each tap's sampling edge, against equal delays
skew: build extract
	$(PYTHON) -m rawtide.skew --corner tt

# full-scale alias of the monitoring range at the fast corner, on a configuration of its own that CI never runs
MONITOR_OUT ?= build/signoff/monitor_alias
monitor_alias: build extract
	@mkdir -p $(dir $(MONITOR_OUT))
	@echo "monitor_alias: whole filter at fast in the monitoring range, full-scale tone at 380.6 kHz, in $(MONITOR_OUT)"
	@signoff sim benches/monitor_alias.toml monitor_alias --corner fast --at fast=0 --out $(MONITOR_OUT) \
	  > $(MONITOR_OUT).log 2>&1 || { tail -n 5 $(MONITOR_OUT).log; echo "monitor_alias: the run failed, see $(MONITOR_OUT).log"; exit 1; }
	@grep "^monitor_alias .*combined_db=" $(MONITOR_OUT).log || { echo "monitor_alias: no figures in $(MONITOR_OUT).log"; exit 1; }
	@grep -h "^Total analysis time" $(MONITOR_OUT)/spec/monitor_alias/*/run.log

clean:
	rm -rf build
