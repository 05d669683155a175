# ============================================================================
# Makefile  -  builds netlists and logic, runs tests and sign-off
# ============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= $(error PYTHON_EXE must name a python with the klayout module)
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist logic layout reduced layout-png datasheet model test filter signoff kick twopass crossings clean

all: build/.setup netlist logic layout reduced

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------

build/.setup: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	@touch $@

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------
# xschem runs started together can exit with no netlist unless undo is kept
# in memory and HOME holds a .xschem folder.

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Each script runs in build/layout, where it reads the subcells that the
# scripts before it wrote and writes its own .mag and .gds. Magic exits
# with 0 when a script stops on an error, so its log is read as well.

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := sw_n sw_tg cmfb_sc ota_fc capbank1 integ1 integ1_top

layout: $(foreach cell,$(DRAWN),$(if $(wildcard layout/$(cell).tcl),build/layout/$(cell).gds))

# The README's picture of integrator 1 is committed; remake it after a change
layout-png: doc/img/integ1_top.png

doc/img/integ1_top.png: build/layout/integ1_top.gds layout/plot.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/plot.py integ1_top $< $@

# ----------------------------------------------------------------------------
# Error and noise model
# ----------------------------------------------------------------------------
# Prints the model's figures and its table of error terms at tt

model: all
	signoff sim signoff/ladder.toml model --corner tt --out build/model

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# The PNGs are committed; they are remade from the spec folder of one named run

DATASHEET_SPEC ?= build/signoff/ladder/spec
DATASHEET_RUN  ?=

datasheet: build/.setup
	$(PYTHON) doc/plots.py $(DATASHEET_SPEC) $(if $(DATASHEET_RUN),--run "$(DATASHEET_RUN)")

# Extracted netlists for the whole-filter runs: signoff's extraction of each
# drawn cell, matched against its schematic, with its fingers merged
EXTRACTED := integ1_top integ1 ota_fc cmfb_sc sw_tg sw_n capbank1

reduced: $(EXTRACTED:%=build/reduced/%.spice)

build/reduced/%.spice: build/layout/%.gds layout/reduce.py $(NETLISTS)
	@mkdir -p $(@D)
	signoff extract signoff/integ1.toml $* > build/reduced/$*.log 2>&1 || { cat build/reduced/$*.log; exit 1; }
	$(PYTHON) layout/reduce.py build/extracted/$*.spice $(wildcard build/netlist/$*.spice) > $@

# integrator 1 reads its subcells' files, and its wrapper reads integrator 1
build/layout/integ1.gds: $(foreach cell,sw_n sw_tg cmfb_sc ota_fc capbank1,build/layout/$(cell).gds)
build/layout/integ1_top.gds: build/layout/integ1.gds
build/layout/capbank1.gds: layout/capunits.csv

build/layout/%.gds: layout/%.tcl $(wildcard layout/common.tcl)
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@! grep -q '^Error parsing' $(@D)/$*.log || { grep '^Error parsing' $(@D)/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "layout of $* wrote no GDS"; tail -20 $(@D)/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

logic: build/logic/seq.vvp build/logic/seq_tb.vvp build/logic/seq_reset_tb.vvp

build/logic/seq_tb.vvp: rtl/seq.sv verif/seq_model.sv verif/seq_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/seq_reset_tb.vvp: rtl/seq.sv verif/seq_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

test: all build/logic/seq_quick_tb.vvp
	vvp -n build/logic/seq_quick_tb.vvp
	$(PYTHON) -m pytest -q tests

build/logic/seq_quick_tb.vvp: rtl/seq.sv tests/cases/seq_quick_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

filter: all
	@echo "filter: the response bench at tt, a 32 us transient of the whole ladder"
	@echo "filter: about 8 minutes of one core; the figures print when it ends"
	signoff sim signoff/ladder.toml response --corner tt

signoff: all
	signoff run signoff/ladder.toml

# Output kick around the early phase 1 edge, outside CI
kick: all
	signoff sim sweeps/kick.toml kick --corner tt --out build/kick

# ----------------------------------------------------------------------------
# Two-pass test mode
# ----------------------------------------------------------------------------
# The test-mode benches run the drawn cells extracted: from their schematics
# signoff's netlist defines ota_fc twice, which the bench refuses. The table
# is printed even when a sample misses its row, and the target then fails
# with signoff's status.

TWOPASS := build/twopass/sim

twopass: all
	signoff sim sweeps/twopass.toml twopass --corner tt --samples 5 -j 1 \
	  --out $(TWOPASS); status=$$?; \
	$(PYTHON) sweeps/twopass_table.py $(TWOPASS) 5 && exit $$status

# ----------------------------------------------------------------------------
# Crossings of the ranges
# ----------------------------------------------------------------------------
# signoff judges every row at the ladder's corners and at the five crossing
# corners; the table script prints its figures. The run takes several hours
# of CPU, so start it in the background.

crossings: all
	signoff run sweeps/crossings.toml; status=$$?; \
	$(PYTHON) sweeps/crossings_table.py build/signoff/crossings && exit $$status

clean:
	rm -rf build
