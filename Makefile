# cuneo-rail build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD := build
LEAF_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAF_CELLS:%=$(BUILD)/xschem/%.spice)

VENV := $(BUILD)/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

CORE_CELLS := ctat_gen ptat_source error_amp pass_device trim_ladder
CORE_NETLISTS := $(CORE_CELLS:%=$(BUILD)/xschem/%.spice)
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all netlist setup run test check clean core_netlists layout layout_picture model
all: netlist logic core_netlists layout model

include logic.mk

# Python packages into build/venv, once
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt scripts/setup.sh
	scripts/setup.sh
	touch $@

# the whole IP at the typical corner: chosen code and output
run: setup all
	signoff sim signoff/cuneo_rail.toml regulation --corner tt

test: setup all
	python3 -m pytest -v tests

# the tests that CI runs before the sign-off
check: test

netlist: $(NETLISTS)

# xschem comments out the top .subckt and its continuation, so uncomment them and drop the final .end
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(@D)/$*.raw.spice > $@
	@rm -f $(@D)/$*.raw.spice

clean:
	rm -rf $(BUILD)

# The core's schematic with its wire loads, under its own name as well, so
# that a bench can simulate it while the whole IP takes the drawn core.
# The LVS schematic has no wire loads.
core_netlists: $(BUILD)/spice/rail_core.spice $(BUILD)/spice/rail_core_schematic.spice $(BUILD)/lvs/rail_core.spice
$(BUILD)/spice/rail_core.spice: $(CORE_NETLISTS) spice/rail_core.spice
	@mkdir -p $(@D)
	cat $^ > $@
$(BUILD)/spice/rail_core_schematic.spice: $(CORE_NETLISTS) spice/rail_core.spice
	@mkdir -p $(@D)
	cat $(CORE_NETLISTS) > $@
	sed -e 's/^\.subckt rail_core /.subckt rail_core_schematic /' -e 's/^\.ends rail_core$$/.ends rail_core_schematic/' \
	  spice/rail_core.spice >> $@
$(BUILD)/lvs/rail_core.spice: $(CORE_NETLISTS) spice/rail_core.spice
	@mkdir -p $(@D)
	cat $(CORE_NETLISTS) > $@
	sed -e '/cparasitic/d' -e '/wire loads/d' spice/rail_core.spice >> $@

# the behavioural model, compiled for ngspice
model: $(BUILD)/model/cuneo_rail.osdi
$(BUILD)/model/cuneo_rail.osdi: model/cuneo_rail.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the drawn core, from the kit's PCells
LAYOUT_SCRIPTS := layout/rail_core.py layout/amplifier.py layout/ladder.py layout/references.py
layout: $(BUILD)/gds/rail_core.gds
$(BUILD)/gds/rail_core.gds: $(LAYOUT_SCRIPTS) xschem/trim_ladder.sch
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/rail_core.py

# picture of the drawn core for the documents (committed)
layout_picture: $(BUILD)/gds/rail_core.gds layout/plot.py
	LAYOUT_GDS=$< LAYOUT_PNG=doc/rail_core_layout.png LAYOUT_PIXELS=800 klayout -zz -r layout/plot.py

# threshold slope of the hv NMOS, the design point's first input
.PHONY: alpha
alpha: $(BUILD)/design/alpha.log
$(BUILD)/design/alpha.log: benches/design/alpha.sp
	@mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/
	cd $(@D) && ngspice -b $(abspath $<) > alpha.raw.log 2>&1
	grep -E '^(temp_c|-?[0-9]+ [0-9.e+-]+$$)' $(@D)/alpha.raw.log > $@
	python3 -c "import numpy as n; d=n.loadtxt('$@',skiprows=1); s=n.polyfit(d[:,0],d[:,1],1)[0]; print('alpha_mv_per_k = %.3f' % (-1e3*s))" | tee -a $@
