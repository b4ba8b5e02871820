# track_hold

track_hold is a power-gated, fully differential flip-around track-and-hold
for the I/Q baseband ADC of a radio receiver, on IHP SG13G2 sg13_lv devices
and a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). It samples a 1 Vpp
differential input at 40 MS/s and settles each held sample to 0.05% within
9 ns of the start of hold, into the ADC's 0.5 pF per side behind its switch.
Between bursts the receiver powers it down, and ready tells it when samples
are valid again. Every circuit is a hand-written SPICE subcircuit, apart
from the sequencer's netlist, which is generated from its SystemVerilog.

```
              clk        pd        trim[2:0]
               |          |            |
               |          +-------+    |
               v          v       v    v
          +-----------+   +---------------------+
          | sequencer |-->|        bias         |  constant-gm reference,
          |  (logic)  |   |  20 uA units, vcmo  |  start-up, trim, vcmo
          +-----------+   +---------------------+
           |run  |prech        | bias, vcmo
           v     v             v
          +----------+   +----------------------+
   clk -->| clockgen |-->|         ota          |  folded cascode,
          +----------+   | switched-cap CMFB    |  switched-cap CMFB
            p1 p1e p2    +----------------------+
               |            ^             |
   inp, inn -->+------------+-------------+----> outp, outn --> ADC switch, 0.5 pF
               |         sampler                 |
               | S1 input, Cs 1.6 pF, S2 top plate, S3 flip (bootstrapped), S4 short
               +---------------------------------+
```

## Results

Figures from the schematic (no block is drawn yet), at the trim code
recorded for each corner in benches/trim_codes.csv. Each names the signoff
bench that made it; the whole table is printed by `make` (tt) and by
`signoff run` in CI (every corner).

RESULTS_TABLE

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input, 1 Vpp full scale around vcmi = 0.20 V |
| outp, outn | out | held output around vcmo = vdd/2, valid until 0.5 ns after clk rises |
| clk | in | 40 MHz sample clock, high = track, low = hold |
| pd | in | power-down, active high, asynchronous, high while vdd ramps |
| trim0, trim1, trim2 | in | static tail-current trim, current 1 + (code - 2)/6 of nominal |
| ready | out | high from the first sample that the schedule guarantees (edge 6 after release) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Using it

Two commands do all of the set-up on a fresh machine of this project's kind:

- `make` builds the sequencer from its RTL and runs the whole macro at the
  typical corner, bench by bench, printing each figure and the rows it meets.
- `make test` is what CI runs (`.ci/run` installs the Python packages first):
  the unit tests of the settling model and the measurements, the check that
  the committed sequencer netlist is the one synthesis gives, then
  `signoff run signoff/track_hold.toml` over every corner, and the list of
  open items.

The project needs ngspice 45, Yosys with read_slang, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with numpy, scipy and pytest, and `signoff`, the
sign-off tool that judges the benches against the specification's limits
(`signoff help`). Only a run that ends in SIGNOFF PASS is signed off. Until
then the run ends in SIGNOFF OPEN, and signoff/pending lists every row, cell
and planted fault that is not met or not built yet, with its best figure.

Other make targets: `make sizing` (the OTA targets from the settling model),
`make switches` (switch on-resistance at ss_cold), `make headroom` (the OTA
at the window edges at the hot corners) and `make trim` (the full trim-code
search at each corner, which rewrites benches/trim_codes.csv).

## Layout of the repository

| folder | contents |
|---|---|
| cells | one subcircuit a block: ota, sampler, bias, clockgen, the generated sequencer, and the top level |
| rtl | the sequencer in SystemVerilog |
| scripts | synthesis script and the generator of cells/sequencer.spice |
| benches | ngspice decks and the command benches that write them |
| walltrack | the settling model (Python) and the waveform measurements |
| tests | unit tests, with tests/cases for our own inputs |
| signoff | the configuration, the locked limits and the pending list |
| doc | design notes of each block, the design review, and failures met with their fixes |

The settling model follows H. Rezaee-Dehsorkh, N. Ravanshad, R. Lotfi and
K. Mafinezhad, "Modified Model for Settling Behavior of Operational
Amplifiers in Nanoscale CMOS", IEEE Transactions on Circuits and Systems II,
2009 (doc/model.md).
