# Synthesis of the sequencer to sg13g2 standard cells (yosys -c)

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [expr {[info exists ::env(LOGIC_BUILD)] ? $::env(LOGIC_BUILD) : "build/logic"}]
file mkdir $out

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys hierarchy -check -top sequencer
yosys synth -flatten -top sequencer

# Map the flops, then merge the reset inverters that dfflibmap adds per flop
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys rename -enumerate
yosys check -assert

yosys tee -o $out/sequencer_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/sequencer.v
yosys write_json $out/sequencer.json
