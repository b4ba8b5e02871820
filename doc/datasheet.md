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

RESULTS_TABLE

## Curves

The plots are made by `make plots` (scripts/datasheet_plots.py) from the
benches' own output, on the same code as the table.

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

Wake-up at tt with pd released while clk is high (wakeup bench): the
differential output at the ADC's capacitor, prech and ready.

![Noise](plots/noise.png)

Differential output noise density in hold at tt and 85 C (noise bench, .noise
of the hold configuration). ngspice has no periodic noise analysis, so the
sampled noise is an estimate from this spectrum plus the kT/C of track.

![Drawn OTA](ota_layout.png)

The drawn OTA, 129.0 x 217.8 um (`make layout-png`, doc/layout.md).

## Settling model

The behavioural model is the Python package walltrack (doc/model.md). Its
parameters at each corner come from block runs at the recorded code, with
the OTA extracted:

MODEL_TABLE

`make linearity` sweeps 64 input levels through the model at each corner.

LINEARITY_TABLE

## Not run, and open

OPEN_ITEMS
