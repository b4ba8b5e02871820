# Sequencer synthesis and its generated subcircuit

LOGIC_BUILD ?= build/logic
YOSYS ?= yosys
PYTHON ?= python3

LOGIC_SOURCES := rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/kit_mapping.tcl scripts/sequencer_netlist.py

.PHONY: sequencer check-sequencer trim-logic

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

# Trim search outside the macro: synthesis check, then its testbench on the
# RTL at two check delays and on the netlist. The netlist is synthesised with
# the default CHECK_PERIODS, so its run uses the same value.
TRIM_BUILD ?= build/trim_logic
TRIM_SOURCES := rtl/trim_search.sv benches/trim_search_tb.sv scripts/synth_trim_search.tcl scripts/kit_mapping.tcl scripts/trim_search_bench.py benches/icarus.py

trim-logic: $(TRIM_SOURCES)
	@command -v $(YOSYS) >/dev/null || { echo "error: $(YOSYS) is not on the PATH"; exit 1; }
	rm -rf $(TRIM_BUILD)
	mkdir -p $(TRIM_BUILD)
	TRIM_BUILD=$(TRIM_BUILD) $(YOSYS) -q -l $(TRIM_BUILD)/synth.log -c scripts/synth_trim_search.tcl
	$(PYTHON) scripts/trim_search_bench.py --out $(TRIM_BUILD)/rtl_4 --periods 4
	$(PYTHON) scripts/trim_search_bench.py --out $(TRIM_BUILD)/rtl_1 --periods 1
	$(PYTHON) scripts/trim_search_bench.py --out $(TRIM_BUILD)/netlist_4 --periods 4 --netlist $(TRIM_BUILD)/trim_search.v
