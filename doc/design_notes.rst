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

Full-scale operating points after the cascode bias change, open
   With the vdd-referenced cascode bias in place, ``fs_trimmed`` at tt, ss_cold and ff_hot gave no value on
   one of its 27 supply and temperature points (tt, 2.0 V, 125 C, kit-coefficient remeasure, vres at 5.59 V)
   and on 6 of its 60 mismatch runs (vres at 4.6 to 4.9 V, or ``out of range for ^``). These are
   res_xhigh_po false operating points reached from the deck's gmin-stepping start with one nodeset on vres.
   The first-cut netlist converges at the same tt point. In that deck, widening the top device to W 4, L 2,
   moving a cascode body to vdd or lengthening the sink each brought vres back to 0.50 V, so the start is
   fragile rather than tied to one device. The start belongs to ``nooktrim/fullscale.py``, which retries
   nothing after a false point.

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
