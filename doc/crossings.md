# Crossings of the operating range

The four sign-off corners pair slow transistors with the low supply and
fast ones with the high supply. The specification's ranges also allow the
crossings below, and `make crossings` runs each block's shortest bench once
at each of them: switches, clocks, startup, loop, oppoint, powerdown, and
the whole macro's settling, function and wakeup benches. As in the sign-off
configuration, every bench that holds the OTA simulates its extracted
netlist (capacitance only) and the other blocks from their schematics. The
corners are in benches/crossings.toml.

| crossing | process | vdd | temp | resistors, capacitors | trim code |
|---|---|---|---|---|---|
| ss_cold_1v32 | ss | 1.32 V | -40 C | wcs | 2 |
| ff_hot_1v08 | ff | 1.08 V | 85 C | bcs | 0 |
| ff_cold_1v08 | ff | 1.08 V | -40 C | bcs | 1 |
| ff_cold_1v32 | ff | 1.32 V | -40 C | bcs | 1 |
| ss_hot_passives_bcs | ss | 1.08 V | 85 C | bcs | 1 |
| ss_cold_passives_bcs | ss | 1.08 V | -40 C | bcs | 2 |
| ff_hot_passives_wcs | ff | 1.32 V | 85 C | wcs | 1 |

## Trim codes

ss_cold_1v32 and ss_cold_passives_bcs take code 2 and ff_hot_1v08 takes
code 0, the codes of the sign-off corners nearest to them, which meet the
settling row there. The other four take code 1. At ff_cold_1v08,
ff_cold_1v32 and ff_hot_passives_wcs that is the lowest code that the
settling search (`TRIM_SEARCH=1 signoff sim benches/crossings.toml settling
--corner C`, schematic) finds within its 8 ns target, and
ss_hot_passives_bcs takes it for the function row. The settling runs gave
the following worst histories.

| crossing | worst history by code |
|---|---|
| ff_cold_1v08 | 0: 8.353 ns, 1: 5.988 ns, 3: 3.998 ns |
| ff_cold_1v32 | 0: 11.637 ns, 1: 5.842 ns, 3: 3.970 ns |
| ff_hot_passives_wcs | 0: 10.174 ns, 1: 7.258 ns, 3: 5.035 ns |
| ss_hot_passives_bcs | 1: 6.768 ns, 3: 9.226 ns, 5: 10.53 ns, 7: 10.64 ns |

The search at ff_cold_1v08 ran on the design of a9953a7, the others on
that of 8c0a72d. At ff_cold_1v08, code 0 is outside the search's target
and leaves the settling row little margin, so that crossing takes code 1.
At ff_cold_1v32, code 0 gives the OTA too little current for 1.32 V with
cold fast devices. The slewing ends late (5.5 to 6 ns) and a ringing of 0.5
to 0.8 mV with a period near 3.5 ns follows, so the worst history leaves
the 0.05% band only after 11.6 ns. Codes 1 and 3 settle without it. At
ss_hot_passives_bcs, code 2 meets the settling row, but the function bench
read 1.15% FS with it in the previous run of `make crossings`, and from
code 3 up the window edges run out of headroom at 1.08 V and 85 C. Code 1
meets both rows.

No code is recorded for the crossings that were not run: ss transistors at
1.32 V and 85 C, and tt transistors at either end of the supply or
temperature range.

## Results

Figures from `make crossings` (build/crossings/spec/table.md), run on the
design of commit 82fd6e6 with the codes above, the OTA extracted and the
other blocks from their schematics. The operating point comes from the
oppoint bench, and the wake-up rows take the worst of the wakeup bench's
three release phases.

| row | limit | worst | where | range over the crossings |
|---|---|---|---|---|
| input_switch | 400 ohm | 281.8 ohm | ss_cold_passives_bcs | 59.5 to 281.8 ohm |
| flip_switch | 300 ohm | 188.4 ohm | ss_hot_passives_bcs | 92.1 to 188.4 ohm |
| nonoverlap | 0.2 to 0.6 ns | 0.221 ns | ff_cold_1v32 | 0.221 to 0.399 ns |
| refresh_nonoverlap | 0.05 ns | 0.146 ns | ff_cold_1v32 | 0.146 to 0.263 ns |
| output_hold | 0.7 ns | 0.750 ns | ff_cold_1v32 | 0.750 to 1.703 ns |
| hold_start | 1.2 ns | 1.046 ns | ss_cold_passives_bcs | 0.515 to 1.046 ns |
| startup | 0.95 to 1.05 | 1.00 | every crossing | 1.00 |
| gain, every code | 46 dB | 45.36 dB | ff_hot_1v08 | 45.36 to 54.37 dB |
| phase_margin, every code | 60 deg | 62.6 deg | ff_cold_1v32 | 62.6 to 69.9 deg |
| cm_phase_margin, every code | 60 deg | 88.7 deg | ss_cold_passives_bcs | 88.7 to 93.8 deg |
| loop_operating_point, every code | 10 mV | -3.7 mV | ss_cold_passives_bcs | -3.7 to 1.3 mV |
| powerdown_current | 2 uA | 1.72 uA | ff_hot_passives_wcs | 0.001 to 1.72 uA |
| settle | 9 ns | 8.204 ns | ff_hot_1v08 | 5.688 to 8.204 ns |
| function | 1% FS | 0.896% FS | ss_hot_passives_bcs | 0.346 to 0.896% FS |
| wakeup | 200 ns | 150.15 ns | ff_hot_1v08 | 106 to 150.15 ns |
| ready_valid | 0.05% | 0.0215% | ff_hot_1v08 | 0.0022 to 0.0215% |

Every block works at every crossing. At ff_hot_1v08 the first sample within
0.05% comes 131 ns after a release in clk low and 150.15 ns after one that
loses an edge, and ready's sample is 0.021% off its settled value. The
wakeup bench also printed the OTA's bias lines when the precharge ends
(our own row bias_lines_settled, not a row of this configuration): 0.40 to
0.75 mV at every crossing but ss_hot_passives_bcs (1.21 to 1.39 mV) and
ss_cold_passives_bcs (1.74 to 1.82 mV). The settling waveforms of the worst
history were plotted from the bench's own output in the run before this one
(design of 8c0a72d) at ff_hot_1v08, ss_hot_passives_bcs, ff_cold_1v32 and
ff_hot_passives_wcs; not in this run.

One row is missed. The gain falls under 46 dB at the hot crossings with
1.08 V, only at the top codes: at ff_hot_1v08 45.99 dB at code 6 and
45.36 dB at code 7, at ss_hot_passives_bcs 45.41 dB at code 7. No crossing
uses those codes, and the codes used there keep 48.46 and 48.16 dB. The NMOS
half limits the gain, as at ss_hot. At ff_hot_1v08, code 7, with the
outputs at vcmo, the sinks M3/M4 and the cascodes M5/M6 each stand only 44
to 48 mV above Vdsat, and the cascodes' gm·ro is 16 there against 20 at
code 0 (headroom bench with probes added, on a scratch copy). The row is
listed in signoff/pending under the crossings configuration's name.

### Attempts at the gain of the top codes

Each attempt was run on a scratch copy with the loop bench at the two
crossings and at ff_hot and ss_hot (`signoff sim` of the loop bench,
schematic). None was kept.

| attempt | change | ff_hot_1v08, code 7 | ss_hot_passives_bcs, code 7 | ff_hot phase margin, worst code | ss_hot gain, worst code |
|---|---|---|---|---|---|
| present design | | 45.36 dB | 45.42 dB | 61.4 deg | 46.8 dB |
| 1 | NMOS cascodes M5/M6 560 um (from 400 um), their bias copies scaled with them | 45.38 dB | 45.40 dB | 61.4 deg | 46.9 dB |
| 2 | sinks M3/M4 at L 3.5 um and 690 um (from 2.5 um and 490 um), the sink diode scaled with them | 45.62 dB | 45.67 dB | 59.5 deg | 47.2 dB |
| 3 | attempts 1 and 2 together | 45.67 dB | 45.65 dB | 60.1 deg | 47.2 dB |

Wider cascodes leave the gain at the crossings where it was. Longer sinks
gain only 0.3 dB, and the phase margin at ff_hot falls under 60 degrees
with them. What remains is the fallback of the track_hold architecture
(section Bias and trim) for a trim that does not fit the stacks, which
switches unit cells of every OTA device with the code so that the current
density stays put. That changes the drawn OTA throughout and was not built.
