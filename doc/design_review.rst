Design review
=============

The plan of track_hold was reviewed before any design work by reviewers who
had only the specification and the plan. Each fault below was shown with a
failing case worked by hand. A second reading of the plan added the cases
C1 to C4. The last column says what the named run showed; every figure
there is from the schematic.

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
     - ``make switches`` (ss_cold): S1 298 ohm, S2 153 ohm, S3 183 ohm,
       S4 1040 ohm, all inside their budgets, and 5.3 fF of S3 gate
       capacitance. The settling bench runs at ss_cold.
   * - R2
     - The slew current halves at ss_cold and the old trim could not restore
       it, so ss_cold missed 9 ns.
     - blocks
     - 2I0 300 uA, gm1 2 mS, trim 1 + (code - 2)/6, clock to S3 budgeted at
       1.2 ns.
     - The settling bench searches the code and prints ``clock_to_s3_ns``
       and the supply current during the histories beside ``settle_ns``.
       Clock to S3 is 0.85 ns at tt, 1.29 ns at ss_hot, 1.35 ns at ss_cold
       and 0.62 ns at ff_hot. The bias block gives 0.70 of its tt current at
       ss_cold and only 1.27 times it at code 7, and ss_cold settles in
       11.4 ns at code 7 (doc/settling.md). Listed as open.
   * - R3
     - The ADC capacitor keeps the previous sample, so a repeated sample
       hides settling, and the default tolerance is wider than the band.
     - blocks
     - Histories 0 to +0.5, +0.5 to 0, 0 to -0.5, -0.5 to +0.5 and +0.5 to
       -0.5 V, the final value just before the ADC switch opens, a 10 ps
       step and a repeat with tolerances ten times tighter.
     - The settling bench fails if the repeat moves ``settle_ns`` by
       0.05 ns or more.
   * - R4
     - In .ac of the hold configuration the CMFB and input nodes have no DC
       path, so the outputs sit at a rail.
     - blocks
     - The loop bench sets the CMFB gate from the refresh levels and the
       inputs at their hold common mode through inductors, and checks the
       outputs against vcmo.
     - Loop bench at four corners and eight codes: outputs within -8.5 to
       +8.5 mV of vcmo (row ``loop_operating_point``), phase margin 72.1 to
       75.9 degrees, CM margin 89.7 to 95.5 degrees.
   * - R5
     - Under constant-gm bias the output devices need more than the 0.29 V
       that each stack has at the window edges at 1.08 V.
     - blocks the function row at ss_hot
     - Wide output devices, cascode biases split for the edges.
     - ``make headroom``: at ss_hot, code 2, the worst device is 0.05 V into
       triode and the gain at the edges is 36.4 dB, short of the plan's
       40 dB. Listed as open.
   * - R6
     - In power-down the sequencer's flops see every clk edge, about 1 uA
       each at ff_hot.
     - blocks
     - The sequencer's root clock is clk OR pd, held high in power-down, and
       a kit clock gate passes edges to the count only after release.
     - Powerdown bench at ff_hot: 0.74 uA with the clock running, 0.72 uA
       with it stopped, 0.16 uA of it in the sequencer. The wakeup bench
       releases pd in clk low, in clk high and 0.1 ns before a rising edge.
   * - R7
     - A supply ramp with pd low can leave the flops in any state.
     - minor
     - pd must be high while vdd ramps. prech and ready are gated by run,
       and the count saturates.
     - The startup bench ramps vdd in 10 ns and 10 us with pd high, then
       releases it: ``current_ratio`` 1.00 for every event at four corners.
       An Icarus run from all 64 start states with pd low passed outside
       the project; the project's logic bench is not built yet.
   * - R8
     - Current sources near their Vdsat limit give a large noise factor, so
       the sampled noise exceeds 250 uVrms.
     - blocks
     - gm1 2 mS, Cs 1.6 pF.
     - Noise bench at 85 C: 285.6 to 305.7 uVrms over the corners, of
       which about 100 uVrms is sampled in track (the ADC switch's own
       kT/C, about 95 uVrms, is listed apart). The PMOS loads, the input
       pair and the NMOS sinks lead the hold noise. Listed as open.
   * - R9
     - With only device capacitance at the folding node the damping is about
       2 and the paper's linear phase is undefined.
     - blocks the model row
     - MIM at the folding node for a damping near 0.85, and model phases
       for damping at and above 1.
     - Loop bench: damping 0.84 to 0.90 in unity feedback. The model's
       tests cover damping 0.6, 1.0 and 1.8.
   * - C1
     - ready can announce samples that are still settling, and the wakeup
       row, which looks for the first good sample, still passes.
     - blocks
     - The wakeup bench requires every sample from the one that ready
       announces on to be within 0.05%, for each release phase, and reports
       the time from which all samples stay within it.
     - Row ``ready_valid`` (``wakeup.ready_error_pct``, at most 0.05%):
       0.025% at tt and 0.043% at ff_hot, but 0.31% at ss_hot, where the
       held samples drift until edge 11 while the OTA's bias lines return. The case
       held for the design. Listed as open.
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
