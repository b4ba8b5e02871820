# sg13g2 typical Liberty and the mapping of a synthesised design onto its cells

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Map the flops, then merge the reset inverters that dfflibmap adds per flop
proc map_to_kit {liberty} {
    yosys dfflibmap -liberty $liberty
    yosys opt
    yosys abc -liberty $liberty
    yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    yosys opt_clean -purge
    yosys rename -enumerate
    yosys check -assert
}
