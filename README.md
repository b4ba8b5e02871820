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

Figures with the OTA drawn and extracted (capacitance only) come from
`signoff run signoff/track_hold.toml` as CI runs it, in the CI run of commit
0f22d84 on a clean clone (26.4 minutes in all; the run of 0bb1b39 gave the
same figures), at the trim code recorded
for each corner in benches/trim_codes.csv; the other blocks are schematic.
The clocks and switches benches simulate their blocks alone, on the
schematic. The last column names the bench; `make` prints the tt column and
CI prints every corner.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| trim code (recorded, `make trim` on the schematic) | | 1 | 2 | 2 | 0 | settling |
| hold settling, worst history | 9 ns | 7.13 ns | 7.34 ns | 7.43 ns | 7.56 ns | settling |
| settling with mismatch, 8 samples | 9 ns | 6.66 to 7.98 ns | | | | settling |
| OTA DC gain, worst code | 46 dB | 49.5 dB | 46.8 dB | 50.5 dB | 48.1 dB | loop |
| phase margin, unity feedback, worst code | 60 deg | 66.0 deg | 69.2 deg | 70.4 deg | 61.0 deg | loop |
| common-mode phase margin, worst code | 60 deg | 89.6 deg | 90.0 deg | 88.8 deg | 90.9 deg | loop |
| sampled output noise at 85 C (estimate) | 250 uVrms | 200.6 uVrms | 190.5 uVrms | 190.5 uVrms | 214.5 uVrms | noise |
| wake-up to the first sample within 0.05%, worst release phase | 200 ns | 125.1 ns | 125.1 ns | 125.1 ns | 131 ns | wakeup |
| worst sample from ready on, against the settled value | 0.05% | 0.017% | 0.030% | 0.004% | 0.034% | wakeup |
| OTA bias lines when precharge ends, against their settled level | 1 mV | 0.56 mV | 1.44 mV | 1.47 mV | 0.78 mV | wakeup |
| outputs' common mode against vcmo in hold, every code | 10 mV | -2.7 to -0.9 mV | -2.4 to -1.4 mV | -3.2 to -2.9 mV | -2.9 to 1.5 mV | oppoint |
| the same, 8 mismatch samples | 10 mV | -6.4 to 7.4 mV | | | | oppoint |
| held output against input, worst of eight levels | 1% FS | 0.49% FS | 0.85% FS | 0.41% FS | 0.55% FS | function |
| supply current at 40 MS/s | 3 mA | 2.35 mA | | | | supply |
| power-down current, clock running | 2 uA | | | | 1.64 uA | powerdown |
| reference current after each start event | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | startup |
| p1 to p2 non-overlap | 0.2 to 0.6 ns | 0.31 ns | 0.44 ns | 0.47 ns | 0.22 ns | clocks |
| output hold after clk rises | 0.7 ns | 1.11 ns | 1.70 ns | 1.55 ns | 0.89 ns | clocks |
| clk falling to p2 at 85% | 1.2 ns | 0.74 ns | 1.10 ns | 1.12 ns | 0.53 ns | clocks |
| CMFB refresh phases p1c to p2c non-overlap (our own row) | at least 0.05 ns | 0.20 ns | 0.27 ns | 0.30 ns | 0.12 ns | clocks |
| OTA alone, DC gain over every code (signoff/ota.toml) | 46 dB | 49.53 dB | 46.70 dB | 50.56 dB | 48.14 dB | ota_loop |

The drawn OTA passes DRC and LVS (`signoff run signoff/ota.toml`, SIGNOFF
PASS in the same CI run), measures 129.0 x 217.8 um and adds 2393 fF of
wiring capacitance (doc/layout.md). The stretch row (settling within 6 ns
at tt) reads 7.13 ns. The one row that misses its limit at the sign-off
corners, the bias lines at the ss corners, stands in signoff/pending with
its best figure, and doc/ota.md and doc/bias.md record what was tried.
doc/settling.md has the mismatch runs at every corner, and doc/crossings.md
the crossings of the operating range, where the gain at the top two codes
and the function at ss with fast resistors miss (both in signoff/pending). The settling model's agreement with the transistors, the
logic bench, the sequencer's flow and the planted faults in the model and
the logic are not built yet. The layout fault is caught by LVS (doc/layout.md)
and the clock generator's fault by the nonoverlap row (doc/clockgen.md).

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
  the unit tests of the settling model, the measurements and the layout
  rule scripts, the check that the committed sequencer netlist is the one
  synthesis gives, the trim search in logic (`make trim-logic`, its
  synthesis check and testbench), the drawn OTA (`make layout`) with our own LU.b and
  wide-metal checks, then `signoff run` on every configuration in signoff/
  (the macro over every corner with the OTA extracted, and the OTA alone
  with its DRC and LVS), and the list of open items.

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog 13, KLayout, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest and klayout,
and `signoff`, the sign-off tool that judges the benches against the
specification's limits (`signoff help`). Only a run that ends in SIGNOFF PASS is signed off. Until
then the run ends in SIGNOFF OPEN, and signoff/pending lists every row, cell
and planted fault that is not met or not built yet, with its best figure.

Other make targets: `make sizing` (the OTA targets from the settling model),
`make switches` (switch on-resistance at ss_cold), `make headroom` (the OTA
at the window edges at the hot corners), `make bias` (every bias bench at
every corner), `make trim` (the trim-code search at each corner, which
rewrites benches/trim_codes.csv), `make mismatch` (settling and the OTA's
operating point with 8 mismatch samples), `make crossings` (each block's
shortest bench at the crossings of the specification's ranges), and
`make drc`, `make layout-png` and `make layout-rules` for the drawn OTA.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one subcircuit a block: ota, sampler, bias, clockgen, the generated sequencer, and the top level |
| rtl | the sequencer and the trim search (not in the macro) in SystemVerilog |
| flow | the sequencer's design configuration, SDC and hook scripts for OpenROAD-flow-scripts |
| scripts | synthesis scripts, the trim search's testbench runner, the generator of cells/sequencer.spice, the OTA's layout script and our own layout rule checks |
| benches | ngspice decks and the command benches that write them |
| walltrack | the settling model (Python) and the waveform measurements |
| tests | unit tests, with tests/cases for our own inputs |
| signoff | the configurations of the macro and of the drawn OTA, the locked limits and the pending list |
| doc | design notes of each block, the design review, and failures met with their fixes |

The settling model follows H. Rezaee-Dehsorkh, N. Ravanshad, R. Lotfi and
K. Mafinezhad, "Modified Model for Settling Behavior of Operational
Amplifiers in Nanoscale CMOS", IEEE Transactions on Circuits and Systems II,
2009 (doc/model.md).
