# Clock phase generator

clockgen turns the bench clock into the switch phases of the track-and-hold. clk high is track (p1), clk low is hold (p2), and p1e is the early track phase that opens the top-plate switch S2 just before p1 opens the input switches. It is a hand-written netlist (`cells/clockgen.spice`) of kit standard cells, one NOR of own sg13_lv devices for p1e, and two rppd and cap_cmim delays.

## Operation

The first gate is a NAND of clk and run (two nand2_2 in parallel, for drive), and every phase is derived from its output clk_n. While run is low clk_n stays high, nothing behind it toggles, and every switch is open: p1, p1e and p2 are low and p1b, p1eb and p2b are high.

When clk falls, the sequence is:

1. p1e falls straight from clk_n through its own NOR, so the sampling instant is two gates after clk.
2. p1 falls about 0.1 to 0.3 ns later, because its path from clk_n is four stages longer.
3. p2 rises once p1 is low. The p1 net is read through an RC delay (rppd 0.5/8.8 um, cap_cmim 4.3 x 4.3 um) and an inverter, which sets the non-overlap gap.

When clk rises, p2 stays high for a while, because its request is the OR of hold and hold delayed by two dlygate4sd3 cells. The ADC samples the outputs on this edge and its own switch opens up to 0.5 ns later, so p2 must not fall earlier than 0.7 ns after clk. p1 then rises once p2 is low, through the same kind of RC delay, and p1e follows p1 because its NOR waits for p1 to be high.

p1b and p2b have one more inverter than p1 and p2 (p2b from its own copy of the p2 gate), so each complement is one stage behind its phase.

Two more outputs serve the precharge after power-down. p1c and p2c drive the refresh switches of the OTA's CMFB. They follow p1 and p2 (two gates in parallel each from p1b and p2b, which leaves the load on p1_n and p2_n, and with it the sampler's timing, as it was), but while prech is high p2c stays high and p1c low, so the refresh capacitors sit on vcmo and vbp through the precharge. hold_off is high while run is low and holds the sampler's top plates at vss, so that the OTA's inputs sit where track puts them while its outputs are precharged (see the OTA's section Start-up).

run rises just after a clk rising edge (see the sequencer), so the first track phase after power-down starts a few hundred ps late. No runt pulse appears on any phase at that point.

## Ports

| pin | direction | function | load in the testbench |
|---|---|---|---|
| clk | in | sample clock, high = track | |
| run | in | from the sequencer, low blocks clk | |
| p1 | out | track | 150 fF |
| p1b | out | complement of p1 | 100 fF |
| p1e | out | early track, falls before p1 | 100 fF |
| p1eb | out | complement of p1e | 30 fF |
| p2 | out | hold | 100 fF |
| p2b | out | complement of p2 | 100 fF |
| prech | in | precharge from the sequencer | |
| p1c | out | CMFB refresh, p1 and not prech | 100 fF |
| p2c | out | CMFB refresh, p2 or prech | 100 fF |
| hold_off | out | not run, the sampler's top plates to vss | 10 fF |
| vdd, vss | supply | | |

The SPICE port order is `clk run prech p1 p1b p1e p1eb p2 p2b p1c p2c hold_off vdd vss`.

## Measured timing

The table below is from the first cut, before p1c, p2c and hold_off were
added. With them, the clocks bench (`signoff sim signoff/track_hold.toml
clocks`, schematic) gives the p1 to p2 gaps 0.31, 0.44, 0.47 and 0.22 ns
and clk fall to p2 at 85% 0.74, 1.10, 1.12 and 0.53 ns at tt, ss_hot,
ss_cold and ff_hot, as before, and the gaps between p1c and p2c 0.20 to
0.22, 0.28 to 0.30, 0.32 to 0.34 and 0.13 to 0.15 ns with the refresh
switches' 100 fF on each. While prech is high, p2c stays above 98.8% of vdd
and p1c below 0.6%. A single gate for each of p1c and p2c left 0.04 ns of
overlap at ff_hot under that load. The row refresh_nonoverlap of our own asks at least 0.05 ns for both gaps between p1c and p2c.


All figures are from ngspice transient runs of the schematic netlist (kit cells, own devices with junction areas from the wrapper, and the `Ccw_*` wire loads), one run per corner, with the output loads in the table above. clk is 40 MHz from a source through 50 Ω with 100 ps edges. run, also through 50 Ω, is low for the first 105 ns and then rises 0.45 ns after a rising edge of clk. Timing is read over four periods from 155 ns and was the same in every period. The ff_cold run (ff, 1.32 V, −40 °C) is an extra crossing, added because the delay cells are fastest there.

| run | p1 to p2 gap | p2 to p1 gap | p1e ahead of p1 | p1e behind p1 | clk fall to p2 at 85% | clk rise to p2 at 90% |
|---|---|---|---|---|---|---|
| clockgen timing, tt | 0.31 ns | 0.31 ns | 0.17 ns | 0.15 ns | 0.74 ns | 1.11 ns |
| clockgen timing, ss_hot | 0.44 ns | 0.44 ns | 0.27 ns | 0.25 ns | 1.10 ns | 1.70 ns |
| clockgen timing, ss_cold | 0.47 ns | 0.47 ns | 0.27 ns | 0.25 ns | 1.12 ns | 1.55 ns |
| clockgen timing, ff_hot | 0.22 ns | 0.22 ns | 0.12 ns | 0.10 ns | 0.54 ns | 0.89 ns |
| clockgen timing, ff_cold | 0.22 ns | 0.22 ns | 0.11 ns | 0.10 ns | 0.52 ns | 0.75 ns |

The gaps are taken between the 10% crossings (p1 below 10% of vdd before p2 rises above 10%, and the reverse). p1e ahead of and behind p1 are taken at 50%. At 10% p1e also rises after p1 at every corner, by 88 ps or more. Delays from clk are from its 50% crossing.

The non-overlap window of 0.2 to 0.6 ns is held by the p1 to p2 gap in both directions. The gaps between p1e and p2 are that gap plus the lead of p1e (on the falling side) or its lag (on the rising side). They range from 0.31 ns (ff) to 0.74 ns (ss_cold), so they never overlap, but they exceed 0.6 ns at the slow corners.

Track starts late because of the hold extension. p1 reaches 10% 1.50 ns after clk rises at tt, 2.27 ns at ss_hot and 1.03 ns at ff_cold.

| output | 10 to 90% edge at tt |
|---|---|
| p1 | 111 ps |
| p1b | 97 ps |
| p2 | 114 ps |
| p2b | 95 ps |
| p1e | 182 ps |
| p1eb | 159 ps |

The slow p1e edge is its rising one, through the series PMOS of the NOR. Its falling edge, which sets the sample, is the fast one.

## Power

With run low and clk running no output toggles (the largest swing is 0.5 mV on p1e, capacitive coupling). The supply current is averaged from 30 to 105 ns in the same runs. It rises tenfold at ff from −40 °C to 85 °C, so it is mostly leakage of the output drivers.

| run | power-down current | supply current sampling |
|---|---|---|
| clockgen timing, tt | 0.019 uA | 59.7 uA |
| clockgen timing, ss_hot | 0.015 uA | 52.9 uA |
| clockgen timing, ss_cold | 0.011 uA | 52.9 uA |
| clockgen timing, ff_hot | 0.28 uA | 68.6 uA |
| clockgen timing, ff_cold | 0.026 uA | 67.0 uA |

The supply current while sampling is averaged over four periods with run high. At tt about 28 uA of it charges the 580 fF of output loads.

## Planted fault

signoff/track_hold.toml plants one fault in this block,
tests/faults/short_p2_gap.patch. It types the resistor of the delay that
reads p2 (Xr_p2_gap) 0.88 um long instead of 8.8 um, a slip of the decimal
point. p2_low_late then rises sooner after p2 falls, p1 follows p2 too
closely, and the p2 to p1 gap falls under the 0.2 ns of the nonoverlap row.
Every phase still toggles, and the fault names that row (fails =
"spec:nonoverlap").

| run | corner | p2 to p1 gap | smaller gap between p1c and p2c |
|---|---|---|---|
| clocks bench with the patch, schematic | tt | 0.147 ns | 0.049 ns |
| clocks bench with the patch, schematic | ff_hot | 0.098 ns | 0.009 ns |

The rows are from `signoff sim signoff/track_hold.toml clocks --corner C
--samples 0` in a copy of commit 867e591 with the patch applied by hand.
Their waveform at ff_hot shows p1 rising about 0.1 ns after p2 falls, with
clean edges. In `signoff run signoff/track_hold.toml --only faults` at
commit 712dd90 the patched copy failed nonoverlap with 0.098 ns at ff_hot,
2 of its 8 values outside the window. Note that the shorter gap also breaks
refresh_nonoverlap, because p1c follows p1b.

## Design failures

| case | cause | fix |
|---|---|---|
| operating point lost at ss_cold (NaN after gmin and source stepping, then a failed transient operating point) | Most likely the nodes between two off transistors in series, which at −40 °C are held only by very small leakage. In an earlier version the input NAND with clk and run both low was enough, and replacing it by an inverter made the operating point converge. The final netlist without a start point still fails with clk and run both low and both high. | `.nodeset` of p1, p1e and p2 to 0 V inside the subcircuit. All four combinations of clk and run then converge at ss_cold without stepping. |
| p1e only 27 ps ahead of p1 at tt in the first version | p1's longer buffer chain was as fast as p1e's loaded gates | p1e from one sized NOR on clk_n, p1 four stages behind it |
| clk fall to p2 at 85% took 1.7 to 1.9 ns at ss_cold in the versions built from gate chains and from RC delays read by gates | every delay, including an RC read by a CMOS gate, was 2.1 to 2.4 times longer at ss_cold than at ff_hot, so the 0.2 ns gap and 0.1 ns lead needed at ff cost about twice that at ss, on top of a slow path from clk to p1e | p1e two gates from clk, input gate doubled, p2 read straight from the p1 net through a short RC and three stages. Now 1.10 to 1.12 ns. |
| p2 edges of 114 ps at ff_hot | one nand2_2 with a slow falling edge drove the inv_8 | two nand2_2 in parallel |
| p2 fell 0.67 ns after clk at ff_cold with a dlygate4sd2 as the second hold delay (0.77 ns at ff_hot) | the delay cells are fastest at −40 °C and 1.32 V, which is not one of the four corners | second delay cell changed to dlygate4sd3, giving 0.75 ns at ff_cold and 1.70 ns at ss_hot |
