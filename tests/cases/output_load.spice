* output load test netlist: a two-finger switch with a shared drain on outp and a single one on outn
.subckt dac_core vdd outp outn
X0 xarray_seg0 swp0 outp xarray_seg0 sky130_fd_pr__pfet_01v8_lvt ad=0.4872 pd=3.94 as=0.2436 ps=1.97 w=1.68 l=0.35
X1 outp swp0 xarray_seg0 xarray_seg0 sky130_fd_pr__pfet_01v8_lvt ad=0.2436 pd=1.97 as=0.4872 ps=3.94 w=1.68 l=0.35
X2 outn swn0 xarray_seg0 xarray_seg0 sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=928.87 ps=6.72848k w=5 l=10
Cw0 outp vss 20f
Cw1 outn outp 0.5f
Cw2 vss outn 1.5e-14
.ends
