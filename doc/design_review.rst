Design review
=============

The plan of track_hold was reviewed before any design work by reviewers who
had only the specification and the plan. Each fault below was shown with a
failing case worked by hand. A second reading of the plan added the cases
C1 to C4. The first whole-macro cut was then run at every corner, and its
waveforms and netlists were read (R10, R11), and the revised plan had a
second review (R12 to R16). Rows A1 and on were found in the landed
design. The last column says what the named run of the
present design showed, at the trim code recorded for each corner (tt 1,
ss_hot 2, ss_cold 2, ff_hot 0). Figures are from the schematic unless they
say extracted or OTA drawn, both of which mean the OTA's extracted layout
with the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 24 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - R1
     - At ss_cold and 1.08 V a mid-supply transmission gate barely conducts,
       and a longer gate loads the output with its channel.
     - blocks
     - S3 is an NMOS bootstrapped one vdd share above the output. vcmi is
       0.20 V, so S1 is an NMOS that only sees up to 0.45 V.
     - Switches bench at ss_cold with vcmi 0.25 V: S1 282 ohm, S2 153 ohm,
       S3 183 ohm, S4 1040 ohm, all inside their budgets, and 5.3 fF of S3
       gate capacitance. The settling bench at ss_cold: 7.40 ns.
   * - R2
     - The slew current halves at ss_cold and the old trim could not restore
       it, so ss_cold missed 9 ns.
     - blocks
     - 2I0 300 uA, gm1 2 mS, trim 1 + (code - 2)/6, clock to S3 budgeted at
       1.2 ns.
     - The trim became (code + 2)/3 of the unit, three times the tt code at
       code 7. ``make trim`` over every code: tt code 1 6.85 ns, ss_hot
       code 2 7.37 ns, ss_cold code 2 7.40 ns, ff_hot code 0 7.17 ns, each
       with a faster code above it. The settling bench prints the S3 delay
       (0.86 ns at tt, 1.28 ns at ss_hot), the slew end and the supply
       current of each history.
   * - R3
     - The ADC capacitor keeps the previous sample, so a repeated sample
       hides settling, and the default tolerance is wider than the band.
     - blocks
     - Histories 0 to +0.5, +0.5 to 0, 0 to -0.5, -0.5 to +0.5 and +0.5 to
       -0.5 V, the final value just before the ADC switch opens, a step
       of at most 20 ps and a repeat with tolerances ten times tighter.
     - The settling bench fails if the repeat moves ``settle_ns`` by
       0.05 ns or more. With the OTA drawn (CI run of 0bb1b39) it settles
       in 7.13 ns at tt, 7.34 ns at ss_hot, 7.43 ns at ss_cold and 7.56 ns
       at ff_hot. At a 10 ps cap the figures at tt and ss_cold were the
       same to 1 ps, and the tight repeats agreed within 0.006 ns.
   * - R4
     - In .ac of the hold configuration the CMFB and input nodes have no DC
       path, so the outputs sit at a rail.
     - blocks
     - The loop bench sets the CMFB gate from the refresh levels and the
       inputs at their hold common mode through inductors, and checks the
       outputs against vcmo.
     - Loop bench at four corners and eight codes: outputs within -4.6 to
       +2.7 mV of vcmo (row ``loop_operating_point``), phase margin 61.4 to
       73.8 degrees, CM margin 87.5 to 92.2 degrees. With mismatch (8
       samples, ``make mismatch``) the outputs stand -11.5 to +12.4 mV from
       vcmo, 7 of 256 runs outside 10 mV. With three quarters of the loads
       under CMFB and the OTA drawn, the oppoint bench's 8 samples at tt
       stand -6.4 to +7.4 mV from vcmo (row
       ``loop_operating_point_mismatch``, CI run of 0f22d84).
   * - R5
     - Under constant-gm bias the output devices need more than the 0.29 V
       that each stack has at the window edges at 1.08 V.
     - blocks the function row at ss_hot
     - Wide output devices, cascode biases split for the edges.
     - Headroom bench at ss_hot: 44.3 dB at both window edges at the
       recorded code 2, 38.0 dB at code 7, which no corner records.
       Function bench at ss_hot: 0.86% FS.
   * - R6
     - In power-down the sequencer's flops see every clk edge, about 1 uA
       each at ff_hot.
     - blocks
     - The sequencer's root clock is clk OR pd, held high in power-down, and
       a kit clock gate passes edges to the count only after release.
     - Powerdown bench at ff_hot: 1.60 uA with the clock running, 1.59 uA
       with it stopped, 0.16 uA of it in the sequencer. The wakeup bench
       releases pd in clk low, in clk high and 0.1 ns before a rising edge.
   * - R7
     - A supply ramp with pd low can leave the flops in any state.
     - minor
     - pd must be high while vdd ramps. prech and ready are gated by run,
       and the count saturates.
     - The startup bench ramps vdd in 10 ns and 10 us with pd high, then
       releases it, at codes 0, 2 and 7: ``current_ratio`` 1.00 for every
       event at four corners.
       The logic bench (Icarus, ``benches/sequencer_tb.sv``) forces each
       of the 64 start states of the six flops with pd low and checks that
       ready never rises ahead of run and that the count is full from edge 6
       to 8: no failure (row ``logic_bench``, signoff sim logic).
   * - R8
     - Current sources near their Vdsat limit give a large noise factor, so
       the sampled noise exceeds 250 uVrms.
     - blocks
     - gm1 2 mS, Cs 1.6 pF.
     - Noise bench at 85 C: 200.5 uVrms at tt (85.8 sampled in track,
       181.3 from the OTA in hold) and 218.3 uVrms at ff_hot, with each
       device's share printed; the ADC switch's own kT/C is listed apart.
   * - R9
     - With only device capacitance at the folding node the damping is about
       2 and the paper's linear phase is undefined.
     - blocks the model row
     - MIM at the folding node for a damping near 0.85, and model phases
       for damping at and above 1.
     - The folding node got no MIM in the end. The output's 250 ohm and
       0.73 pF put a zero near the folding pole (R15), so the loop is nearly
       one-pole around its crossover. The model bench fits the OTA's gain
       in the hold loop with the two-pole open loop and finds delta 1.8 to
       4.6 at the recorded codes, which the model's over-damped phase
       covers. Its time is within -5.7% to +3.6% of the transistors' at
       every corner (row ``model_agreement``, model bench, OTA extracted;
       doc/model.md). The model's tests cover damping 0.05 to 1.8.
   * - C1
     - ready can announce samples that are still settling, and the wakeup
       row, which looks for the first good sample, still passes.
     - blocks
     - The wakeup bench requires every sample from the one that ready
       announces on to be within 0.05%, for each release phase, and reports
       the time from which all samples stay within it.
     - Row ``ready_valid`` (``wakeup.ready_error_pct``, at most 0.05%),
       CI run of 0bb1b39 with the OTA drawn: 0.017% at tt, 0.030% at
       ss_hot, 0.004% at ss_cold and 0.034% at ff_hot, for every release
       phase; wake-up 106 to 131 ns. It was 0.073% at ss_hot until the
       refresh switches were held in p2 during the precharge and the
       sampler's top plates at vss until run rises (doc/ota.md).
   * - C2
     - Opposite full-scale samples were never tested, though the ADC
       capacitor keeps the last one.
     - blocks
     - The histories include -0.5 to +0.5 and +0.5 to -0.5 V, in the code
       search too.
     - Settling bench.
   * - C3
     - The ADC samples on the clk edge that ends hold, and S4 could close
       before the ADC's own switch opens.
     - blocks
     - The outputs hold until 0.5 ns after clk rises. clockgen keeps p2 high
       for at least 0.7 ns after clk rises at the fastest corner, and the
       benches open the ADC switch 0.5 ns after the edge.
     - Row ``output_hold`` (``clocks.output_hold_ns``, at least 0.7 ns):
       0.89 ns at ff_hot and 1.11 ns at tt from the clocks bench, and 0.75 ns
       at ff, 1.32 V, -40 C from a clockgen run outside the corners.
   * - C4
     - A code searched for each mismatch sample hides a part that misses at
       the corner's recorded code.
     - blocks
     - The code is searched once per corner without mismatch and recorded in
       benches/trim_codes.csv. Mismatch samples and every other bench at the
       corner use that code.
     - The settling bench fails when its search disagrees with the record.
   * - R10
     - tt, code 1, history +0.5 to -0.5 V: the ADC capacitor still holds
       +0.49 V when hold starts, charge sharing leaves +0.19 V, and the
       outputs slew for about 3.5 ns before the linear phase.
     - blocks the stretch row
     - Tail sized for that history, the budget split into clock 1.0,
       slewing 2.5, linear 2.5 and common mode 0.5 ns.
     - The settling bench prints each history's slew end and its error
       6 ns after clk falls. At tt, code 1, slewing ends at 2.91 ns on
       the full-scale reversals, over the 2.5 ns budget, and the worst
       history settles in 6.85 ns, so the stretch row (6 ns) stays open.
   * - R11
     - vcmi 0.20 V with 0.25 V per side puts each input at -0.05 V at full
       scale.
     - blocks the input range
     - vcmi 0.25 V, S1 24 um at L 0.3 um.
     - Switches bench at ss_cold: S1 282 ohm at the top of its window
       (0 to 0.5 V), against 400 ohm. Function bench at full scale
       (CI run of 0bb1b39, OTA drawn): 0.49% FS at tt, 0.85% at ss_hot,
       0.41% at ss_cold and 0.55% at ff_hot.
   * - R12
     - The trim scales every OTA current at fixed sizes, so the top code at
       ss_hot pushes the output stacks past the 0.29 V at each window edge.
     - blocks gain and function at the upper codes
     - Output stacks sized for the highest recorded code (code 2), trim
       search that does not assume settling falls up to code 7.
     - Headroom bench at ss_hot: 44.3 dB at the edges at code 2, 38.0 dB
       at code 7. Loop bench over every code: gain 46.8 to 52.5 dB. The
       settling search once recorded code 7 at ss_hot (9.98 ns, against
       4.79 ns at code 5), which is why it now bisects.
   * - R13
     - A booster level that clears ss_hot rails at ss_cold.
     - blocks the window-edge gain at ss_hot
     - PMOS cascodes boosted, each booster's level from the cascoded load
       diode (Vdsat plus 20 to 40 mV).
     - Headroom bench at ss_hot (44.3 dB at both edges, booster outputs
       0.36 to 0.39 V) and loop bench at ss_cold (gain 50.5 to 52.5 dB).
   * - R14
     - A booster at the folding node leaves a real slowest pole, which the
       settling model does not describe.
     - blocks the model row
     - The folding node stays unboosted; the NMOS half reaches 49 dB by
       length.
     - Loop bench (schematic, loads a quarter fixed): NMOS half 50.3 to
       51.6 dB at tt, damping in hold 0.75 to 1.01, booster closed-loop
       bandwidth 476 to 1731 MHz over every corner and code. Settling bench: errors at 6 ns of 0.02 to 1.7 mV.
       Model bench (OTA extracted): at the model's settling time, 20 to 29%
       of the transistors' error is a tail slower than the linear phase's
       exponential, the doublet's share and any other slow pole's, and the
       model's time is within 6% of the transistors' at every corner.
   * - R15
     - Raising the load through Cs moves the unity-feedback crossover
       close to the folding pole.
     - blocks the phase margin row
     - Output MIM (0.73 pF behind 250 ohm) instead of a larger Cs.
     - Loop bench: phase margin 61.4 to 73.8 degrees over every corner and
       code, the lowest at ff_hot code 7 (59.1 degrees with a 0.6 pF MIM);
       with the OTA drawn 61.0 degrees at ff_hot and 66.0 at tt (CI run
       of 0bb1b39).
   * - R16
     - Sinks and loads at the plan's bounds give a noise factor of about
       3.1 and hold noise above its budget.
     - blocks the noise row
     - The load about doubled with an output MIM, the currents scaled with
       it.
     - Noise bench at 85 C: noise factor 3.21 to 4.16, total 200.5 uVrms
       at tt and 218.3 uVrms at ff_hot, against a budget of 233 uVrms.
   * - A1
     - The switch notes said no flip-switch device sees more than vdd, but
       the boost capacitor's bottom plate dips below vss at hold start.
     - documents
     - The notes now say that XMx1 and XMd1 see more than vdd.
     - None run; no row is missed.
   * - A2
     - ff transistors at 1.08 V and -40 C had no recorded trim code, and
       the ff code 0 settles slowly there.
     - blocks the settling row there
     - The crossing ff_cold_1v08 takes code 1.
     - Settling search, schematic: 8.353 ns at code 0, 5.988 ns at code 1.
   * - A3
     - At ff, 1.08 V, 85 C, full-scale alternating input: ready's sample
       0.10% off, wake-up 200.15 ns.
     - blocks wakeup and ready_valid there
     - Cr twice Cc through transmission gates, stiff vcmo, cms dummies.
     - Wakeup, extracted: 0.0215%, 150.15 ns; vbnc 1.28 mV at ff_hot.
