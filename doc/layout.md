# OTA layout

The ota cell is the drawn core of the macro: the folded-cascode OTA with its
switched-capacitor CMFB, both gain boosters, the output load and the
precharge divider. scripts/ota_layout.py reads the ota subcircuit of
cells/ota.spice with its two booster instances opened, places the kit's
PCells (library SG13_dev) one at a time and routes them by hand into
build/gds/ota.gds. The cell measures 134.8 x 193.7 um (26107 um² by the LVS
run). The sampler, bias and clockgen blocks stay schematic.

![ota layout](ota_layout.png)

The picture (made by `make layout-png`) shows, from the bottom: the row of
MIMs under the substrate ring, four sink rows around the NMOS cascode row,
the input pair in its own well between two columns of NMOS rows, and the
PMOS well on top with the cascodes, the loads, the tail and the booster bias.

## Floorplan

Every transistor is cut into units of one or two of its own fingers, and
each unit is one PCell. A device gets two-finger units unless its finger
count is odd, and the sinks and their diode get single fingers so that the
three interleave finely. The finger width stays the schematic's (w/ng), even
though LVS only compares the total (see the failures below). Every unit
count and every row pattern is computed from w, l and ng, so a resize of the
OTA needs only `make layout`.

Rows from the bottom up:

| row | devices (units) | arrangement |
|---|---|---|
| caps, under the ring | Cr, Cc, CL of each side, Rz over Cc, Rpa and Rpb over Cr | mirrored about the axis (Capacitors and resistors) |
| sink1, sink2 | M3, M4 (12 each per row, plus one each in sink1), MBN (7 per row) | MBN in the middle, M3 and M4 in a b b a order, the right half a mirror image with the two exchanged; sink2 starts with M4 |
| ncascode | M5, M6 (16 each), MBNX (16) | MBNX in the middle, M5 and M6 as in the sink rows |
| sink3, sink4 | as sink1 and sink2 | |
| pair1, pair2 | M1, M2 (14 each per row) | as the sinks, pair2 starting with M2; own NWell on tail |
| nbias, left column | MNC1, MNC2, MQ, MQCN, MBGN, Mpd9 to Mpd11 | |
| boosterp, left column | ML1, ML2, MA1, MA2, MAT of XBp | each pair in a b b a order |
| switch, right column | Sr1 to Sr8, Pc1 to Pc3, Spn | the refresh switches of each side grouped |
| boostern, right column | the same of XBn | mirror image of boosterp |
| cascode | M7, M8 (12 each); Mpd7, MC1, MC2, MS1, MS2 of XBp at the left end, their XBn mirror at the right | a dummy between each booster and the cascodes |
| load | M9, M10, M9c, M10c (10 each), MBP, MBPX (5 each) | loads in a c b e e b c a order, MBP and MBPX alternating in the middle |
| tail | M0 (25), MBNT (12), MBT (4) | each device spread evenly over both halves, the odd M0 unit on the axis |
| pbias | MBB, MQP, MQC, MBG, Mpd1 to Mpd6 | |
| top of the PMOS well | Rrp, Rrn | on their side, each from its booster's reference trunk inwards |

Each row ends in a dummy unit at both sides, with drain, gate and source on
the row's rail, so that LVS drops it as a shorted device. In every pattern a
unit of one device at -x has a unit of its partner at +x, and the rows that
swap the order make each pair common-centroid in both directions. Units in
the right half are drawn mirrored, so single-finger units face the axis the
same way on both sides. The NMOS cascodes take their drains on the outer
strips, so that neighbouring units of M5 and M6 face each other with outp and
outn rather than with the folding nodes.

Each booster sits beside the cascode that it drives. Its PMOS half (the
current sources MS1, MS2, the cascodes MC1, MC2 and the clamp of its output)
ends the cascode row, and its NMOS half (pair, tail and mirror) tops the
column right below, inside the substrate ring. The two reference resistors
(Rrp, Rrn) lie on their side along the top of the PMOS well, so their bodies
are over the vdd well as the schematic asks.

## Wiring

A row has three kinds of wiring. Below the units, each gate net gets a
Metal2 gate track, and each unit has a poly strap with contacts and a Metal1
stub down to its track. Across the units each source or drain net gets a
Metal2 track, reached through a Via1 on its Metal1 strips. Nets of the two
boosters share a track, since their spans do not overlap. Alternate rows
swap the order of their differential tracks, and the tracks are spread over
the finger height where they fit (up to 1.2 um apart). On top sits a tap
strip under a Metal1 rail, which is the row's substrate tie (NMOS rows) or
well tie (PMOS rows) and takes every strip of the rail net directly.

Rows are joined by vertical Metal3 trunks at fixed x, each listing the rows
and cap channels that it serves. Trunk positions follow the geometry: the
columns' trunks are counted outwards from the pair's well on a 1.2 um
pitch, the supply trunks sit inside the rings, and the output trunks run
down the gap between Cr and Cc, so a resize does not move a trunk onto
another net. The MIMs bring both plates up to Metal3 stubs (the top plate
through TopMetal1, TopVia1 and a Metal5 island, the bottom plate through a
Metal5 tab), and the resistors bring both ends up to Metal3. Metal4 lines in
a channel above the caps join these stubs to the trunks. Mirrored nets share
a channel line where their spans do not overlap, so outp and outn (and clp
and cln) see the same neighbours.

The script stops, and writes no GDS, when a device's fingers do not split
into its units, when a device is missing from the rows, when a trunk or a
channel line connects nothing, or when shapes of two nets come closer than
0.22 um on one metal. A new device needs a place in a row, and a new net a
trunk.

## Capacitors and resistors

Cr, Cc and the output load CL form one row under the substrate ring,
mirrored about the axis with the p side on the left: Cr innermost, then Cc,
then CL. The right-hand caps are drawn as mirror images, pins included, so
each pair has the same surroundings and the same wiring on both sides. The
series resistors Rzp and Rzn lie over Cc and the precharge divider (Rpa,
Rpb) over Cr, each between the stubs of the plates below it. These four
resistors are over the substrate, which is their schematic bulk (vss).

## Guard rings and ties

The PMOS well carries an n-tap ring on vdd, the input pair's well an n-tap
ring on tail, and a p-tap ring on vss encloses every transistor. Every row's
rail is a tap strip, and the rails of the full-width rows and of the outer
column rows run into their ring, so every N+ area outside a well lies within
a few microns of a substrate tie (LU.b asks for 20 um). Wide lines are the
Metal1 rails and rings (0.62 um), the vdd and vss trunks (1 um on Metal3)
and the Metal5 plates of the MIMs. Our own scripts measure LU.b and the space
beside wide lines on the finished GDS (Results).

## Ports

Every port is labelled on its Metal3 trunk (pin shape and text on 30/2) in
the top cell. Positions in um from build/gds/ota.gds:

| port | x | y | port | x | y |
|---|---|---|---|---|---|
| inp | -2.50 | 119.81 | vbp | 40.89 | 184.31 |
| inn | 2.50 | 120.41 | vbt | -12.50 | 184.99 |
| outp | -16.60 | 144.17 | vbb | -10.50 | 181.65 |
| outn | 16.60 | 150.17 | vbn | -48.09 | 172.49 |
| cms | 50.49 | 117.95 | vbnc | -46.89 | 114.65 |
| cmg | 10.50 | 185.65 | p1 | 55.29 | 110.75 |
| vcmo | 54.09 | 113.45 | p2 | 56.49 | 111.35 |
| pdb | 12.50 | 177.75 | prech | 57.69 | 110.15 |
| pd | -45.69 | 110.15 | vdd | -58.47 | 187.05 |
| vss | -64.49 | 134.21 | | | |

## Running it

| target | what it does |
|---|---|
| `make layout` | draws build/gds/ota.gds (`klayout -zz -r scripts/ota_layout.py` with KLAYOUT_PATH on the kit's klayout folder); `make build` includes it |
| `make drc` | the kit's run_drc.py (main and maximal decks, no density) on one thread, report under build/drc; fails on any violation |
| `make layout-rules` | scripts/check_lub.py and scripts/check_wide_metal.py on the GDS |
| `make layout-png` | doc/ota_layout.png from the GDS (scripts/ota_layout_png.py) |
| `make layout-wiring` | wiring capacitance of the main nets, from the netlist that `signoff run signoff/ota.toml` extracts |
| `signoff run signoff/ota.toml` | lock, DRC, LVS, extraction and the ota_gain row |

The two rule scripts are ours. check_lub.py grows every contacted p+ tie
outside the NWell by a 64-sided polygon inscribed in a 20 um circle and
reports every piece of N+ active (Activ without pSD, outside NWell) left
uncovered, so a point off the axes between 19.98 and 20 um away counts as a
miss. check_wide_metal.py keeps the parts of each metal wider than the rule's
width (an opening by half that width, so a line exactly at the limit is not
wide) and reports every edge pair closer than the rule's space over a
parallel run above its length: 0.22 um on Metal1 beside lines wider than
0.3 um, 0.24 um on Metal2 to Metal5 beside lines wider than 0.39 um, both
over 1 um; 0.6 um where width and run pass 10 um; 5 um on TopMetal2 beside
lines wider than 5 um over 50 um. Both print their figure, exit 1 on a
violation and 2 on a missing or unreadable GDS. tests/test_layout_rules.py
draws cases on both sides of each limit.

## Benches on the drawn OTA

signoff/track_hold.toml gives the ota cell its layout, so every bench of the
macro simulates the extracted OTA. Extraction gives one transistor for each
finger, under new names (706 transistors and 52 dummies for the schematic's
69), so a bench cannot probe a device by its schematic name. The command
benches find the fingers of each schematic device with ota_devices()
(benches/macro.py), which matches model, size, gate, bulk and the two channel
ends in either order. The headroom bench probes the first finger and scales
conductances by the finger count, and the noise bench adds the fingers'
noise under the schematic name. The loop bench, a plain deck, reads only
nodes, and the gain halves that it used to print from device conductances
are now printed by the headroom bench. `--schematic` still runs any bench on
the schematic.

A run on the extracted OTA takes longer, since ngspice sees ten times the
transistors. One corner of the loop bench took 6 to 8 minutes against about
1 minute on the schematic, one settling transient about 4.6 minutes against
1.1 to 1.6, and the noise bench 42 s against 6 s (runs of Results, one
thread each).

## Results

All figures are from the layout of commit 32535b0, extracted with
capacitance only, unless a row says schematic. The schematic carries no wire
loads.

| check | command | result |
|---|---|---|
| kit DRC | `make drc` | no violation |
| DRC | `signoff run signoff/ota.toml` | no violation (density and antenna rules not run) |
| LVS | `signoff run signoff/ota.toml` | 81 devices and 19 ports match |
| extraction | `signoff run signoff/ota.toml` | 2244 fF of wiring capacitance (ota.wiring_fF) |
| LU.b | `make layout-rules` | lu_b_violations = 0 |
| wide-metal space | `make layout-rules` | wide_metal_violations = 0 |
| rule-script tests | `python3 -m pytest -q tests/test_layout_rules.py` | 28 passed |
| ota_gain row | `signoff run signoff/ota.toml -j 2` | met at every corner, worst 46.50 dB at ss_hot; SIGNOFF PASS |

### OTA gain

The ota_gain row runs the ota_loop bench (the OTA alone with bench bias
currents over the eight trim codes, in hold with its load), here with
`signoff sim signoff/ota.toml ota_loop --corner C --samples 0` and the same
with `--schematic`. Ranges are over the eight codes.

| corner | extracted, dB | schematic, dB |
|---|---|---|
| tt | 49.47 to 51.02 | 49.47 to 51.02 |
| ss_hot | 46.50 to 48.41 | 46.50 to 48.41 |
| ss_cold | 50.53 to 52.49 | 50.53 to 52.49 |
| ff_hot | 47.86 to 49.93 | 47.86 to 49.93 |

The two agree within 0.001 dB, as a capacitance-only extraction should at
DC. The row's 46 dB is met at every corner, with 0.5 dB to spare at ss_hot.

### Wiring on the loop's nets

From `make layout-wiring` after `signoff run signoff/ota.toml`, with the
largest couplings read from the same netlist:

| net | wiring, fF | largest couplings, fF |
|---|---|---|
| fp, fn | 220.4, 218.2 | vss 63, tail 56, vbn 35, outp 23, the other folding node 17 |
| outp, outn | 112.6, 114.7 | dp 28, fp 23, the other output 15, vss 13 |
| dp, dn | 100.5, 98.0 | vdd 39, outp 28, the other side 11 |
| tail | 222.4 | fp and fn 56 each, inp and inn 36 each, vdd 21 |
| cms | 37.9 | |

Most of it sits inside the devices: each drain strip of the pair runs 10 um
between two source strips on tail, each drain strip of a cascode beside its
source strips, and the sinks' strips beside their 2.5 um gates. The Metal2
tracks add the rest, since every net of an interdigitated row spans the
whole row (the sink rows are 118 to 126 um long). With the NMOS cascodes'
sources on the outer strips (layout of commit 6e40742) fp carried 234.7 fF,
27.1 fF of it to fn, and outp 98.4 fF. Drawing their drains outside moved
about 14 fF from the folding nodes to the outputs (commit 622117f), which
raised the phase margin at tt by 1.2 degrees (Macro loop). Two other trials
changed little: a different track order in the ncascode row moved fp by at
most 1 fF, and single-finger sinks turned so that drains face drains saved
2 fF.

### Macro loop

`signoff sim signoff/track_hold.toml loop --corner C --samples 0 --out
build/layout_loop_C`, on the extracted OTA with the bias block as
schematic, and the same with `--schematic` (out build/layout_loop_C_sch).
Ranges are over the eight codes. The damping is the bench's two-pole fit in
hold, fu the unity-feedback crossover and fp2 the second pole.

| corner | netlist | gain, dB | phase margin, deg | CM phase margin, deg | op CM error, mV | damping | fu, MHz | fp2, MHz |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | 49.48 to 51.03 | 65.2 to 68.4 | 87.0 to 89.1 | -3.80 to -1.02 | 0.81 to 0.84 | 280 to 885 | 700 to 1898 |
| tt | extracted | 49.48 to 51.03 | 63.6 to 65.6 | 88.6 to 90.3 | -3.80 to -1.02 | 0.76 to 0.78 | 254 to 792 | 556 to 1586 |
| ss_hot | schematic | 46.65 to 48.41 | 68.5 to 70.9 | 87.9 to 89.7 | -3.37 to -1.64 | 0.87 to 0.90 | 212 to 674 | 606 to 1691 |
| ss_hot | extracted | 46.65 to 48.41 | 66.7 to 68.2 | 89.2 to 90.7 | -3.37 to -1.64 | 0.81 to 0.83 | 193 to 607 | 478 to 1388 |
| ss_cold | schematic | 50.50 to 52.45 | 70.5 to 71.8 | 86.6 to 88.1 | -4.56 to -4.26 | 0.93 | 234 to 749 | 704 to 2098 |
| ss_cold | extracted | 50.50 to 52.45 | 68.4 to 68.9 | 87.9 to 89.1 | -4.56 to -4.26 | 0.85 to 0.86 | 214 to 674 | 549 to 1689 |
| ff_hot | schematic | 47.80 to 49.94 | 59.1 to 64.3 | 87.8 to 91.0 | -4.16 to 2.47 | 0.70 to 0.76 | 336 to 1035 | 694 to 1715 |
| ff_hot | extracted | 47.80 to 49.94 | 58.3 to 62.0 | 89.6 to 92.5 | -4.16 to 2.47 | 0.67 to 0.71 | 302 to 923 | 563 to 1480 |

The drawn OTA keeps the schematic's DC gain and operating point. The wiring
lowers the second pole by 14 to 22% and the crossover by 8 to 11%, so the
phase margin falls by 0.8 to 2.9 degrees and the damping in hold by 0.03 to
0.08. The phase margin row misses at ff_hot on both netlists: on the
schematic at codes 6 and 7 (down to 59.1 degrees), on the extracted OTA at
codes 3 to 7 (down to 58.3 degrees). The layout of commit 6e40742, with the
cascodes' sources outside, gave 62.4 to 64.3 degrees at tt, 1.2 degrees
less than the present one.

### Settling at tt

`signoff sim signoff/track_hold.toml settling --corner tt --samples 0 --out
build/layout_settling` on the extracted OTA, and `--schematic` (out
build/layout_settling_sch). The bench checks that the recorded code (1 at
tt, benches/trim_codes.csv) is the lowest one within its 6.5 ns target at
tt. On the extracted OTA code 1 took 6.692 ns, so the bench tried codes 3
(4.138 ns) and 2 (5.201 ns) and stopped with "the search picks code 2 at
tt, but code 1 is recorded", printing no figure. The schematic gave
6.375 ns at code 1 (tight repeat 6.374 ns, code 0 8.794 ns). Each
history's figures below were measured from the runs' own waveforms
(settle_codeN.txt) with the bench's functions:

| history | schematic, code 1 | extracted, code 1 | extracted, code 2 |
|---|---|---|---|
| 0 to +0.5 V | 5.872 ns | 6.163 ns | 4.889 ns |
| +0.5 to 0 V | 4.516 ns | 4.968 ns | 4.150 ns |
| 0 to -0.5 V | 5.884 ns | 6.160 ns | 4.883 ns |
| -0.5 to +0.5 V | 6.366 ns | 6.692 ns | 5.201 ns |
| +0.5 to -0.5 V | 6.375 ns | 6.687 ns | 5.192 ns |
| slewing ends, worst history | 2.824 ns | 3.339 ns | 2.725 ns |
| error 6 ns after clk falls, largest | +0.526 mV | -0.529 mV | +0.036 mV |

The extracted waveform at code 1 follows the schematic's with no added
ringing. It settles 0.32 ns later because slewing ends 0.52 ns later: the
wiring adds to the capacitance that the slewing currents charge at the
outputs, the folding nodes and the tail. Both netlists meet the
specification's 9 ns at code 1, and the extracted OTA at code 2 meets the
6 ns stretch row. The trim record comes from the schematic and needs the
search (`make trim`) again on the extracted OTA.

### Noise

`signoff sim signoff/track_hold.toml noise --corner tt --samples 0` (85 C
from the row): 207.12 uVrms on the extracted OTA against 205.42 uVrms on the
schematic, with M1 and M2 at 10.3% of the hold noise each against 11.9%.
This run checks that the bench reads the drawn OTA, and no other corner was
run.

## Design failures met

- **Cells stacked at the origin.** The first probe placed every PCell at
  (0, 0) because `DTrans(x, y)` with integer arguments is read as a rotation
  code and a mirror flag. Placements now use `DTrans(DVector(x, y))`.
- **A failing script looked successful.** `klayout -zz` exits with 0 when a
  script raises SystemExit with a message, so a conflict stopped the script
  while make went on. The script now prints the error and calls sys.exit(1).
- **Act.b at the ring (28 places).** The rail taps ended 0.12 um short of
  the ring's active. They now run into the ring.
- **M2.d and M4.d (36 places).** Lone 0.3 um via pads (0.09 um²) fell under
  the 0.144 um² minimum area. Pads are now 0.4 um.
- **TM1.a at the cap tabs (12 places).** The cmim PCell draws TopMetal1 0.31 um
  inside the MIM edge, and a 1.64 um tab flush with the MIM edge left a step
  narrower than 1.64 um. Tabs now start on the plate's own edge and are 2 um
  wide.
- **V3.b on a channel line.** The stub of Ccn landed 0.1 um from the outn
  trunk's via on the same line. The right-hand caps are now mirror images,
  pins included, which also makes the array symmetric.
- **Output common mode 4 to 6 mV low.** The first cut drew MBNX and MBCC,
  each one 16 um finger in the schematic, as four 4 um fingers, which LVS
  accepts because it compares total width. On the extracted OTA (layout of
  commit 27e6b81) the loop bench then gave an op CM error of -6.05 to
  -1.76 mV at tt and -12.08 to -6.60 mV at ff_hot, where three codes broke
  the macro's loop_operating_point row (at most 10 mV either way). The
  schematic gave -0.67 to 4.35 and -8.46 to -1.80 mV. With the fingers drawn
  at 16 um again the extracted figures agreed with the schematic's within
  0.01 mV. The script now takes every finger width from w/ng.
- **LVS refused the schematic.** The cw_* wire loads of cells/ota.spice were
  ideal capacitors. They were removed, since the drawn cell brings its own
  wiring.
- **Benches voided on the extracted OTA.** With the layout key in
  signoff/track_hold.toml the loop bench stopped with 88 ngspice errors
  (`no such device or model name n.xota.xm1.nsg13_lv_pmos`), because it read
  gm and gds of M1, M3, M5, M7 and M9 by their schematic names. The headroom
  bench probes the output devices the same way, and the noise bench found no
  noise from the input pair. The benches now find the fingers by their nets
  and sizes (Benches on the drawn OTA).
- **Rings and trunks met after a resize.** A trial netlist with wider loads
  (24 fingers of 10 um at L = 0.5 um), a longer pair and Cr of 11 um stopped
  the script with three conflicts. The load row, now the widest, put the
  PMOS well's ring on the outer ring (vdd against vss on Metal1 and Metal3),
  and the output trunk, which follows the width of Cr, landed on the nbx
  trunk. The outer ring now keeps 2 um outside the PMOS well, and nbx runs on
  the axis, where only rows below the pair's well use it. The trial layout
  then passed the kit's DRC and both rule scripts.

## Not run

- Density and antenna rules, mismatch, and extraction with resistance.
- Benches of the macro on the extracted OTA other than loop (every corner),
  settling and noise (tt), and the trim search on the extracted OTA.
