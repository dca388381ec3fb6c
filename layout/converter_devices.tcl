# Device cells of the drawn converter

source [file join [file dirname [info script]] device.tcl]

# Gate contacts
# A device with a cascode above it is contacted at the bottom only and its cascode at the top only,
# so that a metal 1 riser runs straight from the lower drain strip into the upper source strip.
# Every other device is contacted at the bottom too, which leaves the top free for its strip risers.

# OTA input quad, a quarter of each input device a cell, the dummies the same cell
device ota_input sky130_fd_pr__pfet_01v8_lvt w 4 l 4 nf 1 m 1 guard 1 full_metal 1

# NMOS mirror row, its cascodes and the power-down footer
device ota_load sky130_fd_pr__nfet_01v8 w 6 l 8 nf 1 m 1 guard 1 full_metal 1 topc 0
device ota_cascode sky130_fd_pr__nfet_01v8_lvt w 6 l 1 nf 1 m 1 guard 1 full_metal 1 botc 0
device footer sky130_fd_pr__nfet_01v8 w 8 l 0.5 nf 1 m 1 guard 1 full_metal 1 topc 0

# PMOS mirror and pull-up, and their cascodes
device mirror_device sky130_fd_pr__pfet_01v8 w 16 l 4 nf 1 m 1 guard 1 full_metal 1 topc 0
device mirror_cascode sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 1 m 1 guard 1 full_metal 1 botc 0

# Pass and copy fingers, their cascodes, and the row's end devices
device pass_finger sky130_fd_pr__pfet_01v8 w 20 l 4 nf 1 m 1 guard 1 full_metal 1 topc 0
device pass_cascode sky130_fd_pr__pfet_01v8_lvt w 5 l 1 nf 1 m 1 guard 1 full_metal 1 botc 0
device sense_copy sky130_fd_pr__pfet_01v8 w 4 l 4 nf 1 m 1 guard 1 full_metal 1 topc 0
device tail sky130_fd_pr__pfet_01v8_lvt w 1 l 10 nf 1 m 1 guard 1 full_metal 1 topc 0

# Cascode bias
device cascode_top sky130_fd_pr__pfet_01v8 w 2 l 1 nf 1 m 1 guard 1 full_metal 1 topc 0
device cascode_diode sky130_fd_pr__pfet_01v8_lvt w 0.75 l 1 nf 1 m 1 guard 1 full_metal 1 topc 0
device cascode_sink sky130_fd_pr__nfet_01v8 w 1 l 8 nf 1 m 1 guard 1 full_metal 1 topc 0

# Start-up, power-down switches and enable inverter
device sense_diode sky130_fd_pr__nfet_01v8 w 1 l 4 nf 1 m 1 guard 1 full_metal 1 topc 0
device release sky130_fd_pr__nfet_01v8 w 4 l 4 nf 1 m 1 guard 1 full_metal 1 topc 0
device pull_up sky130_fd_pr__pfet_01v8 w 0.42 l 20 nf 1 m 1 guard 1 full_metal 1 topc 0
device kick_leg sky130_fd_pr__nfet_01v8 w 0.42 l 6 nf 1 m 1 guard 1 full_metal 1 topc 0
device gate_hold sky130_fd_pr__pfet_01v8 w 1 l 1 nf 1 m 1 guard 1 full_metal 1 topc 0
device small_nmos sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 m 1 guard 1 full_metal 1 topc 0
device small_pmos sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 m 1 guard 1 full_metal 1 topc 0

# Compensation, the four capacitors as one 2 x 2 array
device compensation sky130_fd_pr__cap_mim_m3_1 w 27.4 l 27.4 m 1 nx 2 ny 2

quit -noprompt
