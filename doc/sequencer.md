# Power-down sequencer

The sequencer brings track_hold out of power-down on a fixed schedule of clk edges. It is written in SystemVerilog (`rtl/sequencer.sv`), synthesised by Yosys to sg13g2 standard cells and turned into the subcircuit `cells/sequencer.spice` by `scripts/sequencer_netlist.py`. The subcircuit is generated and must not be edited by hand.

## Operation

While pd is high every flop is held in reset and the root clock is held high by an OR of clk and pd, so nothing toggles. When pd falls, a two-flop synchroniser on the root clock shifts in a one. Its second flop is run, which rises on the second rising edge of clk after the release. run also enables the kit clock gate (sg13g2_lgcp_1) that clocks a four-flop unary count, and prech and ready are decoded from that count. The count fills with ones and then stays full, so it saturates by construction.

| edge after release | event |
|---|---|
| 0 | pd falls, prech rises |
| 1 | first synchroniser flop sets |
| 2 | run rises |
| 4 | prech falls, normal sampling begins |
| 6 | ready rises, the sample ending at this edge is valid |

All outputs change just after a rising edge of clk, in track. Asserting pd clears every flop at once, so run, prech and ready fall without waiting for the clock.

A release can come at any time. If it comes less than a few hundred ps before a rising edge, that edge may be short or missing on the root clock, and the first flop may go metastable. The second flop only samples it a full period later. The schedule then counts from the next edge, so ready comes between five and six periods after the release (126 to 151 ns at 40 MHz).

prech rises with the release itself rather than with run. The CMFB capacitors are then held at their levels while the bias comes up, before clockgen runs. With prech from edge 2 only, the outputs rising at the release lifted the CMFB sense node above vdd, the precharge spent most of its two periods pulling it back, and the first valid sample at ss_cold was 0.10% off (wakeup bench at ss_cold, code 2, schematic).

ready is ANDed with run. A state left by a supply ramp with pd low (not allowed in use, since pd must be high while vdd ramps) therefore cannot raise ready ahead of run, and every such state reaches the end state within six edges.

## Clocking

We tried the kit clock gate at the root first, with pd as its enable. Its own clock buffers toggle with clk even when the gate is closed, and that drew 0.47 uA at tt and 40 MHz, above the 0.3 uA power-down budget of the sequencer. The root clock is therefore stopped by an OR with pd ahead of the gate. It rests high, not low, because the release of pd can then only make a falling edge on it, which no flop reacts to.

The synchroniser runs on the root clock, not on the gated one, because the gate's enable is the synchroniser's output: a synchroniser behind the gate would wait for a gate that waits for it. run changes just after a rising edge while the gate's latch is opaque, so the first gated edge (edge 3) is always whole.

## Ports

| pin | direction | function |
|---|---|---|
| clk | in | sample clock, 40 MHz |
| pd | in | power-down, active high, asynchronous |
| run | out | enables clockgen |
| prech | out | CMFB precharge, high from the release to edge 4 |
| ready | out | first valid sample from edge 6 |
| vdd, vss | supply | |

The SPICE port order is `clk pd run prech ready vdd vss`.

## Synthesis

`make sequencer` runs `scripts/synth_sequencer.tcl` into `build/logic/` (flat Verilog netlist, JSON netlist and cell statistics) and regenerates `cells/sequencer.spice` from the JSON. `make check-sequencer` repeats this in `build/logic/check/` and fails if the result differs from the committed subcircuit. The OR and the clock gate are instantiated as kit cells in the RTL so that synthesis keeps the clock path as written, and the reset net keeps its name (enable). Constants go through sg13g2_tiehi. The generator takes each cell's port order from the kit's `sg13g2_stdcell.spice`, stops on an unknown cell, an unconnected pin or a constant, and adds a wire load `Ccw_<net>` of 1 fF plus 0.5 fF per pin on every net.

| cell | count |
|---|---|
| sg13g2_dfrbpq_1 | 6 |
| sg13g2_lgcp_1 | 1 |
| sg13g2_or2_1 | 1 |
| sg13g2_and2_1 | 1 |
| sg13g2_nor2b_1 | 1 |
| sg13g2_inv_1 | 1 |
| sg13g2_tiehi | 1 |
| total | 12 cells, 361 um² |

## Measured timing

All figures are from ngspice transient runs of the schematic subcircuit (kit cells with their junction areas, plus the wire loads above), one run per corner. clk and pd come from sources through 50 Ω with 100 ps edges, clk at 40 MHz, and each output drives 10 fF. pd is released four times per run: 5 ns after a rising edge (clk high), 17.5 ns after it (clk low), 0.5 ns before a rising edge and 0.1 ns before one. Delays are from clk at 50% to the output at 50%. The power-down current is the average vdd current from 50 to 200 ns, with pd high and clk running.

| run | clk to run | clk to prech rise | clk to prech fall | clk to ready | release to ready | pd current |
|---|---|---|---|---|---|---|
| sequencer release, tt | 0.35 ns | 0.52 ns | 0.52 ns | 0.56 ns | 126.1 to 150.7 ns | 0.005 uA |
| sequencer release, ss_hot | 0.54 ns | 0.82 ns | 0.81 ns | 0.89 ns | 126.4 to 151.0 ns | 0.002 uA |
| sequencer release, ss_cold | 0.54 ns | 0.82 ns | 0.82 ns | 0.89 ns | 126.4 to 151.0 ns | below 0.01 uA |
| sequencer release, ff_hot | 0.25 ns | 0.36 ns | 0.36 ns | 0.40 ns | 125.9 to 150.5 ns | 0.16 uA |

At every corner run and prech rose at edge 2, prech fell at edge 4 and ready rose at edge 6 for the releases in clk high, in clk low and 0.5 ns before an edge. For the release 0.1 ns before an edge, that edge did not reach the flops, and the events came one edge later counted from it (still edges 2, 4 and 6 counted from the first whole edge). All outputs were low 2 ns after pd rose again, and the root clock did not toggle while pd was high. At ss_cold the averaged current was slightly negative, which is integration noise around a leakage of a few nA.

A first short testbench in Icarus ran three releases (5 ns after, 8 ns before and 1 ns before a rising edge) and all 64 start states on the RTL, and the three releases on the synthesised netlist, without a failure. The logic testbench below has replaced it.

## Testbench

The logic bench (`benches/sequencer_tb.sv`, run by `benches/logic.py`) simulates the RTL in Icarus with the kit's own Verilog models of the OR and the clock gate. It holds a reference model of the schedule in the table above, counted in rising edges of clk after the release, and compares run, prech and ready with it 1 ns after every clk edge, rising and falling, up to edge 12. A release less than 0.3 ns before a rising edge may lose that edge, so for such a release the bench also accepts the whole schedule counted from the next edge. No other slip is accepted, and a release further from the edge must follow the schedule exactly. Whenever pd is asserted, all three outputs must be low and known 10 ps later and must not move while pd stays high.

| case | what is checked |
|---|---|
| release 5 ns after a rising edge (clk high), 17.5 ns after it (clk low), 0.1 ns before one and on one | the schedule through edge 12, with the slip allowed for the last two |
| pd asserted at the same four phases | outputs low and known at once and over two periods |
| pd pulse of 10 ns in clk low and of 2 ns over a rising edge, with ready high | outputs cleared during the pulse, then the whole schedule from the release |
| pd pulse of 5 ns just after edge 3 of a count | the count cleared mid-way, then the whole schedule from the release |
| power-up | every flop unknown, and pd driven from unknown to high at 1 ns: outputs low and known |
| each of the 64 states of the six flops, forced with pd low in clk low and released | ready never high while run is low, and all flops set with run, ready high and prech low from edge 6 to edge 8 |
| unknown flops with pd low, then pd | outputs low and known |
| reference model | synthetic traces slipped by -1, 0, 1 and 2 edges are accepted only at 0, or at 1 where the slip is allowed |

Each failure is printed on its own line, and the bench ends with `failures = N`. The logic bench at tt (signoff sim, RTL with the kit's zero-delay cell models) gave failures = 0. In Icarus the release on a rising edge loses that edge, and the bench reports it as passed with the schedule counted from the second edge. With the planted fault that decodes ready from stage[2], the bench reported 16 failures (the sign-off fault run at tt), two in each of the eight release cases, where ready was already high one edge before edge 6.

Icarus 13 reads the kit's `sg13g2_stdcell.v` and `sg13g2_udp.v` as they are. It ignores specify blocks unless asked for them, so the cells have zero delay, and it notes that it does not support `ifnone` on edge-sensitive paths in cells that the sequencer does not use. Icarus 12 (the Debian package) leaves the delayed nets of the clock gate's timing checks undriven, and the gate then puts out X. For Icarus before 13 the bench drives those nets as copies of the cell's inputs, which is what Icarus 13 does by itself. It must not do so in Icarus 13, where driving them twice crashes vvp. With Debian's Icarus 12.0 the bench also gave failures = 0 (run by hand). Note that `$isunknown` of a concatenation returns 1 in Icarus 13 even for known values, so the bench tests for X and Z with a reduction XOR.

## Place and route

The sequencer is placed and routed by the stock OpenROAD-flow-scripts flow on the ihp-sg13g2 platform. `benches/flow.py` runs it from `rtl/sequencer.sv` to the routed and filled design (6_final), with the design configuration, the SDC and the hook scripts in `flow/sequencer/` and every output in the run folder (`build/flow` by hand, the bench's own folder under signoff). It then reads the worst setup and hold slack from the final metrics, which OpenROAD takes from the extracted parasitics of the routed design over both corners, and counts the violations in the detailed router's DRC report. The bench fails when the flow fails, when a report or metric is missing, or when the DRC report and the router's own count disagree.

The flow's Yosys reads the SystemVerilog as it is (read_verilog -sv), so the slang frontend is not needed. It gives the same 12 cells as `make sequencer`, with a sg13g2_nor2_1 for prech in place of the nor2b.

| setting | value |
|---|---|
| corners | slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty, both loaded in every step (CORNERS) |
| clk | 25 ns (40 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| derate | 5% early and late on every cell and net (set_timing_derate in the SDC) |
| outputs | 5 ns of the period left to clockgen and the OTA (output delay 5 ns max, 0 min), 10 fF each |
| inputs | driven by sg13g2_buf_4 |
| pd | asynchronous, held to a 10 ns bound from the port (set_max_delay -ignore_clock_latency) with no hold or removal check |
| hold margin | HOLD_SLACK_MARGIN 0.1 ns |
| floorplan | CORE_UTILIZATION 10%, PLACE_DENSITY 0.6 |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 |
| fillers | sg13g2_fill_1 and sg13g2_fill_2 without decaps, placed before detailed routing |
| threads | NUM_CORES 2 |

The OR (clock_stop) and the clock gate (clock_gate) are marked dont_touch right after synthesis, because the resizer would otherwise be free to resize the OR, and sg13g2_lgcp_1 is on the platform's dont-use list anyway. The tree builder has to move the gate's CLK onto a buffer of its own, which a dont_touch instance refuses, so the mark is lifted for the tree only. The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING), and our POST_CTS_TCL sets the mark again before it repairs timing.

pd is timed only as a bound because its release is absorbed by the synchroniser. Hold and removal against clk would describe a timing that the design does not rely on.

### Results

All figures are from the flow bench run through `signoff sim` at tt, on the code of commit 6077bb2 (extracted layout, OpenRCX parasitics of the routed design, slow and fast Liberty corners with the 5% derate).

| figure | value |
|---|---|
| worst setup slack | 4.72 ns at slow, the pd bound (pd to prech against 10 ns less the 5 ns output delay) |
| worst setup slack of clocked paths | 18.45 ns at slow (stage[1] to prech) |
| worst hold slack | 0.196 ns at fast (run at the clock gate's GATE) |
| detailed-routing violations | 0 (10 after the router's first iteration, 0 after the second) |
| cells | 31 without fillers, 562 um²: the 12 of synthesis, 11 clock buffers, 5 hold buffers, 3 output buffers |
| die | 94.9 um by 94.9 um, core 59.5 um by 56.7 um |
| clock skew | 0.55 ns for setup, between the synchroniser and the gate's CLK |
| run | 19 flow steps, two threads |

Before the repair after the tree, the worst hold slack was already 0.043 ns (stage[0]). The five hold buffers were added only for the 0.1 ns margin. The die is larger than the cells need because the stock power grid's TopMetal1 and TopMetal2 straps sit 13.6 um into the core and need about 54 um of core in each direction.

### Problems met in the flow

| case | cause | fix |
|---|---|---|
| PDN-0185 at 25% and at 12% utilisation | the core was narrower than the stock grid's straps need | CORE_UTILIZATION 10% |
| the OR and the clock gate skipped by the grid's global_connect (ODB-0383), which would leave them without supplies | global_connect skips dont_touch instances | the supplies are connected in the same hook, ahead of the mark |
| ODB-0370 in the tree build | the tree builder disconnects the gate's CLK, which dont_touch forbids | the mark is lifted for the tree and set again before repair |

## Trim search (not in the macro)

The macro still takes its trim code on the static pins trim0 to trim2, chosen per corner by the settling search of `make trim` and recorded in `benches/trim_codes.csv`. The trim search in logic (`rtl/trim_search.sv`) is a separate block that would choose the code at start-up instead, from a settling verdict on the running macro. It is not instantiated in track_hold, and the analog comparator that would make its `settled` input is not designed.

### Operation

While pd is high, every flop is reset and the block puts out code 3 with done and miss low. After the release it waits for start, which we take from the sequencer's ready. start must be synchronous to clk and is looked at only until the search begins, so a level that stays high and a pulse over one rising edge work the same way. On the first rising edge with start high the first trial begins on code 3.

Each trial holds its code for CHECK_PERIODS periods of clk. settled is sampled on the CHECK_PERIODS-th rising edge after the edge that began the trial (for the first trial, the edge that saw start), so the comparator must give its verdict for that code within that time. A passing code becomes the upper bound of the search and a failing one raises the lower bound to the code above it, as in the simulation's search. When the bounds meet, the block puts out the lowest passing code and raises done on the same edge. It then holds code, done and miss until pd, whatever start and settled do.

| passing codes | codes tried | trials | result |
|---|---|---|---|
| 0 to 7 | 3, 1, 0 | 3 | 0 |
| 2 to 7 | 3, 1, 2 | 3 | 2 |
| 5 to 7 | 3, 5, 4 | 3 | 5 |
| 3 to 6 (the shape at ss_hot, where code 7 runs out of headroom) | 3, 1, 2 | 3 | 3 |
| 7 only | 3, 5, 6, 7 | 4 | 7 |
| none | 3, 5, 6, 7 | 4 | 7, miss high |

A search takes three trials, or four when codes 3, 5 and 6 all fail and code 7 has to be tried. done therefore rises 3 or 4 times CHECK_PERIODS rising edges after the edge that first saw start. With start from ready and the default CHECK_PERIODS of 4, that is edge 19 or edge 23 after the release of pd (one edge later for a release that loses its first edge). The default is a placeholder. It must be set from the comparator's own delay and from the time the OTA's bias takes to follow a change of code, and neither is known yet.

### When no code passes

The simulation's search falls back on the fastest code it tried, which needs the settling times themselves. The block only has a verdict, so it holds the highest code tried and raises miss. Every search that ends this way has tried codes 3, 5, 6 and 7, so the code held is always 7. Note that code 7 is not always the fastest. At ss_hot it settled in 9.98 ns against 4.79 ns at code 5 (OTA notes, Design failures), so miss must be read as "no code met the target" and not as "code 7 is the best code".

### Ports

| pin | direction | function |
|---|---|---|
| clk | in | sample clock |
| pd | in | power-down, active high, asynchronous reset of every flop |
| start | in | begins the search, the sequencer's ready, synchronous to clk |
| settled | in | verdict on the code on the pins, 1 when the held sample was within the band at the check instant |
| code[2:0] | out | trim code, 3 during pd and before start, the trial code during the search, the result from done on |
| done | out | the search has ended, held until pd |
| miss | out | no trial passed, valid with done |

| parameter | default | meaning |
|---|---|---|
| CHECK_PERIODS | 4 | clk periods from a change of code to the edge that samples settled, at least 1 |

Every flop is reset by pd, so code, done and miss are known as soon as pd is asserted. In the RTL an unknown verdict cannot make code or miss unknown, because settled is only ever used to choose a branch. In the netlist it can, and pd clears it. The search also ends from register values that reset never gives. With start high, any value of the state, the bounds, the code and the period count reaches done within five trials (one on whatever code is held, three of a fresh bisection and one on code 7), because every trial either narrows the bounds or ends the search.

### Synthesis

`scripts/synth_trim_search.tcl` synthesises the block with read_slang to the kit's cells from the typical Liberty, as for the sequencer, into `build/trim_logic/`. FSM recoding is turned off so that the netlist keeps the two-bit state register, whose every value the testbench drives. The script fails on any latch in the generic netlist, on any kit cell that has a latch group in the Liberty, and on any cell left unmapped. With the default CHECK_PERIODS it gives 113 cells and 1696 um², of which 16 are sg13g2_dfrbpq_1 flops (784 um²).

### Testbench

`benches/trim_search_tb.sv` is a self-checking Icarus testbench with its own reference model of the search: the bisection over codes 0 to 7 as the simulation takes it, with the highest code tried and miss when none passes. Its comparator model gives the right verdict for the code on the pins only at the edge where the block must sample it, and the inverse before that, so a check one edge early reads the wrong verdict and a late one moves done. At every edge of a search the bench compares code, done and miss with the reference, and it checks that done rises exactly at the number of trials times CHECK_PERIODS.

| case | what is checked |
|---|---|
| codes from T up passing, T = 0 to 8 (8: none passes), start as a level and as a pulse | every trial code, the result, miss and the edge of done |
| codes 3 to 6, codes 5 and 6, code 7 only | the same, for verdicts that do not rise with the code |
| each of the 256 patterns of verdicts over the eight codes | the same |
| after done, start and settled driven at random for 2 CHECK_PERIODS + 2 edges | code, done and miss held |
| pd asserted 7 ns after each edge of a search, for codes 3 to 6 and for none passing | code 3, done and miss low and known at once and for a period, then the whole search again from the release |
| power-up with every flop unknown, pd from unknown to high | code 3, done and miss low, known |
| unknown settled and start during a search, then pd | the same |
| every flop unknown with pd low, then pd (RTL only) | the same |
| every value of state, bounds and period count, forced with start high (RTL only) | done within five trials, then code, done and miss held |
| outputs at every change, from power-up on | never X or Z |

Each failure is printed on its own line, and the bench ends with `failures = N`. `make trim-logic` runs the synthesis check and then `scripts/trim_search_bench.py` three times: on the RTL with CHECK_PERIODS of 4 and of 1, and on the synthesised netlist (CHECK_PERIODS 4) with the kit's Verilog models. It fails on a failure, a missing tool, a compile error or a missing or inconsistent failures line. The netlist run needs Icarus 13, because older versions leave the flops' delayed nets undriven. The whole target takes about 2 s. It is left out of `make test`, because CI installs Debian's Icarus where none is present, and that version can't run the netlist.

All three runs gave failures = 0 (`make trim-logic` on the code of commit f6aa383, Icarus 13.0 with zero-delay cell models, Yosys 0.69). With faults put into the RTL by hand, the bench reported 587 failures with the check one edge early, 642 with it one edge late, 34 with miss never raised, 110 with code 7 never tried, 136 with the result forced odd and 1124 with code left out of the reset.

## Design failures

| case | cause | fix |
|---|---|---|
| 0.47 uA in power-down at tt with the clock gate at the root | the gate's internal clock buffers switch about 10 fF on every clk edge even when it is closed | OR with pd ahead of the gate, and the gate enabled by run. 0.005 uA at tt and 0.16 uA at ff_hot. |
| run one edge early in RTL simulation for a release in clk high, with clk blocked low by an AND ahead of the gate | the AND opened mid-phase, and only a delay cell on the gate's enable kept that edge out, which a zero-delay simulation does not model | root clock held high instead, where the release cannot make a rising edge |
| all flops unknown in the Icarus testbench | pd was set high in its declaration, so the asynchronous reset saw no edge at time zero | the testbench drives pd from unknown to high after time zero, as the logic bench does |
| a latch added to the trim search passed its first latch check | the two type patterns were in one pair of Tcl braces, so Yosys took them as one pattern, which matched nothing | one pair of braces a pattern, and the check was run again with the latch, which it then stopped on |
| the trim search's netlist had a one-hot state register of three flops, whose values outside the encoding the testbench never drives | Yosys recodes the state machine by default | synthesis with FSM recoding off (synth -nofsm) |
