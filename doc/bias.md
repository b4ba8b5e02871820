# Bias

The bias block gives the OTA its five bias currents and the output common-mode level vcmo. All currents come from one self-biased constant-gm reference, so the gm of a device biased from it follows 1/R of the kit's rppd resistor and the linear settling tracks the MIM capacitors. A 3-bit code scales every output current by (4 + code)/6, and pd switches the whole block off without a clock. The netlist is cells/bias.spice, hand-written, with the reason for each size beside the device.

## Reference

The core is a beta multiplier built around a PMOS pair. XMP1 is made of six unit devices and XMP2 is four times wider with XR1 (rppd, 7.5 kOhm) in its source, so K = 4. The NMOS mirror below forces equal branch currents, and the circuit settles at 10 uA per branch at tt.

Both mirrors are cascoded. The sg13_lv NMOS has a poor output resistance even when long (an Early voltage near 4 V at L = 4 um), and a plain mirror moved the reference by 7% between 1.08 and 1.32 V. On the NMOS side we use a stacked-diode cascode mirror (XMN2C on XMN2, copied by XMN1C on XMN1), which needs no bias branch and still fits at 1.08 V and -40 C. On the PMOS side XMP1C and XMP2C are biased at vcpb by a replica (XMRC above the triode device XMRB, fed with half the core current). This holds XMP1, XMP2 and every DAC unit at about 0.2 V Vsd, so their currents match and do not follow vdd. Because they sit behind cascodes, the PMOS units can be short (L 0.5 um), which keeps the gate area on vbp small and the loop fast.

At zero current the PMOS cascodes are off as well, so pulling vbp down alone would not start the circuit. The start-up node s therefore drives two injectors, XMSI on vbp and XMSI2 on vcpb. s is pulled up by the long PMOS XMSU while pd is low and pulled down by the detector XMSD, a half-size copy of XMN2 with the same length. Once the core conducts, XMSD sinks three times the pull-up or more and holds s within about 10 mV of ground, and the injectors are off. The injectors are deliberately weak (0.15/1 um) because a stronger kick gave a 3 to 5 times current overshoot at release. The loop recovers from the start-up without ringing.

## Trim and outputs

The DAC is made of PMOS units equal to the unit of XMP1, each followed by a cascode at vcpb. A fixed part of 4/6 and switched parts of 1/6, 2/6 and 4/6 of twice the core current flow into the NMOS input node nt, so code 2 gives 20 uA at tt. The switches are NMOS devices driven by the trim pins directly. nt sits near 0.3 V, where a PMOS switch would not conduct at ss_cold, and the NMOS choice also saves the inverters.

The NMOS mirror is a wide-swing cascode with 1:1 copies to ibn0, ibn1, ibn2 and to the PMOS side. Its cascode gate vcn comes from a replica (XMCN1 at the output cascodes' current density, above the triode device XMCN2) fed by eight core units, about 13 uA, which charges the large cascode gate capacitance quickly. It leaves 0.16 to 0.29 V across the bottom devices over the corners, enough to keep them saturated at ss_cold while the cascode still has room at 0.3 V on the output. The bottom devices are 2 um long because at 1 um the sinks drifted by more than 2% across the output range. The PMOS side mirrors the copy at ptp to ibp0 and ibp1 with cascodes at vcp, whose replica (XMCP1 over XMCP2) is fed by a cascoded quarter copy of the trimmed current.

## Power-down

pd and pdb act directly. The PMOS gate nodes (vbp, vcpb, ptp, vcp) are clamped to vdd, the NMOS gate nodes (q2, n2, nt, vcn) to vss, s is held low and XMSU is off. Every NMOS leg also has its own minimum-length footer switch gated by pdb, 1 um wide per 10 uA of leg current. The long sg13_lv NMOS devices leak about 10 nA per um of width at Vgs = 0 at ff and 85 C, and the footers, which have a much higher threshold, cut that path. Because each footer is sized in proportion to its leg current, all footers drop the same few mV and the mirrors stay matched. The vcmo divider is cut at the top by XMV, and vcmo then discharges to vss through XRV2.

## vcmo

vcmo is the midpoint of two rppd resistors of about 13 kOhm each, switched by XMV at the top. XRV1 is one square shorter than XRV2 to make up for the drop across XMV. XCV (0.6 pF) holds the level while the switched-capacitor CMFB samples it, and the output time constant stays below 10 ns with the CMFB's 0.2 pF added.

## Ports

| port | direction | function |
|---|---|---|
| trim0, trim1, trim2 | in | static trim code, trim0 the LSB, CMOS levels; output currents scale as (4 + code)/6 |
| pd | in | power-down, active high |
| pdb | in | complement of pd |
| ibn0, ibn1, ibn2 | out | NMOS current sinks, 20 uA each at tt and code 2, into a diode-connected PMOS near vdd - 0.6 V |
| ibp0, ibp1 | out | PMOS current sources, 20 uA each at tt and code 2, into a diode-connected NMOS near 0.5 V |
| vcmo | out | vdd/2 for the CMFB, off (pulled to vss) in power-down |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

All figures are from the schematic with the kit's junction areas and the cw_* wire loads. Two kinds of run made them:

- Characterisation runs: ngspice decks around cells/bias.spice with the kit's corner libraries, one per corner. These decks are not part of the repository. The OTA is stood in by voltage sources on ibn0 (vdd - 0.55 V) and ibp0 (0.5 V) and by diode-connected loads on the other outputs.
- Start-up bench: `signoff sim signoff/track_hold.toml startup --corner C` for each corner C, deck benches/startup.sp.

Corners are those of the specification (tt, ss_hot, ss_cold, ff_hot). Currents in uA, code 2 unless stated.

### Currents (characterisation runs)

| corner | core branch | ibn0 code 0 | ibn0 code 2 | ibn0 code 7 | ibp0 code 0 | ibp0 code 2 | ibp0 code 7 |
|---|---|---|---|---|---|---|---|
| tt | 10.09 | 13.67 | 20.39 | 37.27 | 13.72 | 20.45 | 37.33 |
| ss_hot | 10.17 | 13.85 | 20.56 | 37.48 | 13.90 | 20.60 | 37.50 |
| ss_cold | 7.02 | 9.43 | 14.13 | 25.85 | 9.45 | 14.14 | 25.86 |
| ff_hot | 13.50 | 19.00 | 27.88 | 50.20 | 19.10 | 27.99 | 50.34 |

The core current does not depend on the code. At ss_cold it falls to 0.70 of tt, and code 7 gives 1.27 times the tt nominal there. The code steps are 0.670 and 1.828 of code 2 at tt (0.667 and 1.833 ideal).

### Output compliance (characterisation runs)

The spread is the maximum minus the minimum current over the drain range, in percent of the current at the nominal drain voltage. The rows for ss_cold are the binding ones for the sinks.

| corner | sinks, 0.3 V to vdd, codes 0 / 2 / 7 | sources, 0 V to vdd - 0.3 V, codes 0 / 2 / 7 |
|---|---|---|
| tt | 1.68 / 1.48 / 1.31 | 0.57 / 0.57 / 0.78 |
| ss_hot | 2.06 / 1.69 / 1.44 | 0.52 / 0.58 / 1.12 |
| ss_cold | 1.47 / 1.34 / 1.18 | 0.66 / 0.64 / 0.63 |
| ff_hot | 2.29 / 1.89 / 1.63 | 0.60 / 0.74 / 1.67 |

Every point stays within 2% of the nominal-voltage current at every corner (the worst is -1.65% for the sinks at 0.3 V at ff_hot, code 0). The spread itself exceeds 2% only at ss_hot and ff_hot for code 0.

### Supply dependence (characterisation runs)

Change of the current from vdd = 1.08 V to 1.32 V, at each corner's process and temperature, code 2.

| corner | core branch | ibn0 |
|---|---|---|
| tt | 0.69% | 1.15% |
| ss_hot | 0.66% | 1.12% |
| ss_cold | 0.90% | 1.44% |
| ff_hot | 0.56% | 0.99% |

### vcmo (characterisation runs)

| corner | vcmo | divider current | tau | tau with 0.2 pF added |
|---|---|---|---|---|
| tt | 0.6013 V | 46.6 uA | 4.1 ns | 5.3 ns |
| ss_hot | 0.5400 V | 37.6 uA | 5.0 ns | 6.4 ns |
| ss_cold | 0.5405 V | 38.4 uA | 4.8 ns | 6.3 ns |
| ff_hot | 0.6622 V | 56.3 uA | 3.3 ns | 4.5 ns |

Over the supply sweep vcmo/vdd stays between 0.4999 and 0.5017. Note that at ff_hot vcmo is 2 mV above vdd/2 and so above 0.66 V. The ratio moves with the on-resistance of XMV, which is lowest at ff, and a shorter XRV1 would push the ss corners below 0.54 V instead. After pd release vcmo settles to 1% in 15 to 23 ns.

### Power-down and start-up (characterisation runs)

Power-down current is the average over 45 ns of a transient with pd high. "Own" is the block's vdd, and "outputs" is what the diode loads on ibn1 and ibn2 and the sources on ibn0 and ibp0 still deliver into the off outputs.

| corner | own, pd high | outputs, pd high | injectors after start | pull-up XMSU | 1% settling after release (core / ibn1 / ibp1) | peak over final (core / ibn1 / ibp1) |
|---|---|---|---|---|---|---|
| tt | 0.9 nA | 0.2 nA | 0.1 nA | 0.96 uA | 89 / 96 / 98 ns | 1.76 / 1.00 / 1.54 |
| ss_hot | 2.3 nA | 0.5 nA | 0.1 nA | 0.50 uA | 135 / 144 / 146 ns | 1.00 / 1.00 / 1.42 |
| ss_cold | 0.02 nA | 0.01 nA | 0.00 nA | 0.76 uA | 96 / 104 / 108 ns | 1.94 / 1.16 / 1.87 |
| ff_hot | 66 nA | 8 nA | 15 nA | 1.18 uA | 85 / 90 / 92 ns | 1.38 / 1.00 / 1.30 |

The injector current is the sum of XMSI and XMSI2 in steady state, about 0.1% of the core current at ff_hot and far less elsewhere. At ss_hot the currents approach their final value from below (0.993 at 150 ns), and at the other corners the undershoot after 150 ns is below 0.06%. The block draws 174 uA from vdd at tt, code 2, of which 41 uA leave through ibp0 and ibp1 and 47 uA feed the vcmo divider.

### Start-up bench

benches/startup.sp runs one transient of 36 us. vdd ramps up in 10 ns with pd high, and pd is released at 1 us. vdd then falls to zero with pd high, ramps up again in 10 us, and pd is released 1 us after the ramp. Finally pd is pulsed high for 1 us with vdd up. pd and pdb come through 50 Ohm with 100 ps edges, vdd through 1 Ohm, and the trim code is 2. ibn0 is measured through a 0 V source into a diode-connected PMOS of W 4 um and L 1 um, the other outputs have similar loads and vcmo carries a 0.2 pF cap_cmim. For each event the bench prints current_ratio, the current 1 us after release over the average at the end of that on-period. It also prints settle_drift_pct, the change between 5 us and 10 us after the last release.

| corner | current_ratio (three events) | settle_drift_pct | ibn0 settled |
|---|---|---|---|
| tt | 1, 1, 1 | 0 | 20.33 uA |
| ss_hot | 1, 1, 1 | 0 | 20.44 uA |
| ss_cold | 1, 1, 1 | 0 | 14.08 uA |
| ff_hot | 1, 1, 1 | 0 | 27.81 uA |

The specification's startup row (0.95 to 1.05) is met at every corner. The three events give the same current to five digits, so no event leaves the reference in another state.

## Design failures

| failure | cause | fix |
|---|---|---|
| Sink current spread of 6 to 24% from 0.3 V to vdd at ss_cold | vcn came from a plain diode fed by an untrimmed current, leaving the bottom devices at 0.04 to 0.07 V | replica bias for vcn (cascode copy over a triode device), bottom devices L 2 um, output cascodes 64/1 um; now 1.2 to 1.5% at ss_cold |
| Reference moved 7% (tt) and 9% (ss_cold) over 1.08 to 1.32 V, outputs 12 to 16% | low NMOS output resistance in the core mirror, and DAC units whose Vsd followed vdd | stacked-diode cascode on the NMOS mirror, PMOS cascodes at vcpb on XMP1, XMP2 and the DAC; now 0.6 to 0.9% and 1.0 to 1.4% |
| Start-up stayed partly on at ss_cold, the first time with the current rising with R, the second time rising 15% from 1.08 to 1.32 V | the detector was too weak against the pull-up, the second time because it was shorter than XMN2 and so higher in threshold when cold | detector XMSD 8/2 um, the same length as XMN2, and pull-up L 6 um; the supply dependence at ss_cold is back to 0.9% |
| Release took up to 390 ns to settle to 1%, with up to 5 times current overshoot | the core PMOS gate area gave the loop a slow tail (20 ns time constant even at L 1 um), vcn was charged by 6.7 uA into 3 pF, and the injectors were strong | core and DAC PMOS at L 0.5 um behind cascodes, vcn fed with 13 uA, 1:1 mirrors, injectors 0.15/1 um; now 85 to 146 ns |
| PMOS source current spread up to 7.7% at ss_cold | vcp came from an uncascoded NMOS copy and left the bottom devices in triode after the NMOS resizing | replica bias for vcp fed by a cascoded quarter copy; now below 1.7% everywhere |
| vcmo 0.535 V at ss_cold | drop across XMV | XRV1 one square shorter than XRV2 |
| 0.44 uA own power-down current at ff_hot and 50 to 190 nA per sink, depending on its load | long low-threshold NMOS leak about 10 nA/um at Vgs = 0 at 85 C | minimum-length footers per NMOS leg; a single shared footer failed because clamped diode nodes gave leakage paths around it, and clamping to the footer let every NMOS gate float to 1.2 V in power-down; now 66 nA own and 2 to 3 nA per output |

## Not run and open points

- The start-up bench runs at code 2 only. Codes 0 and 7 were checked at DC and the release transient at code 2 only.
- No mismatch run and no .noise run were made for this block.
- The crossings outside the four corners were covered only by the DC supply sweep at each corner (for example ss at -40 C and 1.32 V). No transient was run there.
- At ss_hot the currents need 146 ns to reach 1% after release. This is inside the wake-up schedule but close to edge 6, so the wake-up bench should be watched at ss_hot.
- With the diode loads of the start-up bench (W 4 um, L 1 um), ibn1 at code 7 and 1.08 V is pulled down to 0.2 V and loses 4%. The OTA's own diode must be sized for the code 7 current so that its node stays above 0.3 V.
- vcmo at ff_hot is 0.6622 V, 2 mV above vdd/2 and above the 0.66 V end of its range.

## Release from power-down, open

In the whole-macro wakeup bench the held samples at ss_hot and ss_cold keep
drifting by about 0.3% until 230 to 256 ns after release. Release runs of
this block into the real OTA (scratch decks, schematic, not kept) found the
core loop slow at ss_hot: the start-up node rises through its weak pull-up
for about 25 ns, the injectors let go with the core at 45% of its current,
and the rest decays with a 19 ns time constant set by the gate area on q2
and n2. A variant with K = 8 and a quarter of the core mirror's gate area
brought the block's own current to 0.05% in 66 to 72 ns at every corner,
but the wakeup bench then read 245 to 256 ns at ss_hot (unchanged) and 150
to 231 ns at ss_cold, against 175 to 231 ns before. What remains is the
OTA's bias lines, which pd clamps to the rails and which carry 2 to 5 pF
each with the decoupling: a 20 uA unit needs about 200 ns to bring vbn
within 1 mV at ss_hot. The variant is not taken, since it moved no row and
cost 18 uA and some supply rejection. The next step is to park the OTA's
bias lines near their levels in power-down, or to charge them faster at
release.
