# Bias

The bias block gives the OTA five bias currents and the output common-mode level vcmo. A self-biased beta multiplier with an rppd resistor sets one reference current. Two distribution lines copy it, an NMOS line for the three sinks and a PMOS line for the two sources, and every output is built from half units of 13.3 uA that the trim code switches in or out. With code c an output carries (c + 2) units of 26.7 uA, so 80 uA at code 1 and tt, 53 uA at code 0 and 240 uA at code 7. pd switches everything off without a clock. The netlist is cells/bias.spice, written by hand, with the reason for each size beside the device.

## Reference

The core is a beta multiplier built around a PMOS pair with K = 8: XMP1 is four 1u/0.25u fingers, XMP2 is 32 of them with XR1 (7.8 kOhm) in its source, and it runs at 16 uA per branch at tt. Both mirrors are cascoded, and neither cascode has a bias branch of its own. The branch current flows through a resistor between the cascode gate and the bottom gate (XRP on the PMOS side, XRN on the NMOS side), which holds the bottom devices just out of triode. XRP2, equal to XR1, sits between the gates of XMP1C and XMP2C, so XMP2 keeps the Vsd of XMP1 even though its source is one IR drop lower.

The PMOS devices are short (L 0.25 um) so that the gate area on vbp stays small and the loop settles quickly after release. The NMOS mirror is at L 0.5 um. At L 0.25 um the NMOS cascode had a gain of about 11, and XMN1, whose cascode drain follows vdd through the PMOS side, moved the reference by 17% over the supply range.

## Distribution lines and outputs

The NMOS line is fed with 40 uA by XMFP, a copy of XMP1, and the PMOS line with 48 uA by XMFNB, a copy of XMN2. Both feeds come from the core in parallel, so the two lines start together. Each line has a diode branch made of the same half units as the outputs (3 half units on the NMOS side, 3.6 on the PMOS side, which sets the sources to 80 uA). The feed enters at the cascode gate node (vcn, vcp) and a 5 kOhm rppd (XRLN, XRLP) drops about 0.2 V to the bottom gate node (nt, ptp). That drop puts the drain of every bottom device near 0.2 V and replaces the replica branches of the first cut.

An output half unit is a footer (or header), a bottom device and a cascode:

| half unit | footer or header | bottom | cascode |
|---|---|---|---|
| sink (ibn) | NMOS 2u/0.13u | NMOS 8u/0.5u | NMOS 8u/0.75u |
| source (ibp) | PMOS 4u/0.13u | PMOS 11.2u/0.35u | PMOS 11.2u/0.35u |

Every output has four segments: a fixed one of 4 half units and three of 2, 4 and 8 half units for trim0, trim1 and trim2. A segment that is switched off has both gates at its rail and its footer or header off. Its devices then carry no current and no longer load the lines. Because each segment carries the same current density at every code, the Vds of the bottom devices and the compliance do not change with the code, and the law holds to better than 0.03% at every corner.

The trim enables are en = trim and pdb, made by a NAND and an inverter per bit. The segment gates reach the lines through a pass NMOS (nt) or transmission gates (vcn, ptp, vcp), which carry gate charge only.

## Start-up

The start-up node s is preset high by XMSP while pd is high. At the release the injector XMSI pulls the PMOS cascode gates down at once, and the detector XMSD, a half copy of XMN2 at its length, pulls s to ground a few nanoseconds later. After that the injector is off, and the weak pull-up XMSU (under 1.2 uA) only matters if the core ever collapses. The injector is weak (0.5/0.5 um), and the reference comes up without overshoot at every corner and code (peak over final 1.00005 or less).

## Power-down

pd and pdb act directly. The PMOS gate nodes (vbp, vcpb, vcpb2, vcp, ptp) are clamped to vdd and the NMOS gate nodes (q2, n2, vcn, nt) to vss, and every branch has its own footer or header. The detector has a footer too, because s sits at vdd in power-down. The vcmo divider is cut at the top by XMV, and vcmo then discharges to vss through XRV2.

## vcmo

vcmo is the midpoint of two rppd resistors of about 22 kOhm each, which draw 27 uA at tt. XRV1 is one square shorter than XRV2 to make up for the drop across XMV. XCV (0.45 pF) holds the level while the CMFB samples it.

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

Every figure below is from the schematic (kit junction areas, cw_* wire loads) and was made by `signoff sim signoff/track_hold.toml BENCH --corner C` for the bench and corner named in the table. `make bias` runs all four bias benches at the four corners. The OTA is stood in by fixed voltages (bias_currents) or by diodes sized for 80 uA with 2.5 pF of cap_cmim each (bias_release, startup): a PMOS of 20u/0.5u on each sink and an NMOS of 10u/1u on each source, with 0.2 pF on vcmo.

### Currents and trim law (bias_currents)

Sinks at vdd - 0.55 V, sources at 0.5 V, currents in uA.

| corner | reference | ibn0 code 0 | ibn0 code 1 | ibn0 code 7 | ibp0 code 0 | ibp0 code 1 | ibp0 code 7 | own current, code 1 |
|---|---|---|---|---|---|---|---|---|
| tt | 15.73 | 53.60 | 80.40 | 241.2 | 53.59 | 80.39 | 241.2 | 147.5 |
| ss_hot | 15.32 | 50.78 | 76.17 | 228.5 | 51.67 | 77.50 | 232.5 | 137.1 |
| ss_cold | 11.17 | 37.02 | 55.53 | 166.6 | 37.80 | 56.70 | 170.1 | 107.1 |
| ff_hot | 20.73 | 73.75 | 110.6 | 331.8 | 71.45 | 107.2 | 321.6 | 193.4 |

The bench prints law_error_pct, the deviation of codes 0, 2 and 7 from (code + 2)/3 of code 1. It stays within 0.03% everywhere (the largest, 0.021%, is ibp0 at code 7 at ff_hot). At ss_cold the outputs give 0.69 of their tt value, so code 7 reaches 2.07 times the tt code 1 current there. The own current is everything the block draws from vdd except the five outputs, the vcmo divider included, and meets the 150 uA budget at tt.

### Output compliance (bias_currents)

compliance_pct is the largest deviation from the current at the nominal level (sinks at vdd - 0.55 V, sources at 0.5 V), over 0.3 V to vdd for the sinks and 0 V to vdd - 0.3 V for the sources. The spread is the maximum minus the minimum over the same range, in percent of the nominal current. The segments keep the density constant, so the figures agree between codes 0, 1, 2 and 7 to 0.001%, and one value per corner is given.

| corner | sinks, worst deviation | sinks, spread | sources, worst deviation | sources, spread |
|---|---|---|---|---|
| tt | 1.45% | 2.85% | 0.71% | 0.92% |
| ss_hot | 1.72% | 3.02% | 0.82% | 1.03% |
| ss_cold | 1.58% | 2.56% | 0.46% | 0.78% |
| ff_hot | 2.22% | 3.38% | 1.40% | 1.55% |

The sources meet the 1% target except at ff_hot. Their spread stays within the first cut's overall range (0.52 to 1.67%), but is worse than its code 0 and code 2 figures at tt, ss_hot and ss_cold (for example 0.92% against 0.57% at tt). The sinks miss both the 1% target and the first cut (spread 1.18 to 2.29%), see the attempts below.

### Supply dependence (bias_currents)

Change of the current from vdd = 1.08 V to 1.32 V at code 1, at each corner's process and temperature, with the sink level following vdd.

| corner | reference | ibn0 | ibp0 |
|---|---|---|---|
| tt | 1.92% | 5.23% | 3.06% |
| ss_hot | 2.48% | 6.47% | 3.91% |
| ss_cold | 1.93% | 5.34% | 2.73% |
| ff_hot | 1.93% | 5.36% | 3.28% |

This is worse than the first cut (reference 0.56 to 0.90%, ibn0 0.99 to 1.44%) and is an open design failure, see below.

### vcmo (bias_currents, bias_release)

vcmo_ratio is vcmo over vdd at the corner's supply (bias_release, code 1). The supply range is from bias_currents, the time constant is the time from the release to 63% of the level with the CMFB's 0.2 pF on vcmo (bias_release, comment line).

| corner | vcmo_ratio | ratio over 1.08 to 1.32 V | time constant | within 1% after release |
|---|---|---|---|---|
| tt | 0.50062 | 0.5003 to 0.5008 | 7.2 ns | 34 ns |
| ss_hot | 0.49998 | 0.5000 to 0.5006 | 8.9 ns | 41 ns |
| ss_cold | 0.50028 | 0.5003 to 0.5009 | 8.7 ns | 41 ns |
| ff_hot | 0.50098 | 0.5005 to 0.5010 | 5.9 ns | 28 ns |

vcmo stays within 0.5 vdd +- 1% everywhere. In power-down it sits below 1 mV (bias_powerdown).

### Release from power-down (bias_release)

pd falls through 50 Ohm with a 100 ps edge after an operating point with pd high. Each time is the last exit from 0.05% of the mean over 380 to 400 ns, measured from the release. release_ns is the reference (the XMN2 branch). The output columns give the slower of the three sinks and of the two sources, which agree to 0.1 ns.

| corner | release_ns code 0 / 1 / 7 | sinks code 0 / 1 / 7 | sources code 0 / 1 / 7 |
|---|---|---|---|
| tt | 39.4 / 43.0 / 62.4 | 55.2 / 54.0 / 94.2 | 55.2 / 51.6 / 77.6 |
| ss_hot | 49.0 / 53.3 / 75.6 | 73.0 / 69.9 / 144.6 | 70.0 / 64.9 / 96.8 |
| ss_cold | 50.9 / 57.5 / 80.8 | 74.1 / 73.3 / 149.4 | 74.5 / 72.9 / 189.2 |
| ff_hot | 32.0 / 34.7 / 52.1 | 42.4 / 44.3 / 85.3 | 42.8 / 41.5 / 66.1 |

Neither the reference nor the outputs overshoot at any corner or code (peak over final 1.0000). The 50 ns target is met for the reference at tt and ff_hot at codes 0 and 1, and for the outputs only at ff_hot at codes 0 and 1. At code 1 each output node has to slew 2.5 pF from near vdd (or 0 V) to the diode level with the output current alone, which takes about 17 ns at 80 uA and 25 ns at ss_cold. Until then the output current also carries the displacement current of its own drain capacitance, and it cannot be within 0.05% before its load has settled. At code 7 the lines carry three times the gate area of code 1 from the same feed, and their slower settling also pulls the reference through the feed devices.

### Power-down current (bias_powerdown)

A 400 ns transient with pd high, trim at 7 and no clock. powerdown_ua is the mean current of the block's own vdd pin over the last 200 ns, which includes the leakage of the two sources. The sinks' leakage comes from the OTA stand-ins, which have a supply of their own.

| corner | powerdown_ua | of which the sources | sinks, from the OTA side |
|---|---|---|---|
| tt | 0.0021 | 1.0 nA | 1.3 nA |
| ss_hot | 0.0058 | 4.2 nA | 1.5 nA |
| ss_cold | 0.0001 | 0.04 nA | 0.02 nA |
| ff_hot | 0.116 | 52 nA | 66 nA |

The budget of 0.2 uA at ff_hot is met.

### Start-up (startup)

benches/startup.sp runs one 36 us transient for each of the codes 0, 2 and 7. vdd ramps up in 10 ns with pd high and pd is released at 1 us. vdd then falls to zero with pd high, ramps up again in 10 us, and pd is released 1 us after the ramp. Finally pd is pulsed high for 1 us with vdd up. pd and pdb come through 50 Ohm, vdd through 1 Ohm, and the loads are those of bias_release. current_ratio is ibn0 averaged from 0.95 to 1.05 us after each release, over its mean at the end of that on-period.

| corner | current_ratio, codes 0 / 2 / 7, three events each | ibn0 settled, code 0 / 2 / 7 |
|---|---|---|
| tt | 1.00004, 1, 1 / 1.00001, 1, 1 / 1, 1, 1 | 53.6 / 106.9 / 239.4 uA |
| ss_hot | 1.00005, 1, 1 / 1.00002, 1, 1 / 1, 1, 1 | 50.8 / 101.1 / 225.1 uA |
| ss_cold | 1, 1.00001, 1 / 1, 1, 1 / 1, 1, 1 | 37.0 / 73.8 / 165.3 uA |
| ff_hot | 1.0000 in all nine | 73.8 / 147.3 / 329.6 uA |

The specification's startup row (0.95 to 1.05) is met at every corner and code. When pd rises with the core running, the reference and the outputs show a spike of 5 to 8% for a few nanoseconds before they fall to zero (waveform of the ss_cold run at code 7).

## Attempts at missed targets

Release to 0.05% within 50 ns (bias_release, and scratch runs of the same deck):

| attempt | result |
|---|---|
| First version of this block: K = 4 core at L 0.5 um, switched-off segments with only their bottom gate at vss | reference 95 ns, outputs 92 to 243 ns at tt, code 1. The internal nodes of the switched-off segments charged from the outputs and left a 0.1% tail of several hundred ns |
| Segments switched at both gates, core PMOS and NMOS at L 0.25 um, K = 16 | reference 26 to 33 ns and outputs 39 to 77 ns at code 1 over the four corners, but the reference moved 17% and ibn0 35% over the supply range (XMN1C in triode at 1.08 V) |
| Line diodes and feeds segmented like the outputs, so that the line settling does not depend on the code | reference 47 ns (tt) and 53 ns (ss_cold) at code 1, 80 ns at code 7; the added switches slowed the core and put the law off by up to 12% at code 7. Not taken |
| Present design: K = 8, NMOS core at L 0.5 um | reference 32 to 58 ns at codes 0 and 1, 52 to 81 ns at code 7; outputs as in the table |
| NMOS core cascodes at L 1 um | supply dependence of the reference down to 1.1%, but the reference took 66 ns (tt) and 79 ns (ss_cold). Not taken |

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
| Slow core after release (τ near 7 ns) with K = 4 | loop gain near one in moderate inversion | K = 8 to 16 |
| Supply dependence still above the first cut | XMN1 follows the PMOS diode node, whose level moves with vdd, and the NMOS cascode at L 0.5 um has a gain near 20; the NMOS feed copies that error into the sinks | open; a longer NMOS cascode in the core fixes it at the cost of release time |

## Not run and open points

- Release to 0.05% within 50 ns is missed for the reference at ss_hot and ss_cold (53 and 58 ns at code 1) and at code 7 everywhere, and for the outputs at every corner but ff_hot.
- Sink compliance (2.6 to 3.4% spread), source compliance at codes 0 and 2, and supply dependence (reference up to 2.5%, ibn0 up to 6.5%) are worse than the first cut.
- No mismatch run and no .noise run were made for this block.
- The crossings outside the four corners (for example ss at -40 C and 1.32 V) were not run.
- The trim codes in benches/trim_codes.csv belong to the first cut's law and OTA. The settling search has to be run again with the new OTA.
- The OTA stand-ins have no power-down clamp. The real OTA clamps its bias lines to the rails, which makes the outputs slew about 0.1 V further.
