PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/matin_follower.toml
LEAVES := mf_bias mf_stage1 mf_stage2 mf_comp mf_switch mf_decoder
NETLISTS := $(foreach leaf,$(LEAVES),build/xschem/$(leaf).spice)
CELLS := build/netlist/mf_bias.spice build/netlist/mf_core.spice \
	build/netlist/mf_switch.spice build/netlist/mf_decoder.spice
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all install netlists schematics characterise plots records test pytest signoff clean
.DELETE_ON_ERROR:
.SECONDARY: $(NETLISTS)

all: install
	$(MAKE) characterise

install:
	bash scripts/install.sh

# NETLISTS
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

build/netlist/mf_core.spice: spice/mf_core.spice build/xschem/mf_stage1.spice build/xschem/mf_stage2.spice build/xschem/mf_comp.spice
	@mkdir -p build/netlist
	cat $^ > $@

build/netlist/%.spice: build/xschem/%.spice
	@mkdir -p build/netlist
	cp $< $@

netlists: $(CELLS)

schematics:
	$(PYTHON) scripts/make_decoder_table.py
	$(PYTHON) scripts/make_schematics.py

# CHARACTERISATION AT TT
characterise: netlists
	bash scripts/characterise.sh $(CONFIG)

# PLOTS FOR THE README
plots: characterise
	$(PYTHON) scripts/plot_curves.py

# DESIGN-REVIEW RECORDS
# Outside CI; their figures are quoted in the design review.
records: netlists
	bash scripts/record_runs.sh

# CHECKS
pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: install
	$(MAKE) pytest
	$(MAKE) signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
