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
