DAC core operating point at code 255

.include core.inc

* switch low level and drivers, as in the macro
xlow vdd 0 vref vbp vbc vlow low_level_reference
xdriver0 vdd 0 vlow clk code_on swp0 swn0 vdd switch_driver
xdriver1 vdd 0 vlow clk code_on swp1 swn1 vdd switch_driver
xdriver2 vdd 0 vlow clk code_on swp2 swn2 vdd switch_driver
xdriver3 vdd 0 vlow clk code_on swp3 swn3 vdd switch_driver
xdriver4 vdd 0 vlow clk code_on swp4 swn4 vdd switch_driver
xdriver5 vdd 0 vlow clk code_on swp5 swn5 vdd switch_driver
xdriver6 vdd 0 vlow clk code_on swp6 swn6 vdd switch_driver
xdriver7 vdd 0 vlow clk code_on swp7 swn7 vdd switch_driver
xdriver8 vdd 0 vlow clk code_on swp8 swn8 vdd switch_driver
xdriver9 vdd 0 vlow clk code_on swp9 swn9 vdd switch_driver
xdriver10 vdd 0 vlow clk code_on swp10 swn10 vdd switch_driver
xdriver11 vdd 0 vlow clk code_on swp11 swn11 vdd switch_driver
xdriver12 vdd 0 vlow clk code_on swp12 swn12 vdd switch_driver
xdriver13 vdd 0 vlow clk code_on swp13 swn13 vdd switch_driver
xdriver14 vdd 0 vlow clk code_on swp14 swn14 vdd switch_driver
xdriver15 vdd 0 vlow clk code_on swp15 swn15 vdd switch_driver
xdriver16 vdd 0 vlow clk code_on swp16 swn16 vdd switch_driver
xdriver17 vdd 0 vlow clk code_on swp17 swn17 vdd switch_driver
xdriver18 vdd 0 vlow clk code_on swp18 swn18 vdd switch_driver

* code 255 on every driver, clock at 10 MHz with 1 ns edges
* The clock starts low, so the latches are open at the operating point, and it keeps running so that
* the levels are read from latches that have held through their closed half-periods.
vcode code_source 0 {vdd}
rcode code_source code_on 1k
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50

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

* replica switches, one finger of segment 0 (16 units) and of segment 18 (1 unit), with terminals held at
* the nodes of the on switches
xreplica_switch_first replica_output_first replica_gate_first replica_segment_first replica_segment_first
+ sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreplica_switch_last replica_output_last replica_gate_last replica_segment_last replica_segment_last
+ sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
ereplica_output_first replica_output_first 0 outp 0 1
ereplica_gate_first replica_gate_first 0 swp0 0 1
ereplica_output_last replica_output_last 0 outp 0 1
ereplica_gate_last replica_gate_last 0 swp18 0 1

* inner nets of the extracted core, segment 0 (16 units) and segment 18 (1 unit)
* Extraction names an inner node only where it is unique, so the inner nodes of segment 0's units and of
* the reference units, 16 alike in each, are read from their replicas, which see the same bias and drain.
ereplica_first replica_drain_first 0 xcore.xarray_seg0 0 1
ereplica_last replica_drain_last 0 xcore.xarray_seg18 0 1
ereplica_segment_first replica_segment_first 0 xcore.xarray_seg0 0 1
ereplica_segment_last replica_segment_last 0 xcore.xarray_seg18 0 1
.save v(replica_mid_first) v(xcore.xarray_seg0) v(xcore.xarray_mid_18_0) v(xcore.xarray_seg18) v(replica_mid_reference)

.save v(vdd) v(vbp) v(vbc) v(outp) v(outn) v(iref) v(resistor_node) i(vload_p) i(vload_n)
.save v(vlow) v(swp0) v(swp18) v(swn0) v(xlow.target)
.save @m.xreplica_switch_first.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xreplica_switch_last.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xreplica_source_first.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xreplica_cascode_first.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xreplica_source_last.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xreplica_cascode_last.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xreplica_source_reference.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xreplica_cascode_reference.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* converter start along the resistor chain
.include start/converter.inc

.control
* trim to 255 uA at this corner
* The headroom is judged at full scale, so the code comes from the 1/R law and the code-17 current into
* the load (19.5 units at code 17, 23.75 at code 0, a quarter unit less a code). The code-17 current is read
* from a transient, since the drivers hold code 255 in their latches.
tran 10n 1u
meas tran untrimmed avg i(vload_p) from=0.5u to=1u
let untrimmed_ua = untrimmed * 1e6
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
let t_end = 3e-6

* Take a false operating point again from a power-up: the node sets are those of code 17, and after the
* trim the operating point can land on a res_xhigh_po false point (vres 5.65 V at ff_hot after a change of
* the start-up leg). From every node at 0 V with the supply at its level the leg starts the converter, and
* 30 us holds the start and vbp's settling.
let vres = v(resistor_node)[length(time) - 1]
if vres < 0.4 or vres > 0.6
  echo "dac_core_op: false operating point after the trim, taken again from a 30 us power-up"
  tran 10n 30u uic
  let t_end = 30e-6
end
let last = length(time) - 1
let t_early = t_end - 1e-6
let t_window = t_end - 0.5e-6

* check the resistor node
let vres = v(resistor_node)[last]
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
meas tran vbp_early find v(vbp) at=$&t_early
let vbp_late = v(vbp)[last]
meas tran iload_p avg i(vload_p) from=$&t_window to=$&t_end
meas tran iload_n avg i(vload_n) from=$&t_window to=$&t_end
meas tran vout_p avg v(outp) from=$&t_window to=$&t_end
meas tran iref_v avg v(iref) from=$&t_window to=$&t_end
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

* on switches, Vsd from nodes and Vdsat from the replicas
let vout_last = v(outp)[last]
let switch_first = segment_first_v - vout_last - abs(@m.xreplica_switch_first.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let switch_last = segment_last_v - vout_last - abs(@m.xreplica_switch_last.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let vlow_v = v(vlow)[last]
let gate_first_v = v(swp0)[last]
let gate_off_v = v(swn0)[last]
let target_v = v(xlow.target)[last]
print vlow_v gate_first_v gate_off_v target_v switch_first switch_last

* segment-node window, from outp's level plus the on switch's Vdsat and 0.05 V, to the unit cascode's
* source less its Vdsat and 0.02 V
let window_low_v = vout_last + abs(@m.xreplica_switch_last.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]) + 0.05
let window_high_v = unit_mid_first[last] - abs(@m.xreplica_cascode_first.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]) - 0.02
let window_centre_v = (window_low_v + window_high_v) / 2
print window_low_v window_high_v window_centre_v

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
let margin_switch_v = switch_first
if switch_last < margin_switch_v
  let margin_switch_v = switch_last
end
print margin_source_v margin_cascode_v margin_switch_v
quit
.endc
.end
