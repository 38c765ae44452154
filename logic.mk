# Trim logic: synthesis and SPICE netlist of the decoder

BUILD ?= build
PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: logic
logic: $(BUILD)/rtl/trim_decoder.spice

# Yosys' abc hangs here without a writable TMPDIR and a known TERM
$(BUILD)/rtl/trim_decoder.v: rtl/trim_decoder.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm LIBERTY=$(STDCELL_LIBERTY) NETLIST=$@ \
	  yosys -q -l $(@D)/trim_decoder.synth.log -c rtl/synth.tcl

$(BUILD)/rtl/trim_decoder.spice: $(BUILD)/rtl/trim_decoder.v rtl/netlist_to_spice.py
	python3 rtl/netlist_to_spice.py $< $(STDCELL_SPICE) -o $@

# testbench and reset test in Icarus, on the RTL and the netlist
.PHONY: logic_bench
logic_bench: $(BUILD)/rtl/trim_decoder.v
	python3 benches/logic_bench.py
