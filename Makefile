# Scripts and benches run in the virtual environment that make install keeps in build/venv.
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON ?= python3
PYTHON_EXE ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/matin_follower.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := $(filter-out draw,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
GDS := $(foreach cell,$(DRAWN),build/layout/$(cell).gds)
LEAVES := mf_bias mf_stage1 mf_stage2 mf_comp mf_wake mf_chop mf_rrl mf_switch mf_decoder mf_clock
GATES := mf_inv_min mf_inv_drive mf_inv_late mf_nand2 mf_nand3 mf_qualify mf_hold
NETLISTS := $(foreach leaf,$(LEAVES) $(GATES),build/xschem/$(leaf).spice)
CELLS := build/netlist/mf_bias.spice build/netlist/mf_core.spice \
	build/netlist/mf_switch.spice build/netlist/mf_decoder.spice build/netlist/mf_clock.spice
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all install netlists layout layout-plot rtl flow model model-records characterise plots datasheet records test pytest signoff clean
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

# xschem writes the gate subcircuits into the decoder's own netlist
build/xschem/mf_decoder.spice: $(foreach gate,$(GATES),xschem/$(gate).sch xschem/$(gate).sym)

build/netlist/mf_core.spice: spice/mf_core.spice build/xschem/mf_stage1.spice build/xschem/mf_stage2.spice build/xschem/mf_comp.spice build/xschem/mf_wake.spice build/xschem/mf_chop.spice build/xschem/mf_rrl.spice
	@mkdir -p build/netlist
	cat $^ > $@

build/netlist/%.spice: build/xschem/%.spice
	@mkdir -p build/netlist
	cp $< $@

# The whole IP for the top symbol, xschem/matin_follower.sym, which includes it.
build/netlist/matin_follower.spice: spice/matin_follower.spice $(CELLS)
	cat $^ > $@

netlists: $(CELLS) $(NETLISTS) build/netlist/matin_follower.spice

# LAYOUT
# Magic reads each block's script and quits; a script error leaves no GDS, which fails the rule.
# layout/draw.tcl holds the drawing procedures that the scripts share.
layout: $(GDS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null >$*.magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.magic.log; echo "magic wrote no GDS, see build/layout/$*.magic.log"; exit 1; }

layout-plot: $(GDS)
	for cell in $(DRAWN); do \
		$(PYTHON_EXE) scripts/plot_layout.py --cell $$cell build/layout/$$cell.gds doc/img/$${cell}_layout.png || exit 1; \
	done

# LOGIC
# The decode bench runs the RTL in Icarus through d_cosim, from this build.
rtl: build/rtl/mf_decoder_cosim.vvp

build/rtl/mf_decoder_cosim.vvp: rtl/mf_decoder.sv rtl/mf_decoder_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

flow:
	bash flow/run.sh

# VERILOG-A MODEL
model: build/model/matin_follower.osdi

build/model/matin_follower.osdi: model/matin_follower.va
	@mkdir -p build/model
	openvaf $< -o $@

# Outside CI: the model fitted at every corner under a SAR kick train.
model-records: netlists layout model
	bash scripts/model_records.sh

# CHARACTERISATION AT TT
characterise: netlists layout rtl model
	bash scripts/characterise.sh $(CONFIG)

# PLOTS FOR THE README AND THE DATASHEET
plots: characterise
	$(PYTHON) scripts/plot_curves.py

# DATASHEET
# Tables from a finished sign-off run (make signoff) and the pd_charge record (make
# records); neither is rerun here. A signoff sim run needs its command line too:
# make datasheet DATASHEET_RUN=build/sim-all DATASHEET_COMMAND="signoff sim ..."
DATASHEET_RUN ?= build/signoff/matin_follower
DATASHEET_COMMAND ?=
datasheet:
	$(PYTHON) doc/datasheet.py --run $(DATASHEET_RUN) $(if $(DATASHEET_COMMAND),--command '$(DATASHEET_COMMAND)')

# DESIGN-REVIEW RECORDS
# Outside CI; their figures are quoted in the design review.
records: netlists layout rtl
	bash scripts/record_runs.sh

# CHECKS
pytest: netlists model
	$(PYTHON) -m pytest -q tests

signoff: netlists layout rtl model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The pending list is printed whatever the verdict, since a failing run is when it matters.
test: install
	$(MAKE) pytest
	@status=0; $(MAKE) signoff || status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
