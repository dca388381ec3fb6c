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
