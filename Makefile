# ---------------------------------------------------------------
# Makefile  netlists, tests and sign-off of joiner-rail
# ---------------------------------------------------------------

CELLS     := ldo_bias ldo_softstart ldo_ota ldo_stage2 ldo_injector ldo_cbank ldo_divider ldo_pass
NETLIST   := build/netlist
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS   := $(CELLS:%=$(NETLIST)/%.spice)

.PHONY: all netlist test unit-test signoff function clean

all: netlist

netlist: $(NETLISTS)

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

signoff: netlist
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
