* DAC core wiring estimate

.subckt dac_core_wires vss iin outp outn vbp vbc
* These capacitors stand in for the core's wiring until the extracted layout replaces them.

* bias rails, one 300 um run per row of 17 plus a spine, at 0.1 fF/um
cvbp vbp vss 540f
cvbc vbc vss 540f

* output buses along the switch row and out to the load
coutp outp vss 60f
coutn outn vss 60f

* input from the converter
ciin iin vss 20f
.ends

* Segment nets lie inside cell_array, so a bench joins this subcircuit to them by their flattened names,
* xcore.xarray.segK beside the core. A misspelled name makes a new floating net and only a warning.
.subckt dac_core_segment_wires vss
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 seg16 seg17 seg18

* segment tracks, one row pair and a spine to the switch pair, 0.05 pF a net
cseg0 seg0 vss 50f
cseg1 seg1 vss 50f
cseg2 seg2 vss 50f
cseg3 seg3 vss 50f
cseg4 seg4 vss 50f
cseg5 seg5 vss 50f
cseg6 seg6 vss 50f
cseg7 seg7 vss 50f
cseg8 seg8 vss 50f
cseg9 seg9 vss 50f
cseg10 seg10 vss 50f
cseg11 seg11 vss 50f
cseg12 seg12 vss 50f
cseg13 seg13 vss 50f
cseg14 seg14 vss 50f
cseg15 seg15 vss 50f
cseg16 seg16 vss 50f
cseg17 seg17 vss 50f
cseg18 seg18 vss 50f
.ends
