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
          |  (logic)  |   |  80 uA lines, vcmo  |  start-up, trim, vcmo
          +-----------+   +---------------------+
           |run  |prech        | bias, vcmo
           v     v             v
          +----------+   +----------------------+
   clk -->| clockgen |-->|         ota          |  folded cascode, boosted
          +----------+   | switched-cap CMFB    |  PMOS cascodes (drawn)
      p1 p1e p2 hold_off | p1c p2c (refresh)    |
                         +----------------------+
               |            ^             |
   inp, inn -->+------------+-------------+----> outp, outn --> ADC switch, 0.5 pF
               |         sampler                 |
               | S1 input, Cs 1.6 pF, S2 top plate, S3 flip (bootstrapped), S4 short
               +---------------------------------+
```

## Results

doc/datasheet.md holds every row at every corner, with its limit, whether
the OTA was extracted, and the run that made it, and the main curves. The
figures below come from `signoff run signoff/track_hold.toml` as CI runs it,
with the OTA drawn and extracted (capacitance only) and the other blocks on
their schematics, at the trim code recorded for each corner in
benches/trim_codes.csv (CI run of 82fd6e6 on a clean clone with an empty
HOME, 50.3 minutes in all, for 31 of them beside `make crossings` at the
lowest priority). The CI run of 1d8bd1a, whose circuits and benches are the
same, gave the same spec/values.csv in 49.0 minutes alone.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | from | bench |
|---|---|---|---|---|---|---|---|
| trim code (recorded, `make trim` on the schematic) |  | 1 | 2 | 2 | 0 | schematic | settling |
| hold settling, worst history | 9 ns | 7.15 ns | 7.38 ns | 7.46 ns | 7.50 ns | OTA extracted | settling |
| settling with mismatch, 8 samples | 9 ns | 7.06 to 8.14 ns |  |  |  | OTA extracted | settling |
| settling model against the transistors (worst history) | 10% | -3.6% | -2.4% | +3.4% | -5.0% | model against the OTA extracted | model |
| settling model's own time, worst history | 9 ns | 6.89 ns | 7.22 ns | 7.71 ns | 7.10 ns | model, parameters from runs with the OTA extracted | prediction |
| OTA DC gain, worst code | 46 dB | 49.5 dB | 46.8 dB | 50.5 dB | 48.1 dB | OTA extracted | loop |
| phase margin, unity feedback, worst code | 60 deg | 66.0 deg | 69.1 deg | 70.4 deg | 61.0 deg | OTA extracted | loop |
| common-mode phase margin, worst code | 60 deg | 89.7 deg | 90.0 deg | 88.8 deg | 91.3 deg | OTA extracted | loop |
| sampled output noise at 85 C (estimate) | 250 uVrms | 200.4 uVrms | 190.4 uVrms | 190.4 uVrms | 214.4 uVrms | OTA extracted | noise |
| wake-up to the first sample within 0.05%, full-scale input alternating, worst release phase | 200 ns | 125.2 ns | 125.2 ns | 125.2 ns | 125.2 ns | OTA extracted | wakeup |
| worst sample from ready on, against the settled value | 0.05% | 0.006% | 0.018% | 0.001% | 0.010% | OTA extracted | wakeup |
| OTA bias lines when precharge ends (our own row) | 1 mV | 0.49 mV | 1.83 mV | 1.46 mV | 1.28 mV | OTA extracted | wakeup |
| outputs' common mode against vcmo in hold, every code | 10 mV | -2.7 to -0.9 mV | -2.4 to -1.3 mV | -3.1 to -2.9 mV | -2.9 to 1.5 mV | OTA extracted | oppoint |
| the same, 8 mismatch samples | 10 mV | -6.9 to 5.1 mV |  |  |  | OTA extracted | oppoint |
| held output against input, worst of eight levels | 1% FS | 0.48% FS | 0.80% FS | 0.41% FS | 0.53% FS | OTA extracted | function |
| supply current at 40 MS/s | 3 mA | 2.50 mA |  |  |  | OTA extracted | supply |
| power-down current, clock running | 2 uA |  |  |  | 1.72 uA | OTA extracted | powerdown |
| reference current after each start event | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | schematic (bias) | startup |
| p1 to p2 non-overlap | 0.2 to 0.6 ns | 0.31 ns | 0.44 ns | 0.47 ns | 0.22 ns | schematic (clock generator) | clocks |
| output hold after clk rises | 0.7 ns | 1.11 ns | 1.70 ns | 1.55 ns | 0.89 ns | schematic (clock generator) | clocks |
| clk falling to p2 at 85% | 1.2 ns | 0.74 ns | 1.10 ns | 1.12 ns | 0.53 ns | schematic (clock generator) | clocks |
| CMFB refresh phases p1c to p2c non-overlap (our own row) | at least 0.05 ns | 0.20 ns | 0.28 ns | 0.32 ns | 0.13 ns | schematic (clock generator) | clocks |
| OTA alone, DC gain over every code (signoff/ota.toml) | 46 dB | 49.5 dB | 46.7 dB | 50.6 dB | 48.1 dB | OTA extracted | ota_loop |
| sequencer testbench failures (Icarus) | 0 | 0 |  |  |  | RTL | logic |
| sequencer place and route: setup, hold slack; violations | 0 ns; 0 | 4.72 ns, 0.196 ns; 0 |  |  |  | routed netlist | flow |

The drawn OTA passes DRC and LVS (`signoff run signoff/ota.toml`, SIGNOFF
PASS in the same CI run). The sequencer's logic bench and its place and
route meet their rows, and the four planted faults are caught (doc/bias.md,
doc/clockgen.md, doc/layout.md and doc/sequencer.md). The stretch row
(settling within 6 ns at tt) reads 7.15 ns. The one row that misses its
limit at the sign-off corners, our own row on the bias lines at ss_hot,
ss_cold and ff_hot, stands in signoff/pending with its best figure, and
doc/ota.md and doc/bias.md record what was tried. doc/settling.md has the
mismatch runs at every corner, and doc/crossings.md the crossings of the
operating range, where the gain at the top two codes misses (in
signoff/pending).

## Ports

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input, 1 Vpp full scale around vcmi = 0.25 V |
| outp, outn | out | held output around vcmo = vdd/2, valid until 0.5 ns after clk rises |
| clk | in | 40 MHz sample clock, high = track, low = hold |
| pd | in | power-down, active high, asynchronous, high while vdd ramps |
| trim0, trim1, trim2 | in | static trim of every OTA current, (code + 2)/3 of the code-1 current; benches/trim_codes.csv gives the code of each corner |
| ready | out | high from the first sample that the schedule guarantees (edge 6 after release) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Using it

Two commands do all of the set-up on a fresh machine of this project's kind:

- `make` builds the sequencer from its RTL and runs the whole macro at the
  typical corner, bench by bench, printing each figure and the rows it meets.
- `make test` is what CI runs (`.ci/run` installs the Python packages first):
  the unit tests of the settling model, its parameter extraction, the
  measurements and the layout rule scripts, the check that the committed
  sequencer netlist is the one synthesis gives, the drawn OTA
  (`make layout`) with our own LU.b and
  wide-metal checks, then `signoff run` on every configuration in signoff/
  (the macro over every corner with the OTA extracted, and the OTA alone
  with its DRC and LVS), and the list of open items.

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog (the
logic bench runs on Debian's 12 and on 13; the trim search's netlist run
needs 13), KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest
and klayout (matplotlib for `make plots`), and `signoff`, the sign-off tool that judges the benches against the
specification's limits (`signoff help`). Only a run that ends in SIGNOFF PASS is signed off. Until
then the run ends in SIGNOFF OPEN, and signoff/pending lists every row, cell
and planted fault that is not met or not built yet, with its best figure.

Other make targets: `make sizing` (the OTA targets from the settling model),
`make switches` (switch on-resistance at ss_cold), `make headroom` (the OTA
at the window edges at the hot corners), `make bias` (every bias bench at
every corner), `make trim` (the trim-code search at each corner, which
rewrites benches/trim_codes.csv), `make mismatch` (settling and the OTA's
operating point with 8 mismatch samples), `make crossings` (each block's
shortest bench at the crossings of the specification's ranges),
`make linearity` (64 input levels through the settling model at every
corner, beside the function bench), `make plots` (the datasheet's plots),
`make trim-logic` (the trim search in logic, which is not in the macro: its
synthesis check and testbench),
and `make drc`, `make layout-png` and `make layout-rules` for the drawn OTA.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one subcircuit a block: ota, sampler, bias, clockgen, the generated sequencer, and the top level |
| rtl | the sequencer and the trim search (not in the macro) in SystemVerilog |
| flow | the sequencer's design configuration, SDC and hook scripts for OpenROAD-flow-scripts |
| scripts | synthesis scripts, the generator of cells/sequencer.spice, the OTA's layout script, our own layout rule checks, the trim search's testbench runner, and the linearity sweep and datasheet scripts |
| benches | ngspice decks and the command benches that write them |
| walltrack | the settling model (Python), its parameter extraction and the waveform measurements |
| tests | unit tests, and tests/faults for the planted faults |
| signoff | the configurations of the macro and of the drawn OTA, the locked limits and the pending list |
| doc | design notes of each block, the design review, and failures met with their fixes |

The settling model follows H. Rezaee-Dehsorkh, N. Ravanshad, R. Lotfi and
K. Mafinezhad, "Modified Model for Settling Behavior of Operational
Amplifiers in Nanoscale CMOS", IEEE Transactions on Circuits and Systems II,
2009 (doc/model.md).
