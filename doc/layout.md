# OTA layout

The ota cell is the drawn core of the macro. scripts/ota_layout.py reads
cells/ota.spice, places the kit's PCells (library SG13_dev) one variant at a
time and routes them by hand into build/gds/ota.gds. The cell measures
115.0 x 174.7 um (20087 um² by the LVS run). The sampler, bias and clockgen
blocks stay schematic.

![ota layout](ota_layout.png)

The picture (made by `make layout-png`) shows, from the bottom: the CMFB and
folding-node MIMs, the four decoupling MIMs, the NMOS rows inside the
substrate ring, the input pair in its own well between the NMOS bias row
(left) and the CMFB switches (right), and the PMOS well on top.

## Floorplan

Every transistor is cut into units of one or two fingers of its schematic
finger width, and each unit is one PCell. The finger width must stay the
schematic's, even though LVS only compares the total (see the failures
below). The units of a device add up to
its schematic width, and LVS merges them back into one device. Units sit in
rows, listed here from the bottom up.

| row | devices (units) | arrangement |
|---|---|---|
| share | M3b, M4b (13 each, 1 finger) | mirrored about the axis, M3b and M4b alternating in pairs |
| sink1, sink2 | M3a, M4a (11 each per row), MBN (1 per row) | MBN on the axis; M3a and M4a in pairs, mirrored; the second row swaps M3a and M4a |
| ncascode | M5, M6 (20 each) | abba groups, mirrored |
| nbias (left) | MBNX, MBCC (one 16 um finger each), MBNC, MBCM | bias diodes and the CMFB replica |
| pair1, pair2 | M1, M2 (3 each per row, 5 um fingers) | cross-coupled quad over two rows, own NWell on tail |
| switch (right) | Sr1 to Sr8, Pc1 to Pc3, Mpd3 to Mpd6 | refresh switches of each side grouped, then the clamps |
| cascode2, cascode1 | M7, M8 (18 each per row), MBPX (3 and 4) | MBPX on the axis; M7 and M8 in pairs, mirrored; the rows swap M7 and M8 |
| load1 to load4 | M0 (15 per row), M9, M10 (10 each per row) | one M0 unit on the axis; the tail spread through each row; M9 and M10 mirrored; alternate rows swap them |
| pbias | MBP, MBCP, MBPC, Mpd1, Mpd2 | bias diodes of the PMOS lines |

Each row ends in a dummy unit at both sides, with drain, gate and source on
the row's rail, so that LVS drops it as a shorted device. The swap between
rows makes each pair common-centroid in both directions: a unit of M9 at
(x, y) in one row has a unit of M10 at (x, y') in the next and at (-x, y)
in its own row.

A row has three kinds of wiring. Below the units, each gate net gets a
Metal2 gate track, and each unit has a poly strap with contacts and a
Metal1 stub down to its track. Across (or above) the units each source or
drain net gets a Metal2 track, reached through a Via1 on its Metal1 strips.
Alternate rows swap the order of their differential tracks, and the
tracks are spread over the finger height where they fit (up to 1.2 um
apart), to lower the coupling between neighbours. On top sits a tap strip
under a Metal1 rail, which is the row's substrate tie (NMOS rows) or well
tie (PMOS rows), and which takes every strip of the rail net directly.

Rows are joined by vertical Metal3 trunks, one or two per net at a fixed x,
each listing the rows and cap channels that it serves. The MIMs bring both
plates up to Metal3 stubs (the top plate through TopMetal1, TopVia1 and a
Metal5 island, the bottom plate through a Metal5 tab), and Metal4 lines in
two channels above the cap rows join the stubs to the trunks. Mirrored nets
share a channel line where their spans do not overlap, so fp and fn (and
outp and outn) see the same neighbours. Before the GDS is written the
script checks that shapes of different nets on every metal keep 0.22 um
apart, which catches a trunk placed over another net's stub.

To place a new device list, the script needs new entries in UNITS, the row
patterns and their legends, the stacking order of the rows, and trunk
positions. It stops when a device's units do not add up to its width, a
device is missing from the rows, or a trunk or channel line connects
nothing.

## Capacitors

The CMFB capacitors (Cc, 6.3 um), the refresh capacitors (Cr, 4.4 um) and
the folding-node MIMs (C2, 14 um) form one row, mirrored about the axis
with the p side on the left: Cr innermost, then Cc, then C2. The right-hand
caps are drawn as mirror images, pins included, so each pair has the same
surroundings and the same wiring on both sides. The four 25 um decoupling
MIMs form the row above, with the PMOS lines (vbp, vbpc) on the left and the
NMOS lines (vbnc, vbn) on the right.

## Guard rings and ties

The PMOS well carries an n-tap ring on vdd, the input pair's well an n-tap
ring on tail, and a p-tap ring on vss encloses every transistor. Every row's
rail is a tap strip that runs into its ring, so every N+ area outside a well
lies within a few microns of a substrate tie (LU.b asks for 20 um). Wide
lines are the Metal1 rails and rings (0.62 um), the vdd and vss trunks
(1 um on Metal3) and the Metal5 plates of the MIMs, and the space beside
them is measured on the finished GDS by our own script (Results).

## Ports

Every port is labelled on its Metal3 trunk (pin shape and text on 30/2) in
the top cell. Positions in um from build/gds/ota.gds:

| port | x | y | port | x | y |
|---|---|---|---|---|---|
| inp | -2.5 | 102.65 | vbp | 45.5 | 168.85 |
| inn | 2.5 | 103.25 | vbpc | -45.5 | 167.65 |
| outp | -10.0 | 126.74 | vbn | -38.0 | 95.29 |
| outn | 10.0 | 128.62 | vbnc | -41.0 | 98.89 |
| cms | 27.0 | 98.29 | p1 | 35.8 | 92.59 |
| cmg | 40.6 | 101.89 | p2 | 39.4 | 93.19 |
| vcmo | 28.5 | 95.29 | prech | 41.8 | 91.99 |
| pdb | 17.0 | 161.95 | pd | 43.0 | 91.39 |
| vdd | -47.0 | 170.65 | vss | -54.5 | 110.49 |

## Running it

| target | what it does |
|---|---|
| `make layout` | draws build/gds/ota.gds (`klayout -zz -r scripts/ota_layout.py` with KLAYOUT_PATH on the kit's klayout folder) |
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

## Results

All figures are from the extracted layout unless a row says otherwise.

| check | command | result |
|---|---|---|
| kit DRC | `make drc` | no violation |
| DRC | `signoff run signoff/ota.toml` | no violation (density and antenna rules not run) |
| LVS | `signoff run signoff/ota.toml` | 49 devices and 18 ports match |
| extraction | `signoff run signoff/ota.toml` | 1418 fF of wiring capacitance (ota.wiring_fF), capacitance only |
| LU.b | `make layout-rules` | lu_b_violations = 0 |
| wide-metal space | `make layout-rules` | wide_metal_violations = 0 |
| rule-script tests | `python3 -m pytest -q tests/test_layout_rules.py` | 28 passed |
| ota_gain row | `signoff run signoff/ota.toml` | not run: its bench (benches/ota_loop.sp) has not landed, listed in signoff/pending |

Wiring capacitance on the nets that set the loop (`make layout-wiring`,
after `signoff run signoff/ota.toml`), against the wire loads that the
schematic carried before it was drawn:

| net | extracted, fF | schematic estimate, fF |
|---|---|---|
| fp, fn | 101.0, 99.0 | 5, 5 |
| outp, outn | 111.6, 113.2 | 10, 10 |
| dp, dn | 147.8, 146.6 | none |
| tail | 120.9 | 5 |
| cms | 23.4 | 3 |

The wiring is ten to twenty times the schematic's estimate, mostly because
the devices are large (M3a and M4a alone fill two 112 um rows) and every net
of an interdigitated row spans the whole row. The cascodes M7 and M8 also
couple outp to dp and outn to dn through their own strips, which alternate
source and drain. fp carries 2 fF more than fn. With the same track order in
every row (the layout of commit b400d3c, same commands) it was 102.3 against
97.8 fF, and swapping the order of the differential tracks in alternate
rows halved the difference. The rest likely comes from the two single rows
(ncascode and share). The redesign, with longer NMOS devices and twice the
currents, will grow these figures, and its folding-node MIM can shrink by
the wiring that the folding node already has.

The loop bench of the macro (`loop`, all eight trim codes) was run on a copy
of signoff/track_hold.toml that adds `[[cell]] name = "ota"` with
`layout = "build/gds/ota.gds"`, so the OTA is the extracted netlist and the
bias block stays schematic (`signoff sim COPY loop --corner C`). The
schematic rows are `signoff sim signoff/track_hold.toml loop --corner C`,
with the schematic's wire loads already removed. Ranges are over the eight
codes.

| corner | netlist | gain, dB | phase margin, deg | CM phase margin, deg | op CM error, mV | unity gain, MHz |
|---|---|---|---|---|---|---|
| tt | schematic | 41.51 to 42.30 | 73.8 to 74.3 | 89.6 to 90.4 | -0.67 to 4.35 | 216 to 382 |
| tt | extracted | 41.51 to 42.30 | 72.2 to 73.0 | 91.2 to 92.0 | -0.66 to 4.35 | 199 to 353 |
| ss_hot | schematic | 39.72 to 40.11 | 75.0 to 75.9 | 90.4 to 90.8 | -3.27 to 5.10 | 175 to 309 |
| ss_hot | extracted | 39.72 to 40.11 | 73.5 to 74.6 | 92.0 to 92.4 | -3.26 to 5.11 | 161 to 287 |
| ss_cold | schematic | 41.71 to 42.09 | 74.8 to 75.8 | 89.6 to 90.9 | 3.27 to 8.49 | 185 to 326 |
| ss_cold | extracted | 41.71 to 42.09 | 73.2 to 74.5 | 91.1 to 92.5 | 3.28 to 8.49 | 171 to 303 |
| ff_hot | schematic | 41.57 to 42.45 | 72.1 to 72.3 | 95.1 to 95.4 | -8.46 to -1.80 | 261 to 452 |
| ff_hot | extracted | 41.57 to 42.45 | 70.7 to 71.1 | 96.7 to 96.9 | -8.45 to -1.79 | 238 to 415 |

The drawn OTA keeps the schematic's DC gain and operating point. Its
unity-gain frequency falls by 7 to 8% under the added wiring, which costs
1.2 to 1.6 degrees of phase margin. Both gains miss the specification's
46 dB, as the schematic does (the OTA's own notes), and that row is the
redesign's.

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
  schematic gives -0.67 to 4.35 and -8.46 to -1.80 mV. Splitting M3b and
  M4b into single fingers in a copy of the schematic moved nothing at
  ff_hot, so the fingers of the two cascodes were drawn at 16 um again, and
  the extracted figures now agree with the schematic's within 0.01 mV.
- **LVS refused the schematic.** The cw_* wire loads of cells/ota.spice are
  ideal capacitors. They were removed, since the drawn cell brings its own
  wiring.

## Not run

- The ota_gain row (the OTA alone, over the trim range, in hold): its bench
  benches/ota_loop.sp is written with the redesigned OTA and has not landed.
- The macro's configuration still simulates the OTA's schematic: it has no
  layout key for the ota cell yet.
- Every bench of the macro other than `loop` on the extracted OTA.
- Density and antenna rules, mismatch, and extraction with resistance.
