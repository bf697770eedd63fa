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

.PHONY: all netlist layout layout-png test unit-test model-test signoff function clean

all: netlist

netlist: $(NETLISTS) $(NETLIST)/ldo_core.spice bench/divider_nodeset.inc

# The drawn core as one netlist for LVS: its six leaves and the level
# above them, without the estimated wire loads that the layout replaces
$(NETLIST)/ldo_core.spice: $(CORE_LEAVES:%=$(NETLIST)/%.spice) spice/ldo_core.spice
	cat $(CORE_LEAVES:%=$(NETLIST)/%.spice) > $@
	grep -v -E '^(xw(fb|a|d|cgs) |\* estimated wire loads)' spice/ldo_core.spice >> $@

layout: build/gds/ldo_core.gds

# The kit's PCell library writes its preprocessed code to a fixed name in
# the temporary folder, so builds running side by side (the planted
# faults) each get their own folder.
define klayout_run
scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT_ENV) klayout -zz -r $(1); \
    status=$$?; rm -rf "$$scratch"; exit $$status
endef

build/gds/ldo_core.gds: layout/ldo_core.py
	$(call klayout_run,layout/ldo_core.py)

layout-png: doc/figures/ldo_core.png

doc/figures/ldo_core.png: build/gds/ldo_core.gds layout/ldo_core_png.py
	@mkdir -p doc/figures
	$(call klayout_run,layout/ldo_core_png.py)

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

unit-test: model-test
	tests/run.sh
	python3 tests/doc_paths.py
	python3 tests/results_table_test.py

# real-number model: the testbench, one rejection run, and the refusal
# of parameter files that are absent, garbled, short of a name or with
# a name too many
MODEL_BUILD  := build/model
MODEL_PARAMS := tests/cases/model_params.txt

# $(call refuse,file,expected message,case name)
define refuse
	@if vvp -n $(MODEL_BUILD)/psr_run +params=$(1) > $(MODEL_BUILD)/$(3).log 2>&1; then \
	    echo "FAIL  $(3): the model ran"; exit 1; fi
	@grep -q '$(2)' $(MODEL_BUILD)/$(3).log || { cat $(MODEL_BUILD)/$(3).log; \
	    echo "FAIL  $(3): the model stopped without '$(2)'"; exit 1; }
	@echo "PASS  $(3) refused"
endef

model-test:
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $(MODEL_BUILD)/tb_ldo model/ldo.sv model/tb_ldo.sv
	iverilog -g2012 -o $(MODEL_BUILD)/psr_run model/ldo.sv model/psr_run.sv
	vvp -n $(MODEL_BUILD)/tb_ldo +params=$(MODEL_PARAMS)
	vvp -n $(MODEL_BUILD)/psr_run +params=$(MODEL_PARAMS) > $(MODEL_BUILD)/psr_run.log || \
	    { cat $(MODEL_BUILD)/psr_run.log; exit 1; }
	@cat $(MODEL_BUILD)/psr_run.log
	@awk '/^model_psr_db = -?[0-9.]+$$/ { psr++ } /^model_vout_v = [0-9.]+$$/ { level++ } \
	    END { if (psr != 1 || level != 1) { print "FAIL  psr_run printed", psr + 0, "rejection and", level + 0, "level lines"; exit 1 } \
	          print "PASS  psr_run output lines" }' $(MODEL_BUILD)/psr_run.log
	@grep -v '^cout ' $(MODEL_PARAMS) > $(MODEL_BUILD)/params_short.txt
	@{ cat $(MODEL_PARAMS); echo 'cload 1e-12'; } > $(MODEL_BUILD)/params_extra.txt
	@rm -f $(MODEL_BUILD)/params_absent.txt
	$(call refuse,$(MODEL_BUILD)/params_absent.txt,cannot open parameter file,absent_file)
	$(call refuse,tests/cases/model_params_garbled.txt,cf has no number,garbled_file)
	$(call refuse,$(MODEL_BUILD)/params_short.txt,lacks parameter cout,missing_name)
	$(call refuse,$(MODEL_BUILD)/params_extra.txt,unknown parameter cload,unknown_name)

signoff: netlist layout
	signoff run signoff/ldo_core.toml
	signoff run signoff/ldo.toml
	tools/op_fallback.sh

test: netlist unit-test signoff

# signoff sim draws no layout, and ldo.toml simulates the drawn core
function: netlist layout
	signoff sim signoff/ldo.toml function --corner tt

clean:
	rm -rf build

# shortest benches at the range crossings, outside CI
.PHONY: crossings
crossings: netlist
	signoff run crossings/ldo_crossings.toml -j 8
	signoff run crossings/ldo_margins.toml -j 8

# datasheet curves, outside CI
# plot-run simulates the curves at tt into PLOT_RUN, and plots reads that
# run only, so the figures name the run they come from.
PLOT_RUN  ?= build/plots/run
PLOT_JOBS ?= 8
.PHONY: plot-run plots
plot-run: netlist layout
	signoff sim signoff/ldo.toml psr stability load_step startup mode_change \
	    --corner tt --samples 0 --at curves=1 -j $(PLOT_JOBS) --out $(PLOT_RUN) \
	    || echo "plot-run: signoff sim exited non-zero, see the rows above; plots fails on any missing curve"

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

plots: build/venv/bin/python
	build/venv/bin/python tools/plots.py $(PLOT_RUN)

# long records of the model, outside CI
# MODEL_RUN holds <corner>_vdd_<VIN>/model_params.txt for every corner,
# as left by the model bench. model-stand-in fills a folder with copies
# of the test parameters for trying the records before that run exists.
MODEL_RUN      ?= build/signoff/ldo/spec/model
MODEL_STAND_IN := build/model/stand_in
.PHONY: model-records model-sweep model-trim model-steps model-stand-in
model-records:
	python3 model/records.py $(MODEL_RUN)

model-sweep:
	python3 model/records.py $(MODEL_RUN) sweep

model-trim:
	python3 model/records.py $(MODEL_RUN) trim

model-steps:
	python3 model/records.py $(MODEL_RUN) steps

model-stand-in:
	python3 model/records.py $(MODEL_STAND_IN) --stand-in
