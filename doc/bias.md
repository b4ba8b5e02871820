# Bias

The bias block gives the OTA five bias currents and the output common-mode level vcmo. A self-biased beta multiplier with an rppd resistor sets one reference current. Two distribution lines copy it, an NMOS line for the three sinks and a PMOS line for the two sources, and every output is built from half units of 13.3 uA that the trim code switches in or out. With code c an output carries (c + 2) units of 26.7 uA, so 80 uA at code 1 and tt, 53 uA at code 0 and 240 uA at code 7. pd switches everything off without a clock, and a start-up boost brings both lines off the rails within a few nanoseconds of the release. The netlist is cells/bias.spice, written by hand, with the reason for each size beside the device.

## Reference

The core is a beta multiplier built around a PMOS pair with K = 8: XMP1 is four 1u/0.25u fingers, XMP2 is 32 of them with XR1 (7.8 kOhm) in its source, and it runs at 16 uA per branch at tt. Both mirrors are cascoded, and neither cascode has a bias branch of its own. The branch current flows through a resistor between the cascode gate and the bottom gate (XRP on the PMOS side, XRN on the NMOS side), which holds the bottom devices just out of triode. XRP2, equal to XR1, sits between the gates of XMP1C and XMP2C, so XMP2 keeps the Vsd of XMP1 even though its source is one IR drop lower.

The PMOS devices are short (L 0.25 um) so that the gate area on vbp stays small and the loop settles quickly after release. The NMOS mirror is at L 0.5 um. At L 0.25 um the NMOS cascode had a gain of about 11, and XMN1, whose cascode drain follows vdd through the PMOS side, moved the reference by 17% over the supply range.

The core's own settling is slowed by everything that hangs on its gate nodes. The feeds of the two lines do, and their cascodes (XMFPC on vcpb, XMFNC on q2) also couple the swing of the lines into the core through their gate-drain capacitance. With both feed cascodes driven from ideal copies of their gate voltages, the reference reached 0.05% in 27 ns instead of 61 ns (scratch runs of the bias_release deck, ss_cold, code 2), and XMFNC alone accounts for most of it because the PMOS line swings by 0.7 V. The design therefore keeps the PMOS line's feed small and makes the lines' swing short, as described below.

## Distribution lines and outputs

The NMOS line is fed with 40 uA by XMFP, a copy of XMP1, and the PMOS line with 40 uA by XMFNB, 2.5 copies of XMN2. Both feeds come from the core in parallel, so the two lines start together. The PMOS feed used to be 48 uA, and the smaller one takes a sixth of the feed's gate area off n2 and q2. Each line has a diode branch made of the same half units as the outputs (3 half units on both sides). The PMOS diode's fingers are exactly as wide as the outputs' (11.2 um), so the ratio does not drift with the narrow-width effect over the corners. The feed enters at the cascode gate node (vcn, vcp) and a 5 kOhm rppd (XRLN, XRLP) drops about 0.2 V to the bottom gate node (nt, ptp). That drop puts the drain of every bottom device near 0.2 V and replaces the replica branches of the first cut.

An output half unit is a footer (or header), a bottom device and a cascode:

| half unit | footer or header | bottom | cascode |
|---|---|---|---|
| sink (ibn) | NMOS 2u/0.13u | NMOS 8u/0.5u | NMOS 8u/0.75u |
| source (ibp) | PMOS 4u/0.13u | PMOS 11.2u/0.35u | PMOS 11.2u/0.35u |

Every output has four segments: a fixed one of 4 half units and three of 2, 4 and 8 half units for trim0, trim1 and trim2. A segment that is switched off has both gates at its rail and its footer or header off. Its devices then carry no current and no longer load the lines. Because each segment carries the same current density at every code, the Vds of the bottom devices and the compliance do not change with the code, and the law holds to better than 0.03% at every corner.

The trim enables are en = trim and pdb, made by a NAND and an inverter per bit. The segment gates reach the lines through a pass NMOS (nt) or transmission gates (vcn, ptp, vcp), which carry gate charge only. A segment gate settles with the pass device's on-resistance times the segment's gate capacitance, and at ss_cold ptp and vcn sit near 0.55 V, where a 0.13 um NMOS hardly conducts and a 4 um PMOS has about 12 kOhm. With the first sizes the trim1 segments' gate gp1 lagged ptp by about 15 ns and the sources took 113 ns to reach 0.05% (ss_cold, code 2). The pass device that sits with a reverse Vgs when its segment is off now grows with the segment (2, 4 and 8 times the trim0 size). On the NMOS side that is the PMOS of the vcn gate, on the PMOS side the NMOS of the ptp and vcp gates, which is also 0.5 um long because at 0.55 V it conducts 16 times better than a 0.13 um one at ss_cold. The other device of each gate keeps its old size, since it has Vgs = 0 when off and leaks at ff_hot. Growing it too made the off segments drain the lines and bent the trim law by 0.31% at ff_hot, code 7.

## Start-up

The start-up node s is preset high by XMSP while pd is high. At the release the injector XMSI pulls the PMOS cascode gates down at once, and the detector XMSD, a half copy of XMN2 at its length, pulls s to ground a few nanoseconds later. After that the injector is off, and the weak pull-up XMSU (under 1.2 uA) only matters if the core ever collapses.

A `.nodeset` of s at 0 V in the cell starts every DC solution from the conducting state. It sets no level: the solution is the circuit's own, and with pd high s still goes to vdd.

### Start-up boost

boost = s and pdb is high from the release until the detector clears s, 4 ns at ff_hot and up to 8.5 ns at ss_cold. While it is high, XBN and XRBN pull nt up from vdd and XBP and XRBP pull ptp down to ground, each through an rppd resistor that limits the current to a few hundred microamperes. The lines leave the rails within about 2 ns instead of slewing on their 40 uA feeds for 20 to 35 ns. The line diodes stop them past their levels (ptp by 0.2 to 0.4 V, nt by up to 0.3 V), and all four line nodes are within 0.1 V of their levels 5 to 11 ns after the release (scratch runs of the bias_release deck at code 1). The segment outputs meanwhile drive the OTA's diodes with up to 8 times their final current, which brings the OTA's lines off their power-down clamps as well.

Note that the boost costs no steady current. Its two switches see vdd in power-down and leak, so they are narrow (2 um PMOS, 1 um NMOS) and add about 19 nA at ff_hot. The boost also kicks the core through the feeds, and the reference now overshoots by up to 3.6% after a release (startup, ss_cold, code 0) where it did not before. At code 1 it is back within 0.1% 24 to 33 ns after the release (scratch runs of the bias_release deck).

## Power-down

pd and pdb act directly. The PMOS gate nodes (vbp, vcpb, vcpb2, vcp, ptp) are clamped to vdd and the NMOS gate nodes (q2, n2, vcn, nt) to vss, and every branch has its own footer or header. The detector has a footer too, because s sits at vdd in power-down. boost is low in power-down because pdb is. The vcmo divider is cut at both ends, by XMV and XMVn, and XMVc holds vcmo at vdd.

## vcmo

vcmo is the midpoint of two rppd resistors of about 3.5 kOhm each, which draw about 170 uA at tt. A switch at each end (XMV, XMVn) cuts it in power-down, and the two drop about the same, so vcmo stays within 0.1% of vdd/2 over supply and corner. XCV (0.45 pF) holds the level while the CMFB samples it. Each hold, the OTA's two refresh capacitors (590 fF each) are put on vcmo, and the low resistance brings vcmo back within a few time constants of 3 ns, before the end of hold. With 22 kOhm resistors (27 uA) vcmo was still 1 to 2 mV high when the capacitors left it, and the output common mode after the precharge took some ten periods to settle (the OTA notes, section Common mode after the precharge at 1.08 V). The divider is therefore over the 60 uA that the architecture's section Bias and trim gives it, and the block's own current over its 150 uA budget. The supply row holds (supply bench at tt).

## Ports

| port | direction | function |
|---|---|---|
| trim0, trim1, trim2 | in | static trim code, trim0 the LSB, CMOS levels; outputs scale as (code + 2)/3 of code 1 |
| pd | in | power-down, active high |
| pdb | in | complement of pd |
| ibn0, ibn1, ibn2 | out | NMOS current sinks, 80 uA each at tt and code 1, into a diode-connected PMOS near vdd - 0.4 to 0.7 V |
| ibp0, ibp1 | out | PMOS current sources, 80 uA each at tt and code 1, into a diode-connected NMOS near 0.3 to 0.8 V |
| vcmo | out | vdd/2 for the CMFB, off (pulled to vss) in power-down |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Every figure below is from the schematic (kit junction areas, cw_* wire loads). A table made by a bench names it, and each such run is `signoff sim signoff/track_hold.toml BENCH --corner C --samples 0` at the corner of its row. `make bias` runs the four bias benches at the four corners and `make bias-wakeup` runs the wakeup bench at the four corners. In the bias benches the OTA is stood in by fixed voltages (bias_currents) or by diodes sized for 80 uA with 2.5 pF of cap_cmim each (bias_release, startup), a PMOS of 20u/0.5u on each sink and an NMOS of 10u/1u on each source, with 0.2 pF on vcmo. The wakeup bench has the whole macro at the corner's recorded trim code (tt 1, ss_hot 2, ss_cold 2, ff_hot 0).

### Currents and trim law (bias_currents)

Sinks at vdd - 0.55 V, sources at 0.5 V, currents in uA.

| corner | reference | ibn0 code 0 | ibn0 code 1 | ibn0 code 7 | ibp0 code 0 | ibp0 code 1 | ibp0 code 7 | own current, code 1 |
|---|---|---|---|---|---|---|---|---|
| tt | 15.73 | 53.60 | 80.40 | 241.2 | 53.79 | 80.69 | 242.1 | 280.4 |
| ss_hot | 15.32 | 50.78 | 76.17 | 228.5 | 51.89 | 77.83 | 233.5 | 243.2 |
| ss_cold | 11.17 | 37.02 | 55.53 | 166.6 | 37.87 | 56.81 | 170.4 | 217.6 |
| ff_hot | 20.73 | 73.76 | 110.6 | 331.9 | 71.77 | 107.7 | 323.1 | 353.1 |

The bench prints law_error_pct, the deviation of codes 0, 2 and 7 from (code + 2)/3 of code 1. It stays within 0.03% everywhere (the largest, 0.026%, is ibp0 at code 7 at ff_hot). At ss_cold the outputs give 0.69 of their tt value, so code 7 reaches 2.07 times the tt code 1 current there. The own current is everything the block draws from vdd except the five outputs, the vcmo divider included. Without the divider it would meet the 150 uA budget at tt, and the divider's 170 uA takes it to 280.4 uA (see vcmo above). The whole macro draws 2.495 mA at tt with this block (supply bench, tt, code 1, schematic).

### Output compliance (bias_currents)

compliance_pct is the largest deviation from the current at the nominal level (sinks at vdd - 0.55 V, sources at 0.5 V), over 0.3 V to vdd for the sinks and 0 V to vdd - 0.3 V for the sources. The spread is the maximum minus the minimum over the same range, in percent of the nominal current. The segments keep the density constant, so the figures agree between codes 0, 1, 2 and 7 to 0.001%, and one value per corner is given.

| corner | sinks, worst deviation | sinks, spread | sources, worst deviation | sources, spread |
|---|---|---|---|---|
| tt | 1.45% | 2.85% | 0.67% | 0.93% |
| ss_hot | 1.72% | 3.02% | 0.69% | 0.98% |
| ss_cold | 1.58% | 2.56% | 0.52% | 0.92% |
| ff_hot | 2.22% | 3.38% | 1.14% | 1.34% |

The sinks are unchanged. The sources' PMOS diode now has three half units with the outputs' finger width, which brought their worst deviation down at tt, ss_hot and ff_hot (0.71%, 0.82% and 1.40% before) and raised it at ss_cold (0.46% before). The sources meet the 1% target except at ff_hot, and the sinks miss it everywhere (see the attempts below).

### Supply dependence (bias_currents)

Change of the current from vdd = 1.08 V to 1.32 V at code 1, at each corner's process and temperature, with the sink level following vdd.

| corner | reference | ibn0 | ibp0 |
|---|---|---|---|
| tt | 1.92% | 5.23% | 3.10% |
| ss_hot | 2.48% | 6.47% | 3.91% |
| ss_cold | 1.93% | 5.34% | 2.84% |
| ff_hot | 1.93% | 5.36% | 3.26% |

ibp0 moved by at most 0.11% against the 48 uA feed (3.06%, 3.91%, 2.73% and 3.28%). This is still worse than the first cut (reference 0.56 to 0.90%, ibn0 0.99 to 1.44%) and is an open design failure, see below.

### vcmo (bias_currents, bias_release)

vcmo_ratio is vcmo over vdd at the corner's supply (bias_release, code 1). The supply range is from bias_currents, the time constant is the time from the release to 63% of the way to the level with the CMFB's 0.2 pF on vcmo (bias_release, comment line).

| corner | vcmo_ratio | ratio over 1.08 to 1.32 V | time constant | within 1% after release |
|---|---|---|---|---|
| tt | 0.49951 | 0.4995 to 0.4995 | 1.1 ns | 5.4 ns |
| ss_hot | 0.49926 | 0.4993 to 0.4993 | 1.3 ns | 6.5 ns |
| ss_cold | 0.49913 | 0.4991 to 0.4992 | 1.3 ns | 6.4 ns |
| ff_hot | 0.50048 | 0.5005 to 0.5006 | 0.9 ns | 4.4 ns |

vcmo stays within 0.5 vdd +- 0.2% everywhere. In power-down it rests at vdd (bias_powerdown), so the time constant is read on its fall from vdd.

### Release from power-down (bias_release)

pd falls through 50 Ohm with a 100 ps edge after an operating point with pd high. Each time is the last exit from 0.05% of the mean over 380 to 400 ns, measured from the release. release_ns is the reference (the XMN2 branch). The target is 50 ns, which is edge 3 after a release just before a clock edge.

| corner | release_ns code 0 / 1 / 2 / 7 | before this design, code 0 / 1 / 7 |
|---|---|---|
| tt | 28.1 / 30.5 / 32.9 / 40.9 | 39.4 / 43.0 / 62.4 |
| ss_hot | 36.8 / 36.8 / 36.5 / 45.7 | 49.0 / 53.3 / 75.6 |
| ss_cold | 32.5 / 35.8 / 38.0 / 29.0 | 50.9 / 57.5 / 80.8 |
| ff_hot | 24.5 / 26.8 / 29.1 / 36.0 | 32.0 / 34.7 / 52.1 |

The outputs follow in the comment lines of the same runs. The columns give the slower of the three sinks and of the two sources, which agree to 0.1 ns.

| corner | sinks code 0 / 1 / 2 / 7 | sources code 0 / 1 / 2 / 7 |
|---|---|---|
| tt | 36.9 / 41.3 / 46.1 / 73.3 | 31.7 / 36.7 / 40.7 / 62.7 |
| ss_hot | 49.0 / 47.6 / 49.3 / 110.1 | 48.0 / 45.0 / 45.1 / 70.9 |
| ss_cold | 42.7 / 52.2 / 61.8 / 78.8 | 31.1 / 42.4 / 46.6 / 67.4 |
| ff_hot | 32.7 / 37.2 / 42.5 / 71.0 | 28.9 / 32.4 / 36.1 / 56.4 |

The reference overshoots by up to 2.5% (tt, code 0) and the outputs peak at 1.2 to 8 times their final current during the boost, the highest at code 0. At code 7 the sinks keep a tail from the RC of XRLN and the sink cascodes' gate area on vcn, about 10 ns, and are within 0.1% of their current 60 ns (ff_hot) to 90 ns (ss_hot) after the release. For the OTA's lines 1 mV is about 1% of the line current, so the tail is far below what the wakeup bench sees.

Scratch runs of the same release and loads at the six crossings of benches/crossings.toml gave the reference within 39.4 ns at codes 0 and 2 at every crossing. At code 7 it took 51.9 ns at ss, 1.32 V, -40 C and 46.0 ns at ff with wcs passives, 1.32 V, 85 C (70.3 and 59.8 ns with the former design). There the core first overshoots by about 8% and then settles with a time constant near 8 ns.

### The OTA's bias lines after a release (wakeup)

The tables of this section come from an earlier form of the wakeup bench, with a constant 0.4 V input and the late level taken at edge 12, and from the design before the OTA's refresh and the vcmo divider changed. The datasheet gives the present bench's figures. bias_lines_mv is how far the OTA's bias lines stand from their level at edge 12 when precharge ends, for each release phase. The table also gives the bench's wakeup_ns and ready_error_pct, and for comparison the same bench's figures with the former design of this block, whose release times are in the table above.

| corner | phase | bias_lines_mv, former / now | furthest line | wakeup_ns, former / now | ready_error_pct, former / now |
|---|---|---|---|---|---|
| tt | clk low | 0.771 / 0.795 | vbp | 106 / 106 | 0.0136 / 0.0142 |
| tt | clk high | 0.741 / 0.753 | vbp | 120 / 120 | 0.0125 / 0.0130 |
| tt | near edge | 0.742 / 0.749 | vbp | 125.1 / 125.1 | 0.0126 / 0.0130 |
| ss_hot | clk low | 2.141 / 2.272 | vbp | 106 / 131 | 0.0312 / 0.0426 |
| ss_hot | clk high | 2.155 / 2.238 | vbp | 120 / 145 | 0.0298 / 0.0381 |
| ss_hot | near edge | 2.182 / 2.235 | vbp | 125.1 / 150.1 | 0.0312 / 0.0379 |
| ss_cold | clk low | 2.128 / 2.018 | vbp | 106 / 106 | 0.0044 / 0.0043 |
| ss_cold | clk high | 1.970 / 1.953 | vbp | 120 / 120 | 0.0026 / 0.0029 |
| ss_cold | near edge | 1.948 / 1.945 | vbp | 125.1 / 125.1 | 0.0024 / 0.0029 |
| ff_hot | clk low | 0.813 / 0.789 | vbnc | 106 / 106 | 0.0278 / 0.0290 |
| ff_hot | clk high | 0.802 / 0.794 | vbnc | 120 / 120 | 0.0262 / 0.0269 |
| ff_hot | near edge | 0.801 / 0.794 | vbnc | 125.1 / 125.1 | 0.0262 / 0.0269 |

The row bias_lines_settled (1 mV) is still missed at ss_hot and ss_cold, and the faster bias did not move it. The bias block's own share is now small. vbb is fed by a sink identical to the one on vbp, from the same gate lines, and it is within 0.12 mV of its level at edge 3 and 0.02 mV at edge 4 at every corner (scratch runs of track_hold_core with run from edge 2, release 0.1 ns before a rising edge). What keeps vbp off is the OTA while precharge is on and the clock runs. In the same runs, whose precharge is held to edge 9, vbp stays this far above its level at the end of every hold phase under precharge and returns within one period after precharge ends:

| corner | vbp at edge 3 / 4 | vbp from edge 6 to 9 (steady) | vbnc steady | vbb steady |
|---|---|---|---|---|
| tt | +2.33 / +0.79 mV | +0.48 mV | -0.17 mV | 0.00 mV |
| ss_hot | +5.69 / +2.40 mV | +1.21 mV | +0.38 mV | -0.01 mV |
| ss_cold | +3.84 / +2.19 mV | +1.53 mV | +0.96 mV | -0.02 mV |
| ff_hot | +1.17 / +0.49 mV | +0.36 mV | -0.79 mV | 0.00 mV |

So vbp carries a steady offset of 1.2 to 1.5 mV under precharge at the ss corners, on top of a kick from the start of run at edge 2 that has decayed to about 1 mV by edge 4. Neither can be reached from the bias block, whose outputs are current sources into the OTA's own diodes.

The wake-up at ss_hot got one period longer with this design. The first sample after precharge is now 0.059 to 0.064% off instead of 0.045 to 0.048%, so the first sample within 0.05% moved from edge 5 to edge 6 of the bench (wakeup 131 to 150 ns, still inside the 170 ns budget). The cause is the boost itself. In scratch runs of track_hold_core at ss_hot, released 6 ns before a rising edge, the first sample was 0.069% off with this design, 0.052% with the boost disabled and 0.063% with the source currents trimmed back to the former 77.5 uA. With the bias up within 10 ns, the OTA is biased while prech holds its outputs and before the clock runs, and at ss_hot it pulls both outputs about 200 mV below the precharge level, which the precharge switches cannot hold. The outputs recover once run starts, but the output common mode at the end of precharge is about 3 mV lower than with the slow bias, and the CMFB removes that by only about 0.65 a period.

### Power-down current (bias_powerdown)

A 400 ns transient with pd high, trim at 7 and no clock. powerdown_ua is the mean current of the block's own vdd pin over the last 200 ns, which includes the leakage of the two sources. The sinks' leakage comes from the OTA stand-ins, which have a supply of their own.

| corner | powerdown_ua | of which the sources | sinks, from the OTA side |
|---|---|---|---|
| tt | 0.0024 | 1.0 nA | 1.3 nA |
| ss_hot | 0.0063 | 4.2 nA | 1.5 nA |
| ss_cold | 0.0001 | 0.04 nA | 0.02 nA |
| ff_hot | 0.146 | 52 nA | 66 nA |

The budget of 0.2 uA at ff_hot is met. The boost switches add about 19 nA there, and the vcmo divider's two switches about 10 nA. The whole macro draws 1.719 uA at ff_hot with this block (powerdown bench, ff_hot, schematic), against 2 uA.

### Start-up (startup)

benches/startup.sp runs one 36 us transient for each of the codes 0, 2 and 7. vdd ramps up in 10 ns with pd high and pd is released at 1 us. vdd then falls to zero with pd high, ramps up again in 10 us, and pd is released 1 us after the ramp. Finally pd is pulsed high for 1 us with vdd up. pd and pdb come through 50 Ohm, vdd through 1 Ohm, and the loads are those of bias_release. current_ratio is ibn0 averaged from 0.95 to 1.05 us after each release, over its mean at the end of that on-period.

| corner | current_ratio, codes 0 / 2 / 7, three events each | ibn0 settled, code 0 / 2 / 7 | reference peak over final after the pd pulse, code 0 / 2 / 7 |
|---|---|---|---|
| tt | 1.00004, 1, 1 / 1.00001, 1, 1 / 1, 1, 1 | 53.6 / 106.9 / 239.4 uA | 1.030 / 1.010 / 1.002 |
| ss_hot | 1.00005, 1, 1 / 1.00002, 1, 1 / 1, 1, 1 | 50.8 / 101.1 / 225.1 uA | 1.000 / 1.000 / 1.000 |
| ss_cold | 1, 1.00001, 1 / 1, 1, 1 / 1, 1, 1 | 37.0 / 73.8 / 165.3 uA | 1.036 / 1.012 / 1.001 |
| ff_hot | 1.0000 in all nine | 73.8 / 147.3 / 329.6 uA | 1.016 / 1.006 / 1.002 |

The specification's startup row (0.95 to 1.05) is met at every corner and code. When pd rises with the core running, the reference and the outputs show a spike of 5 to 8% for a few nanoseconds before they fall to zero (waveform of the ss_cold run at code 7).

## Attempts at missed targets

Release of the reference to 0.05% within 50 ns. The first five rows are the former design's history, and the later ones are from scratch runs of the bias_release deck at ss_cold and code 2 unless a row says otherwise.

| attempt | result |
|---|---|
| First version of this block: K = 4 core at L 0.5 um, switched-off segments with only their bottom gate at vss | reference 95 ns, outputs 92 to 243 ns at tt, code 1. The internal nodes of the switched-off segments charged from the outputs and left a 0.1% tail of several hundred ns |
| Segments switched at both gates, core PMOS and NMOS at L 0.25 um, K = 16 | reference 26 to 33 ns and outputs 39 to 77 ns at code 1 over the four corners, but the reference moved 17% and ibn0 35% over the supply range (XMN1C in triode at 1.08 V) |
| Line diodes and feeds segmented like the outputs, so that the line settling does not depend on the code | reference 47 ns (tt) and 53 ns (ss_cold) at code 1, 80 ns at code 7; the added switches slowed the core and put the law off by up to 12% at code 7. Not taken |
| K = 8, NMOS core at L 0.5 um (former design) | reference 32 to 58 ns at codes 0 and 1, 52 to 81 ns at code 7 |
| NMOS core cascodes at L 1 um | supply dependence of the reference down to 1.1%, but the reference took 66 ns (tt) and 79 ns (ss_cold). Not taken |
| Diagnosis: feed cascode gates driven by ideal copies of vcpb and q2 | reference 27.2 ns against 60.8 ns. XMFNC alone gave 46.5 ns and XMFPC alone 57.7 ns, and with the lines replaced by fixed voltages the core took 28.3 ns |
| RC filter (20 kOhm, 0.2 pF) between the core's cascode gates and the feed cascodes | reference 160 ns. The filtered gates lagged, the core's NMOS bottom devices sat in triode and the core crawled. Not taken |
| PMOS line fed from the NMOS line (a sink copy) instead of the core | reference 48 ns, and 30 ns with the boost below, but ibp0 4.8% low at tt and its supply dependence 5.75% at tt against 3.06%, because the PMOS line then inherits the NMOS line's. Not taken |
| Sink cascodes at 4u/0.5u per half unit and source cascodes at half width, for less line capacitance, with XRLN and XRLP lengthened to keep the bottom devices' Vds | sinks 61 ns against 86 ns, but sink compliance 1.69% against 1.45% at tt. Sink cascodes at 8u/0.5u gave 1.61%. Not taken |
| Start-up boost into nt and out of ptp, with the line resistors shorted during the boost, on the shrunk cascodes of the row above | reference 36.0 ns and sinks 45.0 ns, but sources 113 ns |
| The same with the pass devices of the segment gates scaled with the segment | sources 40.2 ns. The trim1 and trim2 gates on ptp had lagged by about 15 ns behind 4 um PMOS pass devices |
| Boost and scaled pass devices on the original cascodes | reference 38.0 ns, sinks 54.0 ns, sources 45.0 ns |
| The boost without the shorts across XRLN and XRLP (with the core of the next row) | within 1.5 ns of the version with shorts at ss_hot and ss_cold, so the shorts were left out |
| Core at 1.5 times the current (24 uA per branch) | reference 32.5 ns at ss_hot and 32.2 ns at ss_cold, but the own current rose to 162 uA, over the 150 uA budget. Not taken |
| Core at 1.25 times the current with a 40 uA PMOS feed | reference 33.5 ns (ss_hot) and 35.5 ns (ss_cold) at 147 uA, but ibp0's supply dependence 3.32% at tt. Not taken |
| PMOS feed of 40 uA instead of 48 uA, core at 16 uA | reference 36.6 ns against 41.3 ns at ss_hot and 38.3 ns against 36.9 ns at ss_cold, and 8 uA less |
| Present design: core at 16 uA, PMOS feed of 40 uA, boost and scaled pass devices | reference 36.5 ns (ss_hot) and 38.0 ns (ss_cold) at code 2, 45.7 ns at code 7 at ss_hot (bias_release bench) |
| All pass devices scaled, the NMOS ones on the PMOS and NMOS sides at L 0.5 um | the same speed, but a trim law error of 0.31% at ff_hot, code 7 (bias_currents), see the design failures |
| Boost switches stacked, two in series, against their power-down leakage | power-down 0.130 uA at ff_hot, but the reference took 50.5 ns at ss_hot, code 7. Narrow single switches gave 0.1345 uA and kept the speed, and were taken |

The OTA's bias lines within 1 mV when precharge ends (wakeup and scratch runs of track_hold_core at ss_hot):

| attempt | result |
|---|---|
| Former design | bias_lines_mv 2.14 to 2.18 mV at ss_hot, 1.95 to 2.13 mV at ss_cold (wakeup) |
| Present design, the bias settled within 50 ns | 2.24 to 2.27 mV at ss_hot, 1.95 to 2.02 mV at ss_cold (wakeup). The remaining offset is the OTA's under precharge, see the results above |
| OTA without XPc3 and XPc4, so that cms is not tied to vbp in precharge (scratch copy of the OTA, track_hold_core, ss_hot, release 0.1 ns before an edge) | vbp +4.40 mV at edge 3 and +2.94 mV at edge 4, so that path is not the cause. A diagnosis, not a design |
| OTA without Cr's switches to vbp (XSr2, XSr6), same runs | vbp +3.52 mV at edge 3 and +2.13 mV at edge 4. A diagnosis, not a design |
| Former bias block on from the start and the OTA released at 9.9 ns, so that the bias is settled when the OTA starts | vbp +0.12 mV at edge 4, because vbp then approaches its precharge level from below and crosses its normal level near edge 4. The first valid sample was 0.071% off. A diagnosis, not a design |
| vcmo divider at half its resistance (53 uA at tt), against the CMFB's refresh kicks on vcmo | wakeup bench at ss_hot, wakeup 106 to 125.1 ns, ready_error_pct 0.025 to 0.028% and bias_lines_mv 2.23 to 2.26 mV. In track_hold_core the first sample after precharge was 0.048% off against 0.069% (release 6 ns before an edge) and 0.051% against 0.072% (0.1 ns before an edge), at 1.35 times the width 0.060% and 0.063%, and at 1.85 times 0.051% and 0.054%. Not taken, because the divider would draw 64 uA at ff_hot, over the 60 uA of the architecture's section Bias and trim, and the own current 166 uA at tt, over its 150 uA budget, only to make up for the OTA's precharge |

Sink compliance within 1% (scratch DC sweeps of one sink with its diode branch at 40 uA, 0.3 V to vdd):

| bottom / cascode L | worst deviation over the corners |
|---|---|
| 0.35 / 0.35 um | -2.3% to +2.4% |
| 0.5 / 0.5 um | -1.8% to +1.9% |
| 0.5 / 0.75 um (taken) | -2.1% to +1.6% |
| 1 / 1 um | -1.2% to +1.1% (tt, ss_hot, ff_hot), with four times the gate area on the lines |

The sg13_lv NMOS has an Early voltage of only 0.6 to 1.5 V at Vds 0.2 V for every L from 0.25 to 2 um, and a cascode gain of 15 to 40, so a two-device sink reaches an output resistance of about 30 V/I. Longer devices multiply the gate area on the lines and slow the release. Two stacked bottom devices of half the length gained about 30% and were not taken.

## Design failures

| failure | cause | fix |
|---|---|---|
| Output currents 9% above the diode ratio | one shared footer per output, sized for code 7, dropped less than the diode branch's footer at low codes | a footer per segment at the density of the diode branch |
| 0.1% tail of 300 ns in the sinks at ss_hot | switched-off segments with their cascode gate at vcn charged their internal node from the output, later through leakage | both gates of an off segment at the rail and its footer off |
| Core current jumped between 2.4 and 16.7 uA for small changes of the cascode sizes, and the core settled slowly | XMP2 sat near triode because its source is an IR drop lower than that of XMP1 | XRP2, equal to XR1, lowers the gate of XMP2C by the same drop |
| Reference 17% and sinks 35% over 1.08 to 1.32 V | the two resistor drops on the PMOS side left XMN1C in triode at 1.08 V, and its drain follows vdd | wider XMP1 (lower Vsg), K = 8, smaller XRP, NMOS core at L 0.5 um; now 1.9 to 2.5% and 5.2 to 6.5%, still open |
| Slow core after release (tau near 7 ns) with K = 4 | loop gain near one in moderate inversion | K = 8 to 16 |
| Supply dependence still above the first cut | XMN1 follows the PMOS diode node, whose level moves with vdd, and the NMOS cascode at L 0.5 um has a gain near 20; the NMOS feed copies that error into the sinks | open; a longer NMOS cascode in the core fixes it at the cost of release time |
| Reference 61 ns to 0.05% at ss_cold, code 2, with a tail of about 9 ns | the PMOS line slewed 0.7 V for 20 ns on its 48 uA feed, and the feed cascode coupled that swing into q2 | start-up boost on both lines and a 40 uA feed with less gate area on the core |
| Sources 113 ns to 0.05% at ss_cold with the boost | the segment gates on ptp reached the line through a 4 um PMOS of about 12 kOhm at 0.55 V | the pass device that is reverse-biased when off scales with its segment |
| Trim law 0.31% off at ff_hot, code 7 | scaled NMOS pass devices at L 0.5 um on the NMOS side have Vgs = 0 when off and leak up to 100 nA each, which drains the lines only at low codes | only the reverse-biased device of each gate grows, 0.026% now |
| Power-down current 0.143 uA at ff_hot | the boost switches hold vdd in power-down, and 4 um and 2 um devices leaked 27 nA | 2 um and 1 um switches with shorter resistors, 0.135 uA |
| The DC operating point at ss_cold, code 0, not found (oppoint and loop benches, CI run of e42402f), after the vcmo divider took a switch at each end | from every node at 0 V, gmin and source stepping did not leave the zero-current state, and which netlists converged turned on small changes | `.nodeset v(s)=0` in the cell, the start-up flag's level with the core on; oppoint and loop at ss_cold then converge at every code with the same figures (signoff sim, OTA extracted) |

## Planted fault

tests/faults/tail_line_half.patch draws the bottom device of ibn1's fixed
segment with two half units, as the trim0 segment beside it, instead of
four. ibn1 is the OTA's tail line vbt, so the line carries (code + 1) units
instead of (code + 2), and at ff_hot, whose recorded code is 0, the OTA's
tail and sinks run at half their current. The macro still works, but the
settling model sees I0 fall from 238 to 131 uA and predicts 11.7 ns for the
worst history at ff_hot, against 9 ns (prediction bench on a patched copy,
ff_hot, OTA extracted), so the row model_settle fails. signoff runs that row
at every corner on a patched copy (the [[fault]] entry in
signoff/track_hold.toml).

## Not run and open points

- bias_lines_settled is missed at ss_hot (vbp, up to 1.83 mV), ss_cold (vbp, 1.46 mV) and ff_hot (vbnc, 1.28 mV) in the CI run of 82fd6e6 (wakeup bench, OTA extracted). The bias block's own lines are back within 0.05% long before the precharge ends (section Release from power-down), and what is left is the OTA's, under precharge with the clock running (the OTA notes, section Bias lines when precharge ends). Neither the precharge path from cms to vbp nor Cr's switch to vbp is the cause (see the attempts).
- At code 7 the reference takes 51.9 ns at ss, 1.32 V, -40 C (a crossing), against 50 ns.
- Sink compliance (2.6 to 3.4% spread) and supply dependence (reference up to 2.5%, ibn0 up to 6.5%) are worse than the first cut.
- No mismatch run and no .noise run were made for this block.
- The settling bench was not rerun with this design. The outputs' settled values moved by at most 0.4% (ibp0 at ss_hot), and the settling bench starts from a settled bias.
- The OTA stand-ins of the bias benches have no power-down clamp. The real OTA clamps its bias lines to the rails, which makes the outputs slew about 0.1 V further.
