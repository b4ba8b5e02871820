# Synthesis check of the trim search to sg13g2 standard cells (yosys -c)

source scripts/kit_mapping.tcl
set out [expr {[info exists ::env(TRIM_BUILD)] ? $::env(TRIM_BUILD) : "build/trim_logic"}]
file mkdir $out

# kit cells with a latch group, which the mapped netlist must not contain
set latch_cells {}
set cell ""
set library [open $liberty r]
while {[gets $library line] >= 0} {
    if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> name]} {
        set cell $name
    } elseif {[regexp {^\s*latch\s*\(} $line] && $cell ne ""} {
        lappend latch_cells "t:$cell"
    }
}
close $library
if {[llength $latch_cells] == 0} {
    error "no latch cell found in $liberty"
}

yosys read_liberty -lib $liberty
yosys read_slang rtl/trim_search.sv --top trim_search
yosys hierarchy -check -top trim_search
# The state register keeps its binary code, so that the netlist has exactly
# the register states that the testbench drives the RTL through.
yosys synth -flatten -nofsm -top trim_search

# no latch may come out of the RTL
yosys select -assert-none {t:$*latch*} {t:$_*LATCH*}

map_to_kit $liberty
yosys select -assert-none {*}$latch_cells
# every cell must be a kit cell, so nothing is left unmapped
yosys select -assert-none {t:$*}

yosys tee -o $out/trim_search_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/trim_search.v
