DAC core operating point at code 255

.include cells/dac_core.spice
.include cells/dac_core_wires.spice
.include cells/output_load.spice

* supply, 1 us ramp
vsupply vdd 0 pwl(0 0 1u {vdd})

* input, 16 uA source behind 10 kOhm standing in for the converter's copy
iinput 0 feed pwl(0 0 0.5u 0 1.5u 16u)
rfeed feed iin 10k

* switch gates at code 255 through 1 kOhm
rswp0 swp0 0 1k
rswp1 swp1 0 1k
rswp2 swp2 0 1k
rswp3 swp3 0 1k
rswp4 swp4 0 1k
rswp5 swp5 0 1k
rswp6 swp6 0 1k
rswp7 swp7 0 1k
rswp8 swp8 0 1k
rswp9 swp9 0 1k
rswp10 swp10 0 1k
rswp11 swp11 0 1k
rswp12 swp12 0 1k
rswp13 swp13 0 1k
rswp14 swp14 0 1k
rswp15 swp15 0 1k
rswp16 swp16 0 1k
rswp17 swp17 0 1k
rswp18 swp18 0 1k
rswn0 swn0 vdd 1k
rswn1 swn1 vdd 1k
rswn2 swn2 vdd 1k
rswn3 swn3 vdd 1k
rswn4 swn4 vdd 1k
rswn5 swn5 vdd 1k
rswn6 swn6 vdd 1k
rswn7 swn7 vdd 1k
rswn8 swn8 vdd 1k
rswn9 swn9 vdd 1k
rswn10 swn10 vdd 1k
rswn11 swn11 vdd 1k
rswn12 swn12 vdd 1k
rswn13 swn13 vdd 1k
rswn14 swn14 vdd 1k
rswn15 swn15 vdd 1k
rswn16 swn16 vdd 1k
rswn17 swn17 vdd 1k
rswn18 swn18 vdd 1k

* core and its wiring
xdut vdd 0 iin
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ outp outn vbp vbc dac_core
xwires 0 iin outp outn vbp vbc dac_core_wires

* outp held at 0 V by the full-scale ammeter, outn into its load through a sense source
vfullscale outp 0 0
vsense outn load_n 0
xload outp load_n 0 output_load

.control
save v(vdd) v(iin) v(vbp) v(vbc) v(xdut.xarray.mid_0_0) v(xdut.xbias.ref_mid_0)
save i(vsupply) i(vfullscale) i(vsense)
save @m.xdut.xarray.xsource_0_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xarray.xsource_0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xarray.xcascode_0_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xarray.xcascode_0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xarray.xswitchp_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xarray.xswitchp_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xref_source_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xref_source_0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xref_cascode_0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xref_cascode_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* Run 10 us, because about 70 pF of source gates on vbp needs some 7 us to settle after the ramp.
tran 10n 10u

* check that vbp has settled over the last 1 us
meas tran vbp_early find v(vbp) at=9u
meas tran vbp_late find v(vbp) at=10u
let vbp_drift_mv = abs(vbp_late - vbp_early) * 1e3

* average bias and currents over the last 0.5 us
* Measure vbp and vbc last, because a measure's name hides the node of that name.
meas tran ifs avg i(vfullscale) from=9.5u to=10u
meas tran ioff avg i(vsense) from=9.5u to=10u
meas tran isupply avg i(vsupply) from=9.5u to=10u
meas tran iin_v avg v(iin) from=9.5u to=10u
meas tran vbp avg v(vbp) from=9.5u to=10u
meas tran vbc avg v(vbc) from=9.5u to=10u
let ifs_ua = ifs * 1e6
let imirror_ua = (-isupply - ifs - ioff) * 1e6
print ifs_ua imirror_ua vbp_drift_mv

* take Vsd less Vdsat at the last point
let last = length(time) - 1
let unit_source = @m.xdut.xarray.xsource_0_0.msky130_fd_pr__pfet_01v8_lvt[vds][last] - @m.xdut.xarray.xsource_0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
let unit_cascode = @m.xdut.xarray.xcascode_0_0.msky130_fd_pr__pfet_01v8_lvt[vds][last] - @m.xdut.xarray.xcascode_0_0.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
let reference_source = @m.xdut.xbias.xref_source_0.msky130_fd_pr__pfet_01v8_lvt[vds][last] - @m.xdut.xbias.xref_source_0.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
let reference_cascode = @m.xdut.xbias.xref_cascode_0.msky130_fd_pr__pfet_01v8_lvt[vds][last] - @m.xdut.xbias.xref_cascode_0.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
let margin_source_v = 0.5 * (unit_source + reference_source - abs(unit_source - reference_source))
let margin_cascode_v = 0.5 * (unit_cascode + reference_cascode - abs(unit_cascode - reference_cascode))
let margin_switch_v = @m.xdut.xarray.xswitchp_0.msky130_fd_pr__pfet_01v8_lvt[vds][last] - @m.xdut.xarray.xswitchp_0.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
print margin_source_v margin_cascode_v margin_switch_v

* cross-check the source Vsd from the nodes
let unit_vsd_v = v(vdd)[last] - v(xdut.xarray.mid_0_0)[last]
let reference_vsd_v = v(vdd)[last] - v(xdut.xbias.ref_mid_0)[last]
print unit_vsd_v reference_vsd_v
quit
.endc
.end
