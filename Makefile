# ============================================================================
# Makefile  -  builds netlists and logic, runs tests and sign-off
# ============================================================================

PYTHON   ?= python3
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist logic layout test filter signoff clean

all: build/.setup netlist logic layout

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

logic: build/logic/seq.vvp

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
	signoff sim signoff/ladder.toml response --corner tt

signoff: all
	signoff run signoff/ladder.toml

clean:
	rm -rf build
