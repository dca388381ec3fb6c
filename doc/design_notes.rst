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
   change that would meet the budget, and it goes back to review.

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
   32.2 fF to vbp and 49.5 fF to vbc, and the unary segment nets fell to 83 to 96 fF. The binary nets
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
   extracted core replaced the schematic. On the extracted core, with 83 to 96 fF on each unary net, the
   same slow-hot run gives 45.1 ns.

OTA window at the passive crossing
   At ss with res and cap low, 1.6 V and -40 C, ``loop`` gives a window margin of 0.036 V at trim code 31,
   against the 0.05 V of ``ota_window``, with 27.9 dB of loop gain there. The low resistor raises the
   current, so the pass gate falls towards the OTA's output floor. The converter is not mended here, and
   the case needs a row or a fix from its owner.

Decoder output missed at 2.0 V and -40 C
   ``decoder_tran`` counted one failed output check at 2.0 V and -40 C, both at ff and at ss. The cause was
   the bench's solver tolerance, which the entry "Flip-flop slave flipped in one solver step" gives.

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

The table below is from ``make crossings`` on this branch on 2026-12-25. Every run completed. Three runs
miss, ``loop`` at ss with res and cap low at 1.6 V, and ``decoder_tran`` at 2.0 V and -40 C at ff and at ss.


.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Result
     - Figures
   * - slow cold, 1.6 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49654, gate_v 0.18786, iout_a 1.4323e-05, pass_a 1.429e-05, leg_a 2.0124e-17, vdsat_v 0.068597, vth_v 0.74817, vref_v 0.5, iout_ua 14.323, i_res_ua 14.29, margin_low_v 0.11927, margin_high_v 1.0603, leg_na 2.0124e-08, r_kohm 34.747
   * - slow cold, 1.6 V, -40 C
     - loop
     - ran
     - vres 0.49687, vres_31 0.49603, margin_low_0_v 0.14753, margin_low_31_v 0.087756, margin_high_0_v 1.0372, margin_high_31_v 1.0865, window_margin_v 0.087756, unit_kohm 1.779, switch_ron_pct 0.58228, switch_leak_na 3.5356e-07, ugf0_hz 5.7586e+05, ugf31_hz 4.9051e+05, phase0_deg -96.877, phase31_deg -94.623, dc_gain0 322.51, dc_gain31 134.96, phase_margin_0_deg 83.124, phase_margin_31_deg 85.377, phase_margin_deg 83.124, ugf_mhz 0.57586, loop_gain_0_db 50.171, loop_gain_31_db 42.604
   * - slow cold, 1.6 V, -40 C
     - startup
     - ran
     - vres 0.49654, leg_a 2.0129e-17, entry_s 1.0292e-05, t_start_us 10.292, final_ua 14.28, leg_na 2.0129e-08
   * - slow cold, 1.6 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 227.41, trim_code 25, vres 0.4963, vbp_early 0.67781, vbp_late 0.67781, vbp_drift_mv 0, iload_ua 252.88, ioff_na 0.015591, vout_p 0.55644, iref_v 0.95398, vbp_v 0.67781, vbc_v 0.55068, source_first 0.089157, cascode_first 0.39661, source_last 0.092479, cascode_last 0.62379, source_reference 0.091751, cascode_reference 0.57243, segment_first_v 0.85495, segment_last_v 0.62607, margin_source_v 0.089157, margin_cascode_v 0.39661
   * - slow cold, 1.6 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0063e-07, tclk_clear 4e-07, tx_clear 4.0055e-07, t_delay_ns 0.62994, vx_set 0.0085942, vx_clear 0.0030361, v_cross 0.0085942, swp_off 1.6, swn_on 8.99e-10, swp_on 8.9899e-10, swn_off 1.6, swing_v 1.6, level_errors 0, kick_mv 112.96, both_off_ns 0, seg_rest 0.82339, seg_rise_mv 8.8966, hold_droop_mv 1.7114e-05, idd_ua 0.19307
   * - slow cold, 1.6 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.6517, drivers_idd_ua 3.0743, decoder_errors 0, decoder_checks 304
   * - slow cold, 1.6 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.5004, level_001_c127 -0.001949, level_002_c128 0.001949, level_003_c255 0.50039, level_004_c000 -0.5004, vres 0.49654, zero_shift_lsb 0.00033, dnl_lsb 0.00679, lsb_mv 3.9246
   * - slow hot, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.4989, gate_v 0.38511, iout_a 1.3843e-05, pass_a 1.3837e-05, leg_a 3.5336e-12, vdsat_v 0.11245, vth_v 0.48566, vref_v 0.5, iout_ua 13.843, i_res_ua 13.837, margin_low_v 0.27266, margin_high_v 0.60055, leg_na 0.0035336, r_kohm 36.056
   * - slow hot, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.4992, vres_31 0.49856, margin_low_0_v 0.31116, margin_low_31_v 0.2303, margin_high_0_v 0.57167, margin_high_31_v 0.63247, window_margin_v 0.2303, unit_kohm 1.8445, switch_ron_pct 0.94732, switch_leak_na 0.10657, ugf0_hz 3.1685e+05, ugf31_hz 3.2473e+05, phase0_deg -95.296, phase31_deg -94.262, dc_gain0 363.54, dc_gain31 274.59, phase_margin_0_deg 84.704, phase_margin_31_deg 85.738, phase_margin_deg 84.704, ugf_mhz 0.32473, loop_gain_0_db 51.211, loop_gain_31_db 48.774
   * - slow hot, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.4989, leg_a 3.5338e-12, entry_s 1.0189e-05, t_start_us 10.189, final_ua 13.834, leg_na 0.0035338
   * - slow hot, 1.6 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 220.64, trim_code 28, vres 0.49865, vbp_early 0.88489, vbp_late 0.88489, vbp_drift_mv 0, iload_ua 256.02, ioff_na 0.080992, vout_p 0.61125, iref_v 0.90408, vbp_v 0.88489, vbc_v 0.70896, source_first 0.099086, cascode_first 0.30999, source_last 0.10158, cascode_last 0.47534, source_reference 0.097451, cascode_reference 0.21872, segment_first_v 0.79284, segment_last_v 0.62626, margin_source_v 0.097451, margin_cascode_v 0.21872
   * - slow hot, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0046e-07, tclk_clear 4e-07, tx_clear 4.0039e-07, t_delay_ns 0.46158, vx_set 0.0095862, vx_clear 0.021775, v_cross 0.021775, swp_off 1.6, swn_on 6.3376e-09, swp_on 6.2986e-09, swn_off 1.6, swing_v 1.6, level_errors 0, kick_mv 102.75, both_off_ns 0, seg_rest 0.65648, seg_rise_mv 4.5131, hold_droop_mv 5.2529e-06, idd_ua 0.22768
   * - slow hot, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 5.0742, drivers_idd_ua 3.8441, decoder_errors 0, decoder_checks 304
   * - slow hot, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52678, level_001_c127 -0.0020551, level_002_c128 0.002055, level_003_c255 0.52673, level_004_c000 -0.52676, vres 0.4989, zero_shift_lsb 0.00419, dnl_lsb 0.00516, lsb_mv 4.1314
   * - fast hot, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.49866, gate_v 0.3608, iout_a 1.7938e-05, pass_a 1.795e-05, leg_a 9.7741e-12, vdsat_v 0.12411, vth_v 0.33187, vref_v 0.5, iout_ua 17.938, i_res_ua 17.95, margin_low_v 0.23669, margin_high_v 0.47107, leg_na 0.0097741, r_kohm 27.781
   * - fast hot, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.49904, vres_31 0.49819, margin_low_0_v 0.2801, margin_low_31_v 0.18879, margin_high_0_v 0.43886, margin_high_31_v 0.50671, window_margin_v 0.18879, unit_kohm 1.4206, switch_ron_pct 1.0887, switch_leak_na 0.044604, ugf0_hz 4.0343e+05, ugf31_hz 4.0903e+05, phase0_deg -95.681, phase31_deg -94.572, dc_gain0 323.05, dc_gain31 214, phase_margin_0_deg 84.319, phase_margin_31_deg 85.428, phase_margin_deg 84.319, ugf_mhz 0.40903, loop_gain_0_db 50.185, loop_gain_31_db 46.608
   * - fast hot, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.49866, leg_a 9.7741e-12, entry_s 9.7049e-06, t_start_us 9.705, final_ua 17.938, leg_na 0.0097741
   * - fast hot, 1.6 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 286.3, trim_code 7, vres 0.4989, vbp_early 1.0278, vbp_late 1.0278, vbp_drift_mv 0, iload_ua 254.58, ioff_na 0.078564, vout_p 0.4614, iref_v 0.8067, vbp_v 1.0278, vbc_v 0.85665, source_first 0.096024, cascode_first 0.4403, source_last 0.098237, cascode_last 0.59819, source_reference 0.086012, cascode_reference 0.050932, segment_first_v 0.63407, segment_last_v 0.47517, margin_source_v 0.086012, margin_cascode_v 0.050932
   * - fast hot, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0029e-07, tclk_clear 4e-07, tx_clear 4.0025e-07, t_delay_ns 0.28657, vx_set 0.060642, vx_clear 0.087806, v_cross 0.087806, swp_off 1.6, swn_on 2.1578e-06, swp_on 2.1939e-06, swn_off 1.6, swing_v 1.6, level_errors 0, kick_mv 53.295, both_off_ns 0, seg_rest 0.54023, seg_rise_mv 5.354, hold_droop_mv 3.8547e-05, idd_ua 0.37476
   * - fast hot, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 5.9219, drivers_idd_ua 6.8713, decoder_errors 0, decoder_checks 304
   * - fast hot, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.51888, level_001_c127 -0.0020264, level_002_c128 0.0020262, level_003_c255 0.51881, level_004_c000 -0.51886, vres 0.49866, zero_shift_lsb 0.00366, dnl_lsb 0.00413, lsb_mv 4.0694
   * - fast hot, 2.0 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50191, gate_v 0.76023, iout_a 1.807e-05, pass_a 1.8074e-05, leg_a 1.1981e-11, vdsat_v 0.1241, vth_v 0.40936, vref_v 0.5, iout_ua 18.07, i_res_ua 18.075, margin_low_v 0.63613, margin_high_v 0.14914, leg_na 0.011981, r_kohm 27.769
   * - fast hot, 2.0 V, 125 C
     - loop
     - ran
     - vres 0.50258, vres_31 0.50136, margin_low_0_v 0.67954, margin_low_31_v 0.58819, margin_high_0_v 0.11637, margin_high_31_v 0.18534, window_margin_v 0.11637, unit_kohm 1.4206, switch_ron_pct 0.92932, switch_leak_na 0.044906, ugf0_hz 4.2645e+05, ugf31_hz 4.3985e+05, phase0_deg -94.929, phase31_deg -94.538, dc_gain0 51.165, dc_gain31 118.55, phase_margin_0_deg 85.071, phase_margin_31_deg 85.462, phase_margin_deg 85.071, ugf_mhz 0.43985, loop_gain_0_db 34.179, loop_gain_31_db 41.478
   * - fast hot, 2.0 V, 125 C
     - startup
     - ran
     - vres 0.50191, leg_a 1.1981e-11, entry_s 8.379e-06, t_start_us 8.379, final_ua 18.07, leg_na 0.011981
   * - fast hot, 2.0 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 288.79, trim_code 7, vres 0.5023, vbp_early 1.4263, vbp_late 1.4263, vbp_drift_mv 0, iload_ua 256.78, ioff_na 0.077813, vout_p 0.46538, iref_v 0.80887, vbp_v 1.4263, vbc_v 1.2546, source_first 0.1015, cascode_first 0.83255, source_last 0.10351, cascode_last 0.99038, source_reference 0.086175, cascode_reference 0.050902, segment_first_v 0.6379, segment_last_v 0.47911, margin_source_v 0.086175, margin_cascode_v 0.050902
   * - fast hot, 2.0 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0022e-07, tclk_clear 4e-07, tx_clear 4.0021e-07, t_delay_ns 0.21907, vx_set 0.11131, vx_clear 0.16721, v_cross 0.16721, swp_off 2, swn_on 1.8905e-06, swp_on 1.9802e-06, swn_off 2, swing_v 2, level_errors 0, kick_mv 77.938, both_off_ns 0, seg_rest 0.54023, seg_rise_mv 11.601, hold_droop_mv 6.9047e-05, idd_ua 0.67264
   * - fast hot, 2.0 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 9.8882, drivers_idd_ua 12.675, decoder_errors 0, decoder_checks 304
   * - fast hot, 2.0 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.5234, level_001_c127 -0.0020452, level_002_c128 0.002045, level_003_c255 0.52334, level_004_c000 -0.52339, vres 0.50191, zero_shift_lsb 0.00287, dnl_lsb 0.00358, lsb_mv 4.1049
   * - fast cold, 2.0 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49958, gate_v 0.57448, iout_a 1.8665e-05, pass_a 1.8666e-05, leg_a 1.5187e-16, vdsat_v 0.076926, vth_v 0.66963, vref_v 0.5, iout_ua 18.665, i_res_ua 18.666, margin_low_v 0.49755, margin_high_v 0.59515, leg_na 1.5187e-07, r_kohm 26.764
   * - fast cold, 2.0 V, -40 C
     - loop
     - ran
     - vres 0.49981, vres_31 0.49932, margin_low_0_v 0.52986, margin_low_31_v 0.46178, margin_high_0_v 0.5695, margin_high_31_v 0.62358, window_margin_v 0.46178, unit_kohm 1.371, switch_ron_pct 0.34609, switch_leak_na 9.1463e-08, ugf0_hz 8.4408e+05, ugf31_hz 8.5196e+05, phase0_deg -97.924, phase31_deg -96.476, dc_gain0 431.56, dc_gain31 357.55, phase_margin_0_deg 82.076, phase_margin_31_deg 83.524, phase_margin_deg 82.076, ugf_mhz 0.85196, loop_gain_0_db 52.701, loop_gain_31_db 51.067
   * - fast cold, 2.0 V, -40 C
     - startup
     - ran
     - vres 0.49958, leg_a 1.5187e-16, entry_s 8.2312e-06, t_start_us 8.2312, final_ua 18.665, leg_na 1.5187e-07
   * - fast cold, 2.0 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 297.93, trim_code 4, vres 0.49976, vbp_early 1.2189, vbp_late 1.2189, vbp_drift_mv 0, iload_ua 255.83, ioff_na 0.012314, vout_p 0.42741, iref_v 0.86684, vbp_v 1.2189, vbc_v 1.0922, source_first 0.096136, cascode_first 0.93425, source_last 0.098846, cascode_last 1.1491, source_reference 0.088826, cascode_reference 0.40036, segment_first_v 0.68159, segment_last_v 0.46539, margin_source_v 0.088826, margin_cascode_v 0.40036
   * - fast cold, 2.0 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0025e-07, tclk_clear 4e-07, tx_clear 4.0026e-07, t_delay_ns 0.25595, vx_set 0.079585, vx_clear 0.055414, v_cross 0.079585, swp_off 2, swn_on 1.0648e-09, swp_on 1.0648e-09, swn_off 2, swing_v 2, level_errors 0, kick_mv 163.35, both_off_ns 0, seg_rest 0.65178, seg_rise_mv 13.954, hold_droop_mv 1.6011e-05, idd_ua 0.33682
   * - fast cold, 2.0 V, -40 C
     - decoder_tran
     - ran; fails its own check (decoder_errors = 1)
     - decoder_idd_ua 7.1302, drivers_idd_ua 5.8644, decoder_errors 1, decoder_checks 304
   * - fast cold, 2.0 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.49776, level_001_c127 -0.0019425, level_002_c128 0.0019426, level_003_c255 0.49774, level_004_c000 -0.49776, vres 0.49958, zero_shift_lsb 0.00013, dnl_lsb 0.00482, lsb_mv 3.9039
   * - ss, res and cap low, 1.6 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49572, gate_v 0.14764, iout_a 1.8605e-05, pass_a 1.8743e-05, leg_a 1.9539e-17, vdsat_v 0.07332, vth_v 0.7455, vref_v 0.5, iout_ua 18.605, i_res_ua 18.743, margin_low_v 0.074318, margin_high_v 1.0979, leg_na 1.9539e-08, r_kohm 26.448
   * - ss, res and cap low, 1.6 V, -40 C
     - loop
     - ran; misses ota_window (0.036266 against at least 0.05)
     - vres 0.49637, vres_31 0.49404, margin_low_0_v 0.10718, margin_low_31_v 0.036266, margin_high_0_v 1.0703, margin_high_31_v 1.1303, window_margin_v 0.036266, unit_kohm 1.3534, switch_ron_pct 0.76584, switch_leak_na 3.5323e-07, ugf0_hz 6.4395e+05, ugf31_hz 4.1807e+05, phase0_deg -96.628, phase31_deg -91.552, dc_gain0 196.74, dc_gain31 24.788, phase_margin_0_deg 83.372, phase_margin_31_deg 88.448, phase_margin_deg 83.372, ugf_mhz 0.64395, loop_gain_0_db 45.878, loop_gain_31_db 27.885
   * - ss, res and cap low, 1.6 V, -40 C
     - startup
     - ran
     - vres 0.49572, leg_a 1.9531e-17, entry_s 1.0235e-05, t_start_us 10.235, final_ua 18.706, leg_na 1.9531e-08
   * - ss, res and cap low, 1.6 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 297.76, trim_code 4, vres 0.49626, vbp_early 0.67619, vbp_late 0.67619, vbp_drift_mv 0, iload_ua 256.3, ioff_na 0.015208, vout_p 0.42354, iref_v 0.89392, vbp_v 0.67619, vbc_v 0.54827, source_first 0.089714, cascode_first 0.41307, source_last 0.09325, cascode_last 0.65758, source_reference 0.09205, cascode_reference 0.57237, segment_first_v 0.83668, segment_last_v 0.59036, margin_source_v 0.089714, margin_cascode_v 0.41307
   * - ss, res and cap low, 1.6 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0063e-07, tclk_clear 4e-07, tx_clear 4.0055e-07, t_delay_ns 0.62994, vx_set 0.0085942, vx_clear 0.0030361, v_cross 0.0085942, swp_off 1.6, swn_on 8.99e-10, swp_on 8.9899e-10, swn_off 1.6, swing_v 1.6, level_errors 0, kick_mv 112.96, both_off_ns 0, seg_rest 0.82339, seg_rise_mv 8.8966, hold_droop_mv 1.7114e-05, idd_ua 0.19307
   * - ss, res and cap low, 1.6 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.6517, drivers_idd_ua 3.0743, decoder_errors 0, decoder_checks 304
   * - ss, res and cap low, 1.6 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.49207, level_001_c127 -0.0019173, level_002_c128 0.0019174, level_003_c255 0.49206, level_004_c000 -0.49207, vres 0.49572, zero_shift_lsb 0.00013, dnl_lsb 0.00638, lsb_mv 3.8593
   * - ss, res and cap low, 2.0 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49926, gate_v 0.55021, iout_a 1.8884e-05, pass_a 1.8886e-05, leg_a 2.5976e-17, vdsat_v 0.075934, vth_v 0.82216, vref_v 0.5, iout_ua 18.884, i_res_ua 18.886, margin_low_v 0.47428, margin_high_v 0.77195, leg_na 2.5976e-08, r_kohm 26.436
   * - ss, res and cap low, 2.0 V, -40 C
     - loop
     - ran
     - vres 0.49949, vres_31 0.49902, margin_low_0_v 0.50684, margin_low_31_v 0.43822, margin_high_0_v 0.74587, margin_high_31_v 0.80085, window_margin_v 0.43822, unit_kohm 1.3534, switch_ron_pct 0.60213, switch_leak_na 3.5527e-07, ugf0_hz 8.4223e+05, ugf31_hz 8.506e+05, phase0_deg -97.932, phase31_deg -96.461, dc_gain0 445.95, dc_gain31 366.38, phase_margin_0_deg 82.068, phase_margin_31_deg 83.539, phase_margin_deg 82.068, ugf_mhz 0.8506, loop_gain_0_db 52.986, loop_gain_31_db 51.279
   * - ss, res and cap low, 2.0 V, -40 C
     - startup
     - ran
     - vres 0.49926, leg_a 2.5976e-17, entry_s 8.607e-06, t_start_us 8.607, final_ua 18.884, leg_na 2.5976e-08
   * - ss, res and cap low, 2.0 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 301.2, trim_code 3, vres 0.49945, vbp_early 1.0765, vbp_late 1.0765, vbp_drift_mv 0, iload_ua 255.94, ioff_na 0.015203, vout_p 0.42295, iref_v 0.89314, vbp_v 1.0765, vbc_v 0.94875, source_first 0.095289, cascode_first 0.81076, source_last 0.098497, cascode_last 1.0553, source_reference 0.091992, cascode_reference 0.57238, segment_first_v 0.83641, segment_last_v 0.59018, margin_source_v 0.091992, margin_cascode_v 0.57238
   * - ss, res and cap low, 2.0 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0036e-07, tclk_clear 4e-07, tx_clear 4.0034e-07, t_delay_ns 0.36073, vx_set 0.030674, vx_clear 0.074446, v_cross 0.074446, swp_off 2, swn_on 3.2186e-09, swp_on 3.2186e-09, swn_off 2, swing_v 2, level_errors 0, kick_mv 48.256, both_off_ns 0, seg_rest 0.82339, seg_rise_mv 18.67, hold_droop_mv 2.737e-05, idd_ua 0.26119
   * - ss, res and cap low, 2.0 V, -40 C
     - decoder_tran
     - ran; fails its own check (decoder_errors = 1)
     - decoder_idd_ua 6.0288, drivers_idd_ua 4.5832, decoder_errors 1, decoder_checks 304
   * - ss, res and cap low, 2.0 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.49774, level_001_c127 -0.0019416, level_002_c128 0.0019416, level_003_c255 0.49773, level_004_c000 -0.49774, vres 0.49926, zero_shift_lsb 0.0002, dnl_lsb 0.00528, lsb_mv 3.9038
   * - ff, res and cap high, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.49918, gate_v 0.41057, iout_a 1.3664e-05, pass_a 1.3669e-05, leg_a 1.003e-11, vdsat_v 0.11393, vth_v 0.33717, vref_v 0.5, iout_ua 13.664, i_res_ua 13.669, margin_low_v 0.29664, margin_high_v 0.4266, leg_na 0.01003, r_kohm 36.519
   * - ff, res and cap high, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.4995, vres_31 0.49882, margin_low_0_v 0.33485, margin_low_31_v 0.25461, margin_high_0_v 0.39829, margin_high_31_v 0.45777, window_margin_v 0.25461, unit_kohm 1.8687, switch_ron_pct 0.82717, switch_leak_na 0.044641, ugf0_hz 3.2197e+05, ugf31_hz 3.3211e+05, phase0_deg -95.368, phase31_deg -94.378, dc_gain0 358.61, dc_gain31 298.11, phase_margin_0_deg 84.632, phase_margin_31_deg 85.622, phase_margin_deg 84.632, ugf_mhz 0.33211, loop_gain_0_db 51.093, loop_gain_31_db 49.487
   * - ff, res and cap high, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.49918, leg_a 1.003e-11, entry_s 1.0047e-05, t_start_us 10.047, final_ua 13.664, leg_na 0.01003
   * - ff, res and cap high, 1.6 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 218.17, trim_code 28, vres 0.49891, vbp_early 1.0288, vbp_late 1.0288, vbp_drift_mv 0, iload_ua 253.11, ioff_na 0.08658, vout_p 0.61097, iref_v 0.87539, vbp_v 1.0288, vbc_v 0.85804, source_first 0.094363, cascode_first 0.33519, source_last 0.096164, cascode_last 0.45486, source_reference 0.085936, cascode_reference 0.050912, segment_first_v 0.74089, segment_last_v 0.62041, margin_source_v 0.085936, margin_cascode_v 0.050912
   * - ff, res and cap high, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0029e-07, tclk_clear 4e-07, tx_clear 4.0025e-07, t_delay_ns 0.28657, vx_set 0.060642, vx_clear 0.087806, v_cross 0.087806, swp_off 1.6, swn_on 2.1578e-06, swp_on 2.1939e-06, swn_off 1.6, swing_v 1.6, level_errors 0, kick_mv 53.295, both_off_ns 0, seg_rest 0.54023, seg_rise_mv 5.354, hold_droop_mv 3.8547e-05, idd_ua 0.37476
   * - ff, res and cap high, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 5.9219, drivers_idd_ua 6.8713, decoder_errors 0, decoder_checks 304
   * - ff, res and cap high, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52661, level_001_c127 -0.002057, level_002_c128 0.0020568, level_003_c255 0.52652, level_004_c000 -0.52658, vres 0.49918, zero_shift_lsb 0.00818, dnl_lsb 0.00389, lsb_mv 4.1299
   * - ff, res and cap high, 2.0 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50291, gate_v 0.80984, iout_a 1.3773e-05, pass_a 1.3776e-05, leg_a 1.2466e-11, vdsat_v 0.1139, vth_v 0.41382, vref_v 0.5, iout_ua 13.774, i_res_ua 13.776, margin_low_v 0.69594, margin_high_v 0.10398, leg_na 0.012466, r_kohm 36.507
   * - ff, res and cap high, 2.0 V, 125 C
     - loop
     - ran
     - vres 0.50402, vres_31 0.50216, margin_low_0_v 0.73396, margin_low_31_v 0.65399, margin_high_0_v 0.075207, margin_high_31_v 0.13566, window_margin_v 0.075207, unit_kohm 1.8687, switch_ron_pct 0.70626, switch_leak_na 0.045027, ugf0_hz 3.3402e+05, ugf31_hz 3.5294e+05, phase0_deg -93.037, phase31_deg -93.894, dc_gain0 21.857, dc_gain31 69.074, phase_margin_0_deg 86.963, phase_margin_31_deg 86.106, phase_margin_deg 86.106, ugf_mhz 0.35294, loop_gain_0_db 26.792, loop_gain_31_db 36.786
   * - ff, res and cap high, 2.0 V, 125 C
     - startup
     - ran
     - vres 0.50291, leg_a 1.2466e-11, entry_s 8.7873e-06, t_start_us 8.7873, final_ua 13.774, leg_na 0.012466
   * - ff, res and cap high, 2.0 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 220.21, trim_code 28, vres 0.50231, vbp_early 1.4273, vbp_late 1.4273, vbp_drift_mv 0, iload_ua 255.43, ioff_na 0.079993, vout_p 0.61655, iref_v 0.87838, vbp_v 1.4273, vbc_v 1.2559, source_first 0.10004, cascode_first 0.72579, source_last 0.1016, cascode_last 0.84532, source_reference 0.086102, cascode_reference 0.050887, segment_first_v 0.74622, segment_last_v 0.62597, margin_source_v 0.086102, margin_cascode_v 0.050887
   * - ff, res and cap high, 2.0 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0022e-07, tclk_clear 4e-07, tx_clear 4.0021e-07, t_delay_ns 0.21907, vx_set 0.11131, vx_clear 0.16721, v_cross 0.16721, swp_off 2, swn_on 1.8905e-06, swp_on 1.9802e-06, swn_off 2, swing_v 2, level_errors 0, kick_mv 77.938, both_off_ns 0, seg_rest 0.54023, seg_rise_mv 11.601, hold_droop_mv 6.9047e-05, idd_ua 0.67264
   * - ff, res and cap high, 2.0 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 9.8882, drivers_idd_ua 12.675, decoder_errors 0, decoder_checks 304
   * - ff, res and cap high, 2.0 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.53155, level_001_c127 -0.0020774, level_002_c128 0.0020772, level_003_c255 0.53147, level_004_c000 -0.53153, vres 0.50291, zero_shift_lsb 0.00684, dnl_lsb 0.0034, lsb_mv 4.1687
