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
bias levels moves tens of mV. The check also caught three of eight
mismatch samples at ss_cold, whose flip switch S3 on one side failed to
close in every other hold (see the design failures below).

## Trim code

The code of each corner is the lowest one whose worst history is within
7.5 ns at tt and 8 ns elsewhere. `make trim` bisects over the codes, one
corner a worker, and writes benches/trim_codes.csv. The search does not try
code 7 first, because at ss_hot code 7 runs out of headroom at the window
edges and settles in 9.98 ns, against 4.79 ns at code 5. In CI the bench
simulates the recorded code alone, with its tight repeat beside it, so a
record that `make trim` has not rewritten after a change to the circuit is
not caught there; the search is rerun with `make trim`. Mismatch samples and
every other bench at the corner use the recorded code.

| corner | code | runs of the search (worst history) |
|---|---|---|
| tt | 1 | 3: 4.80 ns, 1: 6.85 ns, 0: 9.41 ns |
| ss_hot | 2 | 3: 6.42 ns, 1: 8.79 ns, 2: 7.37 ns |
| ss_cold | 2 | 3: 6.32 ns, 1: 9.21 ns, 2: 7.40 ns |
| ff_hot | 0 | 3: 3.73 ns, 1: 5.22 ns, 0: 7.17 ns |

These are schematic figures from `make trim` on the final schematic. The
budget of the architecture is 6.5 ns at tt, but code 2 there draws about
3.1 mA, over the supply row, so the tt target is 7.5 ns and tt keeps code 1,
which settles in 7.13 ns with the OTA drawn (CI run of 0bb1b39).
No corner records more than code 2, and every corner has a faster code
above its own.

## Mismatch

`make mismatch` runs the settling bench with 8 fixed-seed mismatch samples
at ss_cold and ff_hot (the spec row settle_mismatch takes tt), and the
oppoint bench (the loop bench's circuit, operating point only) with 8
samples at every corner and code. Figures at each corner's recorded code:

| run | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| settle_ns, 8 samples, schematic | 6.31 to 7.42 ns | | 6.63 to 8.17 ns | 6.66 to 8.40 ns |
| oppoint, 8 samples, every code, OTA drawn | -6.4 to 7.4 mV | -6.5 to 6.4 mV | -7.8 to 5.2 mV | -6.5 to 10.2 mV |
| gain, 8 samples, every code, schematic, loads half under CMFB | 49.3 to 51.3 dB | 46.4 to 48.6 dB | 50.2 to 52.8 dB | 47.7 to 50.3 dB |
| phase margin, the same runs | 65.9 to 71.3 deg | 69.8 to 73.6 deg | 71.0 to 74.3 deg | 60.0 to 68.1 deg |

The settling and loop rows come from the loop bench's samples before three
quarters of the loads went under CMFB; the change leaves the differential
path as it was (doc/ota.md). The oppoint rows are from `signoff sim
signoff/track_hold.toml oppoint --samples 8` with the OTA drawn, after it.

Every settling sample meets 9 ns; with the OTA drawn the 8 samples at tt
settle in 6.66 to 7.98 ns (CI run of 0bb1b39). Our own row loop_operating_point_mismatch
takes tt, where the outputs stay within 7.4 mV of vcmo. At the other corners
one run of 192 leaves the row's 10 mV (10.2 mV at ff_hot, sample 4, code 7),
with a spread of 3.5 to 4.1 mV (one sigma) at each corner. The
switched-capacitor CMFB has no integrator, so the current offset of the
loads, sinks and bias lines under mismatch appears at the outputs divided
by the CMFB devices' gm; doc/ota.md has the attempt that brought it down
from -9.4 to 11.1 mV at tt. The corners other than tt are outside the row
and are recorded here as a known weakness. The first run of the settling
samples at ss_cold found the flip-switch failure described below.

## Attempts at the settle row

The first cut missed the 9 ns of the specification at ss_cold at every
code. The table lists the changes made for settling and what the bench gave
at code 7 (attempts 1 to 4) or at the recorded code (attempt 5).

| attempt | change | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | first macro, CMFB on long devices | 10.77 ns | | | |
| 2 | CMFB on short devices with their own replica | 4.89 ns | 11.94 ns | 11.52 ns | 10.01 ns |
| 3 | about 1 pF on each OTA bias line (present design) | 5.20 ns | 7.55 ns | 11.42 ns | 7.04 ns |
| 4 | gain-boosted NMOS cascodes on top of attempt 3 | 7.68 ns | 11.66 ns | 12.24 ns | 8.83 ns |
| 5 | boosted PMOS cascodes only, trim to three times the tt code, histories from a settled bias (present design) | 6.85 ns | 7.37 ns | 7.40 ns | 7.17 ns |

Attempt 2 removed a creep of the common-mode loop, and attempt 3 a creep of
the bias lines after each step. In the waveform of attempt 2 at ss_cold the first 3 ns of every large step
are slewing: at 3 ns the 0 to +0.5 V step is still 177 mV short. The bias
block gives 0.70 of its tt current there and code 7 restores only 1.27
times it, against the 1.83 that the trim was centred for. A 0.8 mV overshoot
then decays with a time constant of about 3 ns, which costs the last 4 ns.
Attempt 5 widened the trim to (code + 2)/3 of the unit, so ss_cold reaches
its budget at code 2, and started the histories from a settled bias. The
settle row is met at every corner on the schematic. The stretch row (6 ns at
tt) is missed at 6.85 ns.

## Design failures

- ngspice writes its notes to stderr, and the benches sent both streams into
  one log. A note on gmin stepping landed inside a line of stdout
  ("cm_erroNote: ..."), the measure was lost, and one mismatch sample of the
  oppoint bench at ff_hot failed. Each stream now has its own file
  (benches/macro.py), and the text searched is the one after the other.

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
  The bench now starts from a settled bias, and the tight repeat agrees
  within 0.05 ns at every corner.
- Three of eight mismatch samples at ss_cold (seeds 4, 6 and 8) held
  -0.7 V for a zero input in every other period. In those holds the
  bootstrapped S3 of one side never closed: at the end of the previous hold
  XMg, still on, fought the 1 um discharge stack, its gate stayed at
  0.16 V through track, and XMturn (0.5 um) could not switch XMg off. XMturn
  went to 1 um, the discharge stack and XMx1 to 2 um, and the three samples
  then hold 0.001 V and +0.497 V for inputs 0 and +0.5 V (settling deck of
  each sample at ss_cold, code 2, schematic).
