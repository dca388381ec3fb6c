* Replicas of benches/vi_converter_op.sp, typed out by python3 -m nooktrim.replica from cells/vi_converter.spice
* replicas of xpass, xpasscasc, xcopy, xcopycasc, xdrivedown, xdriveupcasc at xdut, on copies of its nodes
ereplica_pdrain replica_pdrain 0 xdut.pdrain 0 1
ereplica_gate replica_gate 0 xdut.gate 0 1
ereplica_vdd replica_vdd 0 vdd_converter 0 1
ereplica_vres replica_vres 0 resistor_node 0 1
ereplica_vcasc replica_vcasc 0 xdut.vcasc 0 1
ereplica_cdrain replica_cdrain 0 xdut.cdrain 0 1
ereplica_iout replica_iout 0 iout 0 1
ereplica_nres replica_nres 0 xdut.nres 0 1
ereplica_foot replica_foot 0 xdut.foot 0 1
ereplica_pmirror replica_pmirror 0 xdut.pmirror 0 1
ereplica_upmid replica_upmid 0 xdut.upmid 0 1
vreplica_pass replica_pass_drain replica_pdrain 0
xreplica_pass1 replica_pass_drain replica_gate replica_vdd replica_vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplica_pass2 replica_pass_drain replica_gate replica_vdd replica_vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplica_pass3 replica_pass_drain replica_gate replica_vdd replica_vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplica_pass4 replica_pass_drain replica_gate replica_vdd replica_vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vreplica_passcasc replica_passcasc_drain replica_vres 0
xreplica_passcasc1 replica_passcasc_drain replica_vcasc replica_pdrain replica_pdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_passcasc2 replica_passcasc_drain replica_vcasc replica_pdrain replica_pdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_passcasc3 replica_passcasc_drain replica_vcasc replica_pdrain replica_pdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_passcasc4 replica_passcasc_drain replica_vcasc replica_pdrain replica_pdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vreplica_copy replica_copy_drain replica_cdrain 0
xreplica_copy1 replica_copy_drain replica_gate replica_vdd replica_vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplica_copy2 replica_copy_drain replica_gate replica_vdd replica_vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplica_copy3 replica_copy_drain replica_gate replica_vdd replica_vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplica_copy4 replica_copy_drain replica_gate replica_vdd replica_vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vreplica_copycasc replica_copycasc_drain replica_iout 0
xreplica_copycasc1 replica_copycasc_drain replica_vcasc replica_cdrain replica_cdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_copycasc2 replica_copycasc_drain replica_vcasc replica_cdrain replica_cdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_copycasc3 replica_copycasc_drain replica_vcasc replica_cdrain replica_cdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_copycasc4 replica_copycasc_drain replica_vcasc replica_cdrain replica_cdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_drivedown replica_gate replica_nres replica_foot 0 sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreplica_driveupcasc replica_gate replica_pmirror replica_upmid replica_vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
