# ---------------------------------------------------------------
# Makefile  netlists, tests and sign-off of joiner-rail
# ---------------------------------------------------------------

CELLS     := ldo_bias ldo_softstart ldo_ota ldo_stage2 ldo_injector ldo_cbank ldo_divider ldo_pass
NETLIST   := build/netlist
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS   := $(CELLS:%=$(NETLIST)/%.spice)

CORE_LEAVES := ldo_bias ldo_softstart ldo_ota ldo_stage2 ldo_injector ldo_cbank
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all netlist layout layout-png test unit-test signoff function clean

all: netlist

netlist: $(NETLISTS) $(NETLIST)/ldo_core.spice bench/divider_nodeset.inc

# The drawn core as one netlist for LVS: its six leaves and the level
# above them, without the estimated wire loads that the layout replaces
$(NETLIST)/ldo_core.spice: $(CORE_LEAVES:%=$(NETLIST)/%.spice) spice/ldo_core.spice
	cat $(CORE_LEAVES:%=$(NETLIST)/%.spice) > $@
	grep -v -E '^(xw(fb|a|d|cgs) |\* estimated wire loads)' spice/ldo_core.spice >> $@

layout: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py
	$(KLAYOUT_ENV) klayout -zz -r layout/ldo_core.py

layout-png: doc/figures/ldo_core.png

doc/figures/ldo_core.png: build/gds/ldo_core.gds layout/ldo_core_png.py
	@mkdir -p doc/figures
	$(KLAYOUT_ENV) klayout -zz -r layout/ldo_core_png.py

# committed, remade when the divider changes
bench/divider_nodeset.inc: $(NETLIST)/ldo_divider.spice tools/divider_nodeset.py
	python3 tools/divider_nodeset.py

# xschem writes the top level as a commented subcircuit, so the markers
# are uncommented here and its closing .end is dropped
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(NETLIST)) -N $*.spice $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

unit-test:
	tests/run.sh

signoff: netlist layout
	signoff run signoff/ldo_core.toml
	signoff run signoff/ldo.toml

test: netlist unit-test signoff

function: netlist
	signoff sim signoff/ldo.toml function --corner tt

clean:
	rm -rf build

# shortest benches at the range crossings, outside CI
.PHONY: crossings
crossings: netlist
	signoff run crossings/ldo_crossings.toml -j 8
	signoff run crossings/ldo_margins.toml -j 8
