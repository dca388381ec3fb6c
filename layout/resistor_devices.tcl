# Device cells of the converter's composite resistor

source [file join [file dirname [info script]] device.tcl]

# Composite unit sections, each in its own guard ring
device chain_high sky130_fd_pr__res_high_po_1p41 w 1.41 l 1.75 m 1 nx 1 guard 1
device chain_xhigh sky130_fd_pr__res_xhigh_po_5p73 w 5.73 l 0.60 m 1 nx 1 guard 1

# Trim switches in 7.5 um fingers
device trim_switch4 sky130_fd_pr__nfet_01v8 w 7.5 l 0.15 nf 2 m 1 guard 1 full_metal 1
device trim_switch3 sky130_fd_pr__nfet_01v8 w 7.5 l 0.15 nf 4 m 1 guard 1 full_metal 1
device trim_switch2 sky130_fd_pr__nfet_01v8 w 7.5 l 0.15 nf 8 m 1 guard 1 full_metal 1
device trim_switch1 sky130_fd_pr__nfet_01v8 w 7.5 l 0.15 nf 16 m 1 guard 1 full_metal 1
device trim_switch0 sky130_fd_pr__nfet_01v8 w 7.5 l 0.15 nf 32 m 1 guard 1 full_metal 1

quit -noprompt
