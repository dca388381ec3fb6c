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

Slow fall into the scaled switch gates
   With the switches scaled to their segments, a 16-unit segment's gate is 1.18 um2 a side against 0.70 um2
   before, and the low level's 0.9 V target lifts vlow to 0.76 V at ff, 1.6 V and 125 C. The pull-downs
   return to vlow with their bodies on vss, so their gate drive fell with it. The driver bench now takes vlow
   from the reference and loads one driver with a 16-unit pair and one with a 1-unit pair, each into the
   output load. There the old driver fell from 90% to 10% of its swing into the 16-unit gate in 0.80 ns, and
   crossed 1.30 ns after the clock edge. The data pull-downs, whose gates are held and heldb, became
   nfet_01v8_lvt at the same width. Their gates fall to 0 V when they are off, below vlow, so they add no
   leakage in operation. The swp stage's enable footer went from 2 to 4 um and stays standard, as it holds
   the whole supply through power-down at code 255. The pull-ups grew by half, which gives the off gate's
   rise into a 16-unit pair 0.48 and 0.51 ns at ss and ff, 1.6 V and 125 C, against 0.51 and 0.33 ns for the
   old driver into one W 2 pair on the previous bench. At ff the lower pull-up's gate rests at vlow, which
   takes much of its drive. One cell still serves all 19 segments, since the 1-unit driver is at most 0.11 ns
   ahead of the 16-unit one.

   .. list-table::
      :header-rows: 1

      * - Corner
        - vlow
        - t_fall_16_ns, old and new
        - t_rise_16_ns, old and new
        - t_delay_ns, old and new
        - cross_above_low_mv, new
      * - ss, 1.6 V, 125 C
        - 0.447 V
        - 0.203, 0.148
        - 0.737, 0.479
        - 0.723, 0.622
        - 23.4
      * - ff, 1.6 V, 125 C
        - 0.762 V
        - 0.799, 0.245
        - 0.788, 0.508
        - 1.298, 0.674
        - 40.7
      * - tt, 1.8 V, 27 C
        - 0.450 V
        - 0.106, 0.089
        - 0.506, 0.346
        - 0.484, 0.435
        - 17.3
      * - ss, 1.6 V, -40 C
        - 0.198 V
        - 0.101, 0.081
        - 0.793, 0.540
        - 0.723, 0.691
        - 8.4
      * - ff, 2.0 V, 125 C
        - 0.762 V
        - 0.117, 0.093
        - 0.368, 0.262
        - 0.412, 0.352
        - 52.5

   On the previous bench, with vlow from an ideal 0.3 V source and one W 2 pair, the new driver crosses
   0.544 ns after the clock edge at ss, 1.6 V and 125 C, against 0.582 ns for the old one. With the schematic
   core, ``settle`` at ss, 1.6 V and 125 C went from 34.85 to 34.70 ns and its vlow bump from 21.0 to 22.9 mV.
   The power-down supply current at ff_hot, 2.0 V went from 0.455 to 0.476 uA, and at tt from 0.0119 to
   0.0120 uA.

Drawn core
----------

Generated gate strips under the metal 1 minimum area
   The kit's generator draws the gate contact strip of a W 2, L 0.35 um switch as 0.31 x 0.23 um of metal 1,
   which is 0.071 um2 against the 0.083 um2 minimum. Both kit decks flagged the unused top strip of all 38
   switches, and the layout script laid a 0.32 um square of metal 1 over each one. The scaled switches are
   generated with their gates contacted at the bottom only, where the metal 1 strap out to the pin riser
   makes the strip large enough.

Scaled switch row
   The first redraw gave each unary switch two fingers of W 1.68 um, drawn as one device whose middle drain
   both fingers shared, so the 19 switches of a side put 19 drain strips on their output. With one W 0.42 um
   finger a unit, a unary side has 16 fingers. They are drawn as two 8-finger devices with their drains on
   the inner strips, which puts 8 drain strips on the output, and 128 for a whole side of the row. ``make
   caps`` gave these figures a side, on the W 2 row extracted against the netlist before the switches were
   scaled, and on the first redraw and the row of one finger a unit, each extracted by ``signoff extract
   signoff/dac_core.toml dac_core``.

   ========================================= ============= ============= =================
   Figure, each of outp and outn             W 2 row       First redraw  One finger a unit
   ========================================= ============= ============= =================
   Transistor terminals on the net           19            34            255
   Drain diffusion                           11.02 um2     8.28 um2      15.59 um2
   Drain diffusion perimeter                 87.0 um       68.1 um       181.8 um
   Wiring capacitance, outp and outn         45.3, 44.4 fF 43.8, 45.9 fF 60.8, 61.0 fF
   ========================================= ============= ============= =================

   The drain area nearly doubles because the switches are twice as wide, 107 um of channel a side against
   54 um, and the shared drains hold it at about 0.15 um2 for each um of width in both rows. Of the wiring
   on outp, 35.4 fF couples to the segment nets and 10.5 fF to the swp gates, against 14.4 and 2.3 fF in
   the first redraw, since the 128 drain strips with their vias and stubs now stand among the sources and
   gates of 255 fingers. The coupling between outp and outn fell from
   19.7 to 6.8 fF, since the buses now run 3.46 um apart instead of 1.0 um. Each unary segment net gained
   about 11 fF, to 95 to 107 fF. With this row, ``signoff sim signoff/nooktrim.toml settle --corner
   ss_cold`` settles the full-scale step in 33.0 ns, and in 37.4 ns at 125 C, against the 50 ns limit.

   The sources first reached the tap ring under the bus on metal 1, beside every drain via, which cost
   3.4 fF a side, and they now reach it on local interconnect. Leaving out the metal 1 comb along the ring
   as well saved another 6.5 fF a side in a trial extraction. It was kept, since without it a 16-unit side's
   current runs up to 6 um along the 0.17 um local interconnect ring, some 4 mV that the extraction, which
   keeps the wiring as capacitors only, does not show.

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

Power-down
----------

The pin en turns the analog part off. In the converter an inverter gives the complement, a PMOS holds the pass
gate at vdd, an NMOS footer under the OTA mirror's sources opens, the start-up leg's weak pull-up opens and a
hold keeps the leg's gate low. ``bias_clamp`` holds vbp and vbc at vdd, so the unit sources, the reference
units and the low-level reference stop. Each driver holds swp high and pulls swn to vss while en is low, and
its latch keeps the code. Through swn and its pull-down on swp, each driver also takes vlow to vss, so the
low level rests at a known voltage while the reference is off. en rising releases the leg, which starts the
loop as at power-up. The enable footer under the swp stage's pull-downs and the header above the swn stage's
pull-ups, each twice the width of the device it feeds, moved the driver bench's delay at ss_cold from 0.738 to
0.777 ns, and settling from 33.38 to 33.42 ns (row settling) and from 37.28 to 37.34 ns at 125 C (row
settling_hot) in the CI runs of commits 2a23a11 and 100967b. The failures met on the way follow.

The power-down work was first committed as 83268b4 to 811029a, a series that did not land; its tree landed
unchanged as commits a38d7b0 to 100967b. The runs named below by a hash of that first series (83268b4,
c280559, 8ad0e63, 09a26c4, 446e2c4, cf247fa, f16146a) were made on its commits, which this repository does
not hold.

Driver leakage at ff and 125 C
   The first cut (commit 83268b4) drew 3.40 uA from the supply in power-down at ff_hot, 2.0 V, and 1.96 uA at
   1.6 V, against the 5 uA row, where the decoder drew 38 nA of it. The currents of every device of one
   driver, the converter, the reference and the clamp, read at the end of a design-work copy of the
   ``power_down`` deck at ff_hot, put 150 nA through each driver's storage inverter: with held high at code
   255 its pfet_01v8 (W 0.84 L 0.15) is off with the whole supply across it, and a short standard pfet leaks
   that much at ff and 125 C. The 19 drivers made 2.9 uA of it. The storage inverter's pfet and the swn
   stage's enable header, off through power-down, became pfet_01v8_hvt, as in the kit's standard cells. The
   supply current at ff_hot, 2.0 V fell to 0.455 uA, and the driver bench's delay at ss_cold moved from
   0.777 to 0.775 ns.

Overshoot at wake-up
   With the start-up leg of the signed-off converter (W 1 L 1) a wake-up, with the supply already up, let the
   leg pull the pass gate far past its point before the loop took over. The converter overshot to about four
   times its final current and outp to about two and a half times full scale, for a few microseconds, at tt,
   ss_cold and ff_hot (``wake`` on commit 1cdb80c). At power-up the supply ramp paces the leg, and the
   overshoot was 1.5 times at the converter and none at outp. A leg of W 1 L 4 still overshot to 2.8 and 2.0
   times at tt. A leg of W 0.42 L 10 left about 1.2 times at the converter and an outp that rises without
   overshoot, but at the slow-hot crossing (ss, 1.6 V, 125 C) it slowed the power-up start to 17.2 us of the
   20 and the wake to 13.7 us (``make crossings`` on commit 8ad0e63). Legs of W 0.42 L 4 and L 6 were run at
   the three corners and at the slow-hot and fast-cold crossings: both keep outp free of overshoot, the
   converter overshooting at most 2.7 and 2.2 times, at the fast-cold crossing, and they start at power-up
   in 13.8 and 14.9 us and wake in 10.4 and 11.7 us at the slow-hot crossing. The leg is W 0.42 L 6, which
   keeps more distance from the outp overshoot of W 1 L 4. Power-up now reaches 1% in 11.0, 12.4 and 10.4 us
   at tt, ss_cold and ff_hot, against 9.1, 10.4 and 7.9 us with W 1 L 1, and a wake takes 6.4 to 7.5 us.

False point after the retrim in dac_core_op
   With the L 6 leg, ``dac_core_op`` at ff_hot landed on a false operating point after its retrim (vres
   5.65 V) in the clean-clone CI run of commit 6dafcf7, which failed its three headroom rows there. The
   deck's node sets are those of trim code 17, and gmin stepping from them at the retrimmed code found the
   res_xhigh_po false point; the leg's size only moved the path that gmin stepping took. The deck now takes
   such a point again from a 30 us power-up with every node at 0 V, and at ff_hot that gave the margins that
   the operating point had given before the change (switch 0.1332 V, unit source 0.0860 V, cascode
   0.0509 V). The other plain decks start at code 17, where the node sets fit, and still fail on a false
   point with no retry.

Analog share of the power-down current at ff and 125 C
   The goal of 0.1 uA for the analog blocks holds at tt and ss_cold but not at ff_hot, where the array alone
   sends about 365 nA into outn: each of the 271 lvt unit sources leaks 1.35 nA with vbp at vdd. That is
   more than the 0.1 nA a unit that the plan expected. The goal is no row, and the macro holds the 5 uA row
   there. Reaching it would take a switch in the array's supply, in the drawn core and in series with every
   unit source, or a higher-threshold unit source.

CI with the power-down rows
   The wake row runs at three corners and on 10 samples at each, 33 runs of about 50 s, and ``model_fs`` runs
   the wake deck once more at each corner. The wake deck takes both of its cases in one transient of 59 us,
   with 21 us after each rise of en; its first cut ran 95 us and took 54 s at tt on its own. With a fourth
   planted fault, ``make check`` gives signoff 12 jobs, so that each fault keeps three. The clean-clone CI run
   of commit 8ad0e63 took 22.0 minutes and 140 core-minutes: spec check 875 s, fault check 343 s. The run of
   commit 09a26c4 took 25.0 minutes and 162 core-minutes (spec check 1,033 s, fault check 354 s): its
   ``dac_core_op`` run at ff_hot took 229 s, since its point came from the 30 us power-up above, and its
   runs were slower throughout, ``whole`` taking 366 s where the same deck took 306 s in the run before. A
   run of commit 446e2c4, which changed only documents and the pending list, took 25.9 minutes and 168 core-minutes with identical
   spec tables, and a run of commit cf247fa, which changed only documents and unit tests, took 29.4 minutes
   and 189 core-minutes with the same tables, past the 180 core-minutes of the budget. The same decks slowed
   from run to run on this machine (``whole`` at ss_cold: 306, 366 and 404 s in the runs of 8ad0e63, 09a26c4
   and cf247fa), so the budget now holds only on a machine as fast as the first of these runs; the wake
   mismatch runs and the ``dac_core_op`` power-up at ff_hot are the places to save next. The clean-clone
   run of commit 100967b, the landed tree, took 36.1 minutes and 171 core-minutes with the same spec tables,
   with simulations of later work running beside it at low priority.

Unit spread row after the mismatch draws moved
   The new devices in the converter, the drivers and the clamp change the order in which ngspice draws each
   sample's mismatch, so every mismatch row sees new samples. In the first clean-clone CI run after the
   change (commit c280559) the row ``unit_spread`` read 1.35% of sigma over mean against its 1.2%, where it had
   read 1.09%. Its figure was the unit's current alone, which also carries the spread of the converter and
   the bias mirror, common to every unit: the mean of the other 254 units' currents spread by 0.71% over the
   same 30 samples. The unit against that mean spread by 1.01%, against 1.01% from the kit's lvt coefficient
   and the unit's gm/Id (``pelgrom_sigma_pct``). The row states that it compares one unit's own mismatch with
   the kit's coefficient, which the unit's current alone does not measure, and the plan's 1.2% is that of a
   unit alone. With 0.71% of common spread the unit's current alone spreads by about 1.22% in expectation,
   so its passes before were a matter of the draw. The row now takes ``unit_share``, the unit over the mean
   of the other 254 units of the same run, and ``unit_ua`` is still printed.

Crossing runs
-------------

``make crossings`` runs each block's shortest bench once at every crossing, without mismatch and
``CROSSING_JOBS`` runs at a time, and writes ``build/crossings/table.md``. Supply and temperature crossings use the corners of
``signoff/nooktrim.toml`` with ``--at``. The passive crossings use ``crossings/nooktrim_crossings.toml``,
which lists the same cells and benches with two corners of its own, ss with res and cap low at -40 C and ff
with res and cap high at 125 C. It holds no rows and lies outside ``signoff/``, so CI never runs it. The
script judges each figure against the rows of ``signoff/nooktrim.toml`` and its limits, which hold at every
supply and temperature, and counts any non-zero error count that a bench prints as a miss. A row held at
typical alone, such as pd_supply_current_typical, is not judged there. It exits non-zero when a run fails or
misses.

The table below is from ``make crossings CROSSING_JOBS=7`` on commit f16146a (2026-12-26), whose circuit is
that of the CI run of commit 100967b, 91 runs: the power-down circuit, the W 0.42 L 6 start-up leg, the
current-mirror OTA, the composite unit, the switch low level and the extracted, shielded core. Every run
completed. Four runs miss, all dac_core_op and all at 125 C, as before the power-down mode: the switch
saturation of segment 18 at ss, 1.6 V (-0.017 V) and at ff with res and cap high, 1.6 and 2.0 V (-0.031 and
-0.035 V), and the unit cascode headroom at ff, 1.6 V (-0.0026 V) and at ff with res and cap high, 1.6 V
(0.0018 V); their cause is under "Margins before drawing", and ``signoff/pending`` holds them. The OTA window
holds at least 0.229 V, at ss with res and cap low, 1.6 V, -40 C, with 58.9 to 62.3 dB of loop gain and at
least 62.4 degrees of phase margin. The power-up start takes 14.9 us at most, at the slow-hot crossing. In
power-down the supply current stays at 0.455 uA or less and outp at 0.029 nA or less at every crossing. The
wake takes 11.7 us at the slow-hot crossing, inside the 20 us row and past the 10 us stretch, and 8.5 us or
less at every other crossing, and outp rises without overshoot at each of them. ``settle`` runs at the
slow-hot crossing alone, where the load is slowest: 37.3 ns against the 42 ns goal, with a 22.1 mV bump of
vlow.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Result
     - Figures
   * - slow cold, 1.6 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49871, iout_ua 14.336, i_res_ua 14.339, margin_low_v 0.269, margin_high_v 0.82015, leg_na 4.7753e-08, r_kohm 34.779, budget_ua 30.379, converter_ua 31.99, iin_v 0.92331, pass_margin_v 0.23586, passcasc_margin_v 0.62312, copy_margin_v 0.22907, copycasc_margin_v 0.20059, copy_headroom_v 0.20059
   * - slow cold, 1.6 V, -40 C
     - loop
     - ran
     - vres 0.49877, ota_error_0_pct 0.2452, margin_low_0_v 0.28287, margin_high_0_v 0.807, vres_31 0.49864, ota_error_31_pct 0.2727, margin_low_31_v 0.25332, margin_high_31_v 0.83433, window_margin_v 0.25332, ota_error_pct 0.2727, phase_margin_0_deg 66.203, phase_margin_closed_0_deg 66.006, ugf_0_mhz 0.5803, loop_gain_0_db 63.728, loop_gain_closed_0_db 61.395, phase_margin_31_deg 69.704, phase_margin_closed_31_deg 69.322, ugf_31_mhz 0.5362, loop_gain_31_db 62.324, loop_gain_closed_31_db 59.939, phase_margin_deg 66.203, phase_margin_closed_deg 66.006, loop_gain_db 62.324
   * - slow cold, 1.6 V, -40 C
     - startup
     - ran
     - vres 0.49871, leg_a 4.7753e-17, entry_s 1.2373e-05, entry_outp_s 1.5032e-05, t_start_us 12.373, t_outp_us 15.032, final_ua 14.336, final_outp_ua 228.37, leg_na 4.7753e-08
   * - slow cold, 1.6 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 228.27, trim_code 25, vres 0.49867, vbp_early 0.67719, vbp_drift_mv 4.2698e-05, iload_ua 254.09, ioff_na 0.023356, vout_p 0.55908, iref_v 0.95559, vbp_v 0.67719, vbc_v 0.54975, source_first 0.08769, cascode_first 0.29705, source_last 0.091402, cascode_last 0.53979, source_reference 0.09187, cascode_reference 0.5724, segment_first_v 0.95465, segment_last_v 0.71005, vlow_v 0.11696, gate_first_v 0.117, gate_off_v 1.6, target_v 0.72017, switch_first 0.15124, switch_last 0.067526, margin_source_v 0.08769, margin_cascode_v 0.29705, margin_switch_v 0.067526
   * - slow cold, 1.6 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0077e-07, tclk_clear 4e-07, tx_clear 4.0075e-07, t_delay_ns 0.77487, vx_set 0.30173, vx_clear 0.30457, v_cross 0.30456, swp_off 1.6, swn_on 0.3, swp_on 0.3, swn_off 1.6, swing_v 1.3, level_errors 0, kick_mv 124.63, both_off_ns 0, seg_rest 1.1234, seg_rise_mv 6.3824, hold_droop_mv 4.046e-05, idd_ua 0.1735, low_charge_fc 8.6958
   * - slow cold, 1.6 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.4516, drivers_idd_ua 3.0939, decoder_errors 0, decoder_checks 304
   * - slow cold, 1.6 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.5025, level_001_c127 -0.0019574, level_002_c128 0.0019573, level_003_c255 0.50246, level_004_c000 -0.50249, vres 0.49871, zero_shift_lsb 0.00444, dnl_lsb 0.00668, lsb_mv 3.941
   * - slow cold, 1.6 V, -40 C
     - reference_loop
     - ran
     - vres 0.49871, gate_off_v 1.6, target_v 0.72017, amplifier_output_v 0.68494, vlow 0.13423, phase_margin_deg 77.643, loop_gain_db 66.421, ugf_mhz 0.08518, phase_margin_closed_deg 77.814, ugf_closed_mhz 0.084952, loop_gain_closed_db 67.062, reference_gain 0.99956
   * - slow cold, 1.6 V, -40 C
     - power_down
     - ran
     - vres 0.49871, iref_ua 14.336, active_ua 282.67, supply_ua 0.0098693, analog_ua 0.0092256, logic_ua 0.00064368, outp_na 0.029146, outn_na 2.1976, ota_load_na 8.7261e-07
   * - slow cold, 1.6 V, -40 C
     - wake
     - ran
     - vres_first 0.49871, vres_second 0.49871, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.9489e-05, end_first_outp -2.2827e-06, entry_first_iref 1.6085e-05, end_first_iref -1.4336e-07, entry_second_outp 4.5128e-05, end_second_outp -2.2826e-06, entry_second_iref 4.1918e-05, end_second_iref -1.4336e-07, vres 0.49871, t_first_us 7.4883, t_second_us 7.1278, t_wake_us 7.4883, t_first_converter_us 4.0841, t_second_converter_us 3.917, t_converter_us 4.0841, outp_ua 228.26, converter_ua 14.336, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
   * - slow hot, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50021, iout_ua 13.714, i_res_ua 13.717, margin_low_v 0.48506, margin_high_v 0.54481, leg_na 0.0018469, r_kohm 36.465, budget_ua 28.639, converter_ua 30.025, iin_v 0.85018, pass_margin_v 0.16971, passcasc_margin_v 0.59061, copy_margin_v 0.16412, copycasc_margin_v 0.24235, copy_headroom_v 0.16412
   * - slow hot, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.5003, ota_error_0_pct 0.0597, margin_low_0_v 0.505, margin_high_0_v 0.5271, vres_31 0.50011, ota_error_31_pct 0.022, margin_low_31_v 0.4628, margin_high_31_v 0.56367, window_margin_v 0.4628, ota_error_pct 0.0597, phase_margin_0_deg 72.145, phase_margin_closed_0_deg 72.129, ugf_0_mhz 0.2344, loop_gain_0_db 60.66, loop_gain_closed_0_db 61.13, phase_margin_31_deg 74.404, phase_margin_closed_31_deg 74.326, ugf_31_mhz 0.2282, loop_gain_31_db 59.873, loop_gain_closed_31_db 60.33, phase_margin_deg 72.145, phase_margin_closed_deg 72.129, loop_gain_db 59.873
   * - slow hot, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.50021, leg_a 1.847e-12, entry_s 1.4921e-05, entry_outp_s 1.5934e-05, t_start_us 14.921, t_outp_us 15.934, final_ua 13.714, final_outp_ua 218.76, leg_na 0.0018469
   * - slow hot, 1.6 V, 125 C
     - dac_core_op
     - ran; misses switch_saturation (-0.016723 against at least 0.05)
     - untrimmed_ua 218.49, trim_code 28, vres 0.50013, vbp_early 0.88627, vbp_drift_mv 2.7209e-05, iload_ua 253.67, ioff_na 0.11434, vout_p 0.60564, iref_v 0.9012, vbp_v 0.88627, vbc_v 0.71095, source_first 0.090936, cascode_first 0.051248, source_last 0.099863, cascode_last 0.37178, source_reference 0.097255, cascode_reference 0.21876, segment_first_v 1.0567, segment_last_v 0.73198, vlow_v 0.4248, gate_first_v 0.42479, gate_off_v 1.6, target_v 0.7197, switch_first 0.073024, switch_last -0.016723, margin_source_v 0.090936, margin_cascode_v 0.051248, margin_switch_v -0.016723
   * - slow hot, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0058e-07, tclk_clear 4e-07, tx_clear 4.0051e-07, t_delay_ns 0.58197, vx_set 0.31734, vx_clear 0.31097, v_cross 0.31734, swp_off 1.6, swn_on 0.3, swp_on 0.3, swn_off 1.6, swing_v 1.3, level_errors 0, kick_mv 103.75, both_off_ns 0, seg_rest 0.95648, seg_rise_mv 1.9561, hold_droop_mv 3.2262e-06, idd_ua 0.20505, low_charge_fc 9.6812
   * - slow hot, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.904, drivers_idd_ua 3.7115, decoder_errors 0, decoder_checks 304
   * - slow hot, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52231, level_001_c127 -0.0020382, level_002_c128 0.0020379, level_003_c255 0.52215, level_004_c000 -0.52223, vres 0.50021, zero_shift_lsb 0.01865, dnl_lsb 0.00484, lsb_mv 4.0959
   * - slow hot, 1.6 V, 125 C
     - reference_loop
     - ran
     - vres 0.50021, gate_off_v 1.6, target_v 0.71974, amplifier_output_v 0.56326, vlow 0.45295, phase_margin_deg 76.3, loop_gain_db 72.796, ugf_mhz 0.063345, phase_margin_closed_deg 76.405, ugf_closed_mhz 0.063225, loop_gain_closed_db 64.445, reference_gain 1.0006
   * - slow hot, 1.6 V, 125 C
     - power_down
     - ran
     - vres 0.50021, iref_ua 13.714, active_ua 269.97, supply_ua 0.041132, analog_ua 0.039508, logic_ua 0.0016235, outp_na 0.0073425, outn_na 22.381, ota_load_na 0.074752
   * - slow hot, 1.6 V, 125 C
     - wake
     - ran
     - vres_first 0.50021, vres_second 0.50021, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 2.2727e-05, end_first_outp -2.1849e-06, entry_first_iref 1.9173e-05, end_first_iref -1.3714e-07, entry_second_outp 4.97e-05, end_second_outp -2.1849e-06, entry_second_iref 4.5328e-05, end_second_iref -1.3714e-07, vres 0.50021, t_first_us 10.727, t_second_us 11.7, t_wake_us 11.7, t_first_converter_us 7.1726, t_second_converter_us 7.3271, t_converter_us 7.3271, outp_ua 218.49, converter_ua 13.714, en_first_us 12.001, en_second_us 38.001, wake_error_pct 4.5768e-05
   * - slow hot, 1.6 V, 125 C
     - settle
     - ran
     - level_000_c000 -0.52166, level_001_c000 -0.52166, level_002_c255 0.52173, level_003_c255 0.52174, level_004_c255 0.52174, level_005_c000 -0.52183, level_006_c000 -0.52182, level_007_c000 -0.52181, vres 0.50021, t_rise_ns 37.343, t_fall_ns 37.27, t_settle_ns 37.343, vlow_bump_mv 22.072
   * - fast hot, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50017, iout_ua 17.899, i_res_ua 17.903, margin_low_v 0.46732, margin_high_v 0.40786, leg_na 0.004549, r_kohm 27.939, budget_ua 37.748, converter_ua 39.572, iin_v 0.84279, pass_margin_v 0.27522, passcasc_margin_v 0.42864, copy_margin_v 0.26637, copycasc_margin_v 0.088308, copy_headroom_v 0.088308
   * - fast hot, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.50027, ota_error_0_pct 0.0538, margin_low_0_v 0.48867, margin_high_0_v 0.38901, vres_31 0.50007, ota_error_31_pct 0.0144, margin_low_31_v 0.44294, margin_high_31_v 0.42806, window_margin_v 0.38901, ota_error_pct 0.0538, phase_margin_0_deg 70.817, phase_margin_closed_0_deg 70.847, ugf_0_mhz 0.3717, loop_gain_0_db 60.372, loop_gain_closed_0_db 60.76, phase_margin_31_deg 73.513, phase_margin_closed_31_deg 73.453, ugf_31_mhz 0.3522, loop_gain_31_db 59.369, loop_gain_closed_31_db 59.724, phase_margin_deg 70.817, phase_margin_closed_deg 70.847, loop_gain_db 59.369
   * - fast hot, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.50017, leg_a 4.549e-12, entry_s 1.2106e-05, entry_outp_s 1.4626e-05, t_start_us 12.106, t_outp_us 14.627, final_ua 17.899, final_outp_ua 285.8, leg_na 0.004549
   * - fast hot, 1.6 V, 125 C
     - dac_core_op
     - ran; misses unit_cascode_headroom (-0.0025898 against at least 0.02)
     - untrimmed_ua 284.75, trim_code 8, vres 0.50023, vbp_early 1.0262, vbp_drift_mv 0.00014088, iload_ua 256.1, ioff_na 4.6096, vout_p 0.46416, iref_v 0.80933, vbp_v 1.0262, vbc_v 0.85437, source_first 0.079003, cascode_first -0.0025898, source_last 0.094801, cascode_last 0.34742, source_reference 0.086186, cascode_reference 0.050907, segment_first_v 1.0825, segment_last_v 0.72594, vlow_v 0.66685, gate_first_v 0.66683, gate_off_v 1.6, target_v 0.71909, switch_first 0.23043, switch_last 0.12979, margin_source_v 0.079003, margin_cascode_v -0.0025898, margin_switch_v 0.12979
   * - fast hot, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0039e-07, tclk_clear 4e-07, tx_clear 4.0032e-07, t_delay_ns 0.38985, vx_set 0.3572, vx_clear 0.31663, v_cross 0.3572, swp_off 1.6, swn_on 0.3, swp_on 0.30001, swn_off 1.6, swing_v 1.3, level_errors 0, kick_mv 87.688, both_off_ns 0, seg_rest 0.84023, seg_rise_mv 2.6122, hold_droop_mv 1.814e-05, idd_ua 0.30984, low_charge_fc 10.043
   * - fast hot, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.0179, drivers_idd_ua 5.7683, decoder_errors 0, decoder_checks 304
   * - fast hot, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.51799, level_001_c127 -0.0020235, level_002_c128 0.0020231, level_003_c255 0.51781, level_004_c000 -0.51791, vres 0.50017, zero_shift_lsb 0.01903, dnl_lsb 0.00376, lsb_mv 4.0619
   * - fast hot, 1.6 V, 125 C
     - reference_loop
     - ran
     - vres 0.50017, gate_off_v 1.6, target_v 0.71898, amplifier_output_v 0.54207, vlow 0.64434, phase_margin_deg 78.575, loop_gain_db 64.612, ugf_mhz 0.086844, phase_margin_closed_deg 78.258, ugf_closed_mhz 0.087118, loop_gain_closed_db 42.752, reference_gain 1.0073
   * - fast hot, 1.6 V, 125 C
     - power_down
     - ran
     - vres 0.50017, iref_ua 17.899, active_ua 352.45, supply_ua 0.43458, analog_ua 0.40718, logic_ua 0.027405, outp_na 0.0062797, outn_na 364.49, ota_load_na 0.15259
   * - fast hot, 1.6 V, 125 C
     - wake
     - ran
     - vres_first 0.50017, vres_second 0.50017, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.9897e-05, end_first_outp -2.8474e-06, entry_first_iref 1.6115e-05, end_first_iref -1.7899e-07, entry_second_outp 4.6293e-05, end_second_outp -2.8474e-06, entry_second_iref 4.1966e-05, end_second_iref -1.7899e-07, vres 0.50017, t_first_us 7.8962, t_second_us 8.2924, t_wake_us 8.2924, t_first_converter_us 4.1147, t_second_converter_us 3.9649, t_converter_us 4.1147, outp_ua 284.75, converter_ua 17.899, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
   * - fast hot, 2.0 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.5015, iout_ua 17.957, i_res_ua 17.958, margin_low_v 0.86655, margin_high_v 0.40714, leg_na 0.0053311, r_kohm 27.926, budget_ua 37.917, converter_ua 39.981, iin_v 0.84383, pass_margin_v 0.28122, passcasc_margin_v 0.82487, copy_margin_v 0.27658, copycasc_margin_v 0.48375, copy_headroom_v 0.27658
   * - fast hot, 2.0 V, 125 C
     - loop
     - ran
     - vres 0.5016, ota_error_0_pct 0.3208, margin_low_0_v 0.8882, margin_high_0_v 0.38835, vres_31 0.50139, ota_error_31_pct 0.2786, margin_low_31_v 0.84208, margin_high_31_v 0.42722, window_margin_v 0.38835, ota_error_pct 0.3208, phase_margin_0_deg 70.257, phase_margin_closed_0_deg 70.353, ugf_0_mhz 0.3922, loop_gain_0_db 59.765, loop_gain_closed_0_db 60.495, phase_margin_31_deg 72.939, phase_margin_closed_31_deg 72.98, ugf_31_mhz 0.375, loop_gain_31_db 58.867, loop_gain_closed_31_db 59.445, phase_margin_deg 70.257, phase_margin_closed_deg 70.353, loop_gain_db 58.867
   * - fast hot, 2.0 V, 125 C
     - startup
     - ran
     - vres 0.5015, leg_a 5.3311e-12, entry_s 1.0373e-05, entry_outp_s 1.3132e-05, t_start_us 10.373, t_outp_us 13.132, final_ua 17.957, final_outp_ua 287.04, leg_na 0.0053311
   * - fast hot, 2.0 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 286.82, trim_code 7, vres 0.50157, vbp_early 1.4276, vbp_drift_mv 0.00035446, iload_ua 254.81, ioff_na 0.081077, vout_p 0.46181, iref_v 0.80684, vbp_v 1.4276, vbc_v 1.2564, source_first 0.095337, cascode_first 0.39191, source_last 0.10024, cascode_last 0.74587, source_reference 0.086039, cascode_reference 0.050922, segment_first_v 1.0826, segment_last_v 0.72638, vlow_v 0.66837, gate_first_v 0.66827, gate_off_v 2, target_v 0.7191, switch_first 0.23385, switch_last 0.13318, margin_source_v 0.086039, margin_cascode_v 0.050922, margin_switch_v 0.13318
   * - fast hot, 2.0 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0028e-07, tclk_clear 4e-07, tx_clear 4.0025e-07, t_delay_ns 0.28333, vx_set 0.38295, vx_clear 0.41054, v_cross 0.41054, swp_off 2, swn_on 0.3, swp_on 0.30001, swn_off 2, swing_v 1.7, level_errors 0, kick_mv 63.84, both_off_ns 0, seg_rest 0.84023, seg_rise_mv 7.1949, hold_droop_mv 4.888e-05, idd_ua 0.56534, low_charge_fc 13.559
   * - fast hot, 2.0 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 10.37, drivers_idd_ua 10.734, decoder_errors 0, decoder_checks 304
   * - fast hot, 2.0 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52023, level_001_c127 -0.0020334, level_002_c128 0.002033, level_003_c255 0.52006, level_004_c000 -0.52016, vres 0.5015, zero_shift_lsb 0.01782, dnl_lsb 0.00324, lsb_mv 4.0796
   * - fast hot, 2.0 V, 125 C
     - reference_loop
     - ran
     - vres 0.5015, gate_off_v 2, target_v 0.71899, amplifier_output_v 0.54278, vlow 0.64346, phase_margin_deg 78.688, loop_gain_db 64.625, ugf_mhz 0.087283, phase_margin_closed_deg 78.373, ugf_closed_mhz 0.087555, loop_gain_closed_db 42.783, reference_gain 1.0073
   * - fast hot, 2.0 V, 125 C
     - power_down
     - ran
     - vres 0.5015, iref_ua 17.957, active_ua 355.08, supply_ua 0.45536, analog_ua 0.41723, logic_ua 0.038129, outp_na 0.0062915, outn_na 365.05, ota_load_na 0.15119
   * - fast hot, 2.0 V, 125 C
     - wake
     - ran
     - vres_first 0.5015, vres_second 0.5015, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.8178e-05, end_first_outp -2.8682e-06, entry_first_iref 1.4763e-05, end_first_iref -1.7956e-07, entry_second_outp 4.439e-05, end_second_outp -2.8682e-06, entry_second_iref 4.0454e-05, end_second_iref -1.7956e-07, vres 0.5015, t_first_us 6.1772, t_second_us 6.3891, t_wake_us 6.3891, t_first_converter_us 2.762, t_second_converter_us 2.4531, t_converter_us 2.762, outp_ua 286.82, converter_ua 17.957, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
   * - fast cold, 2.0 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.50037, iout_ua 18.785, i_res_ua 18.786, margin_low_v 0.65646, margin_high_v 0.6779, leg_na 2.5833e-07, r_kohm 26.635, budget_ua 40.986, converter_ua 43.397, iin_v 0.9105, pass_margin_v 0.35382, passcasc_margin_v 0.8602, copy_margin_v 0.34828, copycasc_margin_v 0.4515, copy_headroom_v 0.34828
   * - fast cold, 2.0 V, -40 C
     - loop
     - ran
     - vres 0.50044, ota_error_0_pct 0.0886, margin_low_0_v 0.672, margin_high_0_v 0.66388, vres_31 0.5003, ota_error_31_pct 0.0595, margin_low_31_v 0.63846, margin_high_31_v 0.69309, window_margin_v 0.63846, ota_error_pct 0.0886, phase_margin_0_deg 62.364, phase_margin_closed_0_deg 62.66, ugf_0_mhz 1.1022, loop_gain_0_db 63.172, loop_gain_closed_0_db 64.018, phase_margin_31_deg 66.642, phase_margin_closed_31_deg 66.788, ugf_31_mhz 1.0171, loop_gain_31_db 62.008, loop_gain_closed_31_db 62.54, phase_margin_deg 62.364, phase_margin_closed_deg 62.66, loop_gain_db 62.008
   * - fast cold, 2.0 V, -40 C
     - startup
     - ran
     - vres 0.50037, leg_a 2.5833e-16, entry_s 8.9909e-06, entry_outp_s 1.2091e-05, t_start_us 8.9909, t_outp_us 12.091, final_ua 18.785, final_outp_ua 299.84, leg_na 2.5833e-07
   * - fast cold, 2.0 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 299.65, trim_code 3, vres 0.50043, vbp_early 1.2195, vbp_drift_mv 0.00045993, iload_ua 254.42, ioff_na 0.010356, vout_p 0.42507, iref_v 0.86564, vbp_v 1.2195, vbc_v 1.0931, source_first 0.092054, cascode_first 0.63374, source_last 0.095592, cascode_last 0.8994, source_reference 0.088728, cascode_reference 0.40038, segment_first_v 0.98462, segment_last_v 0.7173, vlow_v 0.3623, gate_first_v 0.36225, gate_off_v 2, target_v 0.72011, switch_first 0.30281, switch_last 0.21195, margin_source_v 0.088728, margin_cascode_v 0.40038, margin_switch_v 0.21195
   * - fast cold, 2.0 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0031e-07, tclk_clear 4e-07, tx_clear 4.0028e-07, t_delay_ns 0.30608, vx_set 0.38211, vx_clear 0.36408, v_cross 0.38211, swp_off 2, swn_on 0.3, swp_on 0.3, swn_off 2, swing_v 1.7, level_errors 0, kick_mv 37.565, both_off_ns 0, seg_rest 0.95178, seg_rise_mv 10.259, hold_droop_mv 1.0713e-05, idd_ua 0.3026, low_charge_fc 11.605
   * - fast cold, 2.0 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.8455, drivers_idd_ua 5.566, decoder_errors 0, decoder_checks 304
   * - fast cold, 2.0 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.50095, level_001_c127 -0.0019553, level_002_c128 0.0019552, level_003_c255 0.50088, level_004_c000 -0.50092, vres 0.50037, zero_shift_lsb 0.00631, dnl_lsb 0.00466, lsb_mv 3.9287
   * - fast cold, 2.0 V, -40 C
     - reference_loop
     - ran
     - vres 0.50037, gate_off_v 2, target_v 0.72009, amplifier_output_v 0.65764, vlow 0.33335, phase_margin_deg 78.803, loop_gain_db 72.22, ugf_mhz 0.12221, phase_margin_closed_deg 79.042, ugf_closed_mhz 0.12175, loop_gain_closed_db 73.397, reference_gain 0.99979
   * - fast cold, 2.0 V, -40 C
     - power_down
     - ran
     - vres 0.50037, iref_ua 18.785, active_ua 372.44, supply_ua 0.01223, analog_ua 0.010792, logic_ua 0.0014378, outp_na 0.017999, outn_na 3.3208, ota_load_na 2.7774e-06
   * - fast cold, 2.0 V, -40 C
     - wake
     - ran
     - vres_first 0.50037, vres_second 0.50037, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.6336e-05, end_first_outp -2.9965e-06, entry_first_iref 1.4003e-05, end_first_iref -1.8784e-07, entry_second_outp 4.2795e-05, end_second_outp -2.9965e-06, entry_second_iref 3.9541e-05, end_second_iref -1.8784e-07, vres 0.50037, t_first_us 4.3356, t_second_us 4.794, t_wake_us 4.794, t_first_converter_us 2.0022, t_second_converter_us 1.5404, t_converter_us 2.0022, outp_ua 299.65, converter_ua 18.785, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
   * - ss, res and cap low, 1.6 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.49861, iout_ua 18.936, i_res_ua 18.941, margin_low_v 0.24692, margin_high_v 0.84061, leg_na 4.7037e-08, r_kohm 26.325, budget_ua 39.674, converter_ua 41.688, iin_v 0.93807, pass_margin_v 0.21164, passcasc_margin_v 0.61651, copy_margin_v 0.2044, copycasc_margin_v 0.17905, copy_headroom_v 0.17905
   * - ss, res and cap low, 1.6 V, -40 C
     - loop
     - ran
     - vres 0.49868, ota_error_0_pct 0.2643, margin_low_0_v 0.26225, margin_high_0_v 0.82606, vres_31 0.49852, ota_error_31_pct 0.2954, margin_low_31_v 0.2295, margin_high_31_v 0.8564, window_margin_v 0.2295, ota_error_pct 0.2954, phase_margin_0_deg 65.617, phase_margin_closed_0_deg 65.365, ugf_0_mhz 0.6325, loop_gain_0_db 62.765, loop_gain_closed_0_db 60.383, phase_margin_31_deg 69.366, phase_margin_closed_31_deg 68.915, ugf_31_mhz 0.5772, loop_gain_31_db 61.074, loop_gain_closed_31_db 58.733, phase_margin_deg 65.617, phase_margin_closed_deg 65.365, loop_gain_db 61.074
   * - ss, res and cap low, 1.6 V, -40 C
     - startup
     - ran
     - vres 0.49861, leg_a 4.7037e-17, entry_s 1.2128e-05, entry_outp_s 1.4068e-05, t_start_us 12.128, t_outp_us 14.068, final_ua 18.936, final_outp_ua 301.59, leg_na 4.7037e-08
   * - ss, res and cap low, 1.6 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 301.49, trim_code 3, vres 0.49867, vbp_early 0.67622, vbp_drift_mv 3.8822e-05, iload_ua 256.13, ioff_na 0.023855, vout_p 0.42326, iref_v 0.89388, vbp_v 0.67622, vbc_v 0.5483, source_first 0.087673, cascode_first 0.2853, source_last 0.091479, cascode_last 0.53286, source_reference 0.092046, cascode_reference 0.57237, segment_first_v 0.96548, segment_last_v 0.71602, vlow_v 0.14322, gate_first_v 0.14326, gate_off_v 1.6, target_v 0.72016, switch_first 0.30861, switch_last 0.21926, margin_source_v 0.087673, margin_cascode_v 0.2853, margin_switch_v 0.21926
   * - ss, res and cap low, 1.6 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0077e-07, tclk_clear 4e-07, tx_clear 4.0075e-07, t_delay_ns 0.77487, vx_set 0.30173, vx_clear 0.30457, v_cross 0.30456, swp_off 1.6, swn_on 0.3, swp_on 0.3, swn_off 1.6, swing_v 1.3, level_errors 0, kick_mv 124.63, both_off_ns 0, seg_rest 1.1234, seg_rise_mv 6.3824, hold_droop_mv 4.046e-05, idd_ua 0.1735, low_charge_fc 8.6958
   * - ss, res and cap low, 1.6 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.4749, drivers_idd_ua 3.0785, decoder_errors 0, decoder_checks 304
   * - ss, res and cap low, 1.6 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.49839, level_001_c127 -0.0019421, level_002_c128 0.0019421, level_003_c255 0.49835, level_004_c000 -0.49838, vres 0.49861, zero_shift_lsb 0.00266, dnl_lsb 0.00629, lsb_mv 3.9088
   * - ss, res and cap low, 1.6 V, -40 C
     - reference_loop
     - ran
     - vres 0.4986, gate_off_v 1.6, target_v 0.72016, amplifier_output_v 0.69747, vlow 0.11236, phase_margin_deg 79.006, loop_gain_db 62.23, ugf_mhz 0.12073, phase_margin_closed_deg 79.206, ugf_closed_mhz 0.12036, loop_gain_closed_db 63.188, reference_gain 0.99931
   * - ss, res and cap low, 1.6 V, -40 C
     - power_down
     - ran
     - vres 0.49861, iref_ua 18.936, active_ua 372.76, supply_ua 0.0098746, analog_ua 0.0092307, logic_ua 0.00064386, outp_na 0.029203, outn_na 2.2001, ota_load_na 8.7088e-07
   * - ss, res and cap low, 1.6 V, -40 C
     - wake
     - ran
     - vres_first 0.4986, vres_second 0.4986, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.7906e-05, end_first_outp -3.0148e-06, entry_first_iref 1.5816e-05, end_first_iref -1.8936e-07, entry_second_outp 4.4166e-05, end_second_outp -3.0148e-06, entry_second_iref 4.1595e-05, end_second_iref -1.8936e-07, vres 0.49861, t_first_us 5.9054, t_second_us 6.1654, t_wake_us 6.1654, t_first_converter_us 3.8158, t_second_converter_us 3.5948, t_converter_us 3.8158, outp_ua 301.49, converter_ua 18.936, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
   * - ss, res and cap low, 2.0 V, -40 C
     - vi_converter_op
     - ran
     - vres 0.50027, iout_ua 19.009, i_res_ua 19.013, margin_low_v 0.64384, margin_high_v 0.8389, leg_na 5.7946e-08, r_kohm 26.312, budget_ua 40.171, converter_ua 42.468, iin_v 0.93919, pass_margin_v 0.21736, passcasc_margin_v 1.0124, copy_margin_v 0.21165, copycasc_margin_v 0.57508, copy_headroom_v 0.21165
   * - ss, res and cap low, 2.0 V, -40 C
     - loop
     - ran
     - vres 0.50034, ota_error_0_pct 0.0682, margin_low_0_v 0.65955, margin_high_0_v 0.8245, vres_31 0.50019, ota_error_31_pct 0.0382, margin_low_31_v 0.62603, margin_high_31_v 0.85451, window_margin_v 0.62603, ota_error_pct 0.0682, phase_margin_0_deg 63.486, phase_margin_closed_0_deg 63.546, ugf_0_mhz 0.7659, loop_gain_0_db 62.811, loop_gain_closed_0_db 63.308, phase_margin_31_deg 67.367, phase_margin_closed_31_deg 67.361, ugf_31_mhz 0.7171, loop_gain_31_db 61.767, loop_gain_closed_31_db 62.05, phase_margin_deg 63.486, phase_margin_closed_deg 63.546, loop_gain_db 61.767
   * - ss, res and cap low, 2.0 V, -40 C
     - startup
     - ran
     - vres 0.50027, leg_a 5.7946e-17, entry_s 1.0008e-05, entry_outp_s 1.2415e-05, t_start_us 10.008, t_outp_us 12.415, final_ua 19.009, final_outp_ua 303.19, leg_na 5.7946e-08
   * - ss, res and cap low, 2.0 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 303.11, trim_code 2, vres 0.50033, vbp_early 1.077, vbp_drift_mv 0.00044883, iload_ua 254.73, ioff_na 0.012925, vout_p 0.42095, iref_v 0.89204, vbp_v 1.077, vbc_v 0.94954, source_first 0.093446, cascode_first 0.68314, source_last 0.096779, cascode_last 0.93041, source_reference 0.09189, cascode_reference 0.5724, segment_first_v 0.9655, segment_last_v 0.71645, vlow_v 0.14433, gate_first_v 0.14428, gate_off_v 2, target_v 0.72015, switch_first 0.31163, switch_last 0.22228, margin_source_v 0.09189, margin_cascode_v 0.5724, margin_switch_v 0.22228
   * - ss, res and cap low, 2.0 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0044e-07, tclk_clear 4e-07, tx_clear 4.0039e-07, t_delay_ns 0.43687, vx_set 0.2867, vx_clear 0.33424, v_cross 0.33424, swp_off 2, swn_on 0.3, swp_on 0.3, swn_off 2, swing_v 1.7, level_errors 0, kick_mv 62.209, both_off_ns 0, seg_rest 1.1234, seg_rise_mv 10.466, hold_droop_mv 2.3574e-05, idd_ua 0.23748, low_charge_fc 11.851
   * - ss, res and cap low, 2.0 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 5.832, drivers_idd_ua 4.222, decoder_errors 0, decoder_checks 304
   * - ss, res and cap low, 2.0 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.50102, level_001_c127 -0.0019546, level_002_c128 0.0019545, level_003_c255 0.50099, level_004_c000 -0.50101, vres 0.50027, zero_shift_lsb 0.00257, dnl_lsb 0.00519, lsb_mv 3.9295
   * - ss, res and cap low, 2.0 V, -40 C
     - reference_loop
     - ran
     - vres 0.50027, gate_off_v 2, target_v 0.72015, amplifier_output_v 0.69773, vlow 0.11137, phase_margin_deg 78.923, loop_gain_db 62.031, ugf_mhz 0.12227, phase_margin_closed_deg 79.132, ugf_closed_mhz 0.12186, loop_gain_closed_db 62.015, reference_gain 0.99921
   * - ss, res and cap low, 2.0 V, -40 C
     - power_down
     - ran
     - vres 0.50027, iref_ua 19.009, active_ua 375.32, supply_ua 0.011322, analog_ua 0.009748, logic_ua 0.0015742, outp_na 0.02691, outn_na 2.2553, ota_load_na 8.3647e-07
   * - ss, res and cap low, 2.0 V, -40 C
     - wake
     - ran
     - vres_first 0.50027, vres_second 0.50027, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.657e-05, end_first_outp -3.031e-06, entry_first_iref 1.4311e-05, end_first_iref -1.9009e-07, entry_second_outp 4.2989e-05, end_second_outp -3.031e-06, entry_second_iref 3.9799e-05, end_second_iref -1.9009e-07, vres 0.50027, t_first_us 4.569, t_second_us 4.988, t_wake_us 4.988, t_first_converter_us 2.31, t_second_converter_us 1.7987, t_converter_us 2.31, outp_ua 303.11, converter_ua 19.009, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
   * - ff, res and cap high, 1.6 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50031, iout_ua 13.546, i_res_ua 13.548, margin_low_v 0.49859, margin_high_v 0.38115, leg_na 0.0046385, r_kohm 36.93, budget_ua 28.899, converter_ua 30.355, iin_v 0.82129, pass_margin_v 0.30697, passcasc_margin_v 0.43932, copy_margin_v 0.29975, copycasc_margin_v 0.12036, copy_headroom_v 0.12036
   * - ff, res and cap high, 1.6 V, 125 C
     - loop
     - ran
     - vres 0.5004, ota_error_0_pct 0.0796, margin_low_0_v 0.5183, margin_high_0_v 0.36377, vres_31 0.50021, ota_error_31_pct 0.043, margin_low_31_v 0.47623, margin_high_31_v 0.39962, window_margin_v 0.36377, ota_error_pct 0.0796, phase_margin_0_deg 71.828, phase_margin_closed_0_deg 71.903, ugf_0_mhz 0.3275, loop_gain_0_db 60.949, loop_gain_closed_0_db 61.36, phase_margin_31_deg 74.182, phase_margin_closed_31_deg 74.166, ugf_31_mhz 0.315, loop_gain_31_db 60.111, loop_gain_closed_31_db 60.49, phase_margin_deg 71.828, phase_margin_closed_deg 71.903, loop_gain_db 60.111
   * - ff, res and cap high, 1.6 V, 125 C
     - startup
     - ran
     - vres 0.50031, leg_a 4.6385e-12, entry_s 1.2469e-05, entry_outp_s 1.5682e-05, t_start_us 12.469, t_outp_us 15.682, final_ua 13.546, final_outp_ua 216.39, leg_na 0.0046385
   * - ff, res and cap high, 1.6 V, 125 C
     - dac_core_op
     - ran; misses unit_cascode_headroom (0.0017682 against at least 0.02); misses switch_saturation (-0.030776 against at least 0.05)
     - untrimmed_ua 216, trim_code 29, vres 0.50023, vbp_early 1.0274, vbp_drift_mv 0.0003779, iload_ua 254.38, ioff_na 4.3317, vout_p 0.61403, iref_v 0.87815, vbp_v 1.0274, vbc_v 0.85611, source_first 0.079754, cascode_first 0.0017682, source_last 0.094537, cascode_last 0.33698, source_reference 0.086083, cascode_reference 0.050892, segment_first_v 1.0791, segment_last_v 0.7377, vlow_v 0.64203, gate_first_v 0.642, gate_off_v 1.6, target_v 0.7191, switch_first 0.061415, switch_last -0.030776, margin_source_v 0.079754, margin_cascode_v 0.0017682, margin_switch_v -0.030776
   * - ff, res and cap high, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0039e-07, tclk_clear 4e-07, tx_clear 4.0032e-07, t_delay_ns 0.38985, vx_set 0.3572, vx_clear 0.31663, v_cross 0.3572, swp_off 1.6, swn_on 0.3, swp_on 0.30001, swn_off 1.6, swing_v 1.3, level_errors 0, kick_mv 87.688, both_off_ns 0, seg_rest 0.84023, seg_rise_mv 2.6122, hold_droop_mv 1.814e-05, idd_ua 0.30984, low_charge_fc 10.043
   * - ff, res and cap high, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.1064, drivers_idd_ua 5.766, decoder_errors 0, decoder_checks 304
   * - ff, res and cap high, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52232, level_001_c127 -0.0020411, level_002_c128 0.0020406, level_003_c255 0.52208, level_004_c000 -0.5222, vres 0.50031, zero_shift_lsb 0.0302, dnl_lsb 0.00339, lsb_mv 4.0957
   * - ff, res and cap high, 1.6 V, 125 C
     - reference_loop
     - ran
     - vres 0.50031, gate_off_v 1.6, target_v 0.71923, amplifier_output_v 0.52575, vlow 0.6723, phase_margin_deg 77.692, loop_gain_db 65.43, ugf_mhz 0.058896, phase_margin_closed_deg 77.465, ugf_closed_mhz 0.059014, loop_gain_closed_db 45.35, reference_gain 1.0054
   * - ff, res and cap high, 1.6 V, 125 C
     - power_down
     - ran
     - vres 0.50031, iref_ua 13.546, active_ua 267.65, supply_ua 0.43459, analog_ua 0.40719, logic_ua 0.027405, outp_na 0.0065514, outn_na 364.49, ota_load_na 0.15275
   * - ff, res and cap high, 1.6 V, 125 C
     - wake
     - ran
     - vres_first 0.50031, vres_second 0.50031, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 2.0044e-05, end_first_outp -2.1597e-06, entry_first_iref 1.6487e-05, end_first_iref -1.3546e-07, entry_second_outp 4.6479e-05, end_second_outp -2.1595e-06, entry_second_iref 4.2312e-05, end_second_iref -1.3546e-07, vres 0.50031, t_first_us 8.0432, t_second_us 8.4779, t_wake_us 8.4779, t_first_converter_us 4.486, t_second_converter_us 4.3114, t_converter_us 4.486, outp_ua 215.99, converter_ua 13.546, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0.00023149
   * - ff, res and cap high, 2.0 V, 125 C
     - vi_converter_op
     - ran
     - vres 0.50165, iout_ua 13.588, i_res_ua 13.588, margin_low_v 0.89802, margin_high_v 0.38057, leg_na 0.0055474, r_kohm 36.917, budget_ua 29.024, converter_ua 30.717, iin_v 0.82228, pass_margin_v 0.31305, passcasc_margin_v 0.83538, copy_margin_v 0.30871, copycasc_margin_v 0.516, copy_headroom_v 0.30871
   * - ff, res and cap high, 2.0 V, 125 C
     - loop
     - ran
     - vres 0.50174, ota_error_0_pct 0.3488, margin_low_0_v 0.91798, margin_high_0_v 0.36324, vres_31 0.50155, ota_error_31_pct 0.3092, margin_low_31_v 0.87563, margin_high_31_v 0.39896, window_margin_v 0.36324, ota_error_pct 0.3488, phase_margin_0_deg 71.347, phase_margin_closed_0_deg 71.475, ugf_0_mhz 0.3441, loop_gain_0_db 60.294, loop_gain_closed_0_db 61.129, phase_margin_31_deg 73.692, phase_margin_closed_31_deg 73.76, ugf_31_mhz 0.3332, loop_gain_31_db 59.528, loop_gain_closed_31_db 60.215, phase_margin_deg 71.347, phase_margin_closed_deg 71.475, loop_gain_db 59.528
   * - ff, res and cap high, 2.0 V, 125 C
     - startup
     - ran
     - vres 0.50165, leg_a 5.5474e-12, entry_s 1.0666e-05, entry_outp_s 1.4141e-05, t_start_us 10.666, t_outp_us 14.141, final_ua 13.588, final_outp_ua 217.31, leg_na 0.0055474
   * - ff, res and cap high, 2.0 V, 125 C
     - dac_core_op
     - ran; misses switch_saturation (-0.034683 against at least 0.05)
     - untrimmed_ua 217.12, trim_code 29, vres 0.50156, vbp_early 1.4268, vbp_drift_mv 0.00023111, iload_ua 255.95, ioff_na 0.076234, vout_p 0.61781, iref_v 0.87938, vbp_v 1.4268, vbc_v 1.2552, source_first 0.095475, cascode_first 0.39327, source_last 0.10018, cascode_last 0.73266, source_reference 0.086155, cascode_reference 0.05088, segment_first_v 1.0804, segment_last_v 0.73881, vlow_v 0.64125, gate_first_v 0.64116, gate_off_v 2, target_v 0.71911, switch_first 0.057377, switch_last -0.034683, margin_source_v 0.086155, margin_cascode_v 0.05088, margin_switch_v -0.034683
   * - ff, res and cap high, 2.0 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tx_set 3.0028e-07, tclk_clear 4e-07, tx_clear 4.0025e-07, t_delay_ns 0.28333, vx_set 0.38295, vx_clear 0.41054, v_cross 0.41054, swp_off 2, swn_on 0.3, swp_on 0.30001, swn_off 2, swing_v 1.7, level_errors 0, kick_mv 63.84, both_off_ns 0, seg_rest 0.84023, seg_rise_mv 7.1949, hold_droop_mv 4.888e-05, idd_ua 0.56534, low_charge_fc 13.559
   * - ff, res and cap high, 2.0 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 10.472, drivers_idd_ua 10.8, decoder_errors 0, decoder_checks 304
   * - ff, res and cap high, 2.0 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52453, level_001_c127 -0.0020507, level_002_c128 0.0020503, level_003_c255 0.52431, level_004_c000 -0.52442, vres 0.50165, zero_shift_lsb 0.0283, dnl_lsb 0.00293, lsb_mv 4.1131
   * - ff, res and cap high, 2.0 V, 125 C
     - reference_loop
     - ran
     - vres 0.50165, gate_off_v 2, target_v 0.71924, amplifier_output_v 0.52658, vlow 0.67152, phase_margin_deg 77.785, loop_gain_db 65.449, ugf_mhz 0.059213, phase_margin_closed_deg 77.564, ugf_closed_mhz 0.059328, loop_gain_closed_db 45.456, reference_gain 1.0054
   * - ff, res and cap high, 2.0 V, 125 C
     - power_down
     - ran
     - vres 0.50165, iref_ua 13.588, active_ua 269.27, supply_ua 0.45536, analog_ua 0.41723, logic_ua 0.038129, outp_na 0.0065638, outn_na 365.05, ota_load_na 0.15123
   * - ff, res and cap high, 2.0 V, 125 C
     - wake
     - ran
     - vres_first 0.50165, vres_second 0.50165, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.913e-05, end_first_outp -2.1711e-06, entry_first_iref 1.5052e-05, end_first_iref -1.3587e-07, entry_second_outp 4.5395e-05, end_second_outp -2.1711e-06, entry_second_iref 4.0646e-05, end_second_iref -1.3588e-07, vres 0.50165, t_first_us 7.1296, t_second_us 7.3938, t_wake_us 7.3938, t_first_converter_us 3.0509, t_second_converter_us 2.6453, t_converter_us 3.0509, outp_ua 217.12, converter_ua 13.588, en_first_us 12.001, en_second_us 38.001, wake_error_pct 4.6058e-05
