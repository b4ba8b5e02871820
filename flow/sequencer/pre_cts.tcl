# The tree builder moves the clock gate's CLK onto its own buffer, which a
# dont_touch instance refuses (ODB-0370). The mark is lifted for the tree only
# and set again in post_cts.tcl, ahead of timing repair.
unset_dont_touch [get_cells {clock_stop clock_gate}]
