# track_hold datasheet

track_hold is a fully differential flip-around track-and-hold for the I/Q
baseband ADC of a radio receiver, on IHP SG13G2 with sg13_lv devices. It
samples a 1 Vpp differential input at 40 MS/s on 1.6 pF MIM capacitors and
holds it at its outputs, settled to 0.05% within 9 ns of the start of hold,
into the ADC's switch and 0.5 pF per side. A folded-cascode OTA with boosted
PMOS cascodes and switched-capacitor common-mode feedback drives the outputs.
A constant-gm reference with start-up and a 3-bit trim biases it, a clock
generator makes the switch phases from clk, and a sequencer brings the macro
out of power-down on a fixed schedule and raises ready when samples are
valid.

## Operating range

| quantity | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| sample clock | 40 MHz, high = track, low = hold, 50% duty |
| input | 1 Vpp differential around vcmi = 0.25 V, through 50 ohm |
| output | around vcmo = vdd/2, valid until 0.5 ns after clk rises |
| load | the ADC's NMOS switch (10 um, bootstrapped by the ADC) and 0.5 pF per side |
| trim | static, (code + 2)/3 of the code-1 current in every OTA line |

The trim code is chosen per corner by `make trim` and recorded in
benches/trim_codes.csv: 1 at tt, 2 at ss_hot and ss_cold, 0 at ff_hot.

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input |
| outp, outn | out | held output |
| clk | in | sample clock |
| pd | in | power-down, active high, asynchronous; must be high while vdd ramps |
| trim0, trim1, trim2 | in | tail-current trim code, static |
| ready | out | high from the first sample that the schedule guarantees |
| vdd, vss | supply | |

The SPICE port order of `track_hold` (cells/track_hold.spice) is
`inp inn outp outn clk pd trim0 trim1 trim2 ready vdd vss`.

## Timing

In track (clk high) the bottom plates of Cs follow the input and the top
plates sit at vss, while the outputs are shorted. clk falling opens the top
plates first (p1e), then the input switches (p1), and after the non-overlap
the bootstrapped flip switches (p2) connect the bottom plates to the outputs.
The ADC's switch closes 0.5 ns after clk falls and opens 0.5 ns after clk
rises, and the outputs hold until then.

After pd falls, prech rises at once, run rises at the second rising edge of
clk, prech falls at edge 4 and ready rises at edge 6. A release less than
some 0.3 ns before a rising edge can lose that edge, and the schedule then
counts from the next one. Asserting pd clears run, prech and ready at once.

## Performance

Every row of the specification and of our own, at each corner, from the
CI run named below. Each figure is the worst over the trim codes, release
phases or levels that the row takes. "OTA extracted" means the OTA is the
netlist extracted from its layout (capacitance only) and the other blocks are
schematics. "no SPICE" rows run in Icarus and OpenROAD.

The table is typed out by scripts/datasheet_table.py from spec/values.csv of the CI run of 82fd6e6 on a clean clone with an empty HOME (50.3 minutes in all).

| row | limit | tt | ss_hot | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|---|
| settle | ≤ 9 ns | 7.153 | 7.382 | 7.459 | 7.501 | OTA extracted |
| settle_mismatch | ≤ 9 ns | 7.062 to 8.136 (8 samples) |  |  |  | OTA extracted |
| settle_fast (stretch) | ≤ 6 ns | 7.153 |  |  |  | OTA extracted |
| gain | ≥ 46 dB | 49.51 | 46.81 | 50.52 | 48.1 | OTA extracted |
| phase_margin | ≥ 60 deg | 65.96 | 69.14 | 70.39 | 61.03 | OTA extracted |
| cm_phase_margin | ≥ 60 deg | 89.67 | 90.04 | 88.84 | 91.27 | OTA extracted |
| noise | ≤ 250 uVrms | 200.4 | 190.4 | 190.4 | 214.4 | OTA extracted |
| wakeup | ≤ 200 ns | 125.2 | 125.2 | 125.2 | 125.2 | OTA extracted |
| powerdown_current | ≤ 2 uA |  |  |  | 1.72 | OTA extracted |
| supply_current | ≤ 3 mA | 2.5 |  |  |  | OTA extracted |
| startup | 0.95 to 1.05 | 1 | 1 | 1 | 1 | schematic |
| function_tt | ≤ 1 %FS | 0.4778 |  |  |  | OTA extracted |
| function | ≤ 1 %FS | 0.4778 | 0.7961 | 0.4091 | 0.5256 | OTA extracted |
| model_agreement | ≤ 10 % | -3.58 | -2.35 | 3.37 | -4.95 | OTA extracted |
| logic_bench | ≤ 0 | 0 |  |  |  | no SPICE |
| flow_setup_slack | ≥ 0 ns | 4.724 |  |  |  | no SPICE |
| flow_hold_slack | ≥ 0 ns | 0.1963 |  |  |  | no SPICE |
| flow_violations | ≤ 0 | 0 |  |  |  | no SPICE |
| ready_valid | ≤ 0.05 % | 0.0058 | 0.0183 | 0.0007 | 0.0101 | OTA extracted |
| bias_lines_settled | ≤ 1 mV | 0.488 | 1.829 | 1.462 | 1.283 | OTA extracted |
| model_settle | ≤ 9 ns | 6.894 | 7.216 | 7.71 | 7.101 | OTA extracted |
| loop_operating_point | -10 to 10 mV | -2.658 | -2.405 | -3.132 | -2.891 | OTA extracted |
| loop_operating_point_mismatch | -10 to 10 mV | -6.92 to 5.124 (8 samples) |  |  |  | OTA extracted |
| nonoverlap | 0.2 to 0.6 ns | 0.3054 | 0.4406 | 0.4727 | 0.2156 | schematic |
| refresh_nonoverlap | ≥ 0.05 ns | 0.204 | 0.2803 | 0.3178 | 0.1265 | schematic |
| output_hold | ≥ 0.7 ns | 1.109 | 1.703 | 1.549 | 0.8922 | schematic |
| hold_start | ≤ 1.2 ns | 0.7383 | 1.102 | 1.122 | 0.5344 | schematic |
| input_switch | ≤ 400 ohm | 115.6 | 275 | 281.8 | 89.5 | schematic |
| top_plate_switch | ≤ 200 ohm | 130.1 | 181.4 | 153.2 | 131.7 | schematic |
| flip_switch | ≤ 300 ohm | 124 | 188.4 | 182.6 | 107.5 | schematic |
| output_short | ≤ 2000 ohm | 576.9 | 1093 | 1040 | 476.7 | schematic |

## Curves

The plots are drawn by scripts/datasheet_plots.py (which `make plots` runs
after its own bench runs) from the benches' own output in the CI run of
82fd6e6, the same run as the table.

![Settling](plots/settling.png)

Hold settling of the worst history (-0.5 V to +0.5 V) at each corner, from
the model bench: the transistors (solid) against the settling model with its
parameters from block runs at the same corner (dashed). The lower panel is
the error against the final value, with the 0.25 mV band.

![OTA gain](plots/ota_gain.png)

The OTA's open-loop gain and phase in hold at tt, read inside the hold loop
by the model bench (a source in series with each OTA input). Above some
1 GHz that reading is the path through the feedback network, so the plot
stops there.

![Wake-up](plots/wakeup.png)

Wake-up at tt with pd released while clk is low (wakeup bench, full-scale
input alternating from sample to sample): each sample's error against its
settled value, with the 0.05% line, and prech and ready. The first sample
within 0.05% is the one ending at edge 5, and ready rises with the one
ending at edge 6.

![Noise](plots/noise.png)

Differential output noise density in hold at tt and 85 C (noise bench, .noise
of the hold configuration). ngspice has no periodic noise analysis, so the
sampled noise is an estimate from this spectrum plus the kT/C of track.

![Drawn OTA](ota_layout.png)

The drawn OTA, 130.8 x 222.0 um (`make layout-png`, doc/layout.md).

## Settling model

The behavioural model is the Python package walltrack (doc/model.md). Its
parameters at each corner come from block runs at the recorded code, with
the OTA extracted (model bench at each corner, in the CI run of the table
above):

| corner | code | I0 (uA) | I1 (uA) | beta1 (mA/V²) | VDsat1 (mV) | beta5 (mA/V²) | VDsat5 (mV) | C2 (fF) | CL (fF) | beta | A0 (dB) | delta | omega_n (Grad/s) | clk to S3 (ns) | model (ns) | transistors (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 251.6 | 333.4 | 51.8 | 104.4 | 59.8 | 119.3 | 1540 | 2817 | 0.646 | 50.8 | 2.52 | 7.66 | 0.897 | 6.894 | 7.150 |
| ss_hot | 2 | 311.3 | 415.6 | 45.2 | 124.3 | 51.9 | 141.9 | 1635 | 3039 | 0.670 | 48.1 | 2.88 | 8.62 | 1.334 | 7.216 | 7.389 |
| ss_cold | 2 | 221.6 | 308.8 | 76.7 | 80.6 | 88.0 | 94.3 | 1571 | 3028 | 0.667 | 51.8 | 4.58 | 15.02 | 1.374 | 7.710 | 7.458 |
| ff_hot | 0 | 238.4 | 308.1 | 35.8 | 122.1 | 41.2 | 139.1 | 1525 | 2617 | 0.624 | 50.2 | 1.82 | 4.68 | 0.664 | 7.101 | 7.471 |

The model's time is within -5.0% to +3.4% of the transistors' at every
corner (row model_agreement), and its own worst-history time stays under
9 ns (row model_settle). It is early where the input pair, which runs near
weak inversion, leaves full steering more slowly than the velocity-saturation
law of the model assumes (doc/model.md).

`make linearity` sweeps 64 input levels through the model at each corner.

| corner | code | model, worst of 64 levels (%FS) | transistors, function bench, worst of 8 levels (%FS) |
|---|---|---|---|
| tt | 1 | 0.216 | 0.478 |
| ss_hot | 2 | 0.287 | 0.796 |
| ss_cold | 2 | 0.190 | 0.409 |
| ff_hot | 0 | 0.237 | 0.526 |

The model's error is the loop's gain error at full scale. The transistors
add the switches' charge injection and the gain drop at the window's edges,
which the model does not describe. The model column is from make linearity
on the code of c26f4b9, whose model parameters differ from those above by
at most 1%; the transistor column is from the function bench in the CI run of
the table above.

## Not run, and open

- Our own row bias_lines_settled misses at ss_hot, ss_cold and ff_hot:
  when the precharge ends, vbp stands up to 1.83 mV (ss_hot) and 1.46 mV
  (ss_cold) from its settled level, and vbnc 1.28 mV (ff_hot), against
  1 mV. At ff_hot it held (0.86 mV) before the CMFB refresh was doubled.
  Five attempts are recorded in doc/ota.md and more in doc/bias.md. Every
  sample from ready on is still within 0.05% (row ready_valid).
- The stretch row settle_fast (6 ns at tt) reads 7.15 ns.
- At the crossings of the operating range (make crossings on 82fd6e6, OTA
  extracted) every row is met, the wake-up included, except the gain at
  codes 6 and 7 at 1.08 V and 85 C, which falls to 45.36 dB. No corner or
  crossing uses those codes. Three attempts are recorded in
  doc/crossings.md, the best at 45.67 dB. Four crossings use code 1 rather
  than their nearest corner's code, which there misses settling or the
  function or leaves settling little margin. ss transistors at 1.32 V and 85 C, and tt transistors at the ends
  of the ranges, were not run.
- Only the OTA is drawn. The sampler, bias, clock generator and sequencer
  are simulated from their schematics with estimated wire loads, and the
  sequencer from its synthesised netlist, not the routed one.
- Mismatch runs in CI only at tt (8 fixed-seed samples). `make mismatch`
  takes settling and the operating point to the other corners
  (doc/settling.md), and its settling samples at ss_cold and ff_hot were
  run before three quarters of the OTA's loads were put under CMFB.
- The model bench compares one history a corner, the worst by the model,
  with the transistors. The other histories are predicted only.
- The trim search in logic (`make trim-logic`, doc/sequencer.md) is a
  separate block. The macro takes its code on static pins.
- Noise is an estimate from .noise and kT/C, since ngspice has no periodic
  noise analysis.
- The OTA's extraction is capacitance only.
