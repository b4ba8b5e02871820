# OTA

The OTA is a PMOS-input folded cascode with gain-boosted PMOS cascodes and
switched-capacitor common-mode feedback (cells/ota.spice). At tt and trim
code 1 the tail M0 gives 2I0 = 500 uA to the input pair M1/M2 (560 um at
L 0.2 um, near weak inversion for gm and noise). The NMOS sinks M3/M4 carry
I0 + I1 = 570 uA, so each output branch keeps I1 = 320 uA, above 1.25 I0,
while the whole tail slews into one side. The sinks are long (L 2.5 um) for
the resistance of the folding node, which stays free of boosters, so the
loop keeps the underdamped pair that the settling model describes. The
NMOS cascodes M5/M6 (L 0.5 um) set the folding pole.

The PMOS cascodes M7/M8 are gain-boosted. Each booster is an NMOS-input
folded cascode, since its input sits near vdd - 0.2 V and its output near
0.2 to 0.5 V. Its reference is the drain of the load diode MBP, which is
cascoded by MBPX at the same length, so the loads' Vds tracks their Vdsat
plus 20 to 40 mV at every corner. A 10 kohm resistor feeds each booster's
reference input, which keeps the kick of one booster off the other.

The loads are split into a fixed quarter M9/M10 at vbp and three quarters
M9c/M10c at cmg, all at the density of the load diode. Cc (290 fF) senses
the outputs onto cms, which the top level joins to cmg. In hold each Cr
(590 fF, twice Cc) is charged to vcmo - vbp, and in track it is put
across Cc, so Cc converges to vcmo - vbp and the CMFB devices carry three
times the fixed quarter's current when the outputs sit at vcmo. The output
common mode then sits off vcmo by the loads' and sinks' current error over
the gm of M9c and M10c, so the larger share under CMFB keeps it closer under
mismatch (see the attempts below).

Each track takes about two thirds of Cc's error off, which needs three
things. Cr is twice Cc, and it is off the outputs in hold, so it costs no
settling. The refresh switches on the vbp and cms plates are transmission
gates, because those plates sit 0.55 to 0.75 V up, where neither an NMOS
nor a PMOS alone conducts well at every corner. Their PMOS halves take p1
and p2 through two local inverters (XIr1, XIr2). vcmo must also be stiff,
since each hold dumps the charge of both Cr onto it. The bias block's
divider therefore uses 3.5 kohm resistors, and its kicks have gone by the
end of hold. With the 22 kohm divider of before, vcmo was still 1 to 2 mV
high when Cr left it, and that alone held the convergence to 0.67 a
period.

Each output carries a 0.73 pF MIM behind 250 ohm. With Cc and the
flip-around Cs it doubles the first cut's load, which brings the hold noise
within budget, and the resistor's zero near 1 GHz keeps the phase margin at
the top codes, where the input pair's gm outgrows the folding pole.

Every current comes from the bias block's five 80 uA lines (at tt, code 1)
into the diodes MBT (tail), MBP (loads), MBB (boosters), MBN and MNC1
(sinks and NMOS cascodes). The sink line also takes 240 uA from a copy of
the tail diode, because the sinks put about 15 pF on vbn and the line's own
80 uA returned it from power-down too slowly.

`make sizing` (walltrack/sizing.py) gives the currents and the settling
budget from the model. It reads the load and the trim law that the netlist
uses.

## Ports

| port | function |
|---|---|
| inp, inn | inputs (the top plates of the opposite side's Cs) |
| outp, outn | outputs |
| cms, cmg | CMFB sense node and load gates, joined at the top level |
| vcmo | output common-mode level from the bias block |
| vbp, vbt, vbb, vbn, vbnc | bias diodes of the loads, tail, boosters, sinks and NMOS cascodes, each fed by an 80 uA line |
| p1, p2 | refresh phases of the CMFB: the clock generator's p1c and p2c, which follow p1 and p2 and stay in the p2 position while prech is high |
| prech | precharge |
| pd, pdb | power-down, clamps every bias node to its off rail |
| vdd, vss | supply |

## Start-up

While prech is high, from the release of pd to edge 4, the outputs are held
at vdd/2 by a divider of the OTA's own (two 500 ohm resistors) and cms at vbp, so Cc starts
at its steady-state charge. The clock generator holds the refresh
capacitors on vcmo and vbp (their p2 position) while prech is high, and the
sampler's top plates stay at vss until run rises (edge 2), so the OTA's
inputs sit where track puts them from the release on. The divider is used instead of vcmo because the
unregulated OTA drives some 10 uA into each output, which would pull the
bias block's vcmo tens of mV off. The switch on cms is a transmission gate.
The outputs rise at the release and lift cms above vdd through Cc, where
only a PMOS conducts.

The precharge cannot leave Cc at its running charge. It holds cms at vbp,
while the running loop puts cms a millivolt or two off vbp, and the gate
capacitance of M9c and M10c, several times 2Cc, turns that into some 10 mV
of output common mode. The precharge switches on cms also leave their
channel charge there when they open, which half-size dummies (XPc3d,
XPc4d) take back. The refresh removes the rest in the first periods after
the precharge. At ff, 1.08 V and 85 C, where the lower output of a
full-scale sample sits near 0.29 V and the gain there follows the common
mode, the held difference moves by about 0.007% per mV of common mode, so
the refresh must have the error down to a few mV by edge 6.

## Results

Figures are from the schematic, with three quarters of the loads under
CMFB. The loop bench runs every trim code at each corner (`signoff sim
signoff/track_hold.toml loop --corner C --samples 0`), the oppoint bench
gives the operating point,
the headroom bench the corner's recorded code and code 7 at ss_hot, and the
noise bench the recorded code at 85 C.

| corner | gain, dB | phase margin, deg | CM phase margin, deg | op CM error, mV | damping in hold | booster bandwidth, MHz | NMOS half, dB |
|---|---|---|---|---|---|---|---|
| tt | 49.5 to 51.1 | 67.1 to 70.8 | 88.4 to 90.8 | -2.7 to -0.9 | 0.86 to 0.90 | 564 to 1552 | 50.3 to 51.6 |
| ss_hot | 46.8 to 48.5 | 70.7 to 73.1 | 89.1 to 91.0 | -2.4 to -1.4 (drawn) | 0.94 to 0.97 | 516 to 1253 | 47.9 to 49.2 |
| ss_cold | 50.5 to 52.5 | 72.2 to 73.8 | 88.0 to 89.4 | -3.2 to -2.9 | 0.99 to 1.01 | 476 to 1195 | 51.7 to 53.2 |
| ff_hot | 48.1 to 50.2 | 61.4 to 66.9 | 89.6 to 92.6 | -2.9 to 1.5 | 0.75 to 0.81 | 579 to 1731 | 48.9 to 50.7 |

The PMOS half, boosted, gives 71 to 90 dB, so the NMOS half sets the gain.
Every figure meets its row. The gain misses the 48 dB of the plan at ss_hot
(46.8 dB at code 7, 47.5 dB at its recorded code 2), and the phase margin
misses the plan's 65 degrees at ff_hot from code 3 up (61.4 degrees at
code 7).

| bench, corner | figure |
|---|---|
| headroom, ss_hot, code 2 | 44.3 dB at both window edges; M5/M6 90 mV under the PSP model's Vdsat |
| headroom, ss_hot, code 7 | 38.0 dB at both window edges; no corner records code 7 |
| noise, tt, code 1, 85 C | 200.5 uVrms, noise factor 4.16 |
| noise, ff_hot, code 0, 85 C | 218.3 uVrms, noise factor 3.21 |

The OTA is drawn (doc/layout.md). `signoff run signoff/ota.toml` passes DRC
and LVS, and its row ota_gain, the OTA alone with bench bias currents over
the whole trim range, gives 46.70 to 52.57 dB over the four corners on the
extracted netlist (worst at ss_hot).

## Attempts

### Gain

The first cut's OTA, without boosters, reached 35.0, 45.3, 41.5 and (with
boosted NMOS cascodes) 54.6 dB at tt in four attempts. The boosted NMOS
cascodes left a 0.3 to 1.5 mV tail with a 3 to 4 ns time constant in the
settling bench (7.7 ns at tt, 11.7 ns at ss_hot at code 7), which is the
real slowest pole of a booster at the folding node, so that version was
dropped. The present design boosts only the PMOS cascodes and lengthens the
sinks to L 2.5 um, which gives 46.8 to 52.5 dB over every corner and code.

### Phase margin at ff_hot

At ff_hot the reference gives about 1.35 times its tt current, and code 7
three times that of code 1, so the input pair's gm, and with it the
unity-feedback crossover, outgrows the folding pole. Loop bench at ff_hot,
every code, schematic:

| attempt | change | worst phase margin |
|---|---|---|
| 1 | output MIM 0.6 pF behind 250 ohm | 59.1 deg (code 7) |
| 2 | series resistor 150, 200, 350 and 450 ohm | 58.6, 59.1, 58.2 and 56.7 deg (code 7); 250 ohm is the best |
| 3 | NMOS cascodes 200 and 240 um instead of 320 um, output MIM 0.66 pF | 58.1 and 59.2 deg |
| 4 | output MIM 0.66 pF and 0.73 pF | 60.2 and 61.2 deg |
| 5 | output MIM 0.73 pF and NMOS cascodes 400 um (present design) | 61.4 deg |

The larger load slows the linear phase. At tt, code 1 now settles in
6.85 ns against the budget's 6.5 ns, and code 2, which settles in 5.57 ns,
would draw about 3.1 mA, over the supply row's 3 mA. tt therefore keeps
code 1.

### First valid sample at ss_hot

With the precharge from the release, the sample that ready announces was
still 0.056% off at ss_hot when pd is released 0.1 ns before a rising edge
(wakeup bench, code 2, 0.6 pF output MIM), and 0.065% with the 0.73 pF MIM.
The output common mode starts about 17 mV low per side after precharge and
the CMFB removes the error by a factor of about 0.65 a period; at ss_hot,
with the output stacks near their limit, the held difference follows it.
Runs of the wakeup deck at ss_hot, code 2, release 0.1 ns before an edge,
schematic, with the error of the sample at edge 6 (ready's sample is at
edge 7):

| attempt | change | edge 6 | edge 7 |
|---|---|---|---|
| 1 | none (0.6 pF output MIM) | -0.089% | -0.056% |
| 2 | precharge switches on the outputs as transmission gates | -0.113% | -0.069% |
| 3 | vcmo divider at half its resistance as well | -0.094% | -0.056% |
| 4 | output precharge switches 8 um instead of 20 um | -0.121% | -0.074% |
| 5 | cms precharge gate 4 um as well | -0.342% | -0.190% |
| 6 | Cr twice Cc | -0.343% | -0.212% |
| 7 | precharge divider 500 ohm per resistor instead of 1 kohm (0.73 pF MIM) | -0.021% | -0.014% |
| 8 | precharge divider 250 ohm per resistor | +0.009% | +0.005% |

The OTA drives its imbalance into the divider while precharge holds the
outputs, and 1 kohm resistors let that pull the precharge level 10 mV under
vdd/2. The present design takes attempt 7, which draws about 1.1 mA from
vdd during precharge only.

### Bias lines when precharge ends

Our own row bias_lines_settled asks every OTA bias line to be within 1 mV of
its settled level at the end of the last hold under precharge (edge 4 for a
release in clk low). The bias block is back within 0.05% in 24 to 46 ns
(doc/bias.md, with the attempts made there); what is left is the OTA under
precharge pushing on vbp. Runs of the wakeup bench with the OTA drawn,
release in clk low (release in clk high where given), bias_lines_mv,
ready_error_pct and wakeup_ns:

| attempt | change | ss_hot | other corners |
|---|---|---|---|
| 0 | CI run of 5399742 | 2.30 mV, 0.073%, 156 ns | ss_cold 1.98 mV |
| 1 | refresh switches held in p2 while prech is high (clock generator's p1c and p2c) | 1.70 mV, 0.044%, 131 ns; clk high 1.52 mV, 0.030%, 120 ns | |
| 2 | refresh switches held in p1 (across Cc) while prech is high | 2.54 mV, 0.208%, 206 ns | |
| 3 | attempt 1, and the sampler's top plates at vss until run rises | 1.44 mV, 0.030%, 106 ns | ff_hot 0.76 mV, 0.034%, 131 ns; over every release phase (CI run of 0bb1b39) tt 0.56 mV, ss_cold 1.47 mV |
| 4 | attempt 1, and the top plates at vss until precharge ends | 1.01 mV, 0.104%, 181 ns | tt 1.00 mV, ss_cold 0.79 mV, ff_hot 1.25 mV (vbn) |

Before attempt 1 the refresh capacitors toggled from the first period of
run with their plates floating from power-down, dragged vcmo some 30 mV and
kicked vbp. Before attempt 3 the top plates floated near 0.7 V until run
rose, which cut off the input pair, and the first track phase kicked vbp by
10 mV. The rest comes from the holds under precharge: each one lifts the
outputs' common mode about 15 mV against the precharge divider, Cc passes
the ramp to cms, and the precharge switch on cms passes it on to vbp (cms
stands 2 to 3 mV above vbp in each such hold). Attempt 4 removes those holds
and gets vbp within 1 mV, but the OTA's imbalance in track then pulls the
precharged outputs 20 mV low at ss_hot, and the samples after the precharge
follow the common mode back up for six periods. The design takes attempt 3.

With the full-scale input alternating from sample to sample and the CMFB
refresh of the present design, the wakeup bench (CI run of 82fd6e6, OTA
extracted, worst of the three release phases) gives vbp 1.83 mV at ss_hot
and 1.46 mV at ss_cold, and vbnc 1.28 mV at ff_hot, where it stood 0.86 mV
with the refresh of before (design of 0ef9e01, same bench). At ff_hot the
refresh at twice Cc steps the outputs' common mode more at each phase
change once run starts than under the precharge, and the Cgd of M5 and M6
passes the steps to vbnc. The row misses at ff_hot now too.

| attempt | change | ff_hot | ss_hot |
|---|---|---|---|
| 5 | an NMOS capacitor of 3.7 pF (80 um, L 4 um) from vbnc to vss, drawn at the ends of the NMOS cascode rows (signoff sim of the wakeup bench, OTA extracted) | 0.65 mV, vbnc | 2.19 mV, vbnc |

Attempt 5 holds vbnc against the steps (3 pF in a scratch copy of the run at
ff_hot gave 0.74 mV), but at ss_hot vbnc is then 2.19 mV from its level
when the precharge ends, more than a tenth above the row's 1.83 mV there,
so it was left out. The likely cause is the line's 80 uA bringing the larger
load back from power-down more slowly; that waveform was not examined.

### Common mode after the precharge at 1.08 V

With a full-scale input that alternates from sample to sample, the wakeup
bench at ff, 1.08 V and 85 C (crossing ff_hot_1v08, code 0, OTA extracted,
design of 4ea4526) put ready's sample 0.102% off its settled value, and the
first sample within 0.05% came at edge 8, 181 ns after a release in clk low
and 200.15 ns after a release that loses an edge. At ss_hot the same
bench gave 0.059% for ready's sample. The attempts below were run on the
schematic with the wakeup deck cut to edge 16 (release in clk low), which
gives the error of the sample at edge 6 (ready's) at ff_hot_1v08 and, at
ss_hot, how far vbp stands from its late level when the precharge ends
(bias_lines_mv of the wakeup bench for that release, 1.829 mV before any
change). The listed miss bias_lines_settled must not grow by more than a
tenth, so no attempt may take it past about 2.0 mV.

| attempt | change | ff_hot_1v08, edge 6 | ss_hot, vbp |
|---|---|---|---|
| 0 | none | 0.069% | 1.829 mV |
| 1 | precharge switches on cms 2 um at L 0.13 um | 0.044% | |
| 2 | precharge ended at the start of hold, through a latch on clk | 0.128% | |
| 3 | PMOS refresh switches on vbp and cms, Cr twice Cc, vcmo divider 3.5 kohm, attempt 1 (whole wakeup bench) | ready's sample 0.019% | ready's sample 0.40%, and at ss_cold the outputs stayed near 0.3 V |
| 4 | transmission gates (PMOS at L 0.5 um) on vbp and cms, Cr twice Cc, refresh switches on vcmo and the outputs 4 um, vcmo divider 3.5 kohm, dummies on cms | 0.017% | 2.082 mV |
| 5 | attempt 4 with Cr three times Cc | 0.020% | 3.181 mV, 0.078% at edge 6 |
| 6 | attempt 4 with the PMOS halves at L 0.13 um (present design) | 0.019% | 1.918 mV |
| 7 | attempt 6 with the vcmo divider at 7, 11 and 22 kohm | 0.022, 0.028 and 0.066% | 2.244, 2.742 and 4.265 mV |

A run of attempt 4 with vcmo from an ideal source (diagnosis only) took the
error off by two thirds a period, against a half with Cr equal to Cc and
0.67 with the design of before, which showed that vcmo's recovery in hold
set the convergence. Small precharge switches on cms (attempts 1 and 3)
cannot hold it at vbp at the ss corners, where it sits at mid-supply. The
present design takes attempt 6.

### Operating point under mismatch

Our own row loop_operating_point_mismatch asks the hold operating point to
put the outputs within 10 mV of vcmo in 8 fixed-seed mismatch samples at tt,
every code. The switched-capacitor CMFB has no integrator: the output common
mode sits off vcmo by the current error of the loads, sinks and bias lines
over the gm of the CMFB devices. Runs of the oppoint bench (the loop bench's
circuit, operating point only), `signoff sim signoff/track_hold.toml oppoint
--samples 8`, 8 samples and 8 codes at each corner:

| attempt | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | loads half fixed, half under CMFB (schematic) | -11.5 to 9.3 mV (sigma 5.7) | -12.2 to 6.3 mV (5.5) | -12.2 to 13.4 mV (6.3) |
| 0 | the same, OTA drawn (CI run of 5399742, loop bench) | -9.4 to 11.1 mV (5.5) | | |
| 1 | a quarter fixed, three quarters under CMFB (schematic) | -7.9 to 6.3 mV (3.9) | -8.4 to 4.2 mV (3.7) | -8.4 to 9.0 mV (4.2) |
| 1 | the same, OTA drawn (signoff sim) | -6.4 to 7.4 mV | -7.8 to 5.2 mV (3.6) | -6.5 to 10.2 mV (4.1) |

Attempt 1 raises the CMFB devices' gm by half and takes half of the current
off the fixed devices, whose error the CMFB has to absorb. The differential
path keeps the same load devices, so gain, phase margin and noise do not
move (loop bench, schematic: 46.8 to 52.5 dB, 61.4 to 73.8 deg, CM phase
margin 88.0 to 92.6 deg).

## Headroom at the window edges

The headroom bench (`make headroom`) holds the outputs at both edges of the
window, vcmo +- 0.25 V, and prints Vds - Vdsat of each output device and the
gain there. The recorded codes are at most 2, so the stacks are sized for
code 2 at ss_hot, where the edges keep 44.3 dB. At code 7 the NMOS cascode
is 147 mV under the PSP model's Vdsat and the booster's output falls to
0.24 V, and the gain at the edges is 38.0 dB. The trim search no longer
tries the top code first for that reason.

## Design failures

- With Cr equal to Cc, NMOS refresh switches on vbp and cms and a 22 kohm
  vcmo divider, the CMFB took the output common-mode error left by the
  precharge (some 17 mV at ff, 1.08 V, 85 C) off by only 0.67 a period.
  vcmo was still kicked when Cr left it, and the switches on vbp and cms
  barely conducted. At 1.08 V a full-scale sample's lower output sits near
  0.29 V, where the gain follows the common mode, so ready's sample was
  0.102% off and the wake-up took 200.15 ns after a release 0.15 ns before
  an edge, which loses that edge (wakeup bench, OTA extracted). The refresh is now twice as large, through
  transmission gates on vbp and cms, from a stiff vcmo, and dummies take back
  the precharge switches' charge (see the attempts on the common mode after
  the precharge).

- With the refresh of twice the size, the outputs' common mode steps more
  at each phase change once run starts than under the precharge, and the
  steps reach vbnc through the Cgd of M5 and M6. At the end of the last hold
  under precharge vbnc stands 1.28 mV from its level in run at ff_hot, where
  it stood 0.86 mV with the refresh of before, so the row
  bias_lines_settled now misses there too. Open: a capacitor on vbnc mends
  ff_hot but leaves vbnc 2.19 mV off at ss_hot (attempt 5 on the bias
  lines).

- The loop bench loads the sense node with two dummies in place of the CMFB
  devices, which the open common-mode loop takes off it. They had stayed at
  140 um from an earlier OTA while M9c and M10c were 200 um, so the common-
  mode margin was taken with a lighter sense node than the OTA's. They now
  copy M9c and M10c (300 um each).

- With the precharge from edge 2 to edge 4 and an NMOS switch on cms, the
  outputs rising after the release lifted cms to about 1.5 V through Cc.
  The NMOS switch, with its gate at vdd, could not pull it back within the
  two periods, the CMFB half of the loads stayed off and dragged the outputs
  down, and the first valid sample at ss_cold was 5.1% off (wakeup bench at
  ss_cold, code 7 as then recorded). The precharge now starts at the release
  and the cms switch is a transmission gate (0.001% at ss_cold, code 2).
- The trim search tried code 7 first and took it whenever it missed the
  target. At ss_hot code 7 runs out of headroom at the window edges and
  settles in 9.98 ns, against 4.79 ns at code 5, so the search recorded the
  slowest code there. It now bisects from the middle.
- With 19% of the sink on the CMFB (first cut), the hold operating point sat
  up to 16.5 mV from vcmo at ff_hot. The CMFB then took half of the loads,
  and now takes three quarters of them (see the attempts on the operating
  point under mismatch).
- In the first cut, CMFB devices at L 1.5 um put about 1 pF on the sense
  node against 120 fF of Cc. The common-mode loop crossed at 27 to 47 MHz,
  and each flip left a common-mode error that crept into the held
  difference for several ns.
