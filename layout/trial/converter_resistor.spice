* Trial converter composite resistor

* Composite resistor unit, 1605 Ohm at 27 C
* Mix from scripts/composite_mix.py for least box drift with the kit's coefficients, among sections
* that the kit's generator draws clean (res_xhigh_po fails Magic's P+ poly.1a below l 0.6):
* 2 x res_high_po w=1.41 l=1.75 (921 Ohm body, 442 Ohm TC-free heads) in series with
* res_xhigh_po w=5.73 l=0.60 (191 Ohm body, 53 Ohm heads). Kit box drift 25 ppm/C
* (35 ppm/C at res high). ngspice drops the res_xhigh_po body TC, so it simulates
* near +283 ppm/C.
.subckt composite_unit r0 r1 sub
xhigh1 r0 a sub sky130_fd_pr__res_high_po w=1.41 l=1.75
xhigh2 a b sub sky130_fd_pr__res_high_po w=1.41 l=1.75
xxhigh b r1 sub sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
.ends composite_unit

.subckt converter_resistor vres trim0 trim1 trim2 trim3 trim4 vss
* fixed part, 16 units from vres
xfixed1 vres f1 vss composite_unit
xfixed2 f1 f2 vss composite_unit
xfixed3 f2 f3 vss composite_unit
xfixed4 f3 f4 vss composite_unit
xfixed5 f4 f5 vss composite_unit
xfixed6 f5 f6 vss composite_unit
xfixed7 f6 f7 vss composite_unit
xfixed8 f7 f8 vss composite_unit
xfixed9 f8 f9 vss composite_unit
xfixed10 f9 f10 vss composite_unit
xfixed11 f10 f11 vss composite_unit
xfixed12 f11 f12 vss composite_unit
xfixed13 f12 f13 vss composite_unit
xfixed14 f13 f14 vss composite_unit
xfixed15 f14 f15 vss composite_unit
xfixed16 f15 top4 vss composite_unit

* segment 4, 4 units in series
xseg4a top4 s4a vss composite_unit
xseg4b s4a s4b vss composite_unit
xseg4c s4b s4c vss composite_unit
xseg4d s4c top3 vss composite_unit

* segment 3, 2 units in series
xseg3a top3 s3a vss composite_unit
xseg3b s3a top2 vss composite_unit

* segment 2, 1 unit
xseg2 top2 top1 vss composite_unit

* segment 1, 2 units in parallel
xseg1a top1 top0 vss composite_unit
xseg1b top1 top0 vss composite_unit

* segment 0, 4 units in parallel, next to vss where its switch has the most gate drive
xseg0a top0 vss vss composite_unit
xseg0b top0 vss vss composite_unit
xseg0c top0 vss vss composite_unit
xseg0d top0 vss vss composite_unit

* trim switches, on-resistance under 1% of each segment
xswitch4 top4 trim4 top3 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch3 top3 trim3 top2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xswitch2 top2 trim2 top1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xswitch1 top1 trim1 top0 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xswitch0 top0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58

* dummy sections at both ends of every row of the two resistor arrays, so that the end units etch like the
* inner ones; every terminal on vss
xdummyhigh1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyhigh2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyhigh3 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyhigh4 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyhigh5 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyhigh6 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyxhigh1 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xdummyxhigh2 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xdummyxhigh3 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xdummyxhigh4 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xdummyxhigh5 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xdummyxhigh6 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
.ends converter_resistor
