# Sequencer synthesis and its generated subcircuit

LOGIC_BUILD ?= build/logic
YOSYS ?= yosys
PYTHON ?= python3

LOGIC_SOURCES := rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/sequencer_netlist.py

.PHONY: sequencer check-sequencer

# synthesis into $(1), then the subcircuit
define logic_generate
	rm -rf $(1)
	mkdir -p $(1)
	LOGIC_BUILD=$(1) $(YOSYS) -q -l $(1)/synth.log -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/sequencer_netlist.py $(1)/sequencer.json $(1)/sequencer.spice
endef

sequencer: $(LOGIC_SOURCES)
	$(call logic_generate,$(LOGIC_BUILD))
	cp $(LOGIC_BUILD)/sequencer.spice cells/sequencer.spice

check-sequencer: $(LOGIC_SOURCES)
	$(call logic_generate,$(LOGIC_BUILD)/check)
	diff -u cells/sequencer.spice $(LOGIC_BUILD)/check/sequencer.spice
