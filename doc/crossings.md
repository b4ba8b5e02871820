# Crossings of the operating range

The four sign-off corners pair slow transistors with the low supply and
fast ones with the high supply. The specification's ranges also allow the
crossings below, and `make crossings` runs each block's shortest bench once
at each of them: switches, clocks, startup, loop, powerdown and the whole
macro's function bench. The corners are in benches/crossings.toml. Each
takes the trim code recorded for its nearest sign-off corner (2 for the ss
crossings, 0 for the ff ones).

| crossing | process | vdd | temp | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_1v32 | ss | 1.32 V | -40 C | wcs |
| ff_hot_1v08 | ff | 1.08 V | 85 C | bcs |
| ff_cold_1v32 | ff | 1.32 V | -40 C | bcs |
| ss_hot_passives_bcs | ss | 1.08 V | 85 C | bcs |
| ss_cold_passives_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_passives_wcs | ff | 1.32 V | 85 C | wcs |

## Results

Schematic figures from `make crossings` (build/crossings/spec/table.md), run
on the design of commit 4daa799, with three quarters of the loads under
CMFB, the refresh phases held during the precharge and the sampler's top
plates at vss until run rises. The operating point comes from the oppoint
bench.

| row | limit | worst | where | range over the crossings |
|---|---|---|---|---|
| input_switch | 400 ohm | 281.8 ohm | ss_cold_passives_bcs | 59.5 to 281.8 ohm |
| flip_switch | 300 ohm | 188.4 ohm | ss_hot_passives_bcs | 92.1 to 188.4 ohm |
| nonoverlap | 0.2 to 0.6 ns | 0.221 ns | ff_cold_1v32 | 0.221 to 0.399 ns |
| refresh_nonoverlap | 0.05 ns | 0.137 ns | ff_hot_1v08 | 0.137 to 0.259 ns (`signoff sim benches/crossings.toml clocks`, after the row was added) |
| output_hold | 0.7 ns | 0.750 ns | ff_cold_1v32 | 0.750 to 1.703 ns |
| hold_start | 1.2 ns | 1.046 ns | ss_cold_passives_bcs | 0.515 to 1.046 ns |
| startup | 0.95 to 1.05 | 1.00 | every crossing | 1.00 |
| gain, every code | 46 dB | 45.36 dB | ff_hot_1v08 | 45.36 to 54.39 dB |
| phase_margin, every code | 60 deg | 63.4 deg | ff_cold_1v32 | 63.4 to 72.7 deg |
| cm_phase_margin, every code | 60 deg | 87.2 deg | ff_cold_1v32 | 87.2 to 92.9 deg |
| loop_operating_point, every code | 10 mV | -3.7 mV | ss_cold_passives_bcs | -3.7 to 1.3 mV |
| powerdown_current | 2 uA | 1.65 uA | ff_hot_passives_wcs | 0.003 to 1.65 uA |
| function | 1% FS | 1.15% FS | ss_hot_passives_bcs | 0.35 to 1.15% FS |

Every block works at every crossing. Two rows are missed there, and both
are listed in signoff/pending under the crossings configuration's name:

- The gain falls under 46 dB at the hot crossings with 1.08 V only at the
  top codes: at ff_hot_1v08 45.98 dB at code 6 and 45.36 dB at code 7, at
  ss_hot_passives_bcs 45.42 dB at code 7. Their nearest corners record codes
  0 and 2, where the gain is 48.5 and 47.9 dB. The NMOS half limits it, as
  at ss_hot, and the top codes raise every Vdsat of the output stacks.
- The function bench at ss_hot_passives_bcs gives 1.15% FS, against 0.85%
  FS at ss_hot. The held samples scale by about 0.977 at full scale, which
  is the loop's finite gain at the window edges with the bias of fast
  resistors.

No crossing was mended, so none was added as a corner of a row of our own.
The previous run of `make crossings`, before the changes above, gave the
same two misses (45.40 dB and 1.17% FS).
