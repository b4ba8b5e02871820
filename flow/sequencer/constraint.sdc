# Timing constraints of the sequencer

current_design sequencer

# clk, 40 MHz
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# run goes to the clock generator, prech and ready to the OTA's switches.
# Both sample them on clk edges, so a fifth of the period is left to them.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# pd is asynchronous (a reset and the clock stop), and its release is
# absorbed by the synchroniser. We keep only a bound on its spread: it must
# reach every flop, the clock stop and prech within 10 ns. Hold and removal
# against clk mean nothing for it.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
