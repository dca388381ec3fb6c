# Composite unit sections of the trial cell

source [file join [file dirname [info script]] ../device.tcl]

device high_section sky130_fd_pr__res_high_po_1p41 w 1.41 l 1.75 m 1 nx 1 guard 1
device xhigh_section sky130_fd_pr__res_xhigh_po_5p73 w 5.73 l 0.60 m 1 nx 1 guard 1

quit -noprompt
