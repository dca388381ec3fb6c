* Output load

.subckt output_load outp outn vss
* 2 kOhm a side: res_high_po at 325 Ohm/sq, one head of 346 Ohm/sq
xresp outp vss vss sky130_fd_pr__res_high_po w=2.0 l=11.07
xresn outn vss vss sky130_fd_pr__res_high_po w=2.0 l=11.07

* 2 pF a side: MIM at about 2 fF/um2
xcapp outp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcapn outn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends
