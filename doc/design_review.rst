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
       fails function_typical. ``logic_bench`` checks each code's decode and output currents in the model one
       period after its sampling edge (0 failures over 1,457 codes in the CI run of commit 583f676).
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
     - The model's planted fault is a binary segment with half its units, planted in the segment table (L3).
     - The fault failed inl at every corner, 3.91 to 3.96 LSB over 30 runs in the CI run of commit 583f676.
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

Review of the first cut and of the drawn-core plan
--------------------------------------------------

The first cut was read as netlists and its benches were run at the three corners and at supply and temperature
crossings, which added cases C1 to C7. A reading of the drawn-core, model and logic plan against the first
cut's netlists added L1 to L5. Figures below name the bench and corner of the ``signoff sim`` run that gave
them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - ``startup``, ``loop`` and ``vi_converter_op`` loaded the converter with an NMOS diode instead of the bias
       mirror, so the benches were not the product.
     - minor
     - The converter benches load it with the bias mirror, and ``startup`` powers the converter, the core at
       code 255 and the output load on one 10 us ramp.
     - ``startup`` prints the converter's 1% time (row startup) and the outp current's (``t_outp_us``).
   * - C2
     - With the real mirror input at 0.84 to 0.92 V, the converter's copy cascode had Vsd - Vdsat of -0.14 V at
       ff_hot and 0.01 V at ss, 1.6 V, 125 C.
     - serious
     - The cascode gates come from a vdd-referenced branch (``vcasc``) that holds the copy's drain a fixed
       step under vdd, instead of from vres.
     - The row ``copy_headroom`` at 1.6 and 2.0 V and -40 and 125 C at each corner; least 0.046 V at ss_cold,
       1.6 V, 125 C (``vi_converter_op``).
   * - C3
     - ``dac_core_op`` fed the mirror from an ideal 16 uA source and held outp at 0 V, so the headroom rows were
       judged away from the operating point.
     - minor
     - The bench drives the core from the converter, trims to 255 uA at its corner by the 1/R law, and puts
       outp on its load at code 255.
     - The rows ``unit_source_headroom`` and ``unit_cascode_headroom`` at every corner, on the extracted core.
   * - C4
     - ``fs_trimmed`` remeasured only into the ammeter, so the current delivered into the load was never held.
     - minor
     - Each check point is measured a second time into the load, with the circuit text unchanged so that a
       mismatch sample is the same die.
     - The row ``fs_trimmed_loaded`` at every supply and temperature.
   * - C5
     - ``loop`` took the loop gain as H / (1 - H) of the closed-loop response, which assumes one unity-feedback
       loop, while the tail is self-biased from the pass gate.
     - minor
     - ``nooktrim.loopgain`` breaks the loop at the converter's fb port, the OTA input that vres drives one
       level up, with Middlebrook's voltage and current injection.
     - The row stability on the injected figure; the closed-loop figure is printed beside it and read the
       loop gain 8 dB low at ff_hot, code 0.
   * - C6
     - Mismatch was run on neither loop nor startup, and the DNL spread came out below the plan's estimate.
     - minor
     - Mismatch rows on start-up and the OTA window, and a unit-spread bench against Pelgrom's law.
     - The rows ``startup_mismatch``, ``startup_leg_mismatch`` and ``ota_window_mismatch`` (10 samples at each
       corner) and ``unit_spread`` (30 samples at tt against the Pelgrom figure of 1.01%: the unit over the
       mean of the other 254 units of its run spread by 1.01% in the clean-clone CI run of commit 100967b
       and by 0.69% in those of commits 9754cee, 1172735 and aa24b1a, whose 510 switch fingers moved the draws,
       and by 0.68% in that of 03b03d1, on the drawn converter;
       the unit's current alone, the row's figure before, carries the converter's common spread too and
       read 1.08% and, once the mismatch draws moved, 1.35%).
       ``doc/design_notes.rst`` explains the DNL spread (unit gm/Id 6.5 /V, not 8 /V).
   * - C7
     - Loop gain of 34 to 43 dB costs up to 0.8% of full scale against 0.3% budgeted.
     - minor
     - Not fixed. Eight OTA sizings moved the least loop gain by under 1 dB, because at each window edge the
       device nearest triode sets the gain. A second stage would meet the budget and returns to review.
     - ``loop`` prints ``loop_gain_db`` and ``ota_error_pct`` at each corner (42.1 dB at ff_hot and 0.79% at
       ss_cold, worst, in the clean-clone CI run of commit 7937602). fs_trimmed still holds 6%. The 0.3% is a
       budget line of the plan, not a row, so no check fails on it and it stands in ``doc/design_notes.rst``,
       not in ``signoff/pending``.
   * - L1
     - With 19 segment tracks in every row, each segment net would carry 0.24 to 0.48 pF, and settling at the
       slow-hot crossing would reach 55 to 70 ns.
     - serious
     - Each unary group and the reference take one row pair, so a row carries only its own tracks, on metal 4.
       The schematic was first run with 0.05 pF on each segment net.
     - ``settle`` on the schematic with that estimate, 34.0 ns at ss_cold and 44.3 ns at the slow-hot
       crossing. On the extracted core (83 to 95 fF a unary net) the row settling holds at every corner.
   * - L2
     - Extraction renumbers devices, so the ``@m`` probes of the headroom rows end in 'no such vector'.
     - serious
     - Vsd from node voltages and Vdsat from replica units in the deck, biased from the same vbp and vbc.
       Extraction names an inner node only where it is unique, so the inner nodes of the 16-unit groups are
       read from their replicas too.
     - The headroom rows on the extracted core.
   * - L3
     - A planted half binary segment in cell_array.spice alone leaves the GDS untouched, so the extracted core
       would not carry it.
     - serious
     - The segment table ``layout/segment_table.py`` is read by both the netlist writer and the layout
       script, and a group given fewer units leaves its places to dummies.
     - The planted fault ``tests/faults/half_binary_segment.patch`` gives seg15 4 units in the table, and its
       build, ``make layout generated``, remakes the netlist and the drawing. In the CI run of commit 583f676
       it failed inl at 3.91 to 3.96 LSB over 30 runs, on the extracted core, against 0.20 LSB without it.
   * - L4
     - Dummies drawn as the unit cell would leave an inner node off vdd, and cells/dac_core.spice had no
       children for LVS.
     - minor
     - Every terminal of a dummy is on vdd, and cells/dac_core.spice includes bias_mirror and cell_array.
     - lvs of ``signoff/dac_core.toml``.
   * - L5
     - A logic checker woken at the falling edge reads the previous code, and the logic bench has no
       parameter file.
     - minor
     - Check 1 ns before the next rising edge; a nominal parameter file under tests/cases/.
     - ``logic_bench`` checks 1 ns before each rising edge, and 1 ns before each falling edge for the held
       code. In the CI run of commit 583f676 it gave 0 failures over 1,457 codes, and the planted late bit
       gave 200. ``tests/test_model.py`` runs the model on a missing, short and garbled file and on one of
       another corner, and each run stops with the file named. The logic bench reads
       ``tests/cases/nominal.params``.
   * - L6
     - The first drawing coupled the segment nets to vbp by 170 fF and to vbc by 152 fF, so each code change
       kicked the bias lines, which recover over about 0.6 us. At ff_hot the code-0 level after code 255 sat
       0.069 LSB off the first one, over ``dnl_core``'s 0.05 LSB agreement check.
     - serious
     - vdd shields under the tracks and over the gate lines, partly contacted array cascodes, and bias risers
       over the dummy end columns bring the coupling to 32 fF and 50 fF.
     - ``dnl_core`` at every corner (code-0 shift 0.017 to 0.019 LSB at ff_hot over 10 samples).

Review of the signed-off macro
------------------------------

A review of the signed-off macro, before the converter is drawn, added D1 to D5. The converter's OTA has since
become a current-mirror OTA (``doc/design_notes.rst``, "Margins before drawing"), so the pass gate's window in
R2 is now set by the OTA's output stage, not its input pair; the rows ``ota_window`` and
``ota_window_mismatch`` still hold it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - On seeds that CI does not use, gmin stepping of a converter deck's operating point overflowed in a
       res_xhigh_po body (``out of range for ^``); node sets along the chain still failed 17 of 100 ss_cold
       samples, and source stepping failed too.
     - serious
     - Every point of the model bench's converter run is the end of a supply ramp, read where its output holds
       to 1e-5 (``nooktrim/converter_start.py``); ``loop`` checks its operating point against a ramp; the decks
       that hold the drawn core, the full-scale benches and the model bench's core run, run again from ramps
       where ngspice fails on an operating point. The plain decks still start from chain node sets.
     - ``make stress`` on commit f2be3a3: 300 of 300 samples at tt, ss_cold and ff_hot with no solver error,
       fallback or unsettled point, vres 0.4940 to 0.5061 V. In the clean-clone CI run of commit 2a23a11 one
       full-scale deck, the kit-coefficient check of fs_trimmed at tt, 1.6 V, 125 C, sample 8, landed on a false
       point (vres 5.36 V) and was taken again from ramps, and every full-scale row held.
   * - D2
     - The plot test skipped in CI, since matplotlib came after the unit tests.
     - minor
     - ``.ci/run`` installs pytest and matplotlib from ``requirements-test.txt`` before the tests, and the plot
       test no longer skips.
     - The log of the clean-clone CI run of commit 2a23a11 shows 344 passed and none skipped.
   * - D3
     - The drawn core's dnl_mid ran at tt alone.
     - minor
     - The locked ``signoff/dac_core.limits.toml``, copied again, lists tt, ss_cold and ff_hot.
     - dnl_mid of ``signoff/dac_core.toml`` in the clean-clone CI run of commit 2a23a11: 0.122 LSB worst, at
       ss_cold sample 4, over 30 runs at the three corners.
   * - D4
     - Settling at the slow-hot crossing was 45.1 ns of 50 with the on switch in triode, and no row held 125 C
       but at ff_hot.
     - serious
     - ``cells/low_level_reference.spice`` holds the switch gates' low level from a replica switch; the drivers
       pull down to it.
     - Rows ``switch_saturation`` (0.068 V worst, ss_cold) and ``settling_hot`` (37.3 ns worst, ss_cold at
       125 C, against 45.1 ns before) in the clean-clone CI run of commit 2a23a11. At four crossings outside the
       corner table the switch or the unit cascodes still miss, listed in ``signoff/pending``.
   * - D5
     - The generator's res_xhigh_po section of w 5.73 l 0.50 fails Magic's P+ poly.1a.
     - serious
     - The mix is proportioned again among sections the generator draws clean: 2 x res_high_po w 1.41 l 1.75
       and res_xhigh_po w 5.73 l 0.60 a unit.
     - ``make trial`` on commit a2351ce: no DRC violation in either deck and an LVS match for one unit. In
       the clean-clone CI run of commit 2a23a11, on the new mix: fs_trimmed -3.19% worst, trim_range 3.64
       steps to spare, drift 254 to 264 ppm/C as simulated and 22 to 47 ppm/C with the kit's coefficients.

Review of the power-down and margin plan
----------------------------------------

A reading of the power-down plan against the netlists of the signed-off macro added P1 to P8. Figures below
come from the clean-clone CI run of commit 03b03d1 unless a run is named. P6 belongs to drawing the whole
macro, so it stands as pending in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With the pass gate held at vdd, the OTA input on vref was expected to conduct backwards through the
       tail into the NMOS mirror, whose output device would then pull on the held node, about 28 uA at
       typical.
     - serious
     - An NMOS footer (W 8 L 0.5) under the mirror's sources, off while en is low. In the circuit as built the
       tail is a device on the pass gate and is off with it, so the path carries leakage alone: with the
       footer held on, a design-work copy of ``power_down`` at tt drew 0.0138 uA with 1.17 nA into the OTA
       load.
     - Row ``pd_supply_current``, 0.480 uA worst (ff_hot), and ``pd_supply_current_typical``, 0.0132 uA; the
       OTA load's current is printed (``power_down.ota_load_na``), 0.15 nA at ff_hot. The window at the
       passive crossing is in the crossing table of ``doc/design_notes.rst``.
   * - P2
     - The clamp leaves each unit source at Vsg = 0, so code 255 held would leak into outp.
     - serious
     - The drivers hold swp high and pull swn to vss while en is low, so every segment steers to outn, and the
       latch keeps its bit.
     - Row ``pd_output_current`` at 1.6 and 2.0 V at every corner: 0.021 nA worst (ss_cold, 1.6 V) against
       10 nA, with outn beside it (365 nA at ff_hot). Mismatch samples were not run on this row; the outp
       current of 3 pA at ff_hot is more than three decades under the limit.
   * - P3
     - A wake-up inside ``whole`` costs about 100 s of run time a microsecond.
     - serious
     - en stays out of ``whole``, which ties it high; ``wake`` checks that outp returns to the level held
       before en fell.
     - ``wake.wake_error_pct``, 0 at every corner; the run times in the README.
   * - P4
     - The converter's benches read devices that extraction renames.
     - serious
     - The OTA input on the fb port, ammeters at ports, replicas for Vdsat and the currents that no port
       carries.
     - On the schematic at tt every nominal figure is unchanged. On mismatch samples the figures read from a
       replica move by its own draw (the window by up to 6 mV), and the start-up deck's other figures by up
       to 0.13%. Every row of ``signoff/nooktrim.toml`` ran on the extracted converter and was met. Against
       the schematic in the drawing's shape, the phase margin is 1.8 to 2.5 degrees lower (63.8 degrees at
       worst, ss_cold), and the window, loop gain and trimmed full scale are the same to 0.004%
       (``doc/design_notes.rst``, "Schematic against extraction").
   * - P5
     - The wake-up row timed the converter, while the output trails it by the vbp slew.
     - serious
     - The row holds the outp current's 1% time, and the model takes that figure.
     - Rows ``wake`` (7.81 us worst, ss_cold) and ``wake_mismatch`` (7.86 us, ss_cold sample 10); the
       converter's 1% time is printed beside them; ``model_fs`` writes the outp figure into the model's file.
   * - P6
     - 0.8 pF a side of output wiring gives 49.8 ns of settling from the load alone.
     - minor
     - At most 0.7 pF a side.
     - Pending, with the drawn macro's settling row.
   * - P7
     - The drawn-converter plan counted 32 composite units, where the netlist has 29.
     - minor
     - Draw 29.
     - LVS of ``signoff/vi_converter.toml`` matches the drawing's 87 sections and 12 dummies to the
       schematic's 29 units, and the chain reader of every converter deck finds all 29 by their labels.
   * - P8
     - The low-level reference needs a bias, which draws current in power-down or collapses with vbp.
     - minor
     - The reference takes its current from vbp and vbc alone, so the clamp stops it. Each driver's enable
       pull-down takes its swn, and through the swn stage's pull-down vlow, to vss, so vlow rests at a known
       level.
     - Rows ``pd_supply_current`` and ``wake`` with the reference fitted in the probed macro.

A wake-up with the signed-off start-up leg overshot to about four times the converter's current and two and a
half times full scale at outp, which no review case had named. The leg is now W 0.42 L 6, and the case is
in ``doc/design_notes.rst`` under "Power-down".

Review of the scaled-switch and drawing plan
--------------------------------------------

A reading of the plans for scaled switches, the drawn converter and the assembled macro against the
netlists, benches and crossing table added S1 to S5. S1, S2 and S4 belong to the scaled switches and are
closed below, and S5, which belongs to the drawn converter, with it. S3 belongs to the assembled macro, so
it stands as pending in ``signoff/pending`` until then. Crossing figures are from ``make crossings`` on commit b259b2d (2026-12-26),
and row figures from the clean-clone CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Switches scaled at W 2 a unit would put about 1.7 pC into vlow at each full-scale changeover, and at a
       0.9 V target the old divider would take most of the replica's feed.
     - serious
     - One W 0.42 finger a unit, 37.5 um2 of gate a side. Eight 2.4 pF capacitors on vlow, a shunt twice as
       wide on four pull-up units and a 2.5 pF Miller capacitor. The divider grew to 1080 um for the 0.98 V
       target.
     - Rows ``low_level_bump`` and ``low_level_bump_hot`` (settle's ``vlow_bump_mv``, at most 30 mV): 25.4 mV
       worst at ff_hot and 22.3 mV at 125 C.
       ``reference_loop`` prints the replica's current, 0.94 to 1.29 uA over the crossings.
   * - S2
     - The settling budget counted neither the scaled switches' drains nor the drivers' longer delay.
     - serious
     - Shared drains, 15.59 um2 of diffusion and 61 fF of wiring a side on the redrawn core. The driver was
       resized for the larger gate.
     - ``settle`` at the slow-hot crossing, 37.1 ns against the 42 ns goal, and row ``settling_hot``, 37.1 ns
       at ss_cold, 125 C. The
       extracted outp and outn wiring of the assembled macro is S3's.
   * - S3
     - The drawn macro's settling row ran at the corners' own temperatures, while the slowest case is ss at
       125 C.
     - serious
     - The locked settle_macro row at -40 and 125 C at every corner.
     - Pending, with the assembled macro.
   * - S4
     - The driver bench held vlow with an ideal 0.3 V source and loaded one W 2 pair.
     - serious
     - vlow from ``low_level_reference`` biased from the bias mirror, a 16-unit and a 1-unit pair, each into
       ``output_load``, the on level judged against vlow and the charge into outp printed in LSB.
     - ``switch_driver`` at every crossing. At ss and ff, 1.6 V, 125 C the driver crosses 0.76 and 1.17 ns
       after the clock edge, falls into the 16-unit gate in 0.21 and 0.66 ns, holds the on level within
       0.06 mV of vlow, and puts -0.23 and -0.29 LSB into outp as a 16-unit segment turns on.
   * - S5
     - Extraction renames the converter's resistors and devices, which the chain reader and the
       kit-coefficient decks rely on.
     - serious
     - Labelled chain nodes, a reader that counts 29 units, a check on node sets, a rename count.
     - Unit tests on an extracted-style netlist (``tests/cases/vi_converter_extracted.spice``), each reader
       refusing a netlist of 28 units. Every converter deck of ``signoff/nooktrim.toml`` ran on the extracted
       converter, its node sets on the labelled names, and the kit-coefficient decks renamed 29 live
       sections each.
