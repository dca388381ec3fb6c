Drawn converter
===============

.. image:: vi_converter_layout.png

The drawn converter ``vi_converter`` holds the OTA, the pass device and its copy, the cascode bias, the
start-up and power-down devices, the four compensation capacitors and the composite resistor with its trim
switches in one layout of 145.8 x 207.7 um. Every device comes from the kit's Magic generator with its own tap
ring. ``layout/converter_resistor.py`` draws the resistor block, and ``layout/vi_converter.py`` copies it flat
into the converter, places the other devices in rows and wires them with klayout.db.

Matched groups
--------------

============================ ================================================================ ================
Group                        Arrangement                                                      Centroid offset
============================ ================================================================ ================
OTA input pair               Each side four W 4, L 4 quarters, DBAABD over DABBAD in one      0 and 0 pitches
                             n-well on vdd, A on fb and B on vref, D dummies
NMOS loads, turn, pull-down  One row D R F T P F R D of W 6, L 8 devices, the lvt cascodes    0 (loads),
                             above F, T and F, with the footer at its end                     -0.5 (turn),
                                                                                              +0.5 (pull-down)
PMOS mirror                  The W 16, L 4 diode and pull-up side by side, their lvt          
                             cascodes above them
Pass device and copy         Four W 20, L 4 fingers each, P C P C C P C P, with the tail and  0 pitches
                             the sense copy at the ends, each W 5, L 1 cascode above its
                             finger in its own n-well on its source
Compensation                 The four 27.4 um MIM capacitors as one 2 x 2 block, top plates
                             joined on metal 4 above it, no circuit metal 3 or 4 under it
============================ ================================================================ ================

The row of six mirroring NMOS devices can't centre the turn and the pull-down on one point with single
devices, so each sits half a pitch off the centre, on opposite sides. A linear gradient along the row then
moves their currents in opposite directions, which adds a small offset to the OTA that the trim takes out
at 27 C.

Resistor
--------

The 29 composite units stand in three rows of 9, 11 and 9, each unit's res_xhigh_po section (W 5.73, L 0.60)
directly over its two res_high_po sections (W 1.41, L 1.75), every section the same way round and a dummy of
each kind at both ends of every row. The 1-unit segment takes the middle place, and every other trim segment
stands symmetrically about it, with the fixed units filling both sides, so the fixed part, the trim part and
each segment alone have their centroids on the centre. Each unit's inner links are short metal 1 runs, the
same for all 29, and the chain's links run on metal 3 tracks in the channel above each row, with metal 4
risers between rows. The five trim switches (nfet_01v8, L 0.15, fingers of W 7.5) sit in a row above the top
row of units.

Every node of the chain carries its schematic name as a label: vres, f1 to f15, top4 to top0, s4a to s4c,
s3a, and each unit's inner nodes UNIT_a and UNIT_b (fixed1_a, seg0d_b). The extraction keeps those names, so
the benches' node sets and the chain reader of ``nooktrim.converter_start`` name the same nodes in the
schematic and in the extraction. The other internal nets (gate, nres, nref, tail, foot, pdrain, cdrain,
vcasc, sense, kick, enb and the rest) are labelled too, for the replicas of ``nooktrim/replica.py``.

``make layout`` prints an estimate of the metal and vias in series with the chain, about 86 Ohm in its 22
links between units, 0.2% of the 46.5 kOhm chain. The extraction takes capacitance only, so no simulation
sees that resistance. The trim takes out its value at 27 C, and its temperature coefficient adds about
7 ppm/C to the chain's drift, an estimate that was not simulated.

Ports
-----

Every port is a text label on metal in the top cell.

================== ====== ==========================================================
Port               Layer  Place
================== ====== ==========================================================
vdd, vss, vref     met3   top of each port's spine in the channel on the right
iout, en           met3   top of each port's spine
vres, fb           met3   top of each port's spine; tie the two one level up
trim0 to trim4     met2   left edge, at each pin's lowest track
================== ====== ==========================================================

Building and checking
---------------------

=============================================== ===============================================================
Command                                         What it does
=============================================== ===============================================================
``make layout``                                 generates the devices, draws build/layout/converter_resistor.gds, then build/layout/vi_converter.gds
``make plot``                                   redraws doc/vi_converter_layout.png and doc/dac_core_layout.png
``signoff extract signoff/vi_converter.toml``   runs the LVS match and writes build/extracted/vi_converter.spice
``signoff run signoff/vi_converter.toml``       DRC in both kit decks, LVS, extraction, the start-up row and the missing-via fault
=============================================== ===============================================================

``layout/converter_resistor.py`` reads the units and switches from ``cells/vi_converter.spice`` and stops
unless its arrangement holds all 29 units. Where a device of the schematic is split into fingers or quarters
for the drawing, the schematic holds each as a separate instance, and the dummies with every terminal on a
rail, so LVS compares like with like.

Results
-------

=============================================================== ===================== ==================
Figure                                                          Value                 Limit
=============================================================== ===================== ==================
Area                                                            30,284 um2
DRC, KLayout and Magic decks                                    0 errors              0
LVS against cells/vi_converter.spice                            match                 match
Start-up on the extracted converter alone, tt                   11.10 us              at most 20 us
Start-up on the extracted converter alone, ss_cold              12.76 us              at most 20 us
Start-up on the extracted converter alone, ff_hot               10.45 us              at most 20 us
Extracted wiring capacitance of the pass gate                   399 fF
Extracted wiring capacitance of nres and nref                   62 and 80 fF
Extracted wiring capacitance of pmirror and vcasc               44 and 54 fF
Metal and vias in series with the chain, estimated              86 Ohm
=============================================================== ===================== ==================

Every figure in the table comes from the clean-clone run of ``.ci/run`` on commit 03b03d1 (2026-12-26): the
area, DRC, LVS and start-up from its ``signoff run signoff/vi_converter.toml``, the wiring estimate as ``make
layout`` printed it there, and the capacitances, each net's sum over the extraction's wiring capacitors,
from that run's ``build/signoff/nooktrim/netlists/vi_converter.spice``. The missing via of
``tests/faults/converter_missing_via.patch`` failed LVS there, with node f8 split from one section's end.
``doc/design_notes.rst`` compares the converter's figures on its schematic and on this extraction.
