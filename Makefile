# intoc and the column amplifier: netlists, layouts, tests and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BUILD := build
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc

CELLS := colamp colamp_x3 colamp_ota colamp_bias colamp_bias_x3 colamp_caps colamp_caps_x3 colamp_switch colamp_switch_x3
BENCHES := op step loop noise startup ramp predict offset
SCHEMATICS := $(wildcard blocks/*/*.sch blocks/*/*.sym)

VENV := $(BUILD)/venv
PYTHON ?= $(VENV)/bin/python

.PHONY: all run test pytest netlists benches layout across signoff study-sizing study-paper bench lesson size clean

all: netlists benches layout

# the embedded default: the stage of "The node the bandwidth belongs to" against the essay's figures
run: $(VENV)/installed
	$(PYTHON) -m intoc paper

test: all pytest across
	@echo "== signoff/pending"; grep -vE '^\s*(#|$$)' signoff/pending
	signoff run signoff/colamp.toml

pytest: netlists benches layout $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# wiring capacitance across Cf in the extracted capacitor stack
across: $(BUILD)/mag/colamp_caps.mag $(BUILD)/netlist/colamp_caps.spice $(VENV)/installed
	signoff extract signoff/colamp.toml colamp_caps
	$(PYTHON) blocks/colamp/layout/across.py $(BUILD)/extracted/colamp_caps.spice x fb --max 1.0

# the startup faults run their tests with the venv's Python
signoff: all $(VENV)/installed
	signoff run signoff/colamp.toml

netlists: $(CELLS:%=$(BUILD)/netlist/%.spice)
benches: $(BENCHES:%=$(BUILD)/bench/%.spice)

# gm/ID tables of the nfet and pfet at tt, ss and ff, one ngspice process each; the tests read them
JOBS ?= $(shell nproc)
GMID_TABLES := $(foreach corner,tt ss ff,$(foreach device,nfet pfet,$(BUILD)/gmid/$(device)_$(corner).npz))
.PHONY: gmid
gmid: $(GMID_TABLES)
pytest: gmid

$(GMID_TABLES) &: intoc/gmid.py intoc/lookup.py intoc/network.py | $(VENV)/installed
	$(PYTHON) -m intoc gmid --folder $(BUILD)/gmid --jobs $(JOBS)

# intoc and its test extras, installed in place so that tests see the working tree
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# cell netlists, top level as a .subckt
$(BUILD)/netlist/%.spice: blocks/colamp/%.sch $(SCHEMATICS) | $(XSCHEM_HOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F).tmp $<
	test -s $@.tmp && mv $@.tmp $@

# testbench decks
$(BUILD)/bench/%.spice: blocks/colamp/bench/%.sch $(SCHEMATICS) | $(XSCHEM_HOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) -N $(@F).tmp $<
	test -s $@.tmp && mv $@.tmp $@

# sizing study, printed to build/studies/colamp_sizing/*.out
study-sizing: $(BUILD)/netlist/colamp.spice
	mkdir -p $(BUILD)/studies/colamp_sizing
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $(BUILD)/studies/colamp_sizing/.spiceinit
	cd $(BUILD)/studies/colamp_sizing && for deck in $(abspath $(wildcard studies/colamp_sizing/*.spice)); do \
	  echo "== $$(basename $$deck)"; \
	  ngspice -b $$deck > $$(basename $$deck .spice).out 2>&1 || exit 1; \
	  ! grep -i 'error' $$(basename $$deck .spice).out || exit 1; \
	  grep -E '^[a-z_0-9]+ *= ' $$(basename $$deck .spice).out; done

# the essay's Figs. 2 and 3 from intoc's sweep, written to studies/paper/fig2_fig3.png (committed)
study-paper: $(VENV)/installed
	$(PYTHON) studies/paper/figures.py

# the stage of "Poles, zeros and the Miller effect" beside the lesson's three bandwidths
lesson: $(VENV)/installed
	$(PYTHON) -m intoc lesson

# intoc's sizing of the column amplifier beside the drawn design
size: all gmid $(VENV)/installed
	$(PYTHON) -m intoc size colamp --jobs $(JOBS)

# intoc analyse against one ngspice AC sweep of the colamp noise bench; a benchmark, not a test
bench: $(BUILD)/bench/noise.spice $(VENV)/installed
	$(PYTHON) studies/intoc_speed/speed.py $(BUILD)/bench/noise.spice --input vpix --output out --control xdut.x

include blocks/colamp/layout/layout.mk

clean:
	rm -rf $(BUILD)
