# Synthesis of the sequencer to sg13g2 standard cells (yosys -c)

source scripts/kit_mapping.tcl
set out [expr {[info exists ::env(LOGIC_BUILD)] ? $::env(LOGIC_BUILD) : "build/logic"}]
file mkdir $out

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys hierarchy -check -top sequencer
yosys synth -flatten -top sequencer

map_to_kit $liberty

yosys tee -o $out/sequencer_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/sequencer.v
yosys write_json $out/sequencer.json
