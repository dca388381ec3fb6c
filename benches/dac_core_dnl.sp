DAC core step from code 127 to 128

.include cells/dac_core.spice
.include cells/dac_core_wires.spice
.include cells/output_load.spice

* supply, 1 us ramp
vsupply vdd 0 pwl(0 0 1u {vdd})

* input, 16 uA source behind 10 kOhm standing in for the converter's copy
iinput 0 feed pwl(0 0 0.5u 0 1.5u 16u)
rfeed feed iin 10k

* gate drives, code 255 to 10 us, 127 to 12 us, then 128, with 1 ns edges
vdrive_seg7_p drive_seg7_p 0 pwl(0 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0)
vdrive_seg7_n drive_seg7_n 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0 12u 0 12.001u {vdd})
vdrive_upper_p drive_upper_p 0 pwl(0 0 10u 0 10.001u {vdd})
vdrive_upper_n drive_upper_n 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0)
vdrive_binary_p drive_binary_p 0 pwl(0 0 12u 0 12.001u {vdd})
vdrive_binary_n drive_binary_n 0 pwl(0 0 1u {vdd} 12u {vdd} 12.001u 0)

* switch gates through 1 kOhm, segments 0 to 6 held on
rswp0 swp0 0 1k
rswp1 swp1 0 1k
rswp2 swp2 0 1k
rswp3 swp3 0 1k
rswp4 swp4 0 1k
rswp5 swp5 0 1k
rswp6 swp6 0 1k
rswp7 swp7 drive_seg7_p 1k
rswp8 swp8 drive_upper_p 1k
rswp9 swp9 drive_upper_p 1k
rswp10 swp10 drive_upper_p 1k
rswp11 swp11 drive_upper_p 1k
rswp12 swp12 drive_upper_p 1k
rswp13 swp13 drive_upper_p 1k
rswp14 swp14 drive_upper_p 1k
rswp15 swp15 drive_binary_p 1k
rswp16 swp16 drive_binary_p 1k
rswp17 swp17 drive_binary_p 1k
rswp18 swp18 drive_binary_p 1k
rswn0 swn0 vdd 1k
rswn1 swn1 vdd 1k
rswn2 swn2 vdd 1k
rswn3 swn3 vdd 1k
rswn4 swn4 vdd 1k
rswn5 swn5 vdd 1k
rswn6 swn6 vdd 1k
rswn7 swn7 drive_seg7_n 1k
rswn8 swn8 drive_upper_n 1k
rswn9 swn9 drive_upper_n 1k
rswn10 swn10 drive_upper_n 1k
rswn11 swn11 drive_upper_n 1k
rswn12 swn12 drive_upper_n 1k
rswn13 swn13 drive_upper_n 1k
rswn14 swn14 drive_upper_n 1k
rswn15 swn15 drive_binary_n 1k
rswn16 swn16 drive_binary_n 1k
rswn17 swn17 drive_binary_n 1k
rswn18 swn18 drive_binary_n 1k

* core and its wiring
xdut vdd 0 iin
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ outp outn vbp vbc dac_core
xwires 0 iin outp outn vbp vbc dac_core_wires

* outp held at 0 V by the ammeter, outn into its load
vammeter outp 0 0
xload outp outn 0 output_load

.control
save i(vammeter)
tran 10n 14u

* average each code over the last 0.5 us of its phase
meas tran current_255 avg i(vammeter) from=9.5u to=10u
meas tran current_127 avg i(vammeter) from=11.5u to=12u
meas tran current_128 avg i(vammeter) from=13.5u to=14u
let lsb = current_255 / 255
let step_lsb = (current_128 - current_127) / lsb
let dnl_lsb = abs(step_lsb - 1)
print step_lsb dnl_lsb
quit
.endc
.end
