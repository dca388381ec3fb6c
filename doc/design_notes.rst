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
   A five-transistor OTA loses gain near either output limit, so loop gain is only 34 to 43 dB at the corners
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
   startup row rather than voiding the run.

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

Switch saturation at the slow-hot crossing (switch saturation, attempt 3)
   At 0.72 V the row ``switch_saturation`` holds at every corner, but at ss, 1.6 V and 125 C, a crossing
   outside the corner table, segment 18's on switch has -0.017 V of Vsd above Vdsat while segment 0's has
   0.073 V (``make crossings`` on commit 4263a28, 2026-12-25). All 19 switches are W 2 L 0.35 in the drawn
   core and share one low level, and at that crossing the source, cascode and switch margins together do not
   fit the 0.6 V output. A lower level starves the cascodes at ff_hot (attempt 2), and a wider margin needs a
   redrawn switch. The crossing stays in ``signoff/pending`` with its figure. Settling there is 37.3 ns, inside
   the 42 ns goal below.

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
   ff_hot and -40 C. Copying 2:1 halves the output current and moves the second pole up; the least margin
   over the corners and crossings is now above 62 degrees.

OTA error over the budget line
   Loop gain is 58.8 to 63.7 dB at every corner and crossing, over the 51 dB that the plan's 0.3% budget
   line asks for, but the OTA's offset and finite gain together still give 0.32% of OTA error at ff_hot and
   0.35% at ff with res and cap high (``loop``, nominal). The budget line is no row, and every full-scale row
   holds with it.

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
   circuit with its supply at 0 V. Every point of the model bench's converter and core runs is now the end of
   a ramp (``nooktrim/converter_start.py``): the supply and every pin tied to it rise from 0 in 10 us, and a
   point counts only where its output reads the same to 1e-5 at 30 and at 40 us. The converter run steps the
   trim pins through all 32 codes in 8 us windows of one ramp at 27 C and ramps once at each temperature of
   the fit; the core run steps the gates through its 21 states in 2 us windows of one ramp. ``loop`` takes a
   ramp before its operating point and fails where the two differ. Three faults of the transient itself were
   met on the way:

   * With ngspice's default tolerance a steady current wandered by about 1e-4 of itself; at reltol 1e-5 it
     holds to about 1e-6, the operating-point value of sample 520001 to six digits.
   * After a 2 us ramp the trapezoidal rule left the ammeter's current 0.3% off its steady value with every
     node voltage still, as in the converter repairs above; the ramps integrate with Gear.
   * After a trim step the loop rings for about 5 us before it holds to 1e-8 (ss_cold, -40 C), so 3 us
     windows read unsettled points; after the core's all-on step, 1 us windows did.

   A ramp with the drawn core in the deck costs about 16 s a point against 1 s for an operating point, too much
   for the full-scale benches' 29 runs a corner. Their points stay operating points from the chain node sets,
   and a deck on which ngspice fails or a point is false runs again with every point from a ramp. On
   fs_trimmed tt sample 8 (-40 and 125 C at 1.6 V) the kit-coefficient check deck overflowed during gmin
   stepping and was taken again from ramps, 254.529 uA at the trim point on both, so one die
   (``signoff sim signoff/nooktrim.toml fs_trimmed --corner tt``, 2026-12-25). The plain benches' own
   transients still start from an operating point with the chain node sets (``benches/start/``).

   ``make stress`` (``STRESS_JOBS=5``) on commit 4263a28, 2026-12-25, ran the converter deck on 100 mismatch
   samples at each of tt, ss_cold and ff_hot with seeds 520001 to 520100: 300 of 300 passed, with no solver
   error, fallback or unsettled point, and vres from 0.4940 to 0.5061 V. It took 21.5 minutes on 5 cores
   beside ``make crossings``.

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

The table below is from ``make crossings`` on 2026-12-25, on the converter with its vdd-referenced cascode
bias and the extracted, shielded core. Its vi_converter_op runs were taken again with
``python3 scripts/crossings.py --reuse`` after the script learned to pick the one run folder at the
crossing's own supply and temperature, since the bench's row runs four supply and temperature points. Every
run completed. One run misses, ``loop`` at ss with res and cap low at 1.6 V and -40 C, where the window
margin at trim code 31 is 0.042 V against 0.05 V, with 32.5 dB of loop gain and 1.1% of OTA error there.
Settling is not a block bench of this table. ``settle`` run by hand on the extracted core at the slow-hot
crossing (``signoff sim signoff/nooktrim.toml settle --corner ss_cold --at temp=125``) gives 45.1 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Result
     - Figures
   * - slow cold, 1.6 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49655, iout_ua 14.284, i_res_ua 14.29, margin_low_v 0.1201, margin_high_v 1.0596, leg_na 2.014e-08, r_kohm 34.747, budget_ua 29.786, converter_ua 31.675, iin_v 0.92226, pass_margin_v 0.14274, passcasc_margin_v 0.61575, copy_margin_v 0.13586, copycasc_margin_v 0.19214, copy_headroom_v 0.13586
   * - slow cold, 1.6 V, -40 C
     - loop
     - ran
     - vres 0.49688, ota_error_0_pct 0.6246, margin_low_0_v 0.14798, margin_high_0_v 1.0368, vres_31 0.49607, ota_error_31_pct 0.7864, margin_low_31_v 0.0895, margin_high_31_v 1.0851, window_margin_v 0.0895, ota_error_pct 0.7864, phase_margin_0_deg 81.642, phase_margin_closed_0_deg 82.323, ugf_0_mhz 0.6146, loop_gain_0_db 50.865, loop_gain_closed_0_db 50.642, phase_margin_31_deg 83.177, phase_margin_closed_31_deg 83.864, ugf_31_mhz 0.5916, loop_gain_31_db 43.718, loop_gain_closed_31_db 44.437, phase_margin_deg 81.642, phase_margin_closed_deg 82.323, loop_gain_db 43.718
   * - slow cold, 1.6 V, -40 C
     - startup
     - ran
     - vres 0.49655, leg_a 2.014e-17, entry_s 1.0108e-05, entry_outp_s 1.3612e-05, t_start_us 10.108, t_outp_us 13.611, final_ua 14.284, final_outp_ua 227.54, leg_na 2.014e-08
   * - slow cold, 1.6 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 227.54, trim_code 25, vres 0.49632, vbp_early 0.6777, vbp_late 0.6777, vbp_drift_mv 0, iload_ua 253.13, ioff_na 0.015595, vout_p 0.55697, iref_v 0.95428, vbp_v 0.6777, vbc_v 0.5505, source_first 0.089175, cascode_first 0.39625, source_last 0.092496, cascode_last 0.6234, source_reference 0.091773, cascode_reference 0.57243, segment_first_v 0.85519, segment_last_v 0.62635, margin_source_v 0.089175, margin_cascode_v 0.39625
   * - slow cold, 1.6 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0063e-07, tclk_clear 4e-07, tx_clear 4.0055e-07, t_delay_ns 0.62994, vx_set 0.0085942, vx_clear 0.0030361, v_cross 0.0085942, swp_off 1.6, swn_on 8.99e-10, swp_on 8.9899e-10, swn_off 1.6, swing_v 1.6, level_errors 0, kick_mv 112.96, both_off_ns 0, seg_rest 0.82339, seg_rise_mv 8.8966, hold_droop_mv 1.7114e-05, idd_ua 0.19307
   * - slow cold, 1.6 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.4546, drivers_idd_ua 3.0177, decoder_errors 0, decoder_checks 304
   * - slow cold, 1.6 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.50068, level_001_c127 -0.0019503, level_002_c128 0.0019502, level_003_c255 0.50064, level_004_c000 -0.50066, vres 0.49655, zero_shift_lsb 0.00443, dnl_lsb 0.00669, lsb_mv 3.9267
   * - slow hot, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.49888, iout_ua 13.818, i_res_ua 13.836, margin_low_v 0.26945, margin_high_v 0.60297, leg_na 0.0035295, r_kohm 36.056, budget_ua 28.829, converter_ua 30.497, iin_v 0.8526, pass_margin_v 0.051863, passcasc_margin_v 0.57637, copy_margin_v 0.046178, copycasc_margin_v 0.22439, copy_headroom_v 0.046178
   * - slow hot, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.49918, ota_error_0_pct 0.1636, margin_low_0_v 0.30908, margin_high_0_v 0.57323, vres_31 0.49852, ota_error_31_pct 0.2965, margin_low_31_v 0.22472, margin_high_31_v 0.63669, window_margin_v 0.22472, ota_error_pct 0.2965, phase_margin_0_deg 84.035, phase_margin_closed_0_deg 84.429, ugf_0_mhz 0.3159, loop_gain_0_db 50.696, loop_gain_closed_0_db 51.149, phase_margin_31_deg 85.23, phase_margin_closed_31_deg 85.545, ugf_31_mhz 0.309, loop_gain_31_db 47.542, loop_gain_closed_31_db 48.127, phase_margin_deg 84.035, phase_margin_closed_deg 84.429, loop_gain_db 47.542
   * - slow hot, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.49888, leg_a 3.5295e-12, entry_s 9.9822e-06, entry_outp_s 1.3828e-05, t_start_us 9.9822, t_outp_us 13.828, final_ua 13.818, final_outp_ua 220.41, leg_na 0.0035295
   * - slow hot, 1.6 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 220.41, trim_code 28, vres 0.49861, vbp_early 0.88523, vbp_late 0.88523, vbp_drift_mv 0, iload_ua 255.53, ioff_na 0.080967, vout_p 0.61008, iref_v 0.90338, vbp_v 0.88523, vbc_v 0.70944, source_first 0.09906, cascode_first 0.31133, source_last 0.10155, cascode_last 0.47682, source_reference 0.097403, cascode_reference 0.21873, segment_first_v 0.79183, segment_last_v 0.62512, margin_source_v 0.097403, margin_cascode_v 0.21873
   * - slow hot, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0046e-07, tclk_clear 4e-07, tx_clear 4.0039e-07, t_delay_ns 0.46158, vx_set 0.0095862, vx_clear 0.021775, v_cross 0.021775, swp_off 1.6, swn_on 6.3376e-09, swp_on 6.2986e-09, swn_off 1.6, swing_v 1.6, level_errors 0, kick_mv 102.75, both_off_ns 0, seg_rest 0.65648, seg_rise_mv 4.5131, hold_droop_mv 5.2529e-06, idd_ua 0.22768
   * - slow hot, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.9385, drivers_idd_ua 3.7246, decoder_errors 0, decoder_checks 304
   * - slow hot, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52625, level_001_c127 -0.0020536, level_002_c128 0.0020533, level_003_c255 0.52609, level_004_c000 -0.52617, vres 0.49888, zero_shift_lsb 0.0188, dnl_lsb 0.00482, lsb_mv 4.1268
   * - fast hot, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.49865, iout_ua 17.938, i_res_ua 17.949, margin_low_v 0.23516, margin_high_v 0.47221, leg_na 0.009768, r_kohm 27.781, budget_ua 37.441, converter_ua 39.657, iin_v 0.84349, pass_margin_v 0.14319, passcasc_margin_v 0.41304, copy_margin_v 0.13345, copycasc_margin_v 0.070691, copy_headroom_v 0.070691
   * - fast hot, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.49903, ota_error_0_pct 0.1938, margin_low_0_v 0.27896, margin_high_0_v 0.4397, vres_31 0.49816, ota_error_31_pct 0.3671, margin_low_31_v 0.18654, margin_high_31_v 0.50838, window_margin_v 0.18654, ota_error_pct 0.3671, phase_margin_0_deg 83.56, phase_margin_closed_0_deg 84.018, ugf_0_mhz 0.4063, loop_gain_0_db 48.707, loop_gain_closed_0_db 50.206, phase_margin_31_deg 84.796, phase_margin_closed_31_deg 85.127, ugf_31_mhz 0.4069, loop_gain_31_db 44.776, loop_gain_closed_31_db 46.415, phase_margin_deg 83.56, phase_margin_closed_deg 84.018, loop_gain_db 44.776
   * - fast hot, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.49865, leg_a 9.768e-12, entry_s 9.6043e-06, entry_outp_s 1.2952e-05, t_start_us 9.6043, t_outp_us 12.952, final_ua 17.938, final_outp_ua 286.42, leg_na 0.009768
   * - fast hot, 1.6 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 286.42, trim_code 7, vres 0.49889, vbp_early 1.0277, vbp_late 1.0277, vbp_drift_mv 0, iload_ua 254.67, ioff_na 0.078569, vout_p 0.46156, iref_v 0.8068, vbp_v 1.0277, vbc_v 0.85656, source_first 0.096028, cascode_first 0.44009, source_last 0.098241, cascode_last 0.59797, source_reference 0.086019, cascode_reference 0.050931, segment_first_v 0.63422, segment_last_v 0.47532, margin_source_v 0.086019, margin_cascode_v 0.050931
   * - fast hot, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0029e-07, tclk_clear 4e-07, tx_clear 4.0025e-07, t_delay_ns 0.28657, vx_set 0.060642, vx_clear 0.087806, v_cross 0.087806, swp_off 1.6, swn_on 2.1578e-06, swp_on 2.1939e-06, swn_off 1.6, swing_v 1.6, level_errors 0, kick_mv 53.295, both_off_ns 0, seg_rest 0.54023, seg_rise_mv 5.354, hold_droop_mv 3.8547e-05, idd_ua 0.37476
   * - fast hot, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.1676, drivers_idd_ua 6.5624, decoder_errors 0, decoder_checks 304
   * - fast hot, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.5191, level_001_c127 -0.0020279, level_002_c128 0.0020275, level_003_c255 0.51892, level_004_c000 -0.51902, vres 0.49865, zero_shift_lsb 0.01904, dnl_lsb 0.00375, lsb_mv 4.0707
   * - fast hot, 2.0 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50188, iout_ua 18.069, i_res_ua 18.073, margin_low_v 0.63373, margin_high_v 0.15095, leg_na 0.011964, r_kohm 27.769, budget_ua 37.714, converter_ua 40.177, iin_v 0.84587, pass_margin_v 0.14815, passcasc_margin_v 0.80728, copy_margin_v 0.14348, copycasc_margin_v 0.46451, copy_headroom_v 0.14348
   * - fast hot, 2.0 V, 125 C
     - loop
     - ran
     - vres 0.50254, ota_error_0_pct 0.5085, margin_low_0_v 0.67767, margin_high_0_v 0.11778, vres_31 0.50133, ota_error_31_pct 0.2656, margin_low_31_v 0.58487, margin_high_31_v 0.18784, window_margin_v 0.11778, ota_error_pct 0.5085, phase_margin_0_deg 83.625, phase_margin_closed_0_deg 84.775, ugf_0_mhz 0.4323, loop_gain_0_db 42.126, loop_gain_closed_0_db 34.377, phase_margin_31_deg 84.65, phase_margin_closed_31_deg 85.198, ugf_31_mhz 0.436, loop_gain_31_db 45.422, loop_gain_closed_31_db 41.572, phase_margin_deg 83.625, phase_margin_closed_deg 84.775, loop_gain_db 42.126
   * - fast hot, 2.0 V, 125 C
     - startup
     - ran
     - vres 0.50188, leg_a 1.1964e-11, entry_s 8.3206e-06, entry_outp_s 1.1554e-05, t_start_us 8.3207, t_outp_us 11.554, final_ua 18.069, final_outp_ua 288.82, leg_na 0.011964
   * - fast hot, 2.0 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 288.82, trim_code 7, vres 0.50226, vbp_early 1.4263, vbp_late 1.4263, vbp_drift_mv 0, iload_ua 256.8, ioff_na 0.077814, vout_p 0.46541, iref_v 0.80889, vbp_v 1.4263, vbc_v 1.2546, source_first 0.1015, cascode_first 0.83251, source_last 0.10351, cascode_last 0.99034, source_reference 0.086176, cascode_reference 0.050902, segment_first_v 0.63793, segment_last_v 0.47914, margin_source_v 0.086176, margin_cascode_v 0.050902
   * - fast hot, 2.0 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0022e-07, tclk_clear 4e-07, tx_clear 4.0021e-07, t_delay_ns 0.21907, vx_set 0.11131, vx_clear 0.16721, v_cross 0.16721, swp_off 2, swn_on 1.8905e-06, swp_on 1.9802e-06, swn_off 2, swing_v 2, level_errors 0, kick_mv 77.938, both_off_ns 0, seg_rest 0.54023, seg_rise_mv 11.601, hold_droop_mv 6.9047e-05, idd_ua 0.67264
   * - fast hot, 2.0 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 10.26, drivers_idd_ua 12.297, decoder_errors 0, decoder_checks 304
   * - fast hot, 2.0 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52346, level_001_c127 -0.002046, level_002_c128 0.0020456, level_003_c255 0.52329, level_004_c000 -0.52338, vres 0.50188, zero_shift_lsb 0.01783, dnl_lsb 0.00323, lsb_mv 4.1049
   * - fast cold, 2.0 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49957, iout_ua 18.663, i_res_ua 18.666, margin_low_v 0.49674, margin_high_v 0.5958, leg_na 1.5175e-07, r_kohm 26.764, budget_ua 39.043, converter_ua 41.846, iin_v 0.9086, pass_margin_v 0.24854, passcasc_margin_v 0.85018, copy_margin_v 0.243, copycasc_margin_v 0.44258, copy_headroom_v 0.243
   * - fast cold, 2.0 V, -40 C
     - loop
     - ran
     - vres 0.49981, ota_error_0_pct 0.0383, margin_low_0_v 0.52918, margin_high_0_v 0.57004, vres_31 0.49931, ota_error_31_pct 0.1376, margin_low_31_v 0.46078, margin_high_31_v 0.62438, window_margin_v 0.46078, ota_error_pct 0.1376, phase_margin_0_deg 80.76, phase_margin_closed_0_deg 81.463, ugf_0_mhz 0.8552, loop_gain_0_db 52.712, loop_gain_closed_0_db 52.717, phase_margin_31_deg 82.315, phase_margin_closed_31_deg 82.871, ugf_31_mhz 0.8599, loop_gain_31_db 51.091, loop_gain_closed_31_db 51.061, phase_margin_deg 80.76, phase_margin_closed_deg 81.463, loop_gain_db 51.091
   * - fast cold, 2.0 V, -40 C
     - startup
     - ran
     - vres 0.49957, leg_a 1.5175e-16, entry_s 8.1206e-06, entry_outp_s 1.1232e-05, t_start_us 8.1206, t_outp_us 11.232, final_ua 18.663, final_outp_ua 297.91, leg_na 1.5175e-07
   * - fast cold, 2.0 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 297.91, trim_code 4, vres 0.49976, vbp_early 1.2189, vbp_late 1.2189, vbp_drift_mv 0, iload_ua 255.81, ioff_na 0.012314, vout_p 0.42739, iref_v 0.86683, vbp_v 1.2189, vbc_v 1.0922, source_first 0.096135, cascode_first 0.93427, source_last 0.098845, cascode_last 1.1492, source_reference 0.088825, cascode_reference 0.40036, segment_first_v 0.68158, segment_last_v 0.46537, margin_source_v 0.088825, margin_cascode_v 0.40036
   * - fast cold, 2.0 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0025e-07, tclk_clear 4e-07, tx_clear 4.0026e-07, t_delay_ns 0.25595, vx_set 0.079585, vx_clear 0.055414, v_cross 0.079585, swp_off 2, swn_on 1.0648e-09, swp_on 1.0648e-09, swn_off 2, swing_v 2, level_errors 0, kick_mv 163.35, both_off_ns 0, seg_rest 0.65178, seg_rise_mv 13.954, hold_droop_mv 1.6011e-05, idd_ua 0.33682
   * - fast cold, 2.0 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.9061, drivers_idd_ua 5.5596, decoder_errors 0, decoder_checks 304
   * - fast cold, 2.0 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.49772, level_001_c127 -0.0019426, level_002_c128 0.0019426, level_003_c255 0.49765, level_004_c000 -0.4977, vres 0.49957, zero_shift_lsb 0.00628, dnl_lsb 0.00467, lsb_mv 3.9034
   * - ss, res and cap low, 1.6 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49579, iout_ua 18.731, i_res_ua 18.745, margin_low_v 0.076725, margin_high_v 1.0958, leg_na 1.9563e-08, r_kohm 26.448, budget_ua 38.912, converter_ua 41.2, iin_v 0.93492, pass_margin_v 0.10209, passcasc_margin_v 0.61118, copy_margin_v 0.094827, copycasc_margin_v 0.17407, copy_headroom_v 0.094827
   * - ss, res and cap low, 1.6 V, -40 C
     - loop
     - ran; misses ota_window (0.04195 against at least 0.05); misses ota_window_mismatch (0.04195 against at least 0.05)
     - vres 0.49639, ota_error_0_pct 0.7222, margin_low_0_v 0.10828, margin_high_0_v 1.0694, vres_31 0.49443, ota_error_31_pct 1.115, margin_low_31_v 0.04195, margin_high_31_v 1.1254, window_margin_v 0.04195, ota_error_pct 1.115, phase_margin_0_deg 81.1, phase_margin_closed_0_deg 81.909, ugf_0_mhz 0.7347, loop_gain_0_db 46.599, loop_gain_closed_0_db 47.011, phase_margin_31_deg 83.705, phase_margin_closed_31_deg 84.385, ugf_31_mhz 0.6674, loop_gain_31_db 32.516, loop_gain_closed_31_db 33.748, phase_margin_deg 81.1, phase_margin_closed_deg 81.909, loop_gain_db 32.516
   * - ss, res and cap low, 1.6 V, -40 C
     - startup
     - ran
     - vres 0.49579, leg_a 1.9563e-17, entry_s 1.0065e-05, entry_outp_s 1.2985e-05, t_start_us 10.065, t_outp_us 12.985, final_ua 18.731, final_outp_ua 298.33, leg_na 1.9563e-08
   * - ss, res and cap low, 1.6 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 298.33, trim_code 4, vres 0.49628, vbp_early 0.67609, vbp_late 0.67609, vbp_drift_mv 0, iload_ua 256.52, ioff_na 0.015211, vout_p 0.42391, iref_v 0.89414, vbp_v 0.67609, vbc_v 0.54811, source_first 0.08973, cascode_first 0.41279, source_last 0.093268, cascode_last 0.65737, source_reference 0.092071, cascode_reference 0.57236, segment_first_v 0.83685, segment_last_v 0.59047, margin_source_v 0.08973, margin_cascode_v 0.41279
   * - ss, res and cap low, 1.6 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0063e-07, tclk_clear 4e-07, tx_clear 4.0055e-07, t_delay_ns 0.62994, vx_set 0.0085942, vx_clear 0.0030361, v_cross 0.0085942, swp_off 1.6, swn_on 8.99e-10, swp_on 8.9899e-10, swn_off 1.6, swing_v 1.6, level_errors 0, kick_mv 112.96, both_off_ns 0, seg_rest 0.82339, seg_rise_mv 8.8966, hold_droop_mv 1.7114e-05, idd_ua 0.19307
   * - ss, res and cap low, 1.6 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.4546, drivers_idd_ua 3.0177, decoder_errors 0, decoder_checks 304
   * - ss, res and cap low, 1.6 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.493, level_001_c127 -0.0019211, level_002_c128 0.001921, level_003_c255 0.49296, level_004_c000 -0.49298, vres 0.49579, zero_shift_lsb 0.00264, dnl_lsb 0.0063, lsb_mv 3.8665
   * - ss, res and cap low, 2.0 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49925, iout_ua 18.875, i_res_ua 18.885, margin_low_v 0.47259, margin_high_v 0.7733, leg_na 2.5942e-08, r_kohm 26.436, budget_ua 39.388, converter_ua 41.967, iin_v 0.93713, pass_margin_v 0.107, passcasc_margin_v 1.0052, copy_margin_v 0.10132, copycasc_margin_v 0.56894, copy_headroom_v 0.10132
   * - ss, res and cap low, 2.0 V, -40 C
     - loop
     - ran
     - vres 0.49948, ota_error_0_pct 0.104, margin_low_0_v 0.50559, margin_high_0_v 0.74687, vres_31 0.499, ota_error_31_pct 0.2002, margin_low_31_v 0.43574, margin_high_31_v 0.80284, window_margin_v 0.43574, ota_error_pct 0.2002, phase_margin_0_deg 81.001, phase_margin_closed_0_deg 81.542, ugf_0_mhz 0.847, loop_gain_0_db 53.024, loop_gain_closed_0_db 52.952, phase_margin_31_deg 82.588, phase_margin_closed_31_deg 83.009, ugf_31_mhz 0.8395, loop_gain_31_db 51.224, loop_gain_closed_31_db 51.092, phase_margin_deg 81.001, phase_margin_closed_deg 81.542, loop_gain_db 51.224
   * - ss, res and cap low, 2.0 V, -40 C
     - startup
     - ran
     - vres 0.49925, leg_a 2.5942e-17, entry_s 8.3314e-06, entry_outp_s 1.124e-05, t_start_us 8.3314, t_outp_us 11.24, final_ua 18.875, final_outp_ua 301.05, leg_na 2.5942e-08
   * - ss, res and cap low, 2.0 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 301.05, trim_code 3, vres 0.49944, vbp_early 1.0766, vbp_late 1.0766, vbp_drift_mv 0, iload_ua 255.86, ioff_na 0.015202, vout_p 0.42281, iref_v 0.89306, vbp_v 1.0766, vbc_v 0.94881, source_first 0.095283, cascode_first 0.81086, source_last 0.09849, cascode_last 1.0553, source_reference 0.091985, cascode_reference 0.57238, segment_first_v 0.83635, segment_last_v 0.59014, margin_source_v 0.091985, margin_cascode_v 0.57238
   * - ss, res and cap low, 2.0 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0036e-07, tclk_clear 4e-07, tx_clear 4.0034e-07, t_delay_ns 0.36073, vx_set 0.030674, vx_clear 0.074446, v_cross 0.074446, swp_off 2, swn_on 3.2186e-09, swp_on 3.2186e-09, swn_off 2, swing_v 2, level_errors 0, kick_mv 48.256, both_off_ns 0, seg_rest 0.82339, seg_rise_mv 18.67, hold_droop_mv 2.737e-05, idd_ua 0.26119
   * - ss, res and cap low, 2.0 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 5.8463, drivers_idd_ua 4.1182, decoder_errors 0, decoder_checks 304
   * - ss, res and cap low, 2.0 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.49749, level_001_c127 -0.0019408, level_002_c128 0.0019407, level_003_c255 0.49746, level_004_c000 -0.49748, vres 0.49925, zero_shift_lsb 0.00256, dnl_lsb 0.0052, lsb_mv 3.9018
   * - ff, res and cap high, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.49917, iout_ua 13.665, i_res_ua 13.669, margin_low_v 0.29561, margin_high_v 0.42736, leg_na 0.010025, r_kohm 36.519, budget_ua 28.564, converter_ua 30.376, iin_v 0.8241, pass_margin_v 0.19602, passcasc_margin_v 0.42164, copy_margin_v 0.18803, copycasc_margin_v 0.098946, copy_headroom_v 0.098946
   * - ff, res and cap high, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.49949, ota_error_0_pct 0.1022, margin_low_0_v 0.33402, margin_high_0_v 0.39891, vres_31 0.49881, ota_error_31_pct 0.2383, margin_low_31_v 0.25326, margin_high_31_v 0.45877, window_margin_v 0.25326, ota_error_pct 0.2383, phase_margin_0_deg 83.947, phase_margin_closed_0_deg 84.391, ugf_0_mhz 0.3248, loop_gain_0_db 50.172, loop_gain_closed_0_db 51.168, phase_margin_31_deg 85.042, phase_margin_closed_31_deg 85.372, ugf_31_mhz 0.3335, loop_gain_31_db 47.858, loop_gain_closed_31_db 49.488, phase_margin_deg 83.947, phase_margin_closed_deg 84.391, loop_gain_db 47.858
   * - ff, res and cap high, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.49917, leg_a 1.0025e-11, entry_s 9.834e-06, entry_outp_s 1.3715e-05, t_start_us 9.834, t_outp_us 13.715, final_ua 13.665, final_outp_ua 218.27, leg_na 0.010025
   * - ff, res and cap high, 1.6 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 218.27, trim_code 28, vres 0.4989, vbp_early 1.0287, vbp_late 1.0287, vbp_drift_mv 0, iload_ua 253.29, ioff_na 0.086642, vout_p 0.6114, iref_v 0.87566, vbp_v 1.0287, vbc_v 0.85785, source_first 0.094369, cascode_first 0.33464, source_last 0.096169, cascode_last 0.45429, source_reference 0.08595, cascode_reference 0.05091, segment_first_v 0.74131, segment_last_v 0.62085, margin_source_v 0.08595, margin_cascode_v 0.05091
   * - ff, res and cap high, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0029e-07, tclk_clear 4e-07, tx_clear 4.0025e-07, t_delay_ns 0.28657, vx_set 0.060642, vx_clear 0.087806, v_cross 0.087806, swp_off 1.6, swn_on 2.1578e-06, swp_on 2.1939e-06, swn_off 1.6, swing_v 1.6, level_errors 0, kick_mv 53.295, both_off_ns 0, seg_rest 0.54023, seg_rise_mv 5.354, hold_droop_mv 3.8547e-05, idd_ua 0.37476
   * - ff, res and cap high, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.1676, drivers_idd_ua 6.5624, decoder_errors 0, decoder_checks 304
   * - ff, res and cap high, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52687, level_001_c127 -0.0020589, level_002_c128 0.0020584, level_003_c255 0.52662, level_004_c000 -0.52674, vres 0.49917, zero_shift_lsb 0.0303, dnl_lsb 0.00338, lsb_mv 4.1313
   * - ff, res and cap high, 2.0 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50287, iout_ua 13.773, i_res_ua 13.775, margin_low_v 0.69423, margin_high_v 0.10527, leg_na 0.012451, r_kohm 36.507, budget_ua 28.791, converter_ua 30.849, iin_v 0.82666, pass_margin_v 0.20102, passcasc_margin_v 0.81526, copy_margin_v 0.19662, copycasc_margin_v 0.49273, copy_headroom_v 0.19662
   * - ff, res and cap high, 2.0 V, 125 C
     - loop
     - ran
     - vres 0.50397, ota_error_0_pct 0.7932, margin_low_0_v 0.73256, margin_high_0_v 0.07627, vres_31 0.50212, ota_error_31_pct 0.4249, margin_low_31_v 0.65184, margin_high_31_v 0.13728, window_margin_v 0.07627, ota_error_pct 0.7932, phase_margin_0_deg 84.39, phase_margin_closed_0_deg 86.674, ugf_0_mhz 0.3458, loop_gain_0_db 37.012, loop_gain_closed_0_db 27.015, phase_margin_31_deg 85.06, phase_margin_closed_31_deg 85.868, ugf_31_mhz 0.3553, loop_gain_31_db 43.58, loop_gain_closed_31_db 36.966, phase_margin_deg 84.39, phase_margin_closed_deg 85.868, loop_gain_db 37.012
   * - ff, res and cap high, 2.0 V, 125 C
     - startup
     - ran
     - vres 0.50287, leg_a 1.2451e-11, entry_s 8.655e-06, entry_outp_s 1.2324e-05, t_start_us 8.655, t_outp_us 12.324, final_ua 13.773, final_outp_ua 220.25, leg_na 0.012451
   * - ff, res and cap high, 2.0 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 220.25, trim_code 28, vres 0.50228, vbp_early 1.4272, vbp_late 1.4272, vbp_drift_mv 0, iload_ua 255.5, ioff_na 0.079996, vout_p 0.61672, iref_v 0.87848, vbp_v 1.4272, vbc_v 1.2558, source_first 0.10004, cascode_first 0.72558, source_last 0.1016, cascode_last 0.8451, source_reference 0.086107, cascode_reference 0.050886, segment_first_v 0.74638, segment_last_v 0.62613, margin_source_v 0.086107, margin_cascode_v 0.050886
   * - ff, res and cap high, 2.0 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0022e-07, tclk_clear 4e-07, tx_clear 4.0021e-07, t_delay_ns 0.21907, vx_set 0.11131, vx_clear 0.16721, v_cross 0.16721, swp_off 2, swn_on 1.8905e-06, swp_on 1.9802e-06, swn_off 2, swing_v 2, level_errors 0, kick_mv 77.938, both_off_ns 0, seg_rest 0.54023, seg_rise_mv 11.601, hold_droop_mv 6.9047e-05, idd_ua 0.67264
   * - ff, res and cap high, 2.0 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 10.26, drivers_idd_ua 12.297, decoder_errors 0, decoder_checks 304
   * - ff, res and cap high, 2.0 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.53163, level_001_c127 -0.0020785, level_002_c128 0.0020781, level_003_c255 0.5314, level_004_c000 -0.53151, vres 0.50287, zero_shift_lsb 0.02843, dnl_lsb 0.00292, lsb_mv 4.1688
