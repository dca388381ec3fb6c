DAC core operating point at code 255

.include core.inc

* code 255, switch gates through 1 kOhm
vgate_on gate_on 0 0
vgate_off gate_off 0 {vdd}
rgate_p0 gate_on swp0 1k
rgate_p1 gate_on swp1 1k
rgate_p2 gate_on swp2 1k
rgate_p3 gate_on swp3 1k
rgate_p4 gate_on swp4 1k
rgate_p5 gate_on swp5 1k
rgate_p6 gate_on swp6 1k
rgate_p7 gate_on swp7 1k
rgate_p8 gate_on swp8 1k
rgate_p9 gate_on swp9 1k
rgate_p10 gate_on swp10 1k
rgate_p11 gate_on swp11 1k
rgate_p12 gate_on swp12 1k
rgate_p13 gate_on swp13 1k
rgate_p14 gate_on swp14 1k
rgate_p15 gate_on swp15 1k
rgate_p16 gate_on swp16 1k
rgate_p17 gate_on swp17 1k
rgate_p18 gate_on swp18 1k
rgate_n0 gate_off swn0 1k
rgate_n1 gate_off swn1 1k
rgate_n2 gate_off swn2 1k
rgate_n3 gate_off swn3 1k
rgate_n4 gate_off swn4 1k
rgate_n5 gate_off swn5 1k
rgate_n6 gate_off swn6 1k
rgate_n7 gate_off swn7 1k
rgate_n8 gate_off swn8 1k
rgate_n9 gate_off swn9 1k
rgate_n10 gate_off swn10 1k
rgate_n11 gate_off swn11 1k
rgate_n12 gate_off swn12 1k
rgate_n13 gate_off swn13 1k
rgate_n14 gate_off swn14 1k
rgate_n15 gate_off swn15 1k
rgate_n16 gate_off swn16 1k
rgate_n17 gate_off swn17 1k
rgate_n18 gate_off swn18 1k

* replica units, sized and drawn as the array's, for the Vdsat that extraction hides
* Each replica's drain follows the node that its real unit drains into, through an ideal buffer of the
* bench, so the replica draws nothing from the core.
xreplica_source_first replica_mid_first vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xreplica_cascode_first replica_drain_first vbc replica_mid_first vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xreplica_source_last replica_mid_last vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xreplica_cascode_last replica_drain_last vbc replica_mid_last vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xreplica_source_reference replica_mid_reference vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xreplica_cascode_reference replica_drain_reference vbc replica_mid_reference vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
ereplica_reference replica_drain_reference 0 vbp 0 1

* inner nets of the extracted core, segment 0 (16 units) and segment 18 (1 unit)
* Extraction names an inner node only where it is unique, so the inner nodes of segment 0's units and of
* the reference units, 16 alike in each, are read from their replicas, which see the same bias and drain.
ereplica_first replica_drain_first 0 xcore.xarray_seg0 0 1
ereplica_last replica_drain_last 0 xcore.xarray_seg18 0 1
.save v(replica_mid_first) v(xcore.xarray_seg0) v(xcore.xarray_mid_18_0) v(xcore.xarray_seg18) v(replica_mid_reference)

.save v(vdd) v(vbp) v(vbc) v(outp) v(outn) v(iref) v(xconverter.vres) i(vload_p) i(vload_n)
.save @m.xreplica_source_first.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xreplica_cascode_first.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xreplica_source_last.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xreplica_cascode_last.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xreplica_source_reference.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xreplica_cascode_reference.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* converter start along the resistor chain
.include start/converter.inc

.control
* trim to 255 uA at this corner
* The headroom is judged at full scale, so the code comes from the 1/R law and the code-17 current into
* the load (19.5 units at code 17, 23.75 at code 0, a quarter unit less a code).
op
let untrimmed_ua = i(vload_p) * 1e6
let trim_code = floor((23.75 - 19.5 * untrimmed_ua / 255) / 0.25 + 0.5)
echo "untrimmed_ua = $&untrimmed_ua"
echo "trim_code = $&trim_code"
if trim_code < 0 or trim_code > 31
  echo "Error: full scale out of the trim range"
  quit
end
let bit0 = trim_code % 2
let bit1 = floor(trim_code / 2) % 2
let bit2 = floor(trim_code / 4) % 2
let bit3 = floor(trim_code / 8) % 2
let bit4 = floor(trim_code / 16) % 2
alterparam t0 = $&bit0
alterparam t1 = $&bit1
alterparam t2 = $&bit2
alterparam t3 = $&bit3
alterparam t4 = $&bit4
reset

* Run 3 us from the operating point and judge the last 0.5 us, with vbp's drift as the settling check.
tran 10n 3u
let last = length(time) - 1

* check the resistor node
let vres = v(xconverter.vres)[last]
echo "vres = $&vres"
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end

* inner nets of the core
let unit_mid_first = v(replica_mid_first)
let unit_drain_first = v(xcore.xarray_seg0)
let unit_mid_last = v(xcore.xarray_mid_18_0)
let unit_drain_last = v(xcore.xarray_seg18)
let reference_mid = v(replica_mid_reference)

* bias and output at the last point
meas tran vbp_early find v(vbp) at=2u
meas tran vbp_late find v(vbp) at=3u
meas tran iload_p avg i(vload_p) from=2.5u to=3u
meas tran iload_n avg i(vload_n) from=2.5u to=3u
meas tran vout_p avg v(outp) from=2.5u to=3u
meas tran iref_v avg v(iref) from=2.5u to=3u
let vbp_drift_mv = abs(vbp_late - vbp_early) * 1e3
let iload_ua = iload_p * 1e6
let ioff_na = abs(iload_n) * 1e9
let vbp_v = v(vbp)[last]
let vbc_v = v(vbc)[last]
print vbp_drift_mv iload_ua ioff_na vout_p iref_v vbp_v vbc_v

* Vsd from nodes, Vdsat from the replicas
let vdd_last = v(vdd)[last]
let source_first = vdd_last - unit_mid_first[last] - abs(@m.xreplica_source_first.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let cascode_first = unit_mid_first[last] - unit_drain_first[last] - abs(@m.xreplica_cascode_first.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let source_last = vdd_last - unit_mid_last[last] - abs(@m.xreplica_source_last.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let cascode_last = unit_mid_last[last] - unit_drain_last[last] - abs(@m.xreplica_cascode_last.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let source_reference = vdd_last - reference_mid[last] - abs(@m.xreplica_source_reference.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let cascode_reference = reference_mid[last] - vbp_v - abs(@m.xreplica_cascode_reference.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let segment_first_v = unit_drain_first[last]
let segment_last_v = unit_drain_last[last]
print source_first cascode_first source_last cascode_last source_reference cascode_reference segment_first_v segment_last_v

* least margins over array and reference units
let margin_source_v = source_first
if source_last < margin_source_v
  let margin_source_v = source_last
end
if source_reference < margin_source_v
  let margin_source_v = source_reference
end
let margin_cascode_v = cascode_first
if cascode_last < margin_cascode_v
  let margin_cascode_v = cascode_last
end
if cascode_reference < margin_cascode_v
  let margin_cascode_v = cascode_reference
end
print margin_source_v margin_cascode_v
quit
.endc
.end
