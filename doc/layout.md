# OTA layout

The ota cell is the drawn core of the macro: the folded-cascode OTA with its
switched-capacitor CMFB, both gain boosters, the output load and the
precharge divider. scripts/ota_layout.py reads the ota subcircuit of
cells/ota.spice with its two booster instances opened, places the kit's
PCells (library SG13_dev) one at a time and routes them by hand into
build/gds/ota.gds. The cell measures 130.8 x 222.0 um (29047 um² by the LVS
check of `signoff run signoff/ota.toml`). The sampler, bias and clockgen
blocks stay schematic.

![ota layout](ota_layout.png)

The picture (made by `make layout-png`) shows, from the bottom: the row of
MIMs under the substrate ring, four sink rows around two NMOS cascode rows,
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
| ncascode1, ncascode2 | M5, M6 (10 each per row), MBNX (10 per row) | MBNX in the middle, M5 and M6 as in the sink rows; ncascode2 starts with M6 |
| sink3, sink4 | as sink1 and sink2 | |
| pair1, pair2 | M1, M2 (14 each per row) | as the sinks, pair2 starting with M2; own NWell on tail |
| nbias, left column | MNC1, MNC2, MQ, MQCN, MBGN, Mpd9 to Mpd11 | |
| boosterp, left column | ML1, ML2, MA1, MA2, MAT of XBp | each pair in a b b a order |
| switch, right column | Ipn, Ir1n, Ir2n, Sr1 to Sr8, Pc3, Pc3d | the three inverters at the left end, the refresh switches of each side grouped, Pc3 and its dummy at the right end |
| precharge, right column | Pc1, Pc2, Spn (2 each) | Spn between Pc1 and Pc2 |
| boostern, right column | the same of XBn | mirror image of boosterp |
| cascode | M7, M8 (12 each); MC1, MC2, MS1, MS2 of XBp at the left end, their XBn mirror at the right | a dummy between each booster and the cascodes |
| load | M9, M10 (5 units each), M9c, M10c (15 each), MBP, MBPX (5 each) | one fixed unit to three under CMFB, spread evenly, each pair alternating; MBP and MBPX alternating in the middle |
| tail | M0 (25), MBNT (12), MBT (4) | each device spread evenly over both halves, the odd M0 unit on the axis |
| pbias | MBB, MQP, MQC, MBG, Spp, Ipp, Ir1p, Ir2p, Sr2p, Sr4p, Sr6p, Sr8p, Pc4, Pc4d, Mpd1 to Mpd3, Mpd6 | single units in the middle, the inverters beside Ipp and the refresh PMOS beside Pc4 |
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
current sources MS1, MS2 and the cascodes MC1, MC2) ends the cascode row,
and its NMOS half (pair, tail and mirror) tops the column right below,
inside the substrate ring. The two reference resistors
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
another net. On the right, the three outermost slots lie too close to the
vdd trunk to enter the PMOS well, so they carry nets that stay below it (pm,
pn and vcmo). The MIMs bring both plates up to Metal3 stubs (the top plate
through TopMetal1, TopVia1 and a Metal5 island, the bottom plate through a
Metal5 tab), and the resistors bring both ends up to Metal3. Metal4 lines in
a channel above the caps join these stubs to the trunks. Mirrored nets share
a channel line where their spans do not overlap, so outp and outn (and clp
and cln) see the same neighbours.

The CMFB sense node cms is kept away from lines that switch. Its trunk runs
between vbq and ros, with ros2 two slots further out. The plates ros and
ros2 sit at cms in track and at vbp in hold, so they hardly move, and their
tracks are also the nearest to cms in the switch and bias rows. The clock
trunks (p1, p2 and their local inverses p1l and p2l) start five slots out
from cms, the prech and prechb trunks run far from it, the inverters sit at
the other end of the switch and bias rows from Pc3 and Pc4, and its channel
line lies between the precharge divider's lines.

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
resistors are over the substrate, which is their schematic bulk (vss). The
divider's top (pt) runs up a trunk of its own to its switch Spp, a PMOS in
the bias row. The vss trunks come down to the channel over the outer edge of
CL, clear of its top-plate stub, so the outer ring is placed 2.6 um beyond
that edge when the caps are wider than the rows.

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
| inp | -2.50 | 135.37 | vbp | 40.89 | 210.56 |
| inn | 2.50 | 135.97 | vbt | -12.50 | 211.25 |
| outp | -22.60 | 163.94 | vbb | -10.50 | 205.02 |
| outn | 22.60 | 169.94 | vbn | -48.09 | 192.25 |
| cms | 45.69 | 214.02 | vbnc | -46.89 | 135.02 |
| cmg | 10.50 | 211.94 | p1 | 51.69 | 201.72 |
| vcmo | 60.09 | 124.81 | p2 | 54.09 | 201.12 |
| pdb | 12.50 | 198.72 | prech | 37.29 | 200.52 |
| pd | -45.69 | 130.52 | vdd | -58.47 | 215.41 |
| vss | -62.50 | 154.58 | | | |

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
finger, under new names (749 transistors and 61 dummies for the schematic's
79), so a bench cannot probe a device by its schematic name. The command
benches find the fingers of each schematic device with ota_devices()
(benches/macro.py), which matches model, size, gate, bulk and the two channel
ends in either order. The headroom bench probes the first finger and scales
conductances by the finger count, and the noise bench adds the fingers'
noise under the schematic name. The loop bench, a plain deck, reads only
nodes, and the gain halves that it used to print from device conductances
are now printed by the headroom bench. `--schematic` still runs any bench on
the schematic.

A run on the extracted OTA takes longer, since ngspice sees ten times the
transistors. In the runs of Results, one thread each on a shared machine,
one corner of the loop bench took 10 to 12 minutes against about 2 minutes
on the schematic, one settling transient about 5 minutes against 1.5, one
corner of ota_loop 2.5 to 5.4 minutes against 11 to 15 s, and the noise
bench 97 s against 13 s.

## Results

The tables below come from the layout that scripts/ota_layout.py draws,
extracted with capacitance only, except where a row or column says
schematic. The schematic carries no wire loads. Each table names the run
that gave it. The checks of the first table and the cell's size are from the
present layout. The gain, wiring, loop, settling and noise tables were run
on a first drawing of the present refresh, not kept in the history, whose
four refresh PMOS (Sr2p to Sr8p) were at L 0.5 um instead of 0.13 um. They
sit off the outputs, on the plates of Cr and on cms, and the present layout
gave 2534 fF of wiring against 2535 fF and the same ota_gain to 0.01 dB.
The datasheet's CI run gives every row on the present layout.

| check | command | result |
|---|---|---|
| kit DRC | `make drc` | no violation |
| DRC | `signoff run signoff/ota.toml` | no violation (density and antenna rules not run) |
| LVS | `signoff run signoff/ota.toml` | 110 devices and 54 nets match uniquely |
| extraction | `signoff run signoff/ota.toml` | 2534 fF of wiring capacitance (ota.wiring_fF) |
| LU.b | `make layout-rules` | lu_b_violations = 0 |
| wide-metal space | `make layout-rules` | wide_metal_violations = 0 |
| rule-script tests | `python3 -m pytest -q tests/test_layout_rules.py` | 28 passed |
| ota_gain row | `signoff run signoff/ota.toml -j 2` | met at every corner, worst 46.70 dB at ss_hot; SIGNOFF PASS |

### OTA gain

The ota_gain row runs the ota_loop bench (the OTA alone with bench bias
currents over the eight trim codes, in hold with its load). The extracted
figures are those of the row in `signoff run signoff/ota.toml -j 2`, and the
schematic ones come from `signoff sim signoff/ota.toml ota_loop --corner C
--samples 0 --schematic --out build/layout_ota_loop_C_sch`. Ranges are over
the eight codes.

| corner | extracted, dB | schematic, dB |
|---|---|---|
| tt | 49.53 to 51.14 | 49.53 to 51.14 |
| ss_hot | 46.70 to 48.56 | 46.70 to 48.56 |
| ss_cold | 50.56 to 52.58 | 50.56 to 52.58 |
| ff_hot | 48.14 to 50.21 | 48.14 to 50.21 |

The two agree within 0.001 dB, as a capacitance-only extraction should at
DC. The row's 46 dB is met at every corner, with 0.7 dB to spare at ss_hot.

### Wiring on the loop's nets

From `make layout-wiring` after `signoff run signoff/ota.toml`, with the
largest couplings read from the same netlist:

| net | wiring, fF | largest couplings, fF |
|---|---|---|
| fp, fn | 229.1, 229.2 | vss 62, tail 56, vbn 36, outp 28, the other folding node 17 |
| outp, outn | 132.7, 131.4 | fp 28, dp 28, the other output 19, vss 17 |
| dp, dn | 101.2, 99.1 | vdd 39 and 35, outp 28, the other side 11 |
| tail | 221.8 | fp and fn 56 each, inp and inn 36 each, vdd 21 |
| cms | 63.3 | vss 13, ros 11, ros2 8, pm 6, vdd 4, pn 3 |

Most of it sits inside the devices: each drain strip of the pair runs 10 um
between two source strips on tail, each drain strip of a cascode beside its
source strips, and the sinks' strips beside their 2.5 um gates. The Metal2
tracks add the rest, since every net of an interdigitated row spans the
whole row (the sink rows are 118 to 126 um long).

Of the lines that switch, cms couples most to prechb (0.8 fF) and rop
(0.7 fF), and less than 0.5 fF to each clock line (p1, p2, p1l and p2l).

Two changes took wiring off the sensitive nodes. With the NMOS cascodes'
sources on the outer strips (the OTA of the first drawing, layout of commit
6e40742) fp carried 234.7 fF, 27.1 fF of it to fn. Drawing their drains
outside moved about 14 fF from the folding nodes to the outputs (commit
622117f), and raised the phase margin at tt by 1.2 degrees on that OTA
(62.4 to 64.3 degrees before, 63.6 to 65.6 after). The sense node cms first
coupled 9.7 fF to prechb, whose trunk ran beside it, and 8.1 fF to rop in the
cap channel (commit bc882ac). Commit 9c27553 took these to 0.5 and 2.4 fF.
Two other trials changed little: a different track order in the NMOS
cascode row moved fp by at most 1 fF, and single-finger sinks turned so that
drains face drains saved 2 fF.

### Macro loop

`signoff sim signoff/track_hold.toml loop --corner C --samples 0 --out
build/layout_loop_C`, on the extracted OTA with the bias block as
schematic, and the same with `--schematic` (out build/layout_loop_C_sch).
Ranges are over the eight codes. The damping is the bench's two-pole fit in
hold, fu the unity-feedback crossover and fp2 the second pole.

| corner | netlist | gain, dB | phase margin, deg | CM phase margin, deg | op CM error, mV | damping | fu, MHz | fp2, MHz |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | 49.53 to 51.15 | 67.1 to 70.8 | 88.6 to 90.6 | -2.67 to -0.89 | 0.86 to 0.90 | 263 to 855 | 745 to 2007 |
| tt | extracted | 49.53 to 51.15 | 66.0 to 68.3 | 89.7 to 91.3 | -2.67 to -0.89 | 0.82 to 0.84 | 237 to 758 | 589 to 1685 |
| ss_hot | schematic | 46.83 to 48.55 | 70.7 to 73.1 | 89.1 to 91.0 | -2.41 to -1.36 | 0.94 to 0.97 | 199 to 651 | 647 to 1833 |
| ss_hot | extracted | 46.83 to 48.55 | 69.1 to 70.6 | 90.0 to 91.6 | -2.41 to -1.36 | 0.88 to 0.89 | 180 to 580 | 505 to 1502 |
| ss_cold | schematic | 50.53 to 52.54 | 72.2 to 73.8 | 88.0 to 89.4 | -3.16 to -2.93 | 0.99 to 1.01 | 219 to 723 | 749 to 2226 |
| ss_cold | extracted | 50.53 to 52.54 | 70.4 to 71.2 | 88.8 to 89.9 | -3.16 to -2.93 | 0.91 to 0.92 | 199 to 645 | 579 to 1794 |
| ff_hot | schematic | 48.12 to 50.25 | 61.5 to 67.0 | 90.2 to 92.6 | -2.90 to 1.47 | 0.75 to 0.81 | 317 to 1007 | 740 to 1835 |
| ff_hot | extracted | 48.12 to 50.25 | 61.0 to 64.8 | 91.3 to 93.4 | -2.90 to 1.47 | 0.72 to 0.76 | 284 to 889 | 598 to 1590 |

The drawn OTA keeps the schematic's DC gain and operating point. The wiring
lowers the second pole by 13 to 23% and the crossover by 9 to 12%, so the
phase margin falls by 0.4 to 2.7 degrees and the damping in hold by 0.02 to
0.09. Every row of the bench is met on the extracted OTA at every corner,
the phase margin with 1.0 degree to spare at ff_hot, code 7.

### Settling at tt

`signoff sim signoff/track_hold.toml settling --corner tt --samples 0 --out
build/layout_settling_tt` on the extracted OTA, and the same with
`--schematic` (out build/layout_settling_tt_sch). The bench runs the
recorded code (1 at tt, benches/trim_codes.csv) together with a repeat at
tolerances ten times tighter. The extracted OTA settles in 7.151 ns (tight
repeat 7.150 ns) and the schematic in 6.795 ns (tight repeat 6.795 ns). The
bench prints these figures for each history:

| history | schematic, code 1 | extracted, code 1 |
|---|---|---|
| 0 to +0.5 V | 6.302 ns | 6.648 ns |
| +0.5 to 0 V | 4.677 ns | 5.056 ns |
| 0 to -0.5 V | 6.312 ns | 6.635 ns |
| -0.5 to +0.5 V | 6.788 ns | 7.151 ns |
| +0.5 to -0.5 V | 6.795 ns | 7.137 ns |
| slewing ends, worst history | 2.905 ns | 3.481 ns |
| error 6 ns after clk falls, largest | 1.173 mV | 1.660 mV |

The extracted OTA settles 0.36 ns later because slewing ends 0.58 ns later.
The wiring adds to the capacitance that the slewing currents charge at the
outputs, the folding nodes and the tail. Both netlists meet the
specification's 9 ns at code 1, and neither meets the 6 ns stretch row at
that code. The reason tt keeps code 1 is given in Hold settling and the trim
code (section Trim code).

### Noise

`signoff sim signoff/track_hold.toml noise --corner tt --samples 0 --out
build/layout_noise_tt` (85 C from the row), and the same with `--schematic`:
200.39 uVrms on the extracted OTA against 200.54 uVrms on the schematic,
with M1 and M2 at 10.5% of the hold noise each against 12.0%, and the
reference resistors at 4.1% each against 2.7%. This run checks that the
bench reads the drawn OTA, and no other corner was run.

## Planted fault

signoff/ota.toml plants one layout fault, tests/faults/mim_top_via.patch. It
leaves out the Via3 that joins each MIM's top-plate island (the Metal4 pad on
the Via4 array) to the Metal3 stub above it. The top plates of Cr, Cc and CL
then end on Metal4 and reach none of their nets, which is a slip that DRC
does not see. The fault's build is `make layout`, and LVS must fail.

In `signoff run signoff/ota.toml -j 2` the fault was caught by lvs: the
layout had 60 nets against the schematic's 54, outp and outn each lacked one
cap_cmim top plate, and clp, cln, rop and one more net of the schematic were
left unmatched.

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
- **Contact bars in the ring (CntB.a1, CntB.b2, 12 places).** A tap
  contact whose centre fell between two 5 nm grid points was rounded
  outwards on both edges to 0.16 x 0.165 um, which the kit's deck reads as a
  contact bar too short and too close to its neighbour. It appeared when
  the two-row NMOS cascodes moved the PMOS well up. Contact centres are now
  put on the grid before the contact is drawn.
- **A cell 157 um wide after a resize.** A retuning of the OTA raised M5,
  M6 and MBNX to 40 fingers and Spn to 16, and added Pc4 with an inverter
  for prechb. `make layout` placed the resized devices by itself and stopped at
  Pc4, which no row held. Once Pc4 had a place, the NMOS cascode row came
  out 153 um long and the cell 157 um wide. The NMOS cascodes now take two
  rows that swap their order, the
  precharge devices a row of their own in the right column, and Pc4 and the
  inverter's PMOS the bias row in the PMOS well.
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
