# OTA

The OTA is a PMOS-input folded cascode (cells/ota.spice). The input pair
M1/M2 works near weak inversion at 150 uA each for 2 mS, the NMOS sinks
M3/M4 carry I0 + I1 = 350 uA, and the output branches carry I1 = 200 uA, so
the cascodes M5/M6 stay on while the whole tail slews into one side. The
PMOS loads M9/M10 and their cascodes M7/M8 share the tail's bias. Bias
currents come from the bias block as 20 uA units into the diodes MBP, MBPC,
MBN and MBNC.

The common-mode feedback is switched-capacitor. Cc (60 fF) senses the
outputs onto the node cms, which drives 30% of each sink (M3b/M4b, short
devices so that their gates do not swamp Cc). In hold each Cr (30 fF) is
charged to vcmo - vbncm, and in track it is put across Cc. In steady state
Cc therefore holds vcmo - vbncm, so the sinks carry their nominal current
when the outputs sit at vcmo. vbncm comes from a cascoded replica of M3b
at its share of the sink, and the bias diodes of the loads and sinks are
cascoded too, so that every mirror works at the Vds of the device it
copies. During start-up the sequencer's prech signal connects the Cc plates
straight to vcmo and vbncm.

Each bias line carries about 1 pF of MIM to its rail. The big tail, load
and sink devices couple every hold step into their gates, and without the
capacitors the 20 uA diodes took about 5 ns to pull the lines back.

A 294 fF MIM capacitor at each folding node sets the non-dominant pole near
three times the loop's unity-gain frequency. The loop is then underdamped by
design, with a damping of 0.88 in unity feedback at tt.

## Ports

| port | function |
|---|---|
| inp, inn | inputs (the top plates of the opposite side's Cs) |
| outp, outn | outputs |
| cms, cmg | CMFB sense node and sink gates, joined at the top level |
| vcmo | output common-mode level from the bias block |
| vbp, vbpc, vbn, vbnc | bias diodes, fed by the bias block's 20 uA outputs |
| p1, p2, prech | track, hold and precharge phases |
| pd, pdb | power-down, clamps every bias node to its off rail |
| vdd, vss | supply |

## Results

Figures from the `loop` bench (schematic, all eight trim codes at each
corner, `signoff sim signoff/track_hold.toml loop --corner C`).

| corner | gain, dB | phase margin, deg | CM phase margin, deg | op CM error, mV |
|---|---|---|---|---|
| tt | 42.7 to 43.9 | 73.0 to 73.6 | 91.1 to 91.9 | -3.3 to 2.7 |
| ss_hot | 40.8 to 41.5 | 74.3 to 75.2 | 91.0 to 91.7 | -9.7 to 0.2 |
| ss_cold | 43.4 to 44.5 | 73.8 to 75.0 | 90.7 to 91.4 | 2.3 to 8.4 |
| ff_hot | 42.6 to 43.6 | 71.4 to 71.7 | 90.7 to 91.7 | -10.3 to -5.4 |

The gain misses the specification's 46 dB at every corner. The phase margins
hold with a wide margin.

## Attempts at the gain row

The NMOS half of the output resistance sets the gain. An sg13_lv NMOS gives
gm/gds of only about 21 at L = 0.5 um, and about 27 at L = 1.5 um, even with
0.4 V across it. Lengthening the cascode further adds gate capacitance at the
folding node, which is already set by MIM for the damping. The table lists
what was tried.

| attempt | change | gain at tt | other effect | run |
|---|---|---|---|---|
| 1 | first sizing, sinks L 0.5 um, NMOS cascodes L 0.15 um, PMOS loads L 0.5 um | 35.0 dB | PMOS load cascode in triode until its bias diode was resized | scratch OTA deck with ideal bias currents, not kept |
| 2 | sinks L 1.5 um, NMOS cascodes L 0.75 um, PMOS loads L 1 um and cascodes L 0.3 um, input pair L 0.3 um | 45.3 dB | 27 dB at the window edges at ss_hot, cascodes in triode | same scratch deck, then the `headroom` bench at ss_hot |
| 3 | output stacks widened for the window edges, then the CMFB and bias changes below (present design) | 41.5 dB (worst code) | 36.4 dB at the window edges at ss_hot code 2 | `loop` and `headroom` benches |
| 4 | gain-boosted NMOS cascodes | 54.6 dB (worst code) | settling slower at every corner, taken out | `loop` and `settling` benches |

A wider NMOS cascode (W 240 um instead of 120 um) gave no more gain because
it took Vds from the cascode.

Attempt 4 boosted the NMOS cascodes. The folding nodes sit near 0.2 V, below
the gate of an NMOS amplifier, so PMOS followers lift them, and an unboosted
replica of the stack sets the reference. The loop bench gave 51.9 to
56.6 dB at every corner and code with phase margins of 77 degrees or more,
which meets the gain row. In the settling bench at code 7, though, it left a
0.3 to 1.5 mV tail with a 3 to 4 ns time constant (7.7 ns at tt, 11.7 ns at
ss_hot, against 5.2 and 7.5 ns without it), and the booster's output
capacitors (none, 37 fF or 150 fF) did not change it. Settling is the
harder row, so the booster was taken out again. Its netlist is in the
history of cells/ota.spice.

## Headroom at the window edges

The `headroom` bench (`make headroom`) holds the outputs at both edges of the
window, vcmo +- 0.25 V, and prints Vds - Vdsat of each output device and the
gain there. At ss_hot and code 2 the worst device is 0.05 V into triode (the
PSP model's Vdsat), and the gain at the edges is 36.4 dB, against 40 dB in
the plan. The two stacks have 0.29 V each at 1.08 V, and the cascode biases
(MBPC, MBNC) are sized to split it evenly at the edges.

## Design failures

- The first bias for the PMOS cascodes (MBPC, W 0.5 um, L 1 um) could not
  carry 20 uA and pulled vbpc to -0.1 V, putting M7/M8 in triode (33 dB).
  MBPC became W 5 um, L 0.5 um.
- With 19% of the sink on the CMFB, the hold operating point sat up to
  16.5 mV from vcmo at ff_hot. The CMFB share went to 30%.
- With M3b/M4b at L 1.5 um, their gates put about 1 pF on the sense node
  against 120 fF of Cc. The common-mode loop crossed at 27 to 47 MHz, and
  each flip left a common-mode error that crept into the held difference
  for several ns (10.8 ns of settling at tt, code 7). At L 0.5 um the loop
  crosses at 66 to 123 MHz and the same run settles in 4.9 ns.
- The short CMFB devices did not carry their share at vbn (60 mV of
  common-mode error). They now take their level from their own cascoded
  replica, and the other bias diodes were cascoded, which brings every
  corner and code within 8.5 mV of vcmo.
- After that, ss_hot and ff_hot still settled in 11.9 and 10.0 ns at code 7
  with a slow 1 to 2 mV creep. The creep was the bias lines recovering from
  the kick of each step. About 1 pF on each line brought ss_hot to 7.5 ns
  (settling bench at code 7 with the capacitors added, schematic).
