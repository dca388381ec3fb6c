Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it by
hand. A second reading of the plan against the specification added cases S1 to S3. Each case below gives the
failing case, its severity, the fix now in the design, and the test or run that covers it. A case whose cover is
not built yet is marked pending and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A pfet_01v8 unit source needs Vsg near 1.4 V at ss and -40 C, so vbp falls near 0.2 V at 1.6 V and the NMOS
       sink under it leaves saturation. The trim point at 27 C does not show it.
     - serious
     - Unit sources, reference units, cascodes and switches are pfet_01v8_lvt near 50 um2.
     - ``dac_core_op`` prints vbp, vbc and the source, cascode and switch margins; the rows ``unit_headroom`` hold
       them at every corner. fs_trimmed runs at ss_cold, 1.6 V, -40 C.
   * - R2
     - The PMOS-input OTA cannot drive above 0.5 V plus its input Vth, near 0.93 V at ff, 2.0 V, 125 C, where a
       pfet_01v8 pass gate needs about 0.95 V.
     - serious
     - pfet_01v8 pass device at low overdrive, lvt input pair with its n-well on vdd.
     - ``vi_converter_op`` prints both window margins; the row ``ota_window`` holds 0.05 V on each side at every
       corner.
   * - R3
     - Two register stages in the decoder put the switches 1.5 periods after sampling.
     - serious
     - One 19-bit register straight from the code pins.
     - ``whole`` compares each code with the output one switch period after its sampling edge, so a stage too many
       fails function_typical. The logic bench is pending.
   * - R4
     - Codes stepped by reset might draw the mismatch again, so the four DNL codes would be four arrays.
     - serious
     - The codes are stepped inside one transient, and code 0 is measured at both ends.
     - ``dnl_mid`` fails when the two code-0 levels differ by more than 0.05 LSB.
   * - R5
     - A trim script that accepts 0.6 to 1.6 times full scale clamps or wraps parts it cannot trim.
     - serious
     - The real-valued code is computed and anything outside -0.5 to 31.5 is rejected, never clamped.
     - ``tests/test_trim.py``: 2, 0.75 and 1.3 times a legal reading, a missing and a non-finite reading.
   * - R6
     - A planted 15-unit segment moves endpoint INL by under 1 LSB, so the fault would be caught by seed luck.
     - serious
     - The model's planted fault is a binary segment with half its units.
     - Pending with the model.
   * - R7
     - Simulated res_xhigh_po drift at 125 C plus the other terms exceeds 6%, and a tool row can't be released.
     - serious
     - Head-heavy res_high_po sections halve the simulated drift, and a bench restores the kit's body coefficients.
     - fs_trimmed prints error_pct and error_kit_pct at every supply and temperature; the row
       ``fs_trimmed_kit_tc`` holds the second.
   * - R8
     - The output headroom table booked the switch 0.2 V above the output, but its gate at 0 V puts the segment
       node one Vsg above ground.
     - minor
     - lvt switches with their n-well on the segment node.
     - ``dac_core_op`` prints the switch margin at code 255.
   * - R9
     - A start-up leg released by the resistor node never releases at ss and -40 C.
     - minor
     - The leg is released by a copy of the pass current.
     - ``startup`` prints the leg current once running; the row ``startup_leg`` holds it under 0.05% of iref.
   * - R10
     - Second-order TC and the res_xhigh_po tc1 spread were budgeted at 0.5% but give 1.2 to 1.7%.
     - minor
     - Budget 1.5% and mix for least box drift.
     - ``drift`` prints the simulated and kit-coefficient box drift.
   * - R11
     - With the typical resistor at code 16, a fast sample with 2% mismatch has under one step to spare.
     - minor
     - The typical resistor is centred at code 17.
     - trim_range at ff_hot under mismatch.
   * - R12
     - A compensation capacitor to vss drags the pass gate down during the ramp and hides a dead start-up leg.
       Phase margin was estimated at 31 kOhm, not the 43 kOhm of code 0 with res high.
     - minor
     - Capacitor from pass gate to vdd, sized at ss_cold and code 0.
     - ``loop`` at codes 0 and 31 (stability); the planted fault ``tests/faults/startup_leg_tied.patch`` fails
       startup.
   * - R13
     - CI was estimated below what fault runs, extraction and the flow add.
     - minor
     - Each bench's run time at ss_cold is measured before sample counts grow.
     - The README's table of bench run times.
   * - S1
     - A mix with far too much res_xhigh_po passes the simulated fs_trimmed, since ngspice drops that body's TC,
       while the kit's coefficients put it near +8% at 125 C.
     - serious
     - The bench with the kit's body tc1 and tc2 restored runs on every landing, at every corner, supply and
       temperature, whatever the simulated row gives.
     - The row ``fs_trimmed_kit_tc`` (within 6%).
   * - S2
     - Full scale read from the outp voltage over a nominal 2 kOhm cancels the resistor error to be trimmed: a
       part 12% low reads 255 uA.
     - serious
     - Full scale is the code-255 current out of outp with outp held at 0 V by an ammeter, in the benches and in
       production. The outp voltage is never divided by a nominal resistance.
     - fs_trimmed, trim_range and drift measure current so; ``nooktrim/fullscale.py``.
   * - S3
     - No trim test on unseen mismatch seeds, and the corner row sees little trim quantization and no mismatch.
     - serious
     - Each sample is measured, trimmed and remeasured in one ngspice run, so its draw is the same at both
       measurements. The trim script has no fitted constants, so every seed is unseen by it.
     - The row ``fs_trimmed_mismatch`` at -40 and 125 C.
