Drawn core
==========

.. image:: dac_core_layout.png

The drawn core ``dac_core`` holds the bias mirror and the cell array in one layout of 232 x 327 um. Every
device comes from the kit's Magic generator with its own tap ring, and ``layout/dac_core.py`` places the
devices on a grid and draws the wiring between them with klayout.db.

Array
-----

A unit is one source (pfet_01v8_lvt, W 5, L 10) and its cascode (W 8, L 1) side by side in a cell of 10.69 x
12.23 um, the source turned so that its gate length runs up the column. The source has its gate contact only
on the side towards its cascode, and the cascode (``array_cascode`` in ``layout/devices.tcl``) is contacted
over the middle quarter of its width, so that its drain strip runs only 2 um beside the vbc gate. The bias
diodes above the array keep the fully contacted ``unit_cascode``. The 272 places of the 16-row, 17-column
array and the ring of dummies round it share one n-well on vdd. A dummy is the unit cell with every strip,
its inner node included, shorted to vdd, so LVS drops it.

The segment table ``layout/segment_table.py`` gives every group its places, and both the netlist writer
``scripts/write_cell_array.py`` and the layout script read it. Place (c, r) pairs with (16 - c, 15 - r).
Each unary segment and the reference group take eight such pairs in one row pair, one group on the even
columns and one on the odd columns, so every group has its centroid on the centre and units in all four
quadrants. The centre column holds the binary segments, filled pair by pair from the middle outwards, and
the spare dummy shares the middle pair with the 1-unit segment. A group given fewer units in the table
leaves its places to dummies, and the drawing stays valid.

The thermometer order in the table keeps the running sum of each group's mean squared distance from the
centre, less the average, within 0.23 of the spread between slots, which holds the INL from a bowl-shaped
gradient small.

Wiring
------

Each row carries vdd, vbp and vbc on metal 2 and a metal 4 track for each group whose units it holds. Each
unit's cascode drain drops a via stack onto its own group's track, and a reference unit's drain lands on
vbp. Metal 3 spines at the left edge serve the even-column groups, those at the right edge serve the
odd-column groups, and four spines over the centre column serve the binary segments. Below the array, a
channel of metal 4 jogs takes each spine to its switch pair.

vbp and vbc rise on metal 3 over the dummy columns at the two ends of the array, where every row's gate
line joins them, and step out at the foot of the array onto spines down to the bias mirror. No gate line
passes under a segment spine, and no bias spine runs beside one.

Two vdd shields keep the segment nets off the bias lines. A metal 2 plate under the tracks in every live
unit covers the source gate and the cascode gate and joins the row's vdd track, and a metal 3 band over
the vbp and vbc lines of every row joins the column straps, with a 0.4 um gap round every other metal 3
shape.

vdd is a grid of the metal 2 row tracks, a 2.4 um metal 3 strap over every column and a 16 um metal 3 bus
above the array, which carries the vdd pin.

Switches and bias
-----------------

The 19 switch pairs sit in a row below the array, one pair under each column. Every switch is built of
pfet_01v8_lvt fingers of W 0.42, L 0.35, one finger for each unit of its segment, and the drawing takes each
segment's finger count from the segment table, as the netlist writer does. A device has at most eight
fingers, so that it and both gate risers fit the 10.69 um column. A side with more fingers takes two equal
devices, one mirrored above its output bus and one below it, which share the tap ring under the bus.

====================== ============= ==================== ====================
Device cell            Segments      Devices a side       Drain strips a side
====================== ============= ==================== ====================
switch_eight_fingers   seg0 to seg14 two of 8 fingers     8
switch_eight_fingers   seg15         one of 8 fingers     4
switch_four_fingers    seg16         one of 4 fingers     2
switch_two_fingers     seg17         one of 2 fingers     1
switch_finger          seg18         one finger           1
====================== ============= ==================== ====================

The devices stand in rows 1.73 um apart, their tap rings overlapping, with the outp side's rows above the
outn side's and all of a pair's devices in one n-well on its segment node. A segment with one device a side
leaves the lower place of each side empty. Each pair is centred 2.215 um right of the origin of the units
above it, which keeps both gate risers clear of the vbp and vbc spines that pass the row at the two ends.

An even-fingered device has its drains on the inner strips and its sources at both ends, so a 16-finger side
puts 8 drain strips on its output. Keep the drains shared when the row changes, since every drain adds
capacitance on outp and outn, which sets the settling time. Each drain strip takes a via at its end nearer
the bus, and a metal 2 stub carries it to a via stack up to the metal 4 bus. The two devices of a side share
these stubs and stacks, since their drains stand at the same places.

The sources reach the tap ring under the bus on local interconnect. A metal 1 comb along that ring,
contacted at every source, carries the current to the ring's left end, where the segment's metal 3 drop from
the channel lands on both sides' combs. The gate contacts of each device are strapped in metal 1 along its
outer edge and taken past the ring to a metal 2 riser, on the left for the outp side and on the right for the
outn side. The risers run down below the row, and their feet carry the pin labels.

The row's lines are measured from its reference line, ``switch_y`` in ``layout/dac_core.py``. outp runs
0.6 um above it and outn 2.86 um below it, and the gate pins end 6.59 um below it. The switches' n-wells
span 7.45 um in height against 3.52 um in the first redraw, whose outn bus ran 0.4 um and whose pins ended
4.0 um below the line. The row reaches 1.0 um higher, into the space under the channel, and 2.59 um lower,
and the bias mirror moved down 2.59 um with it.

A segment whose fingers don't split into one or two equal devices of a listed cell stops ``make layout``
with its size. Add a cell for it to ``layout/devices.tcl`` and to ``SWITCH_CELLS`` in ``layout/dac_core.py``.

The bias mirror's NMOS fingers (W 16, L 8) sit in one row below the switches in the order dummy, input,
sink, input, sink, bias sink, sink, input, sink, input, dummy, with their cascodes (W 8, L 1) above in the
same order and the 44 um res_high_po level shift beside them. The reference units sit in the array itself.
The wide-swing top device and its four diodes sit above the array in the array's n-well.

Ports
-----

Every port is a text label on metal in the top cell.

======================= ====== ======================================================
Port                    Layer  Place
======================= ====== ======================================================
vdd                     met3   middle of the bus above the array
vss                     met2   bias mirror's vss bus, left end
iin                     met2   bias mirror's iin bus over the cascode gates
vbp, vbc                met3   left and right bias risers, halfway up the array
outp, outn              met4   left end of the output buses
swp0 to swp18           met2   foot of the gate riser left of each segment's switches
swn0 to swn18           met2   foot of the gate riser right of each segment's switches
======================= ====== ======================================================

Building and checking
---------------------

============================================== =================================================================
Command                                        What it does
============================================== =================================================================
``make layout``                                generates the devices into build/layout/devices and draws build/layout/dac_core.gds
``make plot``                                  redraws doc/dac_core_layout.png from the built layout
``signoff extract signoff/dac_core.toml``      runs the LVS match and writes build/extracted/dac_core.spice
``make caps``                                  prints each segment net's extracted capacitance, their coupling to vbp and vbc, and the wiring and switch diffusion on outp and outn
``signoff run signoff/dac_core.toml``          DRC in both kit decks, LVS, extraction, the dnl_mid row and the missing-via fault
============================================== =================================================================

``make layout`` prints every group's centroid offset in unit pitches, each segment net's drawn wiring
length, an estimate of the vdd drop, and the drain strips and their drawn diffusion on each output. Change a group's units in the table, then run ``make layout
generated``, so that the netlist and the drawing agree.

Results
-------

=============================================================== ===================== ==================
Figure                                                          Value                 Budget
=============================================================== ===================== ==================
Area                                                            75,750 um2
DRC, KLayout and Magic decks                                    0 errors              0
LVS against cells/dac_core.spice                                match                 match
Extracted capacitance of a unary segment net                    95 to 107 fF          near 50 fF
Extracted capacitance of the 8, 4, 2 and 1-unit segment nets    74, 49, 37 and 30 fF  near 50 fF
Coupling of all segment nets to vbp                             33.1 fF               under 40 fF
Coupling of all segment nets to vbc                             49.6 fF               under 60 fF
Drawn wiring of a unary segment net                             534 to 652 um
Wiring and drain diffusion on outp and on outn                  61 fF, 15.59 um2
vdd drop, estimated from sheet resistance                       0.056 mV              under 0.1 mV
dnl_mid on the extracted core, tt, 10 samples                   0.084 LSB             at most 0.5 LSB
=============================================================== ===================== ==================

Every figure in the table comes from the clean-clone run of ``.ci/run`` on commit 03b03d1 (2026-12-26): the
area, wiring lengths and vdd drop as ``make layout`` printed them there, DRC, LVS and dnl_mid from its
``signoff run signoff/dac_core.toml``, and the capacitances from ``python3 layout/segment_caps.py`` on that
run's extraction, ``build/signoff/dac_core/netlists/dac_core.spice``.

The unary segment nets are over their budget because each one runs two full rows of the array. They read
83 to 95 fF in the drawing with 19 switches of one size (commit ad0c126). The vdd
drop is worked out from the strap and bus widths with 0.047 ohm per square on metal 3 and 0.125 on metal 2,
and was not extracted.

``signoff sim signoff/dac_core.toml dnl_core --samples 0`` on commit 9754cee gave these figures on the
extracted core without mismatch. The code-0 shift is the difference between the first code-0 level and the one after codes 127, 128
and 255.

========== ================ ========== ====================
Corner     zero_shift_lsb   dnl_lsb    Limit on the shift
========== ================ ========== ====================
ff_hot     0.026            0.0009     under 0.05 LSB
tt         0.018            0.0006     under 0.05 LSB
ss_cold    0.005            0.0001     under 0.05 LSB
========== ================ ========== ====================
