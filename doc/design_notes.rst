Design notes
============

Each design failure met so far, with its cause and fix. The runs named are ``signoff sim`` runs of the bench
at the corner given, on the schematic.

V-to-I converter
----------------

Pass gate above the OTA ceiling
   With the pass device at W = 64 um, L = 4 um, its gate at ff_hot sat 0.011 V above the OTA ceiling, where
   the output-side input device leaves saturation. The low overdrive of a wide device needs a gate near vdd
   minus Vth, which a PMOS-input OTA can't reach at 0.5 V plus its Vth. The pass device was narrowed to
   W/L = 5, which raises its overdrive and lowers its gate.

Output window judged at one trim code only
   At W/L = 8 the window looked wide enough at code 17, but code 0 at ff_hot had 0.044 V of margin and 22 dB of
   loop gain. The window moves with the resistor current. ``loop`` now prints both margins at codes 0 and 31
   and the row ``ota_window`` holds the least of them.

Low loop gain at the window edges
   A five-transistor OTA (since replaced, see "Margins before drawing") loses gain near either output limit, so loop gain is only 34 to 43 dB at the corners
   (``loop`` at ff_hot and ss_cold). Longer loads with a wider input pair cut the ss_cold margin to 0.063 V and
   the phase margin to 75 degrees, so they were taken out again. The full-scale error from finite loop gain is
   -0.8% at ss_cold and code 31 and +0.5% at ff_hot and code 0, over the 0.3% budgeted for it. fs_trimmed
   still holds 6%. A cascoded mirror load, a folded cascode or a second stage would recover it.

Trim switch on-resistance
   The first switch sizes gave 1.39% of the segment resistance at ff_hot. The switches were made 1.5 times
   wider (240, 120, 60, 30 and 15 um at L = 0.15 um for segments 0 to 4).

Start-up fault hidden at ff_hot
   With the start-up leg's gate tied to vss, the converter still starts at ff_hot on junction leakage alone
   (13 us). The fault is caught at tt and ss_cold, where it never starts. ``startup`` prints the whole run
   length (60 us) when the resistor node ends off its 0.4 to 0.6 V range, so a dead converter misses the
   startup row rather than voiding the run. With the current-mirror OTA (see "Margins before drawing") the
   fault no longer starts at ff_hot either, and CI catches it at all three corners.

Full-scale operating point from zero
   At ff_hot and -40 C the first plain Newton step from zero drove a res_xhigh_po body voltage so high that
   the kit's voltage-coefficient expression overflowed (``out of range for ^``), although the operating point
   converged afterwards. The full-scale decks now start with gmin stepping (``.option noopiter``) and a
   nodeset of 0.5 V on the resistor node.

V-to-I converter repairs
------------------------

The converter's benches now load it with the bias mirror, and ``startup`` powers the converter, the core at code
255 and the output load together on the 10 us ramp. Each failure met while making those changes follows, with
the runs that showed it.

Ammeter current ringing in the transient benches
   With the bias mirror as the load, ``vi_converter_op`` at ss_cold read 15.37 uA through the ammeter while the
   copy device carried 14.29 uA. The ammeter current swung between 13.1 and 15.4 uA from one time step to the
   next with every node voltage steady to 1 uV, which is trapezoidal ringing. The transient benches of the
   converter integrate with Gear (``.option method=gear``), which reads 14.285 uA at every step.

Copy cascode in triode into the bias mirror
   Both cascodes had their gates on vres, so the copy's drain sat one lvt Vsg above 0.5 V. That Vsg spans
   0.3 V at ff and 125 C to 0.8 V at ss and -40 C, while the mirror input sits at 0.84 to 0.92 V, so the copy
   cascode had -0.14 V of margin at ff_hot. No fixed step above vres fits both ends, because the step that ff
   needs puts the copy itself in triode at ss and 1.6 V. The cascode gates now come from ``vcasc``, a branch of
   its own that holds the copy's drain a fixed step under vdd. A pfet_01v8 top device with its gate on vcasc
   sits over an lvt diode at the cascodes' current density, and a 0.55 uA copy of the sense current sinks it.
   The step is the top device's Vth less the diode's Vsg, which track over the corners. A first top device of
   W 1, L 4 dropped 0.63 V at ss_cold and left the copy cascode at -0.04 V, so it was widened. At 1.1 uA with a
   W 4, L 1 top device the branch brought the converter to 36.3 uA at tt, 1.6 V and -40 C, so it was halved to
   0.55 uA with W 2, L 1 on top. The row ``copy_headroom`` holds the least Vsd - Vdsat of the copy and its
   cascode at 1.6 and 2.0 V and -40 and 125 C at each corner.

   ==========  =============================  ===============================
   Corner      Least margin over crossings    Where
   ==========  =============================  ===============================
   tt          0.095 V                        1.6 V, 125 C
   ss_cold     0.046 V                        1.6 V, 125 C
   ff_hot      0.049 V                        1.6 V, -40 C
   ==========  =============================  ===============================

   The resistor branch, the OTA tail and the copy draw 33.6 uA at tt, 1.6 V and -40 C, and the whole converter
   draws 35.7 uA there with its sense, bias and pull-up branches.

Loop gain read from the closed-loop response
   ``loop`` took the loop gain as H / (1 - H) of the reference-to-vres response, which holds for one
   unity-feedback loop only. It is now the command bench ``nooktrim.loopgain``, which copies the product
   netlist, moves the gate of the resistor-side input device (xinres) to a port of the copy, and injects a
   series voltage and a shunt current there in two AC runs. The loop gain is Middlebrook's
   (Tv Ti - 1) / (Tv + Ti + 2). The closed-loop figures are printed beside it. The phase margins agree within
   1.2 degrees, but the closed-loop method reads the low-frequency gain 8 dB low at ff_hot and code 0.

   ========  ===================  ==================  ===================  ==================
   Corner    Margin, injected     Margin, closed      Gain, injected       Gain, closed
   ========  ===================  ==================  ===================  ==================
   tt        82.6 deg             83.2 deg            50.2 dB              50.3 dB
   ss_cold   81.6 deg             82.3 deg            43.7 dB              44.4 dB
   ff_hot    83.6 deg             84.8 deg            42.1 dB              34.4 dB
   ========  ===================  ==================  ===================  ==================

Full-scale operating points after the cascode bias change
   With the vdd-referenced cascode bias in place, ``fs_trimmed`` at tt, ss_cold and ff_hot gave no value on
   one of its 27 supply and temperature points (tt, 2.0 V, 125 C, kit-coefficient remeasure, vres at 5.59 V)
   and on 6 of its 60 mismatch runs (vres at 4.6 to 4.9 V, or ``out of range for ^``). These are
   res_xhigh_po false operating points reached from the deck's gmin-stepping start with one nodeset on vres.
   A resistor node above the supply is no state that a power-up reaches. The full-scale decks now take such a
   point again from a 40 us transient from zero with the supply on, and judge vres there. At the failing tt
   point the transient gave 255.706 uA, against 255.704 uA from a clean operating point of the same deck
   outside signoff's start-up settings.

Full-scale runs on the extracted core
   An operating point of the converter and the extracted core takes about 2.4 s, and the mismatch path swept
   every trim code in one run so that the trim point and the trimmed code saw one die, some 66 operating
   points and near three minutes a sample. The check run now repeats the trim point before the trimmed code,
   and the bench voids the sample unless the repeat equals the first run's reading within 1 ppm. Both decks
   have the same circuit text, so a fixed seed draws the same die in both.

Operating point of the loop bench on mismatch samples
   On about one mismatch sample in ten, the loop bench's plain Newton start from zero overflowed the
   res_xhigh_po voltage-coefficient expression (``out of range for ^``) and ngspice reported an error. The deck
   now starts with gmin stepping and a nodeset of 0.5 V on both resistor nodes, as the full-scale decks do.

Loop gain at the window edges, not raised
   The loop gain is 42.1 dB at ff_hot and code 0 and 43.7 dB at ss_cold and code 31, and the OTA's share of
   the full-scale error (``loop.ota_error_pct``, vres against vref) is 0.79% at ss_cold against the 0.3%
   budgeted for offset drift and finite gain. The error is the pass gate's distance from the mirror diode
   voltage divided by the OTA gain. At ff_hot and code 0 the pass gate sits 0.10 V above the output-side input
   device's Vdsat, and at ss_cold and code 31 the NMOS load sits 0.09 V above its own, so at each edge the
   device nearest triode sets the gain. None of the sizes below moves the least gain by more than 1 dB, so the
   first-cut sizes stand. A second stage, which centres the OTA output on an NMOS Vgs at every corner, is the
   change that would meet the budget, and it goes back to review. The first cut's figures above are ``loop``
   at ff_hot and ss_cold in the clean-clone CI run of commit 7937602. The 0.3% is a budget line of the plan,
   not a row: fs_trimmed, which it serves, holds 6% at every corner, so no check fails on it and the case
   stays here rather than in ``signoff/pending``.

   ===============================================  ==============  ===============  ============
   Sizes tried (input pair, load, pass width)       Least gain      Worst error      Least margin
   ===============================================  ==============  ===============  ============
   8/8, 6/8, 20 (first cut, kept)                   42.1 dB         0.79%            81.6 deg
   16/16, 12/16, 20                                 42.3 dB         not measured      65.4 deg
   16/8, 6/8, 20                                    41.4 dB         0.69%            78.6 deg
   32/8, 6/8, 20                                    39.7 dB         0.64%            73.9 deg
   32/8, 12/8, 20                                   39.5 dB         not measured      71.0 deg
   16/4, 6/8, 20                                    34.6 dB         not measured      80.6 deg
   16/8, 12/8, 18                                   42.8 dB         0.76%            76.1 deg
   16/8, 24/8, 16                                   42.1 dB         not measured      72.7 deg
   ===============================================  ==============  ===============  ============

   Doubling every OTA length and width gained only 0.2 dB and cost 16 degrees of phase margin.

Unit spread under mismatch
   The bench ``unit_spread`` turns on segment 18, the one-unit segment, alone into an ammeter on outp, with the
   other 254 units on outn, and runs 30 mismatch samples at tt. A replica unit of the bench on vbp and vbc gives
   the unit's gm/Id for Pelgrom's law with the kit's coefficient for pfet_01v8_lvt of 10.89 mV um.

   ==================================================  ============
   Figure over 30 samples at tt                        Value
   ==================================================  ============
   Unit current, sigma over mean (row unit_spread)     1.00%
   Unit over the mean of the other 254, sigma          0.79%
   Mean of the other 254, sigma over mean              0.90%
   Unit gm/Id at its operating point                   6.5 /V
   Pelgrom figure, gm/Id x 10.89 mV um / sqrt(50 um2)  1.01%
   ==================================================  ============

   The table is from the bench on the core's schematic. On the extracted core, whose devices draw in another
   order, the CI run of 2026-12-25 gives 1.08% for the row and 1.00% for the Pelgrom figure.

   The unit's own draw, once the shared bias is divided out, is 0.79% with about 13% statistical uncertainty
   from 30 samples, and it is in line with the Pelgrom figure of 1.0%. Each instance therefore draws its own
   mismatch. The plan's 1.2% assumed a gm/Id of 8 /V from 0.25 V of overdrive, but the unit runs at 6.5 /V.
   The unit current's spread of 1.0% also holds the converter's and mirror's 0.9%, which moves every unit
   together and leaves DNL alone.

   With 31 units switching at 127 to 128, the DNL sigma is about 0.79% x sqrt(31) = 0.044 LSB at tt, not the
   plan's 0.067 LSB. The dnl_mid row also runs seeds 1 to 10 at each of its three corners, and a seed draws the
   same mismatch at every corner, so its 30 runs are ten dies. Run at tt and at ss_cold, every sample's DNL at
   ss_cold came out 1.26 to 1.35 times its DNL at tt, with the same sample worst at both (sample 10, 0.050 and
   0.068 LSB). The rms DNL of the ten samples is 0.034 LSB at tt and 0.045 LSB at ss_cold. The expected worst
   of ten draws is 1.9 sigma, which agrees with the worst seen. Thirty independent draws at the plan's
   0.067 LSB would have given a worst near 0.16 LSB.

Bias mirror and cell array
--------------------------

Full scale low while vbp settles
   ``dac_core_op`` read 216 uA at 4 us after a 1 us supply ramp. About 70 pF of unit-source gates on vbp take
   roughly 7 us to settle. The bench runs 10 us and prints the drift of vbp over its last microsecond.

Reference cascode in triode at ff_hot
   With a 4 x 1 um cascode and a 2 x 4 um triode top device in the vbc branch, the reference cascode margin
   was -0.07 V at ff_hot, since the unit Vsg there is only 0.57 V and must cover both the source and the
   cascode. The cascode was widened to 8 x 1 um and the top device shortened to 2 x 2.4 um.

Single NMOS sink moved with supply
   A single long NMOS sink under vbp moved about 2.1%/V with its drain voltage, 0.85% of full scale over the
   supply range. It was replaced by a low-voltage cascode mirror, which leaves 0.12%.

Decoder and switch driver
-------------------------

Gate netlist without pin directions
   Yosys ``check -assert`` found 19 undriven wires, because the mapped kit cells had no known pin directions.
   The Liberty file is now read with ``read_liberty -lib`` before synthesis.

Transient run twice in batch mode
   In ``ngspice -b`` a ``.control`` block that holds ``run`` was followed by a second batch run of the same
   analysis, which doubled the run time and left ``param`` measures failing. Every deck now ends its control
   block with ``quit``.

Flip-flop slave flipped in one solver step
   ``decoder_tran`` counted one failed check at 2.0 V and -40 C, at ff and at ss, and the failing output moved
   from run to run (therm10 at code 255 after code 0 in one, therm14 at code 255 after code 128 in another).
   The code bits change in the same nanosecond as the falling clock edge, and at the default reltol of 1e-3
   ngspice crossed that edge in one 0.4 ns step. Within the step the flip-flop's clock inverters, master and
   slave all switched, and the slave came out flipped, so the output fell back to the previous code as the
   drivers opened. This was a fault of the bench, not of the decoder or the drivers. The deck now sets reltol
   to 1e-4, which takes each edge in steps of 10 to 30 ps for about a fifth more time points. In the resolved
   run at ff, 2.0 V and -40 C every slave closes at least 35 ps before its master output crosses mid-supply.

   .. list-table::
      :header-rows: 1

      * - Corner
        - reltol
        - decoder_errors
        - decoder_idd_ua
        - drivers_idd_ua
      * - ff, 2.0 V, -40 C
        - 1e-3
        - 1
        - 7.1302
        - 5.8644
      * - ss, 2.0 V, -40 C
        - 1e-3
        - 1
        - 6.0288
        - 4.5832
      * - tt, 1.8 V, 27 C
        - 1e-4
        - 0
        - 5.669
        - 4.1758
      * - ss, 1.6 V, -40 C
        - 1e-4
        - 0
        - 4.4546
        - 3.0177
      * - ss, 1.6 V, 125 C
        - 1e-4
        - 0
        - 4.9385
        - 3.7246
      * - ss, 2.0 V, -40 C
        - 1e-4
        - 0
        - 5.8463
        - 4.1182
      * - ss, 2.0 V, 125 C
        - 1e-4
        - 0
        - 7.179
        - 6.0296
      * - ff, 1.6 V, -40 C
        - 1e-4
        - 0
        - 4.7262
        - 3.0671
      * - ff, 1.6 V, 125 C
        - 1e-4
        - 0
        - 6.1676
        - 6.5624
      * - ff, 2.0 V, -40 C
        - 1e-4
        - 0
        - 6.9061
        - 5.5596
      * - ff, 2.0 V, 125 C
        - 1e-4
        - 0
        - 10.26
        - 12.297

Drawn core
----------

Generated gate strips under the metal 1 minimum area
   The kit's generator draws the gate contact strip of a W 2, L 0.35 um switch as 0.31 x 0.23 um of metal 1,
   which is 0.071 um2 against the 0.083 um2 minimum. Both kit decks flagged the unused top strip of all 38
   switches. The layout script lays a 0.32 um square of metal 1 over each one.

Metal 3 landings of the output stacks
   The drain stacks from the switches up to the metal 4 output buses left a lone 0.4 um square of metal 3,
   0.16 um2 against the 0.24 um2 minimum. The landing is now 0.4 x 0.65 um, stretched along the bus so that
   it keeps 0.3 um from the segment drop beside it.

No generator for a 1 um res_high_po
   The kit's Magic generators draw res_high_po only at the five standard widths, and ``gencell`` refuses
   w = 1 um. The level shift is drawn by the 1.41 um generator's own procedure with w = 1 um, which passes
   both decks. Magic extracts it as the generic sky130_fd_pr__res_high_po, the model the schematic names.

Segment net capacitance over its budget
   With the segment tracks on metal 2 beside the vdd track, Magic extracted 123 to 143 fF on each unary
   segment net. About a third of it was coupling to vdd through the n-well under the tracks, and a sixth
   was coupling between the two groups of a row pair. The tracks and channel jogs were moved to metal 4, and
   tracks, spines and jogs spread to 2 um, which brought the unary nets to 108 to 125 fF. Turning the unit
   source upright narrowed the cell from 15.46 to 10.69 um and the nets to 95 to 108 fF. Each unary net
   still runs two full rows of about 200 um, its spine and a channel jog, some 530 to 650 um in all, about
   twice the 0.05 pF budget.

Code-0 levels apart at ff_hot on the extracted core
   ``dnl_core`` at ff_hot voids every run, because the code-0 level after code 255 sits 0.067 LSB above the
   first one, against the bench's 0.05 LSB agreement check. A run held 4 us showed vbc 1.1 mV off at
   1.44 us and back within 0.01 mV by 3.99 us, with the output level following it. Magic puts 152 fF
   between the segment nets and vbc and 170 fF between them and vbp, so a full-scale step kicks the
   high-impedance cascode bias, which then recovers over about a microsecond. The same shift is 0.038 to
   0.044 LSB at tt and 0.014 to 0.024 LSB at ss_cold over 10 samples, so tt passes with little room. The
   next entry gives the fix.

Segment nets coupled to the bias lines
   Extractions of single units, of unit pairs and of the array edges put the 170 fF to vbp and 152 fF to
   vbc in four places. The cascode drain strip ran 8 um beside the cascode's own vbc gate, some 0.45 fF a
   unit. Each metal 4 track crossed the source gates and ran 1.5 um from the vbp line, some 0.15 fF a unit
   it passed. The outer gate contact strip of every source faced the cascode drain of the column beside it,
   and each gate line passed under all the segment spines on its side, whose outermost one ran 2 um from
   the bias spine for its whole length.

   The array cascode is now contacted over a quarter of its width and the source only on its inner side. A
   metal 2 vdd plate lies under the tracks in every live unit, a metal 3 vdd band covers the gate lines,
   and vbp and vbc rise over the dummy end columns instead of the outer spines. The coupling fell to
   32.2 fF to vbp and 49.5 fF to vbc, and the unary segment nets fell to 83 to 95 fF. The binary nets
   rose by 3 to 15%, the 1-unit net most, because their spines now run over the plates. The ff_hot code-0
   shift without mismatch fell from 0.069 to 0.018 LSB, and over 10 samples it is now 0.017 to 0.019 LSB
   at ff_hot, 0.009 to 0.011 LSB at tt and 0.003 to 0.006 LSB at ss_cold.

Benches
-------

Measures of a differential voltage
   ``.meas find v(outp,outn)`` fails when ``.save`` lists only single nodes. The macro benches form the
   difference in a behavioral source of the bench (``outdiff``) and save that node.

Measure results read in a control block
   A ``.meas`` result is not a vector inside ``.control``, so the resistor-node check warned and voided the
   run. The decks take the last point of the saved node vector instead.

Kit-coefficient copy of res_xhigh_po
   The first bench-side copy renamed every occurrence of the kit's subcircuit name, which also renamed the
   sheet-resistance parameter ``sw_sky130_fd_pr__res_xhigh_po_rs`` inside it, so ngspice stopped on an
   undefined parameter. Only the ``.subckt`` and ``.ends`` lines are renamed now.

Settling bench run time
   The first settle deck spent 600 ns before its first clock edge at a 0.1 ns step and had not finished after
   nine processor minutes at tt. The lead was cut to 300 ns, the code holds to two and three periods, and the
   step to 0.2 ns, which brought one run to about 200 s (``make times``, ss_cold).

CI time on the extracted core
   The first clean-clone run of ``.ci/run`` on the extracted core took 36 minutes, over the 30 minutes aimed
   at, and its processor time was 234 minutes, so no ordering of the runs could have met the aim.
   ``fs_untrimmed`` swept all 32 trim codes in each of its 30 mismatch runs, about 70 processor minutes. It
   now measures code 17, then the end codes and the two codes around the 1/R estimate, with the same-die
   check, five or six operating points a run. ``unit_spread`` now takes its currents from an operating
   point and keeps the 10 us power-up for a false one. The next run took 26 minutes and 180 processor
   minutes, before the start-up and window mismatch rows were extended to all three corners.
   With those rows at every corner, the clean-clone run of commit 7937602 took 15.6 minutes on 8 cores
   (2026-12-25), with no other work on the machine, and that of commit ad0c126 16.5 minutes; the run times
   of the latter are in the README.

Core benches and crossings
--------------------------

Headroom judged away from the operating point
   ``dac_core_op`` fed the mirror from an ideal 16 uA source and held outp at 0 V with an ammeter, so the
   headroom rows saw neither the converter nor the output swing. The bench now includes ``benches/core.inc``,
   so the converter feeds the mirror and outp sits on its load at code 255. An operating point at trim code
   17 first gives the untrimmed current, and the deck picks the code that brings it to 255 uA by the 1/R law,
   since at code 17 the ss_cold output would sit at 0.50 V instead of near full scale. outp then sits at
   0.556 V at ss_cold (code 25), 0.508 V at tt (code 17), 0.465 V at ff_hot (code 7) and 0.611 V at the
   slow-hot crossing (code 28). Both least margins belong to the reference unit at ff_hot, 0.086 V for the
   source and 0.051 V for the cascode.

Device probes lost on the extracted core
   Extraction renumbers devices, so the ``@m`` probes of the array would end in 'no such vector'. Each Vsd now
   comes from node voltages and each Vdsat from a replica source and cascode in the deck, biased from vbp and
   vbc, whose drain a buffer of the bench holds at the node that its real unit sees (seg0, seg18 or vbp). At
   tt, ss_cold and ff_hot the replicas' Vdsat matched the real devices' probes to every printed digit. The
   inner-net names sit on two groups of lines marked "inner nets of the core". On the extracted core you
   change them to the flattened form, such as ``xcore.xarray_seg0``.

Full scale never held into the load
   ``fs_trimmed`` measured the trimmed full scale only into the ammeter. The deck now measures each check
   point a second time with the ammeter's shunt raised to 1 TOhm, so that the load sets outp and the circuit
   text, and with it a mismatch sample, is unchanged. It prints ``error_loaded_pct``, which the row
   ``fs_trimmed_loaded`` holds within 6%. At tt, 1.8 V and 27 C the load takes 254.44 uA against 254.50 uA
   into the ammeter.

Segment-net wiring out of reach
   The segment nets lie inside cell_array and are no ports of it or of dac_core, so ``dac_core_wires`` could
   not carry their planned capacitance. Before the core was drawn, ``core.inc`` and ``macro.inc`` joined a
   subcircuit of 0.05 pF a net to the core by the flattened names (``xcore.xarray.seg0``), which ngspice
   connects to the inner nets. With this wiring, ``settle`` gave 34.0 ns at ss_cold (32.7 ns before) and
   44.3 ns at the slow-hot crossing (``--corner ss_cold --at temp=125``), within the 50 ns limit. The
   waveform's time constant at the slow-hot crossing grew from 6.5 ns just after the step to 8.1 ns in the
   tail, as outp rises and the on switch enters triode. The estimate and ``dac_core_wires`` went once the
   extracted core replaced the schematic. On the extracted core, with 83 to 95 fF on each unary net, the
   same slow-hot run gives 45.1 ns. The 0.05 pF is the plan's wiring budget for settling, not a row; the row
   settling holds, so the case stays here rather than in ``signoff/pending``.

OTA window at the passive crossing, open
   At ss with res and cap low, 1.6 V and -40 C, ``loop`` gives a window margin of 0.042 V at trim code 31,
   against the 0.05 V of ``ota_window`` (0.036 V before the converter's cascode bias changed). The low
   resistor raises the current, so the pass gate falls towards the OTA's output floor, where the NMOS load
   sits closest to triode. The same converter keeps 0.0895 V at ss_cold. The crossing has no corner in the
   locked configuration, so the case stands in ``signoff/pending`` with its figure. The second stage that
   would raise the loop gain would also centre the OTA output and widen this window.

Decoder output missed at 2.0 V and -40 C
   ``decoder_tran`` counted one failed output check at 2.0 V and -40 C, both at ff and at ss. The cause was
   the bench's solver tolerance, which the entry "Flip-flop slave flipped in one solver step" gives.

Model and logic
---------------

Command benches that never read the netlist
   ``logic_bench``, ``logic_reset`` and ``decoder_flow`` first listed the decoder in ``cell``, and signoff took
   none of their figures, because a command bench that lists a cell must simulate it through
   ``$SIGNOFF_NETLIST``. These benches run the RTL in Icarus or the flow from the RTL, so they list no cell
   and give their reason in ``no_corners``.

Trim pins with no parameters in the converter deck
   The first ``model_fs`` run stopped with "parameter 't0' not found", because the converter deck drove its
   trim pins from fixed levels while its steps changed them with ``alterparam``. The pins now take their
   levels from the parameters t0 to t4, as in ``benches/core.inc``.

Icarus 12 earlier on the path
   The model stops with a syntax error under the Icarus 12 of ``/usr/bin``, which lacks some SystemVerilog
   statements that Icarus 13 in ``/usr/local/bin`` takes. The runners call the ``iverilog`` that PATH finds
   and fail on the compile error, so a machine with the older one first fails the logic rows instead of
   passing them.

String handling in the model's file reader
   Icarus 13 reads the escape ``"\r"`` as a plain letter r, gives a run-time VVP error on a ``case`` over a
   string, and takes no array as a parameter. The reader compares character codes, uses ``if`` chains, and
   keeps the segment weights in a function.

Flow writing into its own install
   ``make -C $FLOW_HOME`` let the final report step write a temporary file into the flow's folder. The flow
   script runs ``make -f $FLOW_HOME/Makefile`` from its own run folder, so every file lands there.

Fanout count crash with two corners
   ``sta::max_fanout_violation_count`` ends OpenROAD with signal 11 when the slow and fast Liberty are both
   loaded. Fanout is not counted. Neither the sky130hd Liberty nor ``flow/constraint.sdc`` sets a fanout
   limit, so no fanout check would apply.

Slow corner of the flow
   The kit has no sky130hd Liberty at 125 C or 2.0 V. On the routed decoder the ss set at 1.6 V times slower
   at -40 C than at 100 C, and the ff set at 1.95 V faster at -40 C than at 100 C, so the flow runs
   ``ss_n40C_1v60`` and ``ff_n40C_1v95``.

Margins before drawing
----------------------

The issue on margins changed four things before the converter and the rest of the macro are drawn: the
composite unit, a low level for the switch gates, the converter's OTA and the start of every converter deck.
Each failure met on the way follows, with the runs that showed it. The attempts named here are the ones
recorded for each limit.

Composite unit that the generator cannot draw (design review D5)
   The signed-off unit's res_xhigh_po section (w 5.73, l 0.50), drawn by the kit's generator, fails Magic's
   P+ poly.1a rule in signoff's DRC; at l 0.60 it passes. ``scripts/composite_mix.py`` proportioned the mix
   again from the kit's coefficients among sections the generator draws clean: 2 x res_high_po w 1.41 l 1.75
   in series with res_xhigh_po w 5.73 l 0.60, 1604.6 Ohm against the 1602.6 Ohm target, 25 ppm/C of kit box
   drift (34 and 35 ppm/C at res low and high). The unit counts, trim centre (code 17) and trim script did not
   change. ``make trial`` draws one unit from the generator into ``build/trial`` and runs signoff's DRC in both
   decks and LVS on it (``layout/trial/``). ngspice drops the res_xhigh_po body coefficient, so the simulated
   unit drifts near +283 ppm/C; the mix was not proportioned to suit the simulator.

Low level from a resistor target (switch saturation, attempt 1)
   The first low-level reference set the replica's source through a 790 kOhm target. The node moved from 0.82
   to 1.01 V over the corners, past the plan's 1.0 V ceiling for the unit source and cascode at 1.6 V. The
   target became a divider tap held at vref by the loop, so the replica's source sits at one level at every
   corner.

Low level at a flat 0.75 V (switch saturation, attempt 2)
   With the replica's source held at 0.75 V the cascode margin fell to 0.021 V at ff_hot, 1.6 V and 125 C,
   against the 0.02 V row and the 0.05 V held before. The tap moved to 0.694 of the divider, 0.72 V.

Switch saturation and cascode headroom at crossings (switch saturation, attempt 3)
   At 0.72 V the rows ``switch_saturation``, ``unit_source_headroom`` and ``unit_cascode_headroom`` hold at
   every corner, but ``make crossings`` on commit 4263a28 (2026-12-25) finds four crossings outside the corner
   table that miss. Segment 18's on switch has -0.017 V of Vsd above Vdsat at ss, 1.6 V, 125 C and -0.031
   and -0.035 V at ff with res and cap high, 125 C, at 1.6 and 2.0 V; the unit cascodes have -0.0026 V at ff,
   1.6 V, 125 C and 0.0018 V at ff with res and cap high, 1.6 V, 125 C, where the signed-off macro had 0.051 V
   at both. All 19 switches are W 2 L 0.35 in the drawn core and share one low level, so a 16-unit segment's
   switch carries sixteen times the current of segment 18's at the same gate: at ss, 1.6 V, 125 C segment 0's
   node sits at 1.06 V and segment 18's at 0.73 V (``dac_core_op`` there). The replica copies segment 18, so
   the unary cascodes lose what segment 18's switch gains, and no one level holds both: a lower level starves
   the cascodes sooner (attempt 2). A switch sized with its segment's units, at one current density in every
   segment, would put every node at the replica's, and needs a redrawn core. Both misses stay in
   ``signoff/pending`` with their figures. Settling at ss, 1.6 V, 125 C is 37.3 ns, inside the 42 ns goal
   below.

Settling goal at the slow-hot crossing
   The row ``settling_hot`` runs ``settle`` at 125 C at every corner against the 50 ns of the specification.
   Its goal at the slow-hot crossing (ss_cold corner at 125 C) is 42 ns, which leaves 8 ns for the drawn
   output wiring and load that are still schematic. ``signoff sim signoff/nooktrim.toml settle --corner
   ss_cold --at temp=125`` on the merged low level gave 37.31 ns; it gave 45.1 ns before the low level.

OTA window at the passive crossing
   The five-transistor OTA had 0.042 V of window at ss with res and cap low, 1.6 V and -40 C, and 32.5 to
   53 dB of loop gain. It became a current-mirror OTA: an lvt input pair, NMOS diode loads copied 2:1 to a
   pull-down and, through a PMOS mirror, to a cascoded pull-up, so that the gate swings between the pull-down's
   Vdsat and the pull-up cascode's source less its Vdsat, no longer limited by the input pair. The pass and
   copy devices went to W 80 L 4. ``loop`` reads the window from those two devices.

Positive common-mode loop through the OTA tail
   The tail of the first current-mirror OTA followed the pass gate, and its current reached the output through
   the mirrors with the sign that opened the gate further: ``loop`` read a positive loop gain at low frequency.
   Every device on the way up now sits under an lvt cascode with its gate on its mirror node, and the tail is
   a weak lvt device (W 1 L 10) whose current changes little with the gate.

Phase margin with a 1:1 output stage
   With the loads copied 1:1 to the output, the phase margin was 58.5 and 59.8 degrees at codes 0 and 31 at
   ff_hot and -40 C. With the loads copied 2:1 the margin came back; the least margin
   over the crossings is now 62.4 degrees, at ff, 2.0 V, -40 C.

OTA error over the budget line
   Loop gain is 58.9 to 62.3 dB at the crossings (``make crossings`` on commit 4263a28) and 58.9 to 62.3 dB (clean-clone CI run of commit 2a23a11) at the
   corners, over the 51 dB that the plan's 0.3% budget line asks for, but the OTA's offset and finite gain
   together still give 0.32% of OTA error at ff, 2.0 V, 125 C and 0.35% at ff with res and cap high, 2.0 V,
   125 C (``loop`` at those crossings, no mismatch). The budget line is no row, and every full-scale row holds
   with it.

Converter start: node sets along the chain (design review D1, attempt 1)
   The converter decks started gmin stepping from node sets along the whole resistor chain at the intended
   current (``nooktrim.converter_start``). ``make stress`` at ss_cold failed 17 of 100 samples: three
   overflowed in a res_xhigh_po body (``out of range for ^``), the rest landed on false points or left gmin
   stepping for ngspice's transient operating point, which left the output copy unsettled with no error.

Converter start: source stepping (attempts 2 and 3)
   Adaptive source stepping from the node sets overflowed on 8 of 100 ss_cold samples. Fifty fixed source
   steps failed into the transient operating point on 5 of 300 samples with silently wrong currents. Node sets
   do not help gmin stepping, which starts from zero.

Converter start from a supply ramp
   A supply ramp is the start the silicon sees, and it cannot overflow: the first point of a transient is the
   circuit with its supply at 0 V. Every point of the model bench's converter run, the deck that ``make
   stress`` runs, is now the end of a ramp (``nooktrim/converter_start.py``): the supply and every pin tied to
   it rise from 0 in 10 us, and a point counts only where its output reads the same to 1e-5 at a check time
   and at its reading. The run steps the trim pins through all 32 codes in 8 us windows of one ramp at 27 C
   and ramps once at each temperature of the fit. ``loop`` takes a ramp before its operating point and fails
   where the two differ. Three faults of the transient itself were met on the way:

   * With ngspice's default tolerance a steady current wandered by about 1e-4 of itself; at reltol 1e-5 it
     holds to about 1e-6, the operating-point value of sample 520001 to six digits.
   * After a 2 us ramp the trapezoidal rule left the ammeter's current 0.3% off its steady value with every
     node voltage still, as in the converter repairs above; the ramps integrate with Gear.
   * After a trim step the loop rings for about 5 us before it holds to 1e-8 (ss_cold, -40 C), so 3 us
     windows read unsettled points; after the core's all-on step, 1 us windows did.

   A ramp with the drawn core in the deck costs about 16 s a point against 1 s for an operating point. The
   first clean-clone CI run with every core point from ramps, on commit 9227f9b, took 50 minutes on 8 cores,
   far over the 30-minute budget, with 40 core-minutes in inl_model alone. So the decks that hold the drawn
   core, the full-scale benches and the model bench's core run, take operating points from the chain node sets
   first, and a deck on which ngspice fails or a point is false runs again with every point from a ramp (the
   core run from one ramp through its 21 gate states, in 2 us windows). On fs_trimmed tt sample 8 (-40 and 125
   C at 1.6 V) the kit-coefficient check deck overflowed during gmin stepping and was taken again from ramps,
   254.529 uA at the trim point in both decks, so one die (``signoff sim signoff/nooktrim.toml fs_trimmed
   --corner tt``, 2026-12-25). The plain benches' own transients still start from an operating point with the
   chain node sets (``benches/start/``), and an overflow there fails the run.

   ``make stress`` runs the converter deck on 100 mismatch samples at each of tt, ss_cold and ff_hot with seeds
   520001 to 520100. On commit f2be3a3 (``STRESS_JOBS=6``, 2026-12-25, 17.5 minutes on 6 cores) 300 of 300
   passed, with no solver error, fallback or unsettled point, and vres from 0.4940 to 0.5061 V. The run on
   commit 4263a28, before the ramps' step limit went from 0.2 to 1 us, gave the same: 300 of 300, vres 0.4940
   to 0.5061 V.

CI over its budget
   The new rows and ramps took CI past its budget of 30 minutes and 180 core-minutes on 8 cores. With every
   core point from ramps it took 50 minutes (commit 9227f9b). With the core points back on operating points
   and ngspice's KLU solver in both configurations (``[spice] options = "klu"``: the dnl_mid levels of Sparse
   1.3 to seven digits in 27% less time, settle 40% faster) it took 29.8 and then 30.4 minutes (commits
   4a351a1 and cbacfc7), 148 and 158 core-minutes. signoff gives each of the three planted faults an equal
   share of its jobs, so the half-binary fault's 30 inl runs ran two at a time, 10.5 minutes of it. With 16
   jobs they ran five at a time and the fault check took 300 s, but the spec check slowed to 1,319 s and the
   CPU time rose to 191 core-minutes (commit edaef86). ``make check`` now runs signoff with 10 jobs, and the
   project's rows with the longest runs, settle at 125 C first, come first among the project's rows, since
   signoff starts the runs in the order of the rows and those settle runs had ended the spec check. The
   clean-clone CI run of commit 2a23a11 then took 23.2 minutes and 146 core-minutes: spec check 877 s, fault
   check 388 s.

Crossing runs
-------------

``make crossings`` runs each block's shortest bench once at every crossing, one run at a time and without
mismatch, and writes ``build/crossings/table.md``. Supply and temperature crossings use the corners of
``signoff/nooktrim.toml`` with ``--at``. The passive crossings use ``crossings/nooktrim_crossings.toml``,
which lists the same cells and benches with two corners of its own, ss with res and cap low at -40 C and ff
with res and cap high at 125 C. It holds no rows and lies outside ``signoff/``, so CI never runs it. The
script judges each figure against the rows of ``signoff/nooktrim.toml`` and its limits, which hold at every
supply and temperature, and counts any non-zero error count that a bench prints as a miss. It exits non-zero
when a run fails or misses.

The table below is from ``make crossings`` on commit 4263a28 (2026-12-25), on the current-mirror OTA, the
new composite unit, the switch low level and the extracted, shielded core, 73 runs. Its two dac_core_op runs
at ss and ff, 1.6 V, 125 C were run again on commit f2be3a3 with ``python3 scripts/crossings.py --reuse``,
after the script learned to read the figures of a run whose rows signoff printed as missed, and gave the same
figures. Every run completed. Four runs miss, all dac_core_op and all at 125 C: the switch saturation of
segment 18 at ss, 1.6 V (-0.017 V) and at ff with res and cap high, 1.6 and 2.0 V (-0.031 and -0.035 V), and
the unit cascode headroom at ff, 1.6 V (-0.0026 V) and at ff with res and cap high, 1.6 V (0.0018 V); their
cause is under "Margins before drawing", and ``signoff/pending`` holds them. The OTA window holds 0.230 V at
ss with res and cap low, 1.6 V, -40 C, where it missed before, and at least 0.230 V at every crossing, with
58.9 to 62.3 dB of loop gain and at least 62.4 degrees of phase margin. ``settle`` runs at the slow-hot
crossing alone, where the load is slowest: 37.3 ns against the 42 ns goal.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Result
     - Figures
   * - slow cold, 1.6 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49871, iout_ua 14.336, i_res_ua 14.339, margin_low_v 0.269, margin_high_v 0.82015, leg_na 2.145e-08, r_kohm 34.779, budget_ua 30.379, converter_ua 31.99, iin_v 0.92331, pass_margin_v 0.23586, passcasc_margin_v 0.62312, copy_margin_v 0.22907, copycasc_margin_v 0.20059, copy_headroom_v 0.20059
   * - slow cold, 1.6 V, -40 C
     - loop
     - ran
     - vres 0.49878, ota_error_0_pct 0.2447, margin_low_0_v 0.28323, margin_high_0_v 0.807, vres_31 0.49864, ota_error_31_pct 0.2722, margin_low_31_v 0.2537, margin_high_31_v 0.83433, window_margin_v 0.2537, ota_error_pct 0.2722, phase_margin_0_deg 66.203, phase_margin_closed_0_deg 66.005, ugf_0_mhz 0.5803, loop_gain_0_db 63.74, loop_gain_closed_0_db 61.388, phase_margin_31_deg 69.704, phase_margin_closed_31_deg 69.321, ugf_31_mhz 0.5362, loop_gain_31_db 62.337, loop_gain_closed_31_db 59.932, phase_margin_deg 66.203, phase_margin_closed_deg 66.005, loop_gain_db 62.337
   * - slow cold, 1.6 V, -40 C
     - startup
     - ran
     - vres 0.49871, leg_a 2.145e-17, entry_s 1.0403e-05, entry_outp_s 1.2313e-05, t_start_us 10.403, t_outp_us 12.313, final_ua 14.336, final_outp_ua 228.38, leg_na 2.145e-08
   * - slow cold, 1.6 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 228.27, trim_code 25, vres 0.49867, vbp_early 0.67719, vbp_late 0.67719, vbp_drift_mv 0, iload_ua 254.09, ioff_na 0.020828, vout_p 0.55908, iref_v 0.95559, vbp_v 0.67719, vbc_v 0.54975, source_first 0.08769, cascode_first 0.29705, source_last 0.091403, cascode_last 0.53979, source_reference 0.09187, cascode_reference 0.5724, segment_first_v 0.95465, segment_last_v 0.71005, vlow_v 0.11696, gate_first_v 0.11698, gate_off_v 1.6, target_v 0.72017, switch_first 0.15122, switch_last 0.067509, margin_source_v 0.08769, margin_cascode_v 0.29705, margin_switch_v 0.067509
   * - slow cold, 1.6 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0074e-07, tclk_clear 4e-07, tx_clear 4.0069e-07, t_delay_ns 0.73789, vx_set 0.30593, vx_clear 0.30647, v_cross 0.30647, swp_off 1.6, swn_on 0.3, swp_on 0.3, swn_off 1.6, swing_v 1.3, level_errors 0, kick_mv 130.98, both_off_ns 0, seg_rest 1.1234, seg_rise_mv 4.8999, hold_droop_mv 3.9604e-05, idd_ua 0.17049, low_charge_fc 8.4017
   * - slow cold, 1.6 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.4546, drivers_idd_ua 3.0177, decoder_errors 0, decoder_checks 304
   * - slow cold, 1.6 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.50251, level_001_c127 -0.0019574, level_002_c128 0.0019573, level_003_c255 0.50246, level_004_c000 -0.50249, vres 0.49871, zero_shift_lsb 0.00447, dnl_lsb 0.00668, lsb_mv 3.9411
   * - slow cold, 1.6 V, -40 C
     - reference_loop
     - ran
     - vres 0.49871, gate_off_v 1.6, target_v 0.72017, amplifier_output_v 0.68494, vlow 0.13423, phase_margin_deg 77.72, loop_gain_db 66.421, ugf_mhz 0.085198, phase_margin_closed_deg 77.891, ugf_closed_mhz 0.08497, loop_gain_closed_db 67.062, reference_gain 0.99956
   * - slow hot, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50022, iout_ua 13.714, i_res_ua 13.718, margin_low_v 0.48507, margin_high_v 0.54481, leg_na 0.0037145, r_kohm 36.465, budget_ua 28.64, converter_ua 30.025, iin_v 0.85019, pass_margin_v 0.16971, passcasc_margin_v 0.5906, copy_margin_v 0.16412, copycasc_margin_v 0.24234, copy_headroom_v 0.16412
   * - slow hot, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.50031, ota_error_0_pct 0.0616, margin_low_0_v 0.50549, margin_high_0_v 0.5271, vres_31 0.50012, ota_error_31_pct 0.0238, margin_low_31_v 0.46335, margin_high_31_v 0.56367, window_margin_v 0.46335, ota_error_pct 0.0616, phase_margin_0_deg 72.144, phase_margin_closed_0_deg 72.128, ugf_0_mhz 0.2344, loop_gain_0_db 60.635, loop_gain_closed_0_db 61.116, phase_margin_31_deg 74.403, phase_margin_closed_31_deg 74.325, ugf_31_mhz 0.2282, loop_gain_31_db 59.854, loop_gain_closed_31_db 60.323, phase_margin_deg 72.144, phase_margin_closed_deg 72.128, loop_gain_db 59.854
   * - slow hot, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.50022, leg_a 3.7145e-12, entry_s 1.0734e-05, entry_outp_s 1.2071e-05, t_start_us 10.734, t_outp_us 12.071, final_ua 13.714, final_outp_ua 218.77, leg_na 0.0037145
   * - slow hot, 1.6 V, 125 C
     - dac_core_op
     - ran; misses switch_saturation (-0.016739 against at least 0.05)
     - untrimmed_ua 218.5, trim_code 28, vres 0.50014, vbp_early 0.88626, vbp_late 0.88626, vbp_drift_mv 0, iload_ua 253.67, ioff_na 0.11831, vout_p 0.60565, iref_v 0.90121, vbp_v 0.88626, vbc_v 0.71095, source_first 0.090936, cascode_first 0.051242, source_last 0.099864, cascode_last 0.37177, source_reference 0.097256, cascode_reference 0.21876, segment_first_v 1.0567, segment_last_v 0.73199, vlow_v 0.4248, gate_first_v 0.42478, gate_off_v 1.6, target_v 0.7197, switch_first 0.073002, switch_last -0.016739, margin_source_v 0.090936, margin_cascode_v 0.051242, margin_switch_v -0.016739
   * - slow hot, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0055e-07, tclk_clear 4e-07, tx_clear 4.0046e-07, t_delay_ns 0.55309, vx_set 0.31268, vx_clear 0.31218, v_cross 0.31268, swp_off 1.6, swn_on 0.3, swp_on 0.3, swn_off 1.6, swing_v 1.3, level_errors 0, kick_mv 98.899, both_off_ns 0, seg_rest 0.95648, seg_rise_mv 1.4346, hold_droop_mv 3.2667e-06, idd_ua 0.20456, low_charge_fc 9.3795
   * - slow hot, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.9385, drivers_idd_ua 3.7246, decoder_errors 0, decoder_checks 304
   * - slow hot, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52232, level_001_c127 -0.0020382, level_002_c128 0.0020379, level_003_c255 0.52216, level_004_c000 -0.52224, vres 0.50022, zero_shift_lsb 0.01865, dnl_lsb 0.00484, lsb_mv 4.096
   * - slow hot, 1.6 V, 125 C
     - reference_loop
     - ran
     - vres 0.50022, gate_off_v 1.6, target_v 0.71974, amplifier_output_v 0.56328, vlow 0.45295, phase_margin_deg 76.381, loop_gain_db 72.805, ugf_mhz 0.063363, phase_margin_closed_deg 76.487, ugf_closed_mhz 0.063242, loop_gain_closed_db 64.451, reference_gain 1.0006
   * - slow hot, 1.6 V, 125 C
     - settle
     - ran
     - level_000_c000 -0.52167, level_001_c000 -0.52167, level_002_c255 0.52175, level_003_c255 0.52175, level_004_c255 0.52175, level_005_c000 -0.52183, level_006_c000 -0.52182, level_007_c000 -0.52181, vres 0.50022, t_rise_ns 37.275, t_fall_ns 37.158, t_settle_ns 37.275, vlow_bump_mv 21.107
   * - fast hot, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50018, iout_ua 17.9, i_res_ua 17.903, margin_low_v 0.46733, margin_high_v 0.40786, leg_na 0.010352, r_kohm 27.939, budget_ua 37.749, converter_ua 39.572, iin_v 0.84279, pass_margin_v 0.27522, passcasc_margin_v 0.42863, copy_margin_v 0.26637, copycasc_margin_v 0.088302, copy_headroom_v 0.088302
   * - fast hot, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.50028, ota_error_0_pct 0.0555, margin_low_0_v 0.48939, margin_high_0_v 0.38901, vres_31 0.50008, ota_error_31_pct 0.0161, margin_low_31_v 0.44375, margin_high_31_v 0.42806, window_margin_v 0.38901, ota_error_pct 0.0555, phase_margin_0_deg 70.815, phase_margin_closed_0_deg 70.845, ugf_0_mhz 0.3718, loop_gain_0_db 60.36, loop_gain_closed_0_db 60.759, phase_margin_31_deg 73.511, phase_margin_closed_31_deg 73.451, ugf_31_mhz 0.3523, loop_gain_31_db 59.363, loop_gain_closed_31_db 59.727, phase_margin_deg 70.815, phase_margin_closed_deg 70.845, loop_gain_db 59.363
   * - fast hot, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.50018, leg_a 1.0352e-11, entry_s 9.3088e-06, entry_outp_s 1.1979e-05, t_start_us 9.3088, t_outp_us 11.979, final_ua 17.9, final_outp_ua 285.81, leg_na 0.010352
   * - fast hot, 1.6 V, 125 C
     - dac_core_op
     - ran; misses unit_cascode_headroom (-0.0025685 against at least 0.02)
     - untrimmed_ua 284.75, trim_code 8, vres 0.50024, vbp_early 1.0261, vbp_late 1.0261, vbp_drift_mv 0, iload_ua 256.11, ioff_na 4.6273, vout_p 0.46417, iref_v 0.80933, vbp_v 1.0261, vbc_v 0.85436, source_first 0.079008, cascode_first -0.0025685, source_last 0.094802, cascode_last 0.34744, source_reference 0.086187, cascode_reference 0.050907, segment_first_v 1.0825, segment_last_v 0.72591, vlow_v 0.66682, gate_first_v 0.66678, gate_off_v 1.6, target_v 0.71907, switch_first 0.23037, switch_last 0.12976, margin_source_v 0.079008, margin_cascode_v -0.0025685, margin_switch_v 0.12976
   * - fast hot, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0037e-07, tclk_clear 4e-07, tx_clear 4.003e-07, t_delay_ns 0.36547, vx_set 0.35446, vx_clear 0.3342, v_cross 0.35446, swp_off 1.6, swn_on 0.3, swp_on 0.3, swn_off 1.6, swing_v 1.3, level_errors 0, kick_mv 83.344, both_off_ns 0, seg_rest 0.84023, seg_rise_mv 1.2536, hold_droop_mv 1.7232e-05, idd_ua 0.34732, low_charge_fc 9.6565
   * - fast hot, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.1676, drivers_idd_ua 6.5624, decoder_errors 0, decoder_checks 304
   * - fast hot, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.518, level_001_c127 -0.0020236, level_002_c128 0.0020232, level_003_c255 0.51782, level_004_c000 -0.51792, vres 0.50018, zero_shift_lsb 0.01905, dnl_lsb 0.00376, lsb_mv 4.062
   * - fast hot, 1.6 V, 125 C
     - reference_loop
     - ran
     - vres 0.50018, gate_off_v 1.6, target_v 0.71897, amplifier_output_v 0.5417, vlow 0.64432, phase_margin_deg 78.576, loop_gain_db 64.982, ugf_mhz 0.086887, phase_margin_closed_deg 78.252, ugf_closed_mhz 0.087168, loop_gain_closed_db 42.604, reference_gain 1.0075
   * - fast hot, 2.0 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50151, iout_ua 17.957, i_res_ua 17.958, margin_low_v 0.86655, margin_high_v 0.40714, leg_na 0.012779, r_kohm 27.926, budget_ua 37.918, converter_ua 39.981, iin_v 0.84384, pass_margin_v 0.28121, passcasc_margin_v 0.82486, copy_margin_v 0.27658, copycasc_margin_v 0.48375, copy_headroom_v 0.27658
   * - fast hot, 2.0 V, 125 C
     - loop
     - ran
     - vres 0.50161, ota_error_0_pct 0.3225, margin_low_0_v 0.88881, margin_high_0_v 0.38835, vres_31 0.5014, ota_error_31_pct 0.2802, margin_low_31_v 0.84276, margin_high_31_v 0.42722, window_margin_v 0.38835, ota_error_pct 0.3225, phase_margin_0_deg 70.256, phase_margin_closed_0_deg 70.352, ugf_0_mhz 0.3922, loop_gain_0_db 59.745, loop_gain_closed_0_db 60.479, phase_margin_31_deg 72.938, phase_margin_closed_31_deg 72.979, ugf_31_mhz 0.375, loop_gain_31_db 58.852, loop_gain_closed_31_db 59.435, phase_margin_deg 70.256, phase_margin_closed_deg 70.352, loop_gain_db 58.852
   * - fast hot, 2.0 V, 125 C
     - startup
     - ran
     - vres 0.50151, leg_a 1.2779e-11, entry_s 7.8881e-06, entry_outp_s 1.0683e-05, t_start_us 7.8881, t_outp_us 10.683, final_ua 17.957, final_outp_ua 287.05, leg_na 0.012779
   * - fast hot, 2.0 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 286.83, trim_code 7, vres 0.50157, vbp_early 1.4276, vbp_late 1.4276, vbp_drift_mv 0, iload_ua 254.81, ioff_na 0.081428, vout_p 0.46182, iref_v 0.80684, vbp_v 1.4276, vbc_v 1.2564, source_first 0.095338, cascode_first 0.39193, source_last 0.10024, cascode_last 0.74589, source_reference 0.08604, cascode_reference 0.050921, segment_first_v 1.0826, segment_last_v 0.72635, vlow_v 0.66833, gate_first_v 0.6683, gate_off_v 2, target_v 0.71908, switch_first 0.23385, switch_last 0.13317, margin_source_v 0.08604, margin_cascode_v 0.050921, margin_switch_v 0.13317
   * - fast hot, 2.0 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0027e-07, tclk_clear 4e-07, tx_clear 4.0022e-07, t_delay_ns 0.26728, vx_set 0.38837, vx_clear 0.37592, v_cross 0.38837, swp_off 2, swn_on 0.3, swp_on 0.3, swn_off 2, swing_v 1.7, level_errors 0, kick_mv 56.476, both_off_ns 0, seg_rest 0.84023, seg_rise_mv 5.9335, hold_droop_mv 2.9332e-05, idd_ua 0.63864, low_charge_fc 12.748
   * - fast hot, 2.0 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 10.26, drivers_idd_ua 12.297, decoder_errors 0, decoder_checks 304
   * - fast hot, 2.0 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52024, level_001_c127 -0.0020334, level_002_c128 0.002033, level_003_c255 0.52007, level_004_c000 -0.52017, vres 0.50151, zero_shift_lsb 0.01782, dnl_lsb 0.00324, lsb_mv 4.0797
   * - fast hot, 2.0 V, 125 C
     - reference_loop
     - ran
     - vres 0.50151, gate_off_v 2, target_v 0.71896, amplifier_output_v 0.54224, vlow 0.64342, phase_margin_deg 78.662, loop_gain_db 65.067, ugf_mhz 0.087327, phase_margin_closed_deg 78.338, ugf_closed_mhz 0.08761, loop_gain_closed_db 42.572, reference_gain 1.0075
   * - fast cold, 2.0 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.50038, iout_ua 18.785, i_res_ua 18.786, margin_low_v 0.65646, margin_high_v 0.6779, leg_na 1.6324e-07, r_kohm 26.635, budget_ua 40.986, converter_ua 43.398, iin_v 0.9105, pass_margin_v 0.35382, passcasc_margin_v 0.86019, copy_margin_v 0.34828, copycasc_margin_v 0.45149, copy_headroom_v 0.34828
   * - fast cold, 2.0 V, -40 C
     - loop
     - ran
     - vres 0.50045, ota_error_0_pct 0.0891, margin_low_0_v 0.67253, margin_high_0_v 0.66388, vres_31 0.5003, ota_error_31_pct 0.06, margin_low_31_v 0.63904, margin_high_31_v 0.69309, window_margin_v 0.63904, ota_error_pct 0.0891, phase_margin_0_deg 62.363, phase_margin_closed_0_deg 62.66, ugf_0_mhz 1.1022, loop_gain_0_db 63.184, loop_gain_closed_0_db 64.036, phase_margin_31_deg 66.642, phase_margin_closed_31_deg 66.787, ugf_31_mhz 1.0172, loop_gain_31_db 62.022, loop_gain_closed_31_db 62.558, phase_margin_deg 62.363, phase_margin_closed_deg 62.66, loop_gain_db 62.022
   * - fast cold, 2.0 V, -40 C
     - startup
     - ran
     - vres 0.50038, leg_a 1.6324e-16, entry_s 7.9534e-06, entry_outp_s 1.0266e-05, t_start_us 7.9534, t_outp_us 10.266, final_ua 18.785, final_outp_ua 299.84, leg_na 1.6324e-07
   * - fast cold, 2.0 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 299.65, trim_code 3, vres 0.50043, vbp_early 1.2195, vbp_late 1.2195, vbp_drift_mv 0, iload_ua 254.42, ioff_na 0.013755, vout_p 0.42507, iref_v 0.86564, vbp_v 1.2195, vbc_v 1.0931, source_first 0.092054, cascode_first 0.63374, source_last 0.095592, cascode_last 0.89939, source_reference 0.088728, cascode_reference 0.40038, segment_first_v 0.98462, segment_last_v 0.7173, vlow_v 0.3623, gate_first_v 0.36228, gate_off_v 2, target_v 0.72011, switch_first 0.30283, switch_last 0.21197, margin_source_v 0.088728, margin_cascode_v 0.40038, margin_switch_v 0.21197
   * - fast cold, 2.0 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0029e-07, tclk_clear 4e-07, tx_clear 4.0027e-07, t_delay_ns 0.28945, vx_set 0.4085, vx_clear 0.29265, v_cross 0.4085, swp_off 2, swn_on 0.3, swp_on 0.3, swn_off 2, swing_v 1.7, level_errors 0, kick_mv 147.09, both_off_ns 0, seg_rest 0.95178, seg_rise_mv 9.4568, hold_droop_mv 1.2289e-05, idd_ua 0.30305, low_charge_fc 11.406
   * - fast cold, 2.0 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.9061, drivers_idd_ua 5.5596, decoder_errors 0, decoder_checks 304
   * - fast cold, 2.0 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.50095, level_001_c127 -0.0019553, level_002_c128 0.0019552, level_003_c255 0.50088, level_004_c000 -0.50093, vres 0.50038, zero_shift_lsb 0.00634, dnl_lsb 0.00466, lsb_mv 3.9288
   * - fast cold, 2.0 V, -40 C
     - reference_loop
     - ran
     - vres 0.50038, gate_off_v 2, target_v 0.72009, amplifier_output_v 0.65764, vlow 0.33335, phase_margin_deg 78.876, loop_gain_db 72.22, ugf_mhz 0.12223, phase_margin_closed_deg 79.115, ugf_closed_mhz 0.12177, loop_gain_closed_db 73.398, reference_gain 0.99979
   * - ss, res and cap low, 1.6 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49861, iout_ua 18.936, i_res_ua 18.941, margin_low_v 0.24692, margin_high_v 0.84061, leg_na 2.103e-08, r_kohm 26.325, budget_ua 39.674, converter_ua 41.689, iin_v 0.93807, pass_margin_v 0.21164, passcasc_margin_v 0.6165, copy_margin_v 0.2044, copycasc_margin_v 0.17905, copy_headroom_v 0.17905
   * - ss, res and cap low, 1.6 V, -40 C
     - loop
     - ran
     - vres 0.49868, ota_error_0_pct 0.2638, margin_low_0_v 0.26262, margin_high_0_v 0.82606, vres_31 0.49853, ota_error_31_pct 0.2949, margin_low_31_v 0.22991, margin_high_31_v 0.8564, window_margin_v 0.22991, ota_error_pct 0.2949, phase_margin_0_deg 65.617, phase_margin_closed_0_deg 65.363, ugf_0_mhz 0.6325, loop_gain_0_db 62.778, loop_gain_closed_0_db 60.376, phase_margin_31_deg 69.366, phase_margin_closed_31_deg 68.914, ugf_31_mhz 0.5772, loop_gain_31_db 61.089, loop_gain_closed_31_db 58.727, phase_margin_deg 65.617, phase_margin_closed_deg 65.363, loop_gain_db 61.089
   * - ss, res and cap low, 1.6 V, -40 C
     - startup
     - ran
     - vres 0.49861, leg_a 2.103e-17, entry_s 1.0321e-05, entry_outp_s 1.194e-05, t_start_us 10.321, t_outp_us 11.94, final_ua 18.936, final_outp_ua 301.59, leg_na 2.103e-08
   * - ss, res and cap low, 1.6 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 301.49, trim_code 3, vres 0.49867, vbp_early 0.67622, vbp_late 0.67622, vbp_drift_mv 0, iload_ua 256.13, ioff_na 0.021115, vout_p 0.42326, iref_v 0.89388, vbp_v 0.67622, vbc_v 0.5483, source_first 0.087673, cascode_first 0.2853, source_last 0.09148, cascode_last 0.53286, source_reference 0.092046, cascode_reference 0.57237, segment_first_v 0.96548, segment_last_v 0.71602, vlow_v 0.14322, gate_first_v 0.14323, gate_off_v 1.6, target_v 0.72016, switch_first 0.30859, switch_last 0.21925, margin_source_v 0.087673, margin_cascode_v 0.2853, margin_switch_v 0.21925
   * - ss, res and cap low, 1.6 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0074e-07, tclk_clear 4e-07, tx_clear 4.0069e-07, t_delay_ns 0.73789, vx_set 0.30593, vx_clear 0.30647, v_cross 0.30647, swp_off 1.6, swn_on 0.3, swp_on 0.3, swn_off 1.6, swing_v 1.3, level_errors 0, kick_mv 130.98, both_off_ns 0, seg_rest 1.1234, seg_rise_mv 4.8999, hold_droop_mv 3.9604e-05, idd_ua 0.17049, low_charge_fc 8.4017
   * - ss, res and cap low, 1.6 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.4546, drivers_idd_ua 3.0177, decoder_errors 0, decoder_checks 304
   * - ss, res and cap low, 1.6 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.49839, level_001_c127 -0.0019421, level_002_c128 0.0019421, level_003_c255 0.49836, level_004_c000 -0.49838, vres 0.49861, zero_shift_lsb 0.00266, dnl_lsb 0.00629, lsb_mv 3.9088
   * - ss, res and cap low, 1.6 V, -40 C
     - reference_loop
     - ran
     - vres 0.49861, gate_off_v 1.6, target_v 0.72016, amplifier_output_v 0.69747, vlow 0.11235, phase_margin_deg 79.092, loop_gain_db 62.23, ugf_mhz 0.12075, phase_margin_closed_deg 79.293, ugf_closed_mhz 0.12039, loop_gain_closed_db 63.188, reference_gain 0.99931
   * - ss, res and cap low, 2.0 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.50027, iout_ua 19.009, i_res_ua 19.013, margin_low_v 0.64384, margin_high_v 0.8389, leg_na 2.7603e-08, r_kohm 26.312, budget_ua 40.171, converter_ua 42.469, iin_v 0.9392, pass_margin_v 0.21736, passcasc_margin_v 1.0124, copy_margin_v 0.21165, copycasc_margin_v 0.57507, copy_headroom_v 0.21165
   * - ss, res and cap low, 2.0 V, -40 C
     - loop
     - ran
     - vres 0.50034, ota_error_0_pct 0.0686, margin_low_0_v 0.65991, margin_high_0_v 0.8245, vres_31 0.50019, ota_error_31_pct 0.0386, margin_low_31_v 0.62643, margin_high_31_v 0.85451, window_margin_v 0.62643, ota_error_pct 0.0686, phase_margin_0_deg 63.486, phase_margin_closed_0_deg 63.545, ugf_0_mhz 0.7659, loop_gain_0_db 62.819, loop_gain_closed_0_db 63.319, phase_margin_31_deg 67.366, phase_margin_closed_31_deg 67.361, ugf_31_mhz 0.7172, loop_gain_31_db 61.777, loop_gain_closed_31_db 62.061, phase_margin_deg 63.486, phase_margin_closed_deg 63.545, loop_gain_db 61.777
   * - ss, res and cap low, 2.0 V, -40 C
     - startup
     - ran
     - vres 0.50027, leg_a 2.7603e-17, entry_s 8.5897e-06, entry_outp_s 1.006e-05, t_start_us 8.5897, t_outp_us 10.06, final_ua 19.009, final_outp_ua 303.19, leg_na 2.7603e-08
   * - ss, res and cap low, 2.0 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 303.11, trim_code 2, vres 0.50033, vbp_early 1.077, vbp_late 1.077, vbp_drift_mv 0, iload_ua 254.73, ioff_na 0.014679, vout_p 0.42095, iref_v 0.89204, vbp_v 1.077, vbc_v 0.94954, source_first 0.093447, cascode_first 0.68314, source_last 0.096779, cascode_last 0.93041, source_reference 0.091891, cascode_reference 0.5724, segment_first_v 0.9655, segment_last_v 0.71645, vlow_v 0.14432, gate_first_v 0.14431, gate_off_v 2, target_v 0.72015, switch_first 0.31165, switch_last 0.22229, margin_source_v 0.091891, margin_cascode_v 0.5724, margin_switch_v 0.22229
   * - ss, res and cap low, 2.0 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0042e-07, tclk_clear 4e-07, tx_clear 4.0037e-07, t_delay_ns 0.41935, vx_set 0.28825, vx_clear 0.2512, v_cross 0.28825, swp_off 2, swn_on 0.3, swp_on 0.3, swn_off 2, swing_v 1.7, level_errors 0, kick_mv 152.05, both_off_ns 0, seg_rest 1.1234, seg_rise_mv 8.9481, hold_droop_mv 2.4342e-05, idd_ua 0.23666, low_charge_fc 11.759
   * - ss, res and cap low, 2.0 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 5.8463, drivers_idd_ua 4.1182, decoder_errors 0, decoder_checks 304
   * - ss, res and cap low, 2.0 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.50103, level_001_c127 -0.0019546, level_002_c128 0.0019545, level_003_c255 0.501, level_004_c000 -0.50102, vres 0.50027, zero_shift_lsb 0.00257, dnl_lsb 0.00519, lsb_mv 3.9295
   * - ss, res and cap low, 2.0 V, -40 C
     - reference_loop
     - ran
     - vres 0.50027, gate_off_v 2, target_v 0.72015, amplifier_output_v 0.69773, vlow 0.11137, phase_margin_deg 79.01, loop_gain_db 62.031, ugf_mhz 0.12229, phase_margin_closed_deg 79.219, ugf_closed_mhz 0.12189, loop_gain_closed_db 62.015, reference_gain 0.99921
   * - ff, res and cap high, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50032, iout_ua 13.546, i_res_ua 13.548, margin_low_v 0.4986, margin_high_v 0.38115, leg_na 0.010611, r_kohm 36.93, budget_ua 28.899, converter_ua 30.355, iin_v 0.8213, pass_margin_v 0.30696, passcasc_margin_v 0.43931, copy_margin_v 0.29975, copycasc_margin_v 0.12036, copy_headroom_v 0.12036
   * - ff, res and cap high, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.50041, ota_error_0_pct 0.0815, margin_low_0_v 0.51897, margin_high_0_v 0.36377, vres_31 0.50022, ota_error_31_pct 0.0448, margin_low_31_v 0.47698, margin_high_31_v 0.39962, window_margin_v 0.36377, ota_error_pct 0.0815, phase_margin_0_deg 71.827, phase_margin_closed_0_deg 71.902, ugf_0_mhz 0.3275, loop_gain_0_db 60.933, loop_gain_closed_0_db 61.355, phase_margin_31_deg 74.181, phase_margin_closed_31_deg 74.164, ugf_31_mhz 0.315, loop_gain_31_db 60.101, loop_gain_closed_31_db 60.491, phase_margin_deg 71.827, phase_margin_closed_deg 71.902, loop_gain_db 60.101
   * - ff, res and cap high, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.50032, leg_a 1.0611e-11, entry_s 9.5189e-06, entry_outp_s 1.2575e-05, t_start_us 9.5189, t_outp_us 12.575, final_ua 13.546, final_outp_ua 216.39, leg_na 0.010611
   * - ff, res and cap high, 1.6 V, 125 C
     - dac_core_op
     - ran; misses unit_cascode_headroom (0.0017854 against at least 0.02); misses switch_saturation (-0.030803 against at least 0.05)
     - untrimmed_ua 216, trim_code 29, vres 0.50024, vbp_early 1.0274, vbp_late 1.0274, vbp_drift_mv 0, iload_ua 254.39, ioff_na 4.3454, vout_p 0.61404, iref_v 0.87815, vbp_v 1.0274, vbc_v 0.8561, source_first 0.079758, cascode_first 0.0017854, source_last 0.094538, cascode_last 0.33699, source_reference 0.086083, cascode_reference 0.050892, segment_first_v 1.0791, segment_last_v 0.73769, vlow_v 0.64201, gate_first_v 0.64196, gate_off_v 1.6, target_v 0.71908, switch_first 0.06137, switch_last -0.030803, margin_source_v 0.079758, margin_cascode_v 0.0017854, margin_switch_v -0.030803
   * - ff, res and cap high, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0037e-07, tclk_clear 4e-07, tx_clear 4.003e-07, t_delay_ns 0.36547, vx_set 0.35446, vx_clear 0.3342, v_cross 0.35446, swp_off 1.6, swn_on 0.3, swp_on 0.3, swn_off 1.6, swing_v 1.3, level_errors 0, kick_mv 83.344, both_off_ns 0, seg_rest 0.84023, seg_rise_mv 1.2536, hold_droop_mv 1.7232e-05, idd_ua 0.34732, low_charge_fc 9.6565
   * - ff, res and cap high, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.1676, drivers_idd_ua 6.5624, decoder_errors 0, decoder_checks 304
   * - ff, res and cap high, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52233, level_001_c127 -0.0020412, level_002_c128 0.0020407, level_003_c255 0.52209, level_004_c000 -0.52221, vres 0.50032, zero_shift_lsb 0.0302, dnl_lsb 0.00339, lsb_mv 4.0958
   * - ff, res and cap high, 1.6 V, 125 C
     - reference_loop
     - ran
     - vres 0.50032, gate_off_v 1.6, target_v 0.71921, amplifier_output_v 0.52529, vlow 0.67228, phase_margin_deg 77.655, loop_gain_db 65.888, ugf_mhz 0.058926, phase_margin_closed_deg 77.422, ugf_closed_mhz 0.05905, loop_gain_closed_db 45.129, reference_gain 1.0056
   * - ff, res and cap high, 2.0 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50166, iout_ua 13.588, i_res_ua 13.589, margin_low_v 0.89802, margin_high_v 0.38057, leg_na 0.013392, r_kohm 36.917, budget_ua 29.024, converter_ua 30.718, iin_v 0.82229, pass_margin_v 0.31305, passcasc_margin_v 0.83537, copy_margin_v 0.30871, copycasc_margin_v 0.51599, copy_headroom_v 0.30871
   * - ff, res and cap high, 2.0 V, 125 C
     - loop
     - ran
     - vres 0.50175, ota_error_0_pct 0.3505, margin_low_0_v 0.91853, margin_high_0_v 0.36324, vres_31 0.50155, ota_error_31_pct 0.3108, margin_low_31_v 0.87625, margin_high_31_v 0.39896, window_margin_v 0.36324, ota_error_pct 0.3505, phase_margin_0_deg 71.346, phase_margin_closed_0_deg 71.474, ugf_0_mhz 0.3442, loop_gain_0_db 60.268, loop_gain_closed_0_db 61.107, phase_margin_31_deg 73.691, phase_margin_closed_31_deg 73.759, ugf_31_mhz 0.3332, loop_gain_31_db 59.509, loop_gain_closed_31_db 60.201, phase_margin_deg 71.346, phase_margin_closed_deg 71.474, loop_gain_db 59.509
   * - ff, res and cap high, 2.0 V, 125 C
     - startup
     - ran
     - vres 0.50166, leg_a 1.3392e-11, entry_s 8.2511e-06, entry_outp_s 1.1006e-05, t_start_us 8.2511, t_outp_us 11.006, final_ua 13.588, final_outp_ua 217.31, leg_na 0.013392
   * - ff, res and cap high, 2.0 V, 125 C
     - dac_core_op
     - ran; misses switch_saturation (-0.03468 against at least 0.05)
     - untrimmed_ua 217.12, trim_code 29, vres 0.50157, vbp_early 1.4268, vbp_late 1.4268, vbp_drift_mv 0, iload_ua 255.95, ioff_na 0.081426, vout_p 0.61782, iref_v 0.87939, vbp_v 1.4268, vbc_v 1.2552, source_first 0.095476, cascode_first 0.39329, source_last 0.10018, cascode_last 0.73267, source_reference 0.086156, cascode_reference 0.050879, segment_first_v 1.0803, segment_last_v 0.7388, vlow_v 0.64122, gate_first_v 0.64119, gate_off_v 2, target_v 0.71908, switch_first 0.057375, switch_last -0.03468, margin_source_v 0.086156, margin_cascode_v 0.050879, margin_switch_v -0.03468
   * - ff, res and cap high, 2.0 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0027e-07, tclk_clear 4e-07, tx_clear 4.0022e-07, t_delay_ns 0.26728, vx_set 0.38837, vx_clear 0.37592, v_cross 0.38837, swp_off 2, swn_on 0.3, swp_on 0.3, swn_off 2, swing_v 1.7, level_errors 0, kick_mv 56.476, both_off_ns 0, seg_rest 0.84023, seg_rise_mv 5.9335, hold_droop_mv 2.9332e-05, idd_ua 0.63864, low_charge_fc 12.748
   * - ff, res and cap high, 2.0 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 10.26, drivers_idd_ua 12.297, decoder_errors 0, decoder_checks 304
   * - ff, res and cap high, 2.0 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52454, level_001_c127 -0.0020508, level_002_c128 0.0020504, level_003_c255 0.52432, level_004_c000 -0.52443, vres 0.50166, zero_shift_lsb 0.0283, dnl_lsb 0.00293, lsb_mv 4.1132
   * - ff, res and cap high, 2.0 V, 125 C
     - reference_loop
     - ran
     - vres 0.50166, gate_off_v 2, target_v 0.71922, amplifier_output_v 0.52591, vlow 0.67148, phase_margin_deg 77.711, loop_gain_db 66, ugf_mhz 0.059245, phase_margin_closed_deg 77.479, ugf_closed_mhz 0.059367, loop_gain_closed_db 45.136, reference_gain 1.0056
