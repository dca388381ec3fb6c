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
   The driver was resized on the first cut of the scaled switches, two W 1.68 fingers a side for a 16-unit
   segment (1.18 um2 of gate a side against 0.70 um2 before) with the low level's target at 0.9 V, which lifts
   vlow to 0.76 V at ff, 1.6 V and 125 C. The pull-downs return to vlow with their bodies on vss, so their
   gate drive fell with it. The driver bench now takes vlow from the reference and loads one driver with a
   16-unit pair and one with a 1-unit pair, each into the output load. There the old driver fell from 90% to
   10% of its swing into the 16-unit gate in 0.80 ns, and crossed 1.30 ns after the clock edge. The data
   pull-downs, whose gates are held and heldb, became nfet_01v8_lvt at the same width. Their gates fall to
   0 V when they are off, below vlow, so they add no leakage in operation. The swp stage's enable footer went
   from 2 to 4 um and stays standard, as it holds the whole supply through power-down at code 255. The
   pull-ups grew by half, which gives the off gate's rise into a 16-unit pair 0.48 and 0.51 ns at ss and ff,
   1.6 V and 125 C, against 0.51 and 0.33 ns for the old driver into one W 2 pair on the previous bench. At ff
   the lower pull-up's gate rests at vlow, which takes much of its drive. Widening the data pull-downs to 2 um
   made the delay longer, since they load held and heldb. The table gives the first cut's load, old driver
   and new.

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
   0.544 ns after the clock edge at ss, 1.6 V and 125 C, against 0.582 ns for the old one. The switches then
   became one W 0.42 finger a unit ("Scaled switches" below), which doubles the 16-unit gate to 2.35 um2 a
   side and lifts vlow to 0.83 V at ff, 1.6 V, 125 C. On that load the same driver falls into the 16-unit gate
   in 0.21 and 0.67 ns and crosses 0.76 and 1.19 ns after the clock edge at ss and ff, 1.6 V, 125 C, with
   its on level within 0.06 mV of vlow (``signoff sim signoff/nooktrim.toml switch_driver --corner
   ss_cold,ff_hot --at vdd=1.6 --at temp=125`` on commit 7c43173), so one cell still serves all 19 segments.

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
   about 11 fF, to 95 to 107 fF. With this row and the low level of commit b259b2d, ``signoff sim
   signoff/nooktrim.toml settle --corner ss_cold,tt`` settles the full-scale step in 33.3 ns at ss_cold, and
   in 37.1 ns at 125 C, against the 50 ns limit.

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
   undefined parameter. Only the name standing as a word of its own is renamed now, on the ``.subckt`` and
   ``.ends`` lines and in the instance line of the kit's fixed-width wrapper ``_5p73``, which the decks copy
   for the extracted converter's sections.

Converter benches for the extraction
   Extraction renumbers the converter's devices, so the benches that read a device's current or Vdsat read
   a replica in the deck on copies of its node voltages (``nooktrim/replica.py``). At tt every nominal figure
   came out as before. On ten tt samples the replicas' own draws moved the OTA window's margins by up to
   6 mV and the model bench's r_unit and k_copy by -1.3 to +1.3% together, their ratio, on which the model's
   iref rests, by under 0.07%. A replica also moves a sample's other figures. On startup's sample 10, a leg
   replica put ahead of the converter moved every draw of the converter, and put last it left the resistor
   node as it was, while the deck with the replica's copy sources alone was unchanged. Put last on all ten
   samples, it moved the converter's final current by up to 0.13% and its 1% time by up to 9 ns.
   The plain decks' replicas are typed out from the schematic by ``make generated``, so a planted fault that
   rewires a device leaves its replica as drawn. With the start-up leg's gate tied to vss, startup read a
   leg current of 9.3 uA from the replica, and its start-up row failed as it should.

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

Scaled switches
---------------

The issue on scaled switches sized every switch with its segment, moved the low level into the middle of the
segment node's window and drew the core again, before the converter is drawn. Each switch now has one
W 0.42 L 0.35 lvt finger for every unit of its segment, each finger a separate instance, so every on switch
runs at 1 uA a finger. The replica in ``low_level_reference`` is one such finger at one unit, and the loop
holds its source at 0.98 V. One side's gate area, which falls into vlow at a full-scale changeover, is
37.5 um2 against 13.3 um2 for the 19 W 2 switches before. The failures met on the way follow.

Narrow finger beside wide ones
   The first cut followed the plan's smaller unit: the 2-unit switch at the least size, W 0.42, the 1-unit
   segment sharing it at half the current density, and the others in proportion, 16 units as two W 1.68
   fingers, with the target at 0.9 V. On the first redraw of the core, ``signoff sim signoff/nooktrim.toml
   dac_core_op`` on commit ea7c690 put segment 0's node 0.156 V above segment 18's at ff, 1.6 V, 125 C
   (1.065 against 0.909 V), which left the unary cascodes 0.014 V against the 0.02 V row, and at ff with res
   and cap high, 1.6 V, 125 C segment 18's switch had 0.026 V against 0.05 V. A DC sweep of single devices
   at ff and 125 C showed the cause: near its threshold a W 0.42 finger needs 0.133 V of Vsg at 1 uA and
   0.251 V at 2 uA, and a W 1.68 finger 0.306 V at 8 uA, so equal current density did not give equal Vsg
   across widths, and the spread of the nodes, 0.149 V at ff with res and cap high, was wider than that
   crossing's window of 0.138 V. The switches became one W 0.42 finger a unit, so every finger of every
   segment is the same device at the same current and the replica is that finger. The segment nodes then sit
   within 0.02 V of one another and of the target at every crossing. The gate area doubled against the first
   cut, which the driver and vlow's decoupling took up below.

Segment node window
   ``dac_core_op`` prints the window's two ends: outp's level plus the on switch's Vdsat and 0.05 V below,
   and the unit cascode's source less its Vdsat and 0.02 V above. Their intersection over the crossings at
   1.6 V runs from 0.911 V (ff with res and cap high, 125 C) to 1.056 V (ff, 125 C), and the target of
   0.98 V sits near its middle. The divider became 1080 um of res_high_po tapped at 0.509, which keeps the
   replica near one unit: ``reference_loop`` prints its current, 0.94 to 1.29 uA over the crossings. The
   table is from the crossing runs below.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - outp
        - vlow
        - Window low end
        - Segment nodes
        - Window high end
        - switch_saturation
        - unit_cascode_headroom
      * - slow cold, 1.6 V, -40 C
        - 0.559 V
        - 0.278 V
        - 0.761 V
        - 0.965 V
        - 1.232 V
        - 0.254 V
        - 0.287 V
      * - slow hot, 1.6 V, 125 C
        - 0.606 V
        - 0.526 V
        - 0.892 V
        - 0.964 V
        - 1.086 V
        - 0.122 V
        - 0.142 V
      * - fast hot, 1.6 V, 125 C
        - 0.465 V
        - 0.834 V
        - 0.746 V
        - 0.977 V
        - 1.056 V
        - 0.280 V
        - 0.051 V
      * - fast hot, 2.0 V, 125 C
        - 0.462 V
        - 0.836 V
        - 0.742 V
        - 0.977 V
        - 1.454 V
        - 0.285 V
        - 0.051 V
      * - fast cold, 2.0 V, -40 C
        - 0.425 V
        - 0.569 V
        - 0.624 V
        - 0.978 V
        - 1.598 V
        - 0.403 V
        - 0.400 V
      * - ss, res and cap low, 1.6 V, -40 C
        - 0.423 V
        - 0.308 V
        - 0.618 V
        - 0.984 V
        - 1.231 V
        - 0.416 V
        - 0.267 V
      * - ss, res and cap low, 2.0 V, -40 C
        - 0.421 V
        - 0.310 V
        - 0.615 V
        - 0.985 V
        - 1.629 V
        - 0.419 V
        - 0.572 V
      * - ff, res and cap high, 1.6 V, 125 C
        - 0.615 V
        - 0.801 V
        - 0.911 V
        - 0.964 V
        - 1.057 V
        - 0.103 V
        - 0.051 V
      * - ff, res and cap high, 2.0 V, 125 C
        - 0.618 V
        - 0.799 V
        - 0.915 V
        - 0.964 V
        - 1.453 V
        - 0.099 V
        - 0.051 V

vlow's bump at a full-scale changeover
   The gates that turn on fall from vdd to vlow, so their charge enters vlow at every changeover, and the
   settle bench's rise and fall put two changeovers 350 ns apart. With the four 2.4 pF capacitors of the W 2
   switches, ``settle`` on the schematic core at ss, 1.6 V, 125 C bumped vlow by 27.4 mV (commit 7012869) against the 30 mV of
   the new rows. Six capacitors gave 26.6 mV at ff_hot, where the first step of 19.4 mV had decayed only to
   7 mV when the second came, since the loop crossed at 0.07 MHz. A shunt twice as wide on four pull-up units
   instead of two, with the Miller capacitor halved to 2.5 pF, doubled the crossing to 0.13 MHz at 77 degrees or
   more and gave 21.4 mV; halving the capacitor again gave 20.4 mV at 68 degrees and was not kept. On the redrawn,
   extracted core the first step alone was 27.5 mV at ff_hot, with the gate wiring and the fingers' overlap
   capacitance, and the bump 29.7 mV (``signoff sim signoff/nooktrim.toml settle --corner ff_hot`` on commit
   2203543). Eight capacitors, 19.2 pF, brought it to 24.5 mV at ff_hot and 19.4 mV at ss, 1.6 V, 125 C, with
   the loop's phase margin at 74.1 degrees or more at the three corners (commit b259b2d). The rows ``low_level_bump`` and
   ``low_level_bump_hot`` hold the bump at every corner and at 125 C.

Settling with the scaled switches
   The scaled row put 15.59 um2 of drain diffusion and 61 fF of wiring on each output, against 11.02 um2 and
   45 fF for the W 2 row, and the drivers cross up to 1.17 ns after the clock edge at ff, 1.6 V, 125 C. At the
   slow-hot crossing the full-scale step settles in 37.1 ns against 37.3 ns before, inside the 42 ns goal
   (``make crossings`` on commit b259b2d).

CI with the scaled switches
   The 510 switch fingers in the extracted core slowed every deck that holds it. The first clean-clone CI
   run of the scaled switches (commit 90636c6) took 30.7 minutes and 215 core-minutes with 12 jobs on 8
   cores. A deck run among more processes than cores costs more CPU time (twelve wake runs at once took 47 s
   of CPU each, eight 43 s, one alone 41 s), so ``make check`` gives signoff one job a core, and the whole
   deck's step ceiling went from 0.5 to 1 ns (function 0.06314 to 0.06345 LSB, supply 321.67 to 321.80 uA,
   27% less time): 30.4 minutes and 187 core-minutes (commit eace2bc). Settle's step ceiling then went from
   0.2 to 0.3 ns (within 0.08 ns of a 0.1 ns ceiling at ff_hot and ss_cold, vlow's bump up to 0.9 mV
   higher), the full-scale benches took a false point alone again from a ramp in place of the whole deck,
   and the two rows at 125 C left ff_hot, which is at 125 C already (commit ba12307). Its CI run was cut off
   when the machine restarted. The next, of commit a0436a8 (ba12307 and a datasheet edit), took 37.3 minutes
   and 222 core-minutes: after the restart the same wake deck took 56 to 60 s alone against 41 s before, and
   the CPU sums of decks that had not changed rose by 16 to 71% (wake 26 to 30 core-minutes, inl_model 16 to
   27). Three more step ceilings followed, each set against a run at the finer one on that machine:
   start-up's 100 ns, as in the wake deck, where its 20 ns print step had capped every step (the 1% times
   within 0.07 us at tt and ss_cold, a quarter of the time); the mid-scale DNL decks'
   3 ns (levels within 0.01 mV at tt, half the time); the whole deck's 2 ns (code error within 0.0001 LSB,
   supply within 0.05 uA, a third less time). The clean-clone CI run of commit 9754cee then took 30.9
   minutes and 175.6 core-minutes, within the 180 core-minutes of the budget and 0.9 minutes over its wall
   time: in the fault check, 640 s, the half binary segment's 30 inl runs go two at a time while the other
   faults' jobs stand idle. wake (30 core-minutes), inl_model (26), fs_trimmed (22) and the inl fault (20)
   now take the most. The next clean-clone run, of commit 1172735, which changed only a helper's return
   value in ``nooktrim/fullscale.py``, gave the same signoff tables to the last digit but took 39.5 minutes
   and 214.4 core-minutes, with nothing else running on the machine: its decks took 10 to 90% longer than
   the same decks in the run before (wake 35 core-minutes, inl_model 34, fs_trimmed 33, startup 13.5 against
   7.6). On this machine the budget holds in one run and misses in the next. The places to save next are the
   inl core run's 21 operating points, each from full gmin stepping (about 515 Newton iterations each, 35 s
   of a run; a DC sweep through the same gate states was tried and took longer, since ngspice stepped gmin
   at every sweep point), and fs_trimmed's measurement at 27 C and 1.8 V, which each of a corner's nine
   supply and temperature runs repeats.

Operating points held at a first deck's point
   Every ``op`` of ngspice starts afresh from the devices' default junction voltages, and plain Newton
   iteration does not converge on the converter from there: on the converter alone, its composite units
   as plain resistors, it ran out of 2,000 iterations, and gmin stepping, from zero each time, took about
   450 iterations a point with the core. A DC sweep did no better, because ngspice's step from one sweep
   point to the next failed even with the circuit unchanged (a sweep of a source wired to nothing), and
   every point fell back to gmin stepping. On that converter, node sets at the solution make Newton
   converge in 7 to 10 iterations, and a start 5% off the solution stops within 2e-8 of it at reltol 1e-5,
   against 6e-5 at the default 1e-3; node sets on the converter's nodes alone left every core state to
   gmin stepping. So the decks that hold the drawn core now
   take their first point by gmin stepping as before, write every node voltage with ``wrnodev``, and run
   their other points from node sets on every node at reltol 1e-5 (``converter_start.held_start``). The
   core run's 21 states then took 9 s where they took 42 s, none by gmin stepping at tt, ss_cold and ff_hot,
   and the INL and DNL of ten samples at tt and two at each other corner equal the earlier runs' to five
   digits. ngspice's KLU solver can set no node that only a voltage source drives and aborts the run, so
   the full-scale decks leave core.inc's probe ``outdiff`` free. Their points also alter the supply, trim
   and gate sources and the ammeter's shunt in place of ``alterparam`` and ``reset``, which parsed the whole
   deck again for every point; ngspice re-evaluates temperature expressions when ``option temp`` changes, so
   the kit-coefficient copy of res_xhigh_po follows each point's temperature as before. The measurement
   and check decks of a fs_trimmed run at tt, 1.6 V and 125 C took 7.4 s of CPU where they took 14.7, with
   every figure of the 29 runs at tt equal to four decimals, and fs_untrimmed and drift gave the same
   figures. A point at another supply or temperature than the first deck's still falls back to gmin
   stepping at times (in the CI run below, 28 of the 47 fs_trimmed check decks of each kind stepped gmin on
   one or two of their four points), and three decks went to ramps, where four did in the run of
   1172735. ``make check`` also runs the core's configuration beside
   the macro's, with 2 jobs. The clean-clone CI run of commit aa24b1a took 23.2 minutes and 147.2
   core-minutes, with the signoff tables of the run of 1172735 to the last digit: the macro's spec check
   1020 s against 1454, its fault check 356 s against 795 (the inl fault 11.4 core-minutes against 25.7),
   inl_model 14.9 core-minutes against 34, fs_trimmed 19.2 against 33. wake (29.9 core-minutes) now takes
   the most; its runs are bound by iterations on the whole macro, and a 300 ns step ceiling moved its
   figure by 3% for 14% less time, so it stays.

Unit spread after the switch fingers
   In the CI run of commit 9754cee the row ``unit_spread`` read 0.69% against the 1.01% of the Pelgrom figure,
   where the run of commit 100967b read 1.01%. The 510 switch fingers replaced 38 switches, which changes the
   order of every sample's draws, as the power-down devices did; the unit's current alone spread by 1.13%
   over the same 30 samples. A sigma from 30 samples spreads by about 13%, so 0.69% lies about 2.4 of those below the Pelgrom figure. The cause was not looked
   into further; the row holds 1.2%, which the unit meets either way.

Drawn converter
---------------

The converter was drawn with the matching of the plan (``doc/vi_converter_layout.rst``), and every row of
the macro now simulates its extraction with wiring as capacitors. Its own configuration,
``signoff/vi_converter.toml``, holds DRC in both decks, LVS, extraction and the locked start-up row on the
extracted converter alone. The schematic took the drawing's shape: the input pair as four W 4 quarters a
side, the load cascode as two halves, the pass device, the copy and both cascodes as four fingers each, four
input dummies, two NMOS dummies and twelve resistor dummies, each a separate instance, and the chain's 87
sections flat, each unit's inner nodes named as the layout labels them. The failures met on the way follow.

Input pair of two halves
   The plan split each input device in two and placed them as ABBA over BAAB, which has four places a side.
   Each side is four W 4, L 4 quarters, so the area of 64 um2 a side, on which the offset rests, is kept.

Six mirroring devices in the NMOS row
   The plan counted five W 6, L 8 devices in the row, where the netlist has six (two nres loads, two nref
   loads, the turn and the pull-down). With single devices the turn and the pull-down can't both sit on the
   row's centre, so each is half a pitch off it, on opposite sides. A linear gradient along the row moves
   their currents in opposite directions, by half a pitch's worth each, which adds a small offset to the
   OTA, which the trim at 27 C takes out with the rest of the full-scale error.

Resistor as two arrays
   Two separate arrays of res_high_po and res_xhigh_po sections can't keep every unit's inner links both
   short and equal. The arrays alternate row by row instead, each unit's res_xhigh_po section directly over
   its two res_high_po sections, and the fixed and trim units share one centroid in both.

Node names from a hierarchical schematic
   With the chain written as composite_unit instances, signoff named 23 units' inner b nodes xfixed1_b and so
   on in its netlist, where Magic's own extraction kept the labels (fixed1_b). The chain's sections are now
   written flat in ``cells/vi_converter.spice`` with the labelled names, and signoff's netlist keeps them.
   ``layout/converter_resistor.py`` read the units from composite_unit lines and found none in the flat
   chain, which stopped ``make layout``; it reads each unit from its first and last sections now.

Replicas of a device drawn as fingers
   ``nooktrim/replica.py`` took one schematic device a replica and found none once the pass device, the copy
   and their cascodes were drawn as fingers. A device of equal fingers is now replicated finger for finger,
   so that the replica spreads as the device does, its current read by an ammeter in the fingers' common
   drain and its Vdsat from the first finger.

Faults in the schematic alone
   The start-up leg and power-down pull-up faults patched ``cells/vi_converter.spice``, which no row
   simulates once the converter is a drawn leaf. Each patch now changes the layout script's net of that gate
   as well, and the fault rebuilds the layout. Both patched layouts match their patched schematics in LVS.

Operating points on the extraction
   The clean-clone CI run of commit c0db94f, the first on the extracted converter, failed two runs. The loop
   bench's operating point at ss_cold sample 4 failed dynamic and then true gmin stepping, which ended in an
   overflow. drift's kit-coefficient deck at ff_hot overflowed on its way from the 27 C point held from the
   measurement to -40 C at trim code 5, and its ramp then reached a false point with the resistor node at
   4.8 V. Five fs_untrimmed decks held at code 17 overflowed, or met a singular matrix, on the way to codes 0
   and 31 and went to ramps.
   The loop bench now writes its ramp's end point and takes its operating point and AC runs, each of which
   takes an operating point of its own, from node sets there, and a held deck that fails is taken again by
   gmin stepping before any ramp. At ss_cold the loop figures without mismatch and on samples 1 and 2 equal
   the CI run's to the last digit, sample 4 ran, drift at ff_hot went through gmin stepping to 22.298 ppm/C with the kit's coefficients, and
   fs_untrimmed at ff_hot sample 7 went through gmin stepping to the figure the ramp had given.

CI with the drawn converter
   The run of commit c0db94f took 28.5 minutes and 175.1 core-minutes (wake 35.4 core-minutes against 29.9,
   fs_untrimmed 15.7 against 10.0 with its five ramps, the inl fault 15.6 against 11.4). Settle's step
   ceiling went from 0.3 to 0.5 ns, which settled within 0.11 ns of the 0.3 ns one at every corner at 27 and
   125 C, vlow's bump within 0.4 mV, in 40% less time (``signoff sim signoff/nooktrim.toml settle --corner
   tt,ss_cold,ff_hot`` on a copy of commit 2039545 with the ceiling changed). The clean-clone run of commit 03b03d1
   took 27.6 minutes and 167.2 core-minutes, with all three configurations at SIGNOFF PASS: wake 31.3
   core-minutes, fs_trimmed 22.6, inl_model 17.0, the inl fault 16.0, fs_untrimmed 12.3 and settle 10.5
   against 16.1. Five fs_untrimmed runs and drift at ff_hot took a held deck again by gmin stepping, and no
   run went to a ramp.

Schematic against extraction
   The schematic figures come from ``signoff sim signoff/nooktrim.toml BENCH --corner tt,ss_cold,ff_hot
   --samples 0`` for loop, startup and fs_trimmed on a copy of commit c0db94f whose configuration lists the
   converter without its layout, so that its schematic, in the drawing's shape, is simulated; the extraction's
   come from the clean-clone CI run of commit 03b03d1. The trimmed full scale is the error of every
   supply and temperature point of a corner.

   ========= ==================== ==================== ================= ================ ======================
   Corner    Phase margin (deg)   Loop gain (dB)       OTA window (V)    Start-up (us)    Trimmed error (%)
   ========= ==================== ==================== ================= ================ ======================
   tt        68.29 / 66.07        60.89 / 60.89        0.5297 / 0.5297   11.03 / 11.10    -3.07..1.69 / same
   ss_cold   66.31 / 63.78        62.14 / 62.14        0.2551 / 0.2551   12.38 / 12.77    -3.15..1.70 / -3.16..1.70
   ff_hot    70.39 / 68.54        58.89 / 58.89        0.3862 / 0.3862   10.46 / 10.47    -2.49..2.11 / same
   ========= ==================== ==================== ================= ================ ======================

   Each cell gives the schematic's figure, then the extraction's. The phase margin and loop gain are the
   least over trim codes 0 and 31, the window is the least margin of the pass gate, and the trimmed error is
   the range over the corner's nine supply and temperature points.

   The DC figures agree to 0.004%: loop gain, OTA window and OTA error are the same to the last digit, and
   the trimmed full scale moves by at most 0.004% at any point. The extraction adds wiring capacitance on the
   OTA's inner nodes (nref 80 fF, nres 62 fF, pmirror 44 fF, vcasc 54 fF) and 0.40 pF on the pass gate,
   whose compensation is 6 pF. The mirror nodes carry about 1 uA, so their poles move down and the phase
   margin falls by 1.8 to 2.5 degrees, more than 2 degrees at tt and ss_cold; it stays above 63 degrees
   against the limit of 60. The start-up time rises most at ss_cold, by 3.1%, where the added capacitance on
   the pass gate and the resistor nodes is charged by the weakest start-up leg. The routing from the device
   rows to the spine channel on the right carries most of that capacitance; a tighter drawing would win
   some of the margin back.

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

The table below is from ``make crossings CROSSING_JOBS=7`` on commit b259b2d (2026-12-26), 91 runs: the
scaled switches of one W 0.42 finger a unit on the redrawn, extracted core, the low level at 0.98 V with
eight decoupling capacitors, the power-down circuit, the current-mirror OTA and the composite unit. Every run
completed and none misses a row or fails its own check. The on switches keep at least 0.099 V of Vsd above
Vdsat (ff with res and cap high, 2.0 V, 125 C) and the unit cascodes at least 0.051 V, the reference
cascode's at ff and 125 C, the array's at least 0.099 V; every segment node sits at 0.96 to 0.98 V. The four
misses of the single-size switches are gone ("Scaled switches"). The OTA window holds at least 0.229 V, at ss
with res and cap low, 1.6 V, -40 C, with 58.9 to 62.3 dB of loop gain and at least 62.4 degrees of phase
margin. The power-up start takes 14.9 us at most, at the slow-hot crossing. In power-down the supply current
stays at 0.480 uA or less and outp at 0.021 nA or less at every crossing. The wake takes 10.1 us at the
slow-hot crossing, inside the 20 us row and past the 10 us stretch, and 8.5 us or less at every other
crossing. ``settle`` runs at the slow-hot crossing alone, where the load is slowest: 37.1 ns against the 42 ns
goal, with a 19.4 mV bump of vlow. The driver crosses at most 1.17 ns after the clock edge and falls into a
16-unit gate in at most 0.66 ns, both at ff, 1.6 V, 125 C, with its on level within 0.06 mV of vlow.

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
     - vres 0.49871, leg_a 4.7753e-17, entry_s 1.2373e-05, entry_outp_s 1.5033e-05, t_start_us 12.373, t_outp_us 15.033, final_ua 14.336, final_outp_ua 228.47, leg_na 4.7753e-08
   * - slow cold, 1.6 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 228.24, trim_code 25, vres 0.49867, vbp_early 0.67719, vbp_drift_mv 4.2292e-05, iload_ua 254.07, ioff_na 0.25417, vout_p 0.55904, iref_v 0.95559, vbp_v 0.67719, vbc_v 0.54975, source_first 0.08752, cascode_first 0.28697, source_last 0.08752, cascode_last 0.28697, source_reference 0.09187, cascode_reference 0.5724, segment_first_v 0.96481, segment_last_v 0.96481, vlow_v 0.27817, gate_first_v 0.27819, gate_off_v 1.6, target_v 0.98177, switch_first 0.25393, switch_last 0.25393, window_low_v 0.76088, window_high_v 1.2318, window_centre_v 0.99634, margin_source_v 0.08752, margin_cascode_v 0.28697, margin_switch_v 0.25393
   * - slow cold, 1.6 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tclk_clear 4e-07, tx16_set 3.0075e-07, tx16_clear 4.0073e-07, tx1_set 3.007e-07, tx1_clear 4.0065e-07, t_delay_16_ns 0.74626, t_delay_1_ns 0.69574, t_delay_ns 0.74626, skew_ns 0.050516, vx16_set 0.28241, vx16_clear 0.28181, vx1_set 0.28385, vx1_clear 0.28475, v_cross 0.28475, vlow_v 0.27872, cross_above_low_mv 6.0345, tp16_high 3.0051e-07, tp16_low 3.0062e-07, tn16_high 4.0055e-07, tn16_low 4.0064e-07, tp1_high 3.005e-07, tp1_low 3.0057e-07, tn1_high 4.0054e-07, tn1_low 4.0059e-07, t_fall_16_ns 0.10914, t_fall_1_ns 0.069694, tn16_rise_low 3.0084e-07, tn16_rise_high 3.0173e-07, tp16_rise_low 4.0081e-07, tp16_rise_high 4.0158e-07, tn1_rise_low 3.0073e-07, tn1_rise_high 3.0112e-07, tp1_rise_low 4.0068e-07, tp1_rise_high 4.0099e-07, t_rise_16_ns 0.89503, t_rise_1_ns 0.38667, vlow_clear 0.27894, swp16_off 1.6, swn16_on 0.27872, swp16_on 0.27894, swn16_off 1.6, swp1_off 1.6, swn1_on 0.27872, swp1_on 0.27894, swn1_off 1.6, on_error_16_mv 5.26e-05, on_error_1_mv 4.666e-05, swing_v 1.3211, level_errors 0, kick_mv 186.54, both_off_ns 0, seg16_outn 0.93518, seg16_outp 0.96592, seg1_outn 0.93365, seg1_outp 0.96593, seg_rise_mv 1.4682, hold_droop_mv 0.00031744, idd_ua 0.24677, idd_1_ua 0.16481, low_charge_fc 15.748, low_charge_1_fc 7.5552, charge_on_16_lsb -0.19492, charge_off_16_lsb 0.13096, charge_on_1_lsb -0.023283, charge_off_1_lsb 0.0083073
   * - slow cold, 1.6 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.5398, drivers_idd_ua 3.2755, decoder_errors 0, decoder_checks 304
   * - slow cold, 1.6 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.50273, level_001_c127 -0.0019719, level_002_c128 0.0019717, level_003_c255 0.50268, level_004_c000 -0.5027, vres 0.49871, zero_shift_lsb 0.00652, dnl_lsb 0.0002, lsb_mv 3.9428
   * - slow cold, 1.6 V, -40 C
     - reference_loop
     - ran
     - vres 0.49871, gate_off_v 1.6, target_v 0.98178, amplifier_output_v 0.67486, vlow 0.30045, replica_ua 0.93915, phase_margin_deg 74.102, loop_gain_db 71.243, ugf_mhz 0.14436, phase_margin_closed_deg 74.547, ugf_closed_mhz 0.14336, loop_gain_closed_db 73.907, reference_gain 0.9998
   * - slow cold, 1.6 V, -40 C
     - power_down
     - ran
     - vres 0.49871, iref_ua 14.336, active_ua 284.43, supply_ua 0.0099709, analog_ua 0.0093286, logic_ua 0.0006423, outp_na 0.02064, outn_na 2.3689, ota_load_na 8.7259e-07
   * - slow cold, 1.6 V, -40 C
     - wake
     - ran
     - vres_first 0.49871, vres_second 0.49871, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.9e-05, end_first_outp -2.2824e-06, entry_first_iref 1.609e-05, end_first_iref -1.4336e-07, entry_second_outp 4.534e-05, end_second_outp -2.2824e-06, entry_second_iref 4.1916e-05, end_second_iref -1.4336e-07, vres 0.49871, t_first_us 6.9996, t_second_us 7.3395, t_wake_us 7.3395, t_first_converter_us 4.0891, t_second_converter_us 3.9151, t_converter_us 4.0891, outp_ua 228.24, converter_ua 14.336, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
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
     - vres 0.50021, leg_a 1.847e-12, entry_s 1.4921e-05, entry_outp_s 1.5936e-05, t_start_us 14.921, t_outp_us 15.936, final_ua 13.714, final_outp_ua 218.82, leg_na 0.0018469
   * - slow hot, 1.6 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 218.58, trim_code 28, vres 0.50013, vbp_early 0.88627, vbp_drift_mv 2.7325e-05, iload_ua 253.85, ioff_na 0.32482, vout_p 0.60607, iref_v 0.9012, vbp_v 0.88627, vbc_v 0.71095, source_first 0.095405, cascode_first 0.14193, source_last 0.095405, cascode_last 0.14193, source_reference 0.097255, cascode_reference 0.21876, segment_first_v 0.96398, segment_last_v 0.96398, vlow_v 0.52599, gate_first_v 0.526, gate_off_v 1.6, target_v 0.98121, switch_first 0.12176, switch_last 0.12174, window_low_v 0.89224, window_high_v 1.0859, window_centre_v 0.98908, margin_source_v 0.095405, margin_cascode_v 0.14193, margin_switch_v 0.12174
   * - slow hot, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tclk_clear 4e-07, tx16_set 3.0076e-07, tx16_clear 4.0066e-07, tx1_set 3.0062e-07, tx1_clear 4.0054e-07, t_delay_16_ns 0.75934, t_delay_1_ns 0.61432, t_delay_ns 0.75934, skew_ns 0.14502, vx16_set 0.54979, vx16_clear 0.54572, vx1_set 0.54569, vx1_clear 0.54367, v_cross 0.54979, vlow_v 0.52594, cross_above_low_mv 23.847, tp16_high 3.0045e-07, tp16_low 3.0066e-07, tn16_high 4.0041e-07, tn16_low 4.0057e-07, tp1_high 3.0042e-07, tp1_low 3.0056e-07, tn1_high 4.0039e-07, tn1_low 4.0049e-07, t_fall_16_ns 0.21224, t_fall_1_ns 0.13059, tn16_rise_low 3.0083e-07, tn16_rise_high 3.0159e-07, tp16_rise_low 4.0073e-07, tp16_rise_high 4.0139e-07, tn1_rise_low 3.0064e-07, tn1_rise_high 3.0098e-07, tp1_rise_low 4.0056e-07, tp1_rise_high 4.0083e-07, t_rise_16_ns 0.75376, t_rise_1_ns 0.33419, vlow_clear 0.52628, swp16_off 1.6, swn16_on 0.52594, swp16_on 0.52628, swn16_off 1.6, swp1_off 1.6, swn1_on 0.52594, swp1_on 0.52628, swn1_off 1.6, on_error_16_mv 1.0874e-05, on_error_1_mv 1.529e-05, swing_v 1.0737, level_errors 0, kick_mv 176.09, both_off_ns 0, seg16_outn 0.92359, seg16_outp 0.96517, seg1_outn 0.92179, seg1_outp 0.96518, seg_rise_mv 0.82656, hold_droop_mv 0.00028059, idd_ua 0.2463, idd_1_ua 0.17573, low_charge_fc 13.595, low_charge_1_fc 6.5396, charge_on_16_lsb -0.22651, charge_off_16_lsb 0.12794, charge_on_1_lsb -0.024694, charge_off_1_lsb 0.0073444
   * - slow hot, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.9832, drivers_idd_ua 4.0454, decoder_errors 0, decoder_checks 304
   * - slow hot, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52244, level_001_c127 -0.0020501, level_002_c128 0.0020496, level_003_c255 0.52224, level_004_c000 -0.52233, vres 0.50021, zero_shift_lsb 0.02729, dnl_lsb 0.00071, lsb_mv 4.0968
   * - slow hot, 1.6 V, 125 C
     - reference_loop
     - ran
     - vres 0.50021, gate_off_v 1.6, target_v 0.98125, amplifier_output_v 0.55838, vlow 0.56699, replica_ua 0.93581, phase_margin_deg 73.797, loop_gain_db 70.247, ugf_mhz 0.097994, phase_margin_closed_deg 74.109, ugf_closed_mhz 0.097485, loop_gain_closed_db 63.24, reference_gain 1.0007
   * - slow hot, 1.6 V, 125 C
     - power_down
     - ran
     - vres 0.50021, iref_ua 13.714, active_ua 271.79, supply_ua 0.044146, analog_ua 0.042522, logic_ua 0.0016235, outp_na 0.0045697, outn_na 22.381, ota_load_na 0.074749
   * - slow hot, 1.6 V, 125 C
     - wake
     - ran
     - vres_first 0.50021, vres_second 0.50021, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 2.0426e-05, end_first_outp -2.1858e-06, entry_first_iref 1.9164e-05, end_first_iref -1.3714e-07, entry_second_outp 4.8111e-05, end_second_outp -2.1858e-06, entry_second_iref 4.5317e-05, end_second_iref -1.3714e-07, vres 0.50021, t_first_us 8.4249, t_second_us 10.11, t_wake_us 10.11, t_first_converter_us 7.1631, t_second_converter_us 7.3167, t_converter_us 7.3167, outp_ua 218.58, converter_ua 13.714, en_first_us 12.001, en_second_us 38.001, wake_error_pct 4.5749e-05
   * - slow hot, 1.6 V, 125 C
     - settle
     - ran
     - level_000_c000 -0.52187, level_001_c000 -0.52187, level_002_c255 0.52199, level_003_c255 0.52198, level_004_c255 0.52197, level_005_c000 -0.52209, level_006_c000 -0.52206, level_007_c000 -0.52204, vres 0.50021, t_rise_ns 37.087, t_fall_ns 36.794, t_settle_ns 37.087, vlow_bump_mv 19.42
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
     - vres 0.50017, leg_a 4.549e-12, entry_s 1.2106e-05, entry_outp_s 1.4628e-05, t_start_us 12.106, t_outp_us 14.628, final_ua 17.899, final_outp_ua 285.87, leg_na 0.004549
   * - fast hot, 1.6 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 285.52, trim_code 8, vres 0.50023, vbp_early 1.0262, vbp_drift_mv 0.00014079, iload_ua 256.54, ioff_na 3.6558, vout_p 0.46494, iref_v 0.80933, vbp_v 1.0262, vbc_v 0.85437, source_first 0.089135, cascode_first 0.099251, source_last 0.089135, cascode_last 0.099252, source_reference 0.086186, cascode_reference 0.050907, segment_first_v 0.97657, segment_last_v 0.97657, vlow_v 0.83369, gate_first_v 0.83375, gate_off_v 1.6, target_v 0.9803, switch_first 0.2802, switch_last 0.2802, window_low_v 0.74637, window_high_v 1.0558, window_centre_v 0.9011, margin_source_v 0.086186, margin_cascode_v 0.050907, margin_switch_v 0.2802
   * - fast hot, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tclk_clear 4e-07, tx16_set 3.0117e-07, tx16_clear 4.0074e-07, tx1_set 3.0077e-07, tx1_clear 4.0053e-07, t_delay_16_ns 1.1738, t_delay_1_ns 0.76598, t_delay_ns 1.1738, skew_ns 0.40778, vx16_set 0.89418, vx16_clear 0.85968, vx1_set 0.89288, vx1_clear 0.85746, v_cross 0.89418, vlow_v 0.83598, cross_above_low_mv 58.198, tp16_high 3.0046e-07, tp16_low 3.0112e-07, tn16_high 4.0034e-07, tn16_low 4.0063e-07, tp1_high 3.0041e-07, tp1_low 3.0073e-07, tn1_high 4.0032e-07, tn1_low 4.0046e-07, t_fall_16_ns 0.65545, t_fall_1_ns 0.3211, tn16_rise_low 3.012e-07, tn16_rise_high 3.0208e-07, tp16_rise_low 4.0081e-07, tp16_rise_high 4.0157e-07, tn1_rise_low 3.0078e-07, tn1_rise_high 3.0115e-07, tp1_rise_low 4.0055e-07, tp1_rise_high 4.0084e-07, t_rise_16_ns 0.8752, t_rise_1_ns 0.37243, vlow_clear 0.8362, swp16_off 1.6, swn16_on 0.836, swp16_on 0.83626, swn16_off 1.6, swp1_off 1.6, swn1_on 0.836, swp1_on 0.83626, swn1_off 1.6, on_error_16_mv 0.055429, on_error_1_mv 0.055397, swing_v 0.76374, level_errors 0, kick_mv 169, both_off_ns 0, seg16_outn 0.94107, seg16_outp 0.97791, seg1_outn 0.93905, seg1_outp 0.97792, seg_rise_mv 0.33687, hold_droop_mv 8.1252e-06, idd_ua 0.3115, idd_1_ua 0.26037, low_charge_fc 10.051, low_charge_1_fc 4.9395, charge_on_16_lsb -0.28847, charge_off_16_lsb 0.15077, charge_on_1_lsb -0.025169, charge_off_1_lsb 0.0082945
   * - fast hot, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.136, drivers_idd_ua 6.2863, decoder_errors 0, decoder_checks 304
   * - fast hot, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.51811, level_001_c127 -0.0020335, level_002_c128 0.0020325, level_003_c255 0.51786, level_004_c000 -0.518, vres 0.50017, zero_shift_lsb 0.02722, dnl_lsb 0.00081, lsb_mv 4.0626
   * - fast hot, 1.6 V, 125 C
     - reference_loop
     - ran
     - vres 0.50017, gate_off_v 1.6, target_v 0.98016, amplifier_output_v 0.53889, vlow 0.8008, replica_ua 1.2683, phase_margin_deg 76.53, loop_gain_db 62.683, ugf_mhz 0.13208, phase_margin_closed_deg 76.413, ugf_closed_mhz 0.13199, loop_gain_closed_db 41.953, reference_gain 1.0081
   * - fast hot, 1.6 V, 125 C
     - power_down
     - ran
     - vres 0.50017, iref_ua 17.899, active_ua 355.5, supply_ua 0.45251, analog_ua 0.4251, logic_ua 0.027405, outp_na 0.0032173, outn_na 364.5, ota_load_na 0.15259
   * - fast hot, 1.6 V, 125 C
     - wake
     - ran
     - vres_first 0.50017, vres_second 0.50017, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.9769e-05, end_first_outp -2.8551e-06, entry_first_iref 1.6115e-05, end_first_iref -1.7899e-07, entry_second_outp 4.6107e-05, end_second_outp -2.8551e-06, entry_second_iref 4.1975e-05, end_second_iref -1.7899e-07, vres 0.50017, t_first_us 7.7683, t_second_us 8.1061, t_wake_us 8.1061, t_first_converter_us 4.1142, t_second_converter_us 3.9743, t_converter_us 4.1142, outp_ua 285.52, converter_ua 17.899, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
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
     - vres 0.5015, leg_a 5.3311e-12, entry_s 1.0373e-05, entry_outp_s 1.3133e-05, t_start_us 10.373, t_outp_us 13.133, final_ua 17.957, final_outp_ua 287.1, leg_na 0.0053311
   * - fast hot, 2.0 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 286.89, trim_code 7, vres 0.50157, vbp_early 1.4276, vbp_drift_mv 0.00035489, iload_ua 254.86, ioff_na 0.32671, vout_p 0.46191, iref_v 0.80684, vbp_v 1.4276, vbc_v 1.2564, source_first 0.096858, cascode_first 0.49663, source_last 0.096858, cascode_last 0.49663, source_reference 0.086039, cascode_reference 0.050922, segment_first_v 0.97718, segment_last_v 0.97718, vlow_v 0.83572, gate_first_v 0.8357, gate_off_v 2, target_v 0.98031, switch_first 0.2848, switch_last 0.28477, window_low_v 0.74241, window_high_v 1.4538, window_centre_v 1.0981, margin_source_v 0.086039, margin_cascode_v 0.050922, margin_switch_v 0.28477
   * - fast hot, 2.0 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tclk_clear 4e-07, tx16_set 3.0041e-07, tx16_clear 4.0034e-07, tx1_set 3.0034e-07, tx1_clear 4.0028e-07, t_delay_16_ns 0.4096, t_delay_1_ns 0.33628, t_delay_ns 0.4096, skew_ns 0.073328, vx16_set 0.87687, vx16_clear 0.86543, vx1_set 0.88044, vx1_clear 0.86372, v_cross 0.88044, vlow_v 0.83587, cross_above_low_mv 44.573, tp16_high 3.0026e-07, tp16_low 3.0038e-07, tn16_high 4.0022e-07, tn16_low 4.003e-07, tp1_high 3.0024e-07, tp1_low 3.0032e-07, tn1_high 4.0021e-07, tn1_low 4.0026e-07, t_fall_16_ns 0.11631, t_fall_1_ns 0.078706, tn16_rise_low 3.0044e-07, tn16_rise_high 3.0083e-07, tp16_rise_low 4.0037e-07, tp16_rise_high 4.0071e-07, tn1_rise_low 3.0034e-07, tn1_rise_high 3.0052e-07, tp1_rise_low 4.0029e-07, tp1_rise_high 4.0043e-07, t_rise_16_ns 0.39626, t_rise_1_ns 0.1691, vlow_clear 0.83618, swp16_off 2, swn16_on 0.83587, swp16_on 0.83619, swn16_off 2, swp1_off 2, swn1_on 0.83587, swp1_on 0.83619, swn1_off 2, on_error_16_mv 0.010427, on_error_1_mv 0.010433, swing_v 1.1638, level_errors 0, kick_mv 187.06, both_off_ns 0, seg16_outn 0.94117, seg16_outp 0.97809, seg1_outn 0.93915, seg1_outp 0.97811, seg_rise_mv 1.3952, hold_droop_mv 1.2233e-05, idd_ua 0.58198, idd_1_ua 0.50499, low_charge_fc 14.956, low_charge_1_fc 7.2562, charge_on_16_lsb -0.14413, charge_off_16_lsb 0.069021, charge_on_1_lsb -0.018738, charge_off_1_lsb 0.0040614
   * - fast hot, 2.0 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 10.317, drivers_idd_ua 11.518, decoder_errors 0, decoder_checks 304
   * - fast hot, 2.0 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52033, level_001_c127 -0.0020421, level_002_c128 0.0020411, level_003_c255 0.5201, level_004_c000 -0.52022, vres 0.5015, zero_shift_lsb 0.02598, dnl_lsb 0.00077, lsb_mv 4.0801
   * - fast hot, 2.0 V, 125 C
     - reference_loop
     - ran
     - vres 0.5015, gate_off_v 2, target_v 0.98016, amplifier_output_v 0.53953, vlow 0.79931, replica_ua 1.2792, phase_margin_deg 76.563, loop_gain_db 63, ugf_mhz 0.13305, phase_margin_closed_deg 76.451, ugf_closed_mhz 0.13295, loop_gain_closed_db 41.926, reference_gain 1.0081
   * - fast hot, 2.0 V, 125 C
     - power_down
     - ran
     - vres 0.5015, iref_ua 17.957, active_ua 357.45, supply_ua 0.47964, analog_ua 0.44151, logic_ua 0.038129, outp_na 0.003224, outn_na 365.06, ota_load_na 0.15119
   * - fast hot, 2.0 V, 125 C
     - wake
     - ran
     - vres_first 0.5015, vres_second 0.5015, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.8362e-05, end_first_outp -2.8689e-06, entry_first_iref 1.476e-05, end_first_iref -1.7956e-07, entry_second_outp 4.4582e-05, end_second_outp -2.8689e-06, entry_second_iref 4.0466e-05, end_second_iref -1.7956e-07, vres 0.5015, t_first_us 6.361, t_second_us 6.581, t_wake_us 6.581, t_first_converter_us 2.7587, t_second_converter_us 2.4653, t_converter_us 2.7587, outp_ua 286.89, converter_ua 17.957, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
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
     - vres 0.50037, leg_a 2.5833e-16, entry_s 8.9909e-06, entry_outp_s 1.2092e-05, t_start_us 8.9909, t_outp_us 12.092, final_ua 18.785, final_outp_ua 299.94, leg_na 2.5833e-07
   * - fast cold, 2.0 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 299.67, trim_code 3, vres 0.50043, vbp_early 1.2195, vbp_drift_mv 0.00046076, iload_ua 254.42, ioff_na 0.23312, vout_p 0.42506, iref_v 0.86564, vbp_v 1.2195, vbc_v 1.0931, source_first 0.092149, cascode_first 0.64066, source_last 0.092149, cascode_last 0.64066, source_reference 0.088728, cascode_reference 0.40038, segment_first_v 0.97766, segment_last_v 0.97766, vlow_v 0.56932, gate_first_v 0.56929, gate_off_v 2, target_v 0.98171, switch_first 0.4034, switch_last 0.4034, window_low_v 0.62426, window_high_v 1.5983, window_centre_v 1.1113, margin_source_v 0.088728, margin_cascode_v 0.40038, margin_switch_v 0.4034
   * - fast cold, 2.0 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tclk_clear 4e-07, tx16_set 3.0036e-07, tx16_clear 4.0032e-07, tx1_set 3.0031e-07, tx1_clear 4.0028e-07, t_delay_16_ns 0.36097, t_delay_1_ns 0.31382, t_delay_ns 0.36097, skew_ns 0.047151, vx16_set 0.58315, vx16_clear 0.57433, vx1_set 0.57619, vx1_clear 0.58436, v_cross 0.58436, vlow_v 0.56971, cross_above_low_mv 14.659, tp16_high 3.0025e-07, tp16_low 3.0033e-07, tn16_high 4.0024e-07, tn16_low 4.0029e-07, tp1_high 3.0024e-07, tp1_low 3.0029e-07, tn1_high 4.0022e-07, tn1_low 4.0026e-07, t_fall_16_ns 0.077766, t_fall_1_ns 0.059856, tn16_rise_low 3.0039e-07, tn16_rise_high 3.008e-07, tp16_rise_low 4.0035e-07, tp16_rise_high 4.0069e-07, tn1_rise_low 3.0033e-07, tn1_rise_high 3.0049e-07, tp1_rise_low 4.0029e-07, tp1_rise_high 4.0042e-07, t_rise_16_ns 0.4093, t_rise_1_ns 0.16445, vlow_clear 0.56984, swp16_off 2, swn16_on 0.56971, swp16_on 0.56984, swn16_off 2, swp1_off 2, swn1_on 0.56971, swp1_on 0.56984, swn1_off 2, on_error_16_mv 4.2574e-05, on_error_1_mv 3.7061e-05, swing_v 1.4302, level_errors 0, kick_mv 183.88, both_off_ns 0, seg16_outn 0.94818, seg16_outp 0.97856, seg1_outn 0.94654, seg1_outp 0.97858, seg_rise_mv 1.9591, hold_droop_mv 0.00023721, idd_ua 0.36523, idd_1_ua 0.27082, low_charge_fc 17.342, low_charge_1_fc 7.904, charge_on_16_lsb -0.11945, charge_off_16_lsb 0.060821, charge_on_1_lsb -0.016262, charge_off_1_lsb 0.0036671
   * - fast cold, 2.0 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.9414, drivers_idd_ua 5.9121, decoder_errors 0, decoder_checks 304
   * - fast cold, 2.0 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.5011, level_001_c127 -0.0019661, level_002_c128 0.0019656, level_003_c255 0.50099, level_004_c000 -0.50105, vres 0.50037, zero_shift_lsb 0.01295, dnl_lsb 0.00049, lsb_mv 3.9298
   * - fast cold, 2.0 V, -40 C
     - reference_loop
     - ran
     - vres 0.50037, gate_off_v 2, target_v 0.98168, amplifier_output_v 0.6497, vlow 0.53, replica_ua 1.288, phase_margin_deg 76.092, loop_gain_db 71.69, ugf_mhz 0.19747, phase_margin_closed_deg 76.686, ugf_closed_mhz 0.19564, loop_gain_closed_db 79.019, reference_gain 0.99989
   * - fast cold, 2.0 V, -40 C
     - power_down
     - ran
     - vres 0.50037, iref_ua 18.785, active_ua 374.81, supply_ua 0.011594, analog_ua 0.010157, logic_ua 0.0014367, outp_na 0.0050747, outn_na 2.4642, ota_load_na 2.7771e-06
   * - fast cold, 2.0 V, -40 C
     - wake
     - ran
     - vres_first 0.50037, vres_second 0.50037, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.6475e-05, end_first_outp -2.9967e-06, entry_first_iref 1.4005e-05, end_first_iref -1.8784e-07, entry_second_outp 4.3041e-05, end_second_outp -2.9967e-06, entry_second_iref 3.9527e-05, end_second_iref -1.8784e-07, vres 0.50037, t_first_us 4.4747, t_second_us 5.04, t_wake_us 5.04, t_first_converter_us 2.0047, t_second_converter_us 1.5264, t_converter_us 2.0047, outp_ua 299.67, converter_ua 18.785, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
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
     - vres 0.49861, leg_a 4.7037e-17, entry_s 1.2128e-05, entry_outp_s 1.4068e-05, t_start_us 12.128, t_outp_us 14.068, final_ua 18.936, final_outp_ua 301.71, leg_na 4.7037e-08
   * - ss, res and cap low, 1.6 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 301.48, trim_code 3, vres 0.49867, vbp_early 0.67622, vbp_drift_mv 3.8434e-05, iload_ua 256.1, ioff_na 0.25866, vout_p 0.42322, iref_v 0.89388, vbp_v 0.67622, vbc_v 0.5483, source_first 0.087351, cascode_first 0.26663, source_last 0.087351, cascode_last 0.26663, source_reference 0.092046, cascode_reference 0.57237, segment_first_v 0.9843, segment_last_v 0.9843, vlow_v 0.30838, gate_first_v 0.3084, gate_off_v 1.6, target_v 0.98176, switch_first 0.41617, switch_last 0.41618, window_low_v 0.61813, window_high_v 1.2309, window_centre_v 0.92453, margin_source_v 0.087351, margin_cascode_v 0.26663, margin_switch_v 0.41617
   * - ss, res and cap low, 1.6 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tclk_clear 4e-07, tx16_set 3.0077e-07, tx16_clear 4.0075e-07, tx1_set 3.0071e-07, tx1_clear 4.0067e-07, t_delay_16_ns 0.76651, t_delay_1_ns 0.70479, t_delay_ns 0.76651, skew_ns 0.061719, vx16_set 0.31442, vx16_clear 0.31387, vx1_set 0.31588, vx1_clear 0.31638, v_cross 0.31638, vlow_v 0.31082, cross_above_low_mv 5.5535, tp16_high 3.0052e-07, tp16_low 3.0063e-07, tn16_high 4.0056e-07, tn16_low 4.0065e-07, tp1_high 3.005e-07, tp1_low 3.0057e-07, tn1_high 4.0054e-07, tn1_low 4.006e-07, t_fall_16_ns 0.1138, t_fall_1_ns 0.071288, tn16_rise_low 3.0086e-07, tn16_rise_high 3.0183e-07, tp16_rise_low 4.0084e-07, tp16_rise_high 4.0167e-07, tn1_rise_low 3.0074e-07, tn1_rise_high 3.0116e-07, tp1_rise_low 4.007e-07, tp1_rise_high 4.0103e-07, t_rise_16_ns 0.96785, t_rise_1_ns 0.4175, vlow_clear 0.31095, swp16_off 1.6, swn16_on 0.31082, swp16_on 0.31095, swn16_off 1.6, swp1_off 1.6, swn1_on 0.31082, swp1_on 0.31095, swn1_off 1.6, on_error_16_mv 7.0484e-05, on_error_1_mv 6.4368e-05, swing_v 1.2891, level_errors 0, kick_mv 189.44, both_off_ns 0, seg16_outn 0.96536, seg16_outp 0.98604, seg1_outn 0.96423, seg1_outp 0.98607, seg_rise_mv 1.4208, hold_droop_mv 0.00048892, idd_ua 0.24127, idd_1_ua 0.16257, low_charge_fc 15.216, low_charge_1_fc 7.3486, charge_on_16_lsb -0.18075, charge_off_16_lsb 0.13491, charge_on_1_lsb -0.019625, charge_off_1_lsb 0.0088291
   * - ss, res and cap low, 1.6 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 4.5335, drivers_idd_ua 3.2829, decoder_errors 0, decoder_checks 304
   * - ss, res and cap low, 1.6 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.49859, level_001_c127 -0.0019555, level_002_c128 0.0019554, level_003_c255 0.49856, level_004_c000 -0.49857, vres 0.49861, zero_shift_lsb 0.00435, dnl_lsb 0.00013, lsb_mv 3.9104
   * - ss, res and cap low, 1.6 V, -40 C
     - reference_loop
     - ran
     - vres 0.4986, gate_off_v 1.6, target_v 0.98175, amplifier_output_v 0.68673, vlow 0.26933, replica_ua 1.2281, phase_margin_deg 74.971, loop_gain_db 70.282, ugf_mhz 0.21549, phase_margin_closed_deg 75.52, ugf_closed_mhz 0.2137, loop_gain_closed_db 74.917, reference_gain 0.99982
   * - ss, res and cap low, 1.6 V, -40 C
     - power_down
     - ran
     - vres 0.49861, iref_ua 18.936, active_ua 375.12, supply_ua 0.0099747, analog_ua 0.009332, logic_ua 0.00064262, outp_na 0.020721, outn_na 2.371, ota_load_na 8.7089e-07
   * - ss, res and cap low, 1.6 V, -40 C
     - wake
     - ran
     - vres_first 0.4986, vres_second 0.4986, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.7997e-05, end_first_outp -3.0147e-06, entry_first_iref 1.5843e-05, end_first_iref -1.8936e-07, entry_second_outp 4.4171e-05, end_second_outp -3.0147e-06, entry_second_iref 4.1594e-05, end_second_iref -1.8936e-07, vres 0.49861, t_first_us 5.9962, t_second_us 6.17, t_wake_us 6.17, t_first_converter_us 3.8425, t_second_converter_us 3.5934, t_converter_us 3.8425, outp_ua 301.48, converter_ua 18.936, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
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
     - vres 0.50027, leg_a 5.7946e-17, entry_s 1.0008e-05, entry_outp_s 1.2415e-05, t_start_us 10.008, t_outp_us 12.415, final_ua 19.009, final_outp_ua 303.29, leg_na 5.7946e-08
   * - ss, res and cap low, 2.0 V, -40 C
     - dac_core_op
     - ran
     - untrimmed_ua 303.1, trim_code 2, vres 0.50033, vbp_early 1.077, vbp_drift_mv 0.00044946, iload_ua 254.71, ioff_na 0.23999, vout_p 0.42092, iref_v 0.89204, vbp_v 1.077, vbc_v 0.94954, source_first 0.09318, cascode_first 0.66392, source_last 0.09318, cascode_last 0.66392, source_reference 0.09189, cascode_reference 0.5724, segment_first_v 0.98486, segment_last_v 0.98486, vlow_v 0.30969, gate_first_v 0.30967, gate_off_v 2, target_v 0.98175, switch_first 0.41949, switch_last 0.41949, window_low_v 0.61537, window_high_v 1.6288, window_centre_v 1.1221, margin_source_v 0.09189, margin_cascode_v 0.5724, margin_switch_v 0.41949
   * - ss, res and cap low, 2.0 V, -40 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tclk_clear 4e-07, tx16_set 3.0045e-07, tx16_clear 4.0042e-07, tx1_set 3.0041e-07, tx1_clear 4.0037e-07, t_delay_16_ns 0.4507, t_delay_1_ns 0.41353, t_delay_ns 0.4507, skew_ns 0.037164, vx16_set 0.32158, vx16_clear 0.31787, vx1_set 0.32353, vx1_clear 0.30586, v_cross 0.32353, vlow_v 0.31083, cross_above_low_mv 12.692, tp16_high 3.0032e-07, tp16_low 3.0041e-07, tn16_high 4.0032e-07, tn16_low 4.0038e-07, tp1_high 3.0029e-07, tp1_low 3.0036e-07, tn1_high 4.003e-07, tn1_low 4.0035e-07, t_fall_16_ns 0.090154, t_fall_1_ns 0.067165, tn16_rise_low 3.0049e-07, tn16_rise_high 3.01e-07, tp16_rise_low 4.0045e-07, tp16_rise_high 4.0088e-07, tn1_rise_low 3.0043e-07, tn1_rise_high 3.0063e-07, tp1_rise_low 4.0038e-07, tp1_rise_high 4.0054e-07, t_rise_16_ns 0.51435, t_rise_1_ns 0.20138, vlow_clear 0.31099, swp16_off 2, swn16_on 0.31083, swp16_on 0.31099, swn16_off 2, swp1_off 2, swn1_on 0.31083, swp1_on 0.31099, swn1_off 2, on_error_16_mv 6.5037e-05, on_error_1_mv 5.9457e-05, swing_v 1.689, level_errors 0, kick_mv 200.29, both_off_ns 0, seg16_outn 0.96554, seg16_outp 0.98626, seg1_outn 0.96442, seg1_outp 0.98629, seg_rise_mv 2.0133, hold_droop_mv 0.00050207, idd_ua 0.34779, idd_1_ua 0.22301, low_charge_fc 22.463, low_charge_1_fc 9.9912, charge_on_16_lsb -0.11992, charge_off_16_lsb 0.074384, charge_on_1_lsb -0.014567, charge_off_1_lsb 0.005284
   * - ss, res and cap low, 2.0 V, -40 C
     - decoder_tran
     - ran
     - decoder_idd_ua 5.8523, drivers_idd_ua 4.492, decoder_errors 0, decoder_checks 304
   * - ss, res and cap low, 2.0 V, -40 C
     - dnl_mid
     - ran
     - level_000_c000 -0.50119, level_001_c127 -0.0019655, level_002_c128 0.0019656, level_003_c255 0.50116, level_004_c000 -0.50117, vres 0.50027, zero_shift_lsb 0.00455, dnl_lsb 8e-05, lsb_mv 3.9308
   * - ss, res and cap low, 2.0 V, -40 C
     - reference_loop
     - ran
     - vres 0.50027, gate_off_v 2, target_v 0.98173, amplifier_output_v 0.68696, vlow 0.26803, replica_ua 1.2408, phase_margin_deg 74.831, loop_gain_db 70.258, ugf_mhz 0.21879, phase_margin_closed_deg 75.401, ugf_closed_mhz 0.21687, loop_gain_closed_db 71.631, reference_gain 0.99974
   * - ss, res and cap low, 2.0 V, -40 C
     - power_down
     - ran
     - vres 0.50027, iref_ua 19.009, active_ua 377.69, supply_ua 0.011379, analog_ua 0.0098063, logic_ua 0.001573, outp_na 0.016872, outn_na 2.4295, ota_load_na 8.3626e-07
   * - ss, res and cap low, 2.0 V, -40 C
     - wake
     - ran
     - vres_first 0.50027, vres_second 0.50027, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.6676e-05, end_first_outp -3.031e-06, entry_first_iref 1.4304e-05, end_first_iref -1.9009e-07, entry_second_outp 4.2963e-05, end_second_outp -3.031e-06, entry_second_iref 3.9807e-05, end_second_iref -1.9009e-07, vres 0.50027, t_first_us 4.6753, t_second_us 4.9627, t_wake_us 4.9627, t_first_converter_us 2.3034, t_second_converter_us 1.8059, t_converter_us 2.3034, outp_ua 303.1, converter_ua 19.009, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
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
     - vres 0.50031, leg_a 4.6385e-12, entry_s 1.2469e-05, entry_outp_s 1.5683e-05, t_start_us 12.469, t_outp_us 15.683, final_ua 13.546, final_outp_ua 216.43, leg_na 0.0046385
   * - ff, res and cap high, 1.6 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 216.16, trim_code 29, vres 0.50023, vbp_early 1.0274, vbp_drift_mv 0.00037778, iload_ua 254.8, ioff_na 2.8693, vout_p 0.61504, iref_v 0.87815, vbp_v 1.0274, vbc_v 0.85611, source_first 0.089597, cascode_first 0.11283, source_last 0.089597, cascode_last 0.11283, source_reference 0.086083, cascode_reference 0.050892, segment_first_v 0.96402, segment_last_v 0.96401, vlow_v 0.80058, gate_first_v 0.80063, gate_off_v 1.6, target_v 0.98032, switch_first 0.10282, switch_last 0.10278, window_low_v 0.91123, window_high_v 1.0568, window_centre_v 0.98404, margin_source_v 0.086083, margin_cascode_v 0.050892, margin_switch_v 0.10278
   * - ff, res and cap high, 1.6 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tclk_clear 4e-07, tx16_set 3.0093e-07, tx16_clear 4.0065e-07, tx1_set 3.0065e-07, tx1_clear 4.0048e-07, t_delay_16_ns 0.92692, t_delay_1_ns 0.64513, t_delay_ns 0.92692, skew_ns 0.28179, vx16_set 0.8487, vx16_clear 0.82296, vx1_set 0.84554, vx1_clear 0.82037, v_cross 0.8487, vlow_v 0.80088, cross_above_low_mv 47.821, tp16_high 3.0042e-07, tp16_low 3.0085e-07, tn16_high 4.0032e-07, tn16_low 4.0055e-07, tp1_high 3.0038e-07, tp1_low 3.0061e-07, tn1_high 4.003e-07, tn1_low 4.0042e-07, t_fall_16_ns 0.43678, t_fall_1_ns 0.22123, tn16_rise_low 3.0097e-07, tn16_rise_high 3.0174e-07, tp16_rise_low 4.0071e-07, tp16_rise_high 4.0141e-07, tn1_rise_low 3.0066e-07, tn1_rise_high 3.0099e-07, tp1_rise_low 4.0049e-07, tp1_rise_high 4.0076e-07, t_rise_16_ns 0.77449, t_rise_1_ns 0.33024, vlow_clear 0.80114, swp16_off 1.6, swn16_on 0.8009, swp16_on 0.80118, swn16_off 1.6, swp1_off 1.6, swn1_on 0.8009, swp1_on 0.80118, swn1_off 1.6, on_error_16_mv 0.039932, on_error_1_mv 0.039907, swing_v 0.79882, level_errors 0, kick_mv 172.35, both_off_ns 0, seg16_outn 0.90932, seg16_outp 0.96478, seg1_outn 0.90658, seg1_outp 0.96478, seg_rise_mv 0.24539, hold_droop_mv 1.0261e-05, idd_ua 0.31623, idd_1_ua 0.26253, low_charge_fc 10.509, low_charge_1_fc 5.1392, charge_on_16_lsb -0.27894, charge_off_16_lsb 0.13153, charge_on_1_lsb -0.030398, charge_off_1_lsb 0.0072243
   * - ff, res and cap high, 1.6 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 6.1332, drivers_idd_ua 6.3051, decoder_errors 0, decoder_checks 304
   * - ff, res and cap high, 1.6 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52243, level_001_c127 -0.0020506, level_002_c128 0.0020497, level_003_c255 0.52211, level_004_c000 -0.52226, vres 0.50031, zero_shift_lsb 0.04138, dnl_lsb 0.001, lsb_mv 4.0962
   * - ff, res and cap high, 1.6 V, 125 C
     - reference_loop
     - ran
     - vres 0.50031, gate_off_v 1.6, target_v 0.9805, amplifier_output_v 0.52225, vlow 0.84529, replica_ua 0.96814, phase_margin_deg 75.632, loop_gain_db 63.405, ugf_mhz 0.088649, phase_margin_closed_deg 75.564, ugf_closed_mhz 0.088554, loop_gain_closed_db 44.301, reference_gain 1.0061
   * - ff, res and cap high, 1.6 V, 125 C
     - power_down
     - ran
     - vres 0.50031, iref_ua 13.546, active_ua 269.57, supply_ua 0.45252, analog_ua 0.42511, logic_ua 0.027405, outp_na 0.0037259, outn_na 364.5, ota_load_na 0.15273
   * - ff, res and cap high, 1.6 V, 125 C
     - wake
     - ran
     - vres_first 0.50031, vres_second 0.50031, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 2.0125e-05, end_first_outp -2.1616e-06, entry_first_iref 1.6508e-05, end_first_iref -1.3546e-07, entry_second_outp 4.6543e-05, end_second_outp -2.1616e-06, entry_second_iref 4.2312e-05, end_second_iref -1.3546e-07, vres 0.50031, t_first_us 8.1245, t_second_us 8.542, t_wake_us 8.542, t_first_converter_us 4.5077, t_second_converter_us 4.3108, t_converter_us 4.5077, outp_ua 216.16, converter_ua 13.546, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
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
     - vres 0.50165, leg_a 5.5474e-12, entry_s 1.0666e-05, entry_outp_s 1.4142e-05, t_start_us 10.666, t_outp_us 14.142, final_ua 13.588, final_outp_ua 217.34, leg_na 0.0055474
   * - ff, res and cap high, 2.0 V, 125 C
     - dac_core_op
     - ran
     - untrimmed_ua 217.16, trim_code 29, vres 0.50156, vbp_early 1.4268, vbp_drift_mv 0.00023055, iload_ua 256.01, ioff_na 0.32322, vout_p 0.61795, iref_v 0.87938, vbp_v 1.4268, vbc_v 1.2552, source_first 0.097148, cascode_first 0.50894, source_last 0.097148, cascode_last 0.50894, source_reference 0.086155, cascode_reference 0.05088, segment_first_v 0.96393, segment_last_v 0.96393, vlow_v 0.79928, gate_first_v 0.79926, gate_off_v 2, target_v 0.98032, switch_first 0.098899, switch_last 0.09887, window_low_v 0.91506, window_high_v 1.4529, window_centre_v 1.184, margin_source_v 0.086155, margin_cascode_v 0.05088, margin_switch_v 0.09887
   * - ff, res and cap high, 2.0 V, 125 C
     - switch_driver
     - ran
     - tclk_set 3e-07, tclk_clear 4e-07, tx16_set 3.004e-07, tx16_clear 4.0033e-07, tx1_set 3.0033e-07, tx1_clear 4.0027e-07, t_delay_16_ns 0.39687, t_delay_1_ns 0.32671, t_delay_ns 0.39687, skew_ns 0.070157, vx16_set 0.84505, vx16_clear 0.83017, vx1_set 0.84826, vx1_clear 0.82434, v_cross 0.84826, vlow_v 0.80088, cross_above_low_mv 47.376, tp16_high 3.0025e-07, tp16_low 3.0037e-07, tn16_high 4.0021e-07, tn16_low 4.003e-07, tp1_high 3.0024e-07, tp1_low 3.0031e-07, tn1_high 4.002e-07, tn1_low 4.0026e-07, t_fall_16_ns 0.11234, t_fall_1_ns 0.075193, tn16_rise_low 3.0042e-07, tn16_rise_high 3.0081e-07, tp16_rise_low 4.0036e-07, tp16_rise_high 4.0069e-07, tn1_rise_low 3.0034e-07, tn1_rise_high 3.005e-07, tp1_rise_low 4.0028e-07, tp1_rise_high 4.0041e-07, t_rise_16_ns 0.38316, t_rise_1_ns 0.16382, vlow_clear 0.80125, swp16_off 2, swn16_on 0.80089, swp16_on 0.80126, swn16_off 2, swp1_off 2, swn1_on 0.80089, swp1_on 0.80126, swn1_off 2, on_error_16_mv 0.0098393, on_error_1_mv 0.0098466, swing_v 1.1987, level_errors 0, kick_mv 169.34, both_off_ns 0, seg16_outn 0.90947, seg16_outp 0.96503, seg1_outn 0.90673, seg1_outp 0.96504, seg_rise_mv 1.5487, hold_droop_mv 1.5505e-05, idd_ua 0.58753, idd_1_ua 0.50742, low_charge_fc 15.491, low_charge_1_fc 7.4784, charge_on_16_lsb -0.17365, charge_off_16_lsb 0.067227, charge_on_1_lsb -0.025521, charge_off_1_lsb 0.0038807
   * - ff, res and cap high, 2.0 V, 125 C
     - decoder_tran
     - ran
     - decoder_idd_ua 10.261, drivers_idd_ua 11.48, decoder_errors 0, decoder_checks 304
   * - ff, res and cap high, 2.0 V, 125 C
     - dnl_mid
     - ran
     - level_000_c000 -0.52463, level_001_c127 -0.0020593, level_002_c128 0.0020583, level_003_c255 0.52433, level_004_c000 -0.52446, vres 0.50165, zero_shift_lsb 0.03938, dnl_lsb 0.00097, lsb_mv 4.1135
   * - ff, res and cap high, 2.0 V, 125 C
     - reference_loop
     - ran
     - vres 0.50165, gate_off_v 2, target_v 0.98051, amplifier_output_v 0.52301, vlow 0.84405, replica_ua 0.97598, phase_margin_deg 75.685, loop_gain_db 63.776, ugf_mhz 0.089242, phase_margin_closed_deg 75.623, ugf_closed_mhz 0.089139, loop_gain_closed_db 44.319, reference_gain 1.0061
   * - ff, res and cap high, 2.0 V, 125 C
     - power_down
     - ran
     - vres 0.50165, iref_ua 13.588, active_ua 271.06, supply_ua 0.47966, analog_ua 0.44153, logic_ua 0.038129, outp_na 0.0037336, outn_na 365.06, ota_load_na 0.15122
   * - ff, res and cap high, 2.0 V, 125 C
     - wake
     - ran
     - vres_first 0.50165, vres_second 0.50165, rise_first 1.2001e-05, rise_second 3.8001e-05, entry_first_outp 1.9165e-05, end_first_outp -2.1716e-06, entry_first_iref 1.505e-05, end_first_iref -1.3587e-07, entry_second_outp 4.5418e-05, end_second_outp -2.1716e-06, entry_second_iref 4.0634e-05, end_second_iref -1.3587e-07, vres 0.50165, t_first_us 7.1643, t_second_us 7.4168, t_wake_us 7.4168, t_first_converter_us 3.0495, t_second_converter_us 2.6334, t_converter_us 3.0495, outp_ua 217.16, converter_ua 13.588, en_first_us 12.001, en_second_us 38.001, wake_error_pct 0
