# Hold settling and the trim code

The settling bench (benches/settling.py) runs track_hold_core with the
clock, bias and switches of the macro and drives run and prech itself,
which leaves the sequencer's flip-flops out of runs at a 10 ps step. The
run starts from an operating point with pd low, clk high (track) and
precharge on, so the bias and the OTA's lines start at their settled
levels instead of returning from power-down. Precharge ends 5 ns in, two
zero samples follow, and then the histories 0 to +0.5, +0.5 to 0, 0 to
-0.5, -0.5 to +0.5 and +0.5 to -0.5 V differential. Each is timed from clk
falling to the last exit from 0.25 mV (0.05% of 0.5 V) around the value on
the ADC capacitor 0.45 ns after clk rises, just before the ADC switch
opens.

For each history the bench prints the settling time, the end of slewing
(the first instant after the peak rate at which the output moves at less
than 80% of it, read from 0.3 ns after S3 closes so that the charge
sharing at the start of hold does not count), the error 6 ns after clk
falls and the delay from clk falling to the S3 gate standing 0.75 vdd above
the output. The worst history is settle_ns.

Two periods of zero samples end the same way once the bias has settled, so
the bench compares every bias line at the end of both track phases and
fails the run if one moved by more than 1 mV. A run that starts off its
bias levels moves tens of mV.

## Trim code

The code of each corner is the lowest one whose worst history is within
6.5 ns at tt and 8 ns elsewhere (the budgets of the architecture), or code 7
where none is. `make trim` bisects over the codes and writes
benches/trim_codes.csv. In CI the bench simulates the recorded code and its
lower neighbour, and fails when they disagree with the record. Mismatch
samples and every other bench at the corner use the recorded code.

| corner | code | runs of the search (worst history) |
|---|---|---|
| tt | 1 | 7: 5.20 ns, 3: 5.16 ns, 1: 6.40 ns, 0: 7.51 ns |
| ss_hot | 7 | 7: 7.55 ns, 3: 12.14 ns, 5: 10.95 ns, 6: 8.42 ns |
| ss_cold | 7 | 7: 11.42 ns |
| ff_hot | 0 | 7: 7.04 ns, 3: 5.45 ns, 1: 4.74 ns, 0: 5.46 ns |

These are schematic figures from the settling bench with TRIM_SEARCH=1,
run at each corner on the netlist of this commit. Settling does not fall
monotonically with the code at ff_hot, where code 1 is faster than code 0.
The search still picks code 0, which meets the target.

## Attempts at the settle row

ss_cold misses the 9 ns of the specification at every code. The table
lists the changes made for settling and what the bench gave at code 7.

| attempt | change | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | first macro, CMFB on long devices | 10.77 ns | | | |
| 2 | CMFB on short devices with their own replica | 4.89 ns | 11.94 ns | 11.52 ns | 10.01 ns |
| 3 | about 1 pF on each OTA bias line (present design) | 5.20 ns | 7.55 ns | 11.42 ns | 7.04 ns |
| 4 | gain-boosted NMOS cascodes on top of attempt 3 | 7.68 ns | 11.66 ns | 12.24 ns | 8.83 ns |

Attempt 2 removed a creep of the common-mode loop, and attempt 3 a creep of
the bias lines after each step. In the waveform of attempt 2 at ss_cold the first 3 ns of every large step
are slewing: at 3 ns the 0 to +0.5 V step is still 177 mV short. The bias
block gives 0.70 of its tt current there and code 7 restores only 1.27
times it, against the 1.83 that the trim was centred for. A 0.8 mV overshoot
then decays with a time constant of about 3 ns, which costs the last 4 ns.
The next steps are a wider trim range at ss_cold and a faster recovery of
the tail's bias, which is what the remaining tail looks like.

## Design failures

- The first settling run simulated the whole macro at a 10 ps step and took
  8 minutes per code. The bench now leaves the sequencer out and starts its
  histories at edge 5.
- At ss_cold the power-down operating point of the macro decks converged
  only through ngspice's transient fallback. The decks raise itl1 to 2000,
  and the operating point now converges by gmin stepping.
- The repeat with tolerances ten times tighter could not find the
  power-down operating point at ss_cold by gmin or source stepping, with
  itl1 up to 5000 or with only reltol tightened. At t = 0 pd holds the bias
  and the OTA off and run low forces every clockgen output, so the tight
  repeat accepts ngspice's transient fallback there. Every other run still
  fails on it.
- With the sequencer in the deck, the power-down operating point at ss_cold
  failed even through the transient fallback (function and wakeup benches).
  A 1 Tohm shunt on every node (`rshunt`) lets gmin stepping converge, and
  it draws under 1 nA in all.
- With the transient fallback the tight repeat at ss_cold runs, but it
  moves settle_ns by 0.74 ns (11.37 against 10.63 ns), and the held values
  differ by up to 3 mV between the two runs. The histories start about
  100 ns after release, while the OTA's bias lines are still returning
  (doc/bias.md), so the two operating-point paths leave different drifts.
  The bench fails the row there, as it must, and the row is listed open.
