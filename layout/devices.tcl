# Device cells of the drawn core

source [file join [file dirname [info script]] device.tcl]

# Array unit and bias PMOS
# Keep only the unit source's gate contact on the cascode side, since the other strip ran
# beside the next column's cascode drain and coupled every segment net to vbp.
device unit_source sky130_fd_pr__pfet_01v8_lvt w 5 l 10 nf 1 m 1 guard 1 full_metal 1 topc 0
device unit_cascode sky130_fd_pr__pfet_01v8_lvt w 8 l 1 nf 1 m 1 guard 1 full_metal 1

# Contact the array cascode over a quarter of its width, so that its drain strip runs only 2 um
# beside the vbc gate. The uncontacted diffusion adds some series resistance at the unit's 1 uA.
device array_cascode sky130_fd_pr__pfet_01v8_lvt w 8 l 1 nf 1 m 1 guard 1 full_metal 1 diffcov 25 viasrc 25 viadrn 25
device bias_top sky130_fd_pr__pfet_01v8_lvt w 2 l 2.4 nf 1 m 1 guard 1 full_metal 1

# Switches, one cell for each device size of the switch row
# Contact the gates only at the bottom, where their strap leaves for the pin riser, since an unused top
# contact is drawn under the metal 1 minimum area.
device switch_eight_fingers sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 8 m 1 guard 1 full_metal 1 topc 0
device switch_four_fingers sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 4 m 1 guard 1 full_metal 1 topc 0
device switch_two_fingers sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 2 m 1 guard 1 full_metal 1 topc 0
device switch_finger sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1 m 1 guard 1 full_metal 1 topc 0

# Bias mirror NMOS
device nmos_finger sky130_fd_pr__nfet_01v8 w 16 l 8 nf 1 m 1 guard 1 full_metal 1
device nmos_cascode sky130_fd_pr__nfet_01v8 w 8 l 1 nf 1 m 1 guard 1 full_metal 1

# Level shift resistor
# Draw it through the 1.41 um cell's procedure, since the kit has no generator for a 1 um
# res_high_po and gencell's check refuses the width; Magic extracts it as the generic model.
load level_shift -silent
box 0um 0um 0um 0um
set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {w 1.0 l 44 guard 1}]
sky130::sky130_fd_pr__res_high_po_1p41_draw $parameters
select top cell
gds write level_shift.gds
puts "devices: wrote level_shift.gds"

quit -noprompt
