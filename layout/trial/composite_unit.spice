* Trial composite unit

.subckt composite_unit r0 r1 sub
xhigh1 r0 a sub sky130_fd_pr__res_high_po w=1.41 l=1.75
xhigh2 a b sub sky130_fd_pr__res_high_po w=1.41 l=1.75
xxhigh b r1 sub sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
.ends composite_unit
