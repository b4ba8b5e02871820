# instantiated clock path of the RTL

# Supplies first: global_connect skips instances marked dont_touch, and the
# grid's own global_connect comes later.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells {clock_stop clock_gate}]
