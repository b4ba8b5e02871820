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
            p1 p1e p2    +----------------------+
               |            ^             |
   inp, inn -->+------------+-------------+----> outp, outn --> ADC switch, 0.5 pF
               |         sampler                 |
               | S1 input, Cs 1.6 pF, S2 top plate, S3 flip (bootstrapped), S4 short
               +---------------------------------+
```

## Results

Figures with the OTA drawn and extracted (capacitance only) come from
`signoff run signoff/track_hold.toml` as CI runs it, at the trim code
recorded for each corner in benches/trim_codes.csv; the other blocks are
schematic. Figures marked schematic are from `signoff sim` of the same
bench on the schematic. The extracted figures are from the CI run of the
commit that listed ready_valid as pending, read while it ran: its wake-up
runs at ss_cold and ff_hot had then covered two of the three release
phases. Its noise run at ff_hot stopped on a singular matrix in the hold
deck; the ff_hot noise figure is from `signoff sim` of the noise bench after
the fix (a 1 Tohm shunt on every node), with the OTA extracted. The clocks
bench simulates clockgen alone (schematic). Its tt, ss_hot and ss_cold
figures are from the sign-off run of the first whole-macro cut, and the
ff_hot figure from `signoff sim` of the clocks bench on this design;
clockgen has not changed between them. The last column names the bench; `make` prints the tt column
and CI prints every corner.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| trim code (recorded, `make trim` on the schematic) | | 1 | 2 | 2 | 0 | settling |
| hold settling, worst history | 9 ns | 7.15 ns | 7.48 ns | 7.33 ns | 7.57 ns | settling |
| settling with mismatch, 8 samples | 9 ns | 6.61 to 7.53 ns | | | | settling |
| OTA DC gain, worst code | 46 dB | 49.5 dB | 46.8 dB | 50.5 dB | 48.1 dB | loop |
| phase margin, unity feedback, worst code | 60 deg | 65.9 deg | 69.1 deg | 70.4 deg | 61.0 deg | loop |
| common-mode phase margin, worst code | 60 deg | 89.5 deg | 89.9 deg | 88.6 deg | 90.8 deg | loop |
| sampled output noise at 85 C (estimate) | 250 uVrms | 200.6 uVrms | 190.6 uVrms | 190.6 uVrms | 214.6 uVrms | noise |
| wake-up to the first sample within 0.05%, worst release phase | 200 ns | 125.1 ns | 175.1 ns | 120 ns (two of three phases run) | 145 ns (two of three phases run) | wakeup |
| worst sample from ready on, against the settled value | 0.05% | 0.020% | 0.073% | 0.009% | 0.036% | wakeup |
| OTA bias lines when precharge ends, against their settled level | 1 mV | 0.78 mV | 2.30 mV | 1.98 mV | 0.91 mV | wakeup |
| held output against input, worst of eight levels | 1% FS | 0.49% FS | 0.92% FS | 0.42% FS | 0.55% FS | function |
| supply current at 40 MS/s | 3 mA | 2.35 mA | | | | supply |
| power-down current, clock running | 2 uA | | | | 1.62 uA | powerdown |
| reference current after each start event | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | startup |
| p1 to p2 non-overlap | 0.2 to 0.6 ns | 0.31 ns | 0.44 ns | 0.47 ns | 0.22 ns | clocks |
| output hold after clk rises | 0.7 ns | 1.11 ns | 1.70 ns | 1.55 ns | 0.89 ns | clocks |
| OTA alone, DC gain over every code (signoff/ota.toml) | 46 dB | 49.53 dB | 46.70 dB | 50.55 dB | 48.13 dB | ota_loop |

The drawn OTA passes DRC and LVS (`signoff run signoff/ota.toml`, SIGNOFF
PASS), measures 129.0 x 217.8 um and adds 2393 fF of wiring capacitance
(doc/layout.md). The stretch row (settling within 6 ns at tt) reads
7.15 ns. Where a figure misses its limit, signoff/pending gives the reason,
and doc/ota.md, doc/settling.md and doc/bias.md record what was tried.
doc/crossings.md has the crossings of the operating range. The settling
model's agreement with the transistors, the logic bench and the
sequencer's flow are not built yet.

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
  synthesis gives, the drawn OTA (`make layout`) with our own LU.b and
  wide-metal checks, then `signoff run` on every configuration in signoff/
  (the macro over every corner with the OTA extracted, and the OTA alone
  with its DRC and LVS), and the list of open items.

The project needs ngspice 45, Yosys with read_slang, KLayout, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest and klayout,
and `signoff`, the sign-off tool that judges the benches against the
specification's limits (`signoff help`). Only a run that ends in SIGNOFF PASS is signed off. Until
then the run ends in SIGNOFF OPEN, and signoff/pending lists every row, cell
and planted fault that is not met or not built yet, with its best figure.

Other make targets: `make sizing` (the OTA targets from the settling model),
`make switches` (switch on-resistance at ss_cold), `make headroom` (the OTA
at the window edges at the hot corners), `make bias` (every bias bench at
every corner), `make trim` (the trim-code search at each corner, which
rewrites benches/trim_codes.csv), `make mismatch` (settling and the loop's
operating point with 8 mismatch samples), `make crossings` (each block's
shortest bench at the crossings of the specification's ranges), and
`make drc`, `make layout-png` and `make layout-rules` for the drawn OTA.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one subcircuit a block: ota, sampler, bias, clockgen, the generated sequencer, and the top level |
| rtl | the sequencer in SystemVerilog |
| scripts | synthesis script, the generator of cells/sequencer.spice, the OTA's layout script and our own layout rule checks |
| benches | ngspice decks and the command benches that write them |
| walltrack | the settling model (Python) and the waveform measurements |
| tests | unit tests, with tests/cases for our own inputs |
| signoff | the configurations of the macro and of the drawn OTA, the locked limits and the pending list |
| doc | design notes of each block, the design review, and failures met with their fixes |

The settling model follows H. Rezaee-Dehsorkh, N. Ravanshad, R. Lotfi and
K. Mafinezhad, "Modified Model for Settling Behavior of Operational
Amplifiers in Nanoscale CMOS", IEEE Transactions on Circuits and Systems II,
2009 (doc/model.md).
