* Replicas of benches/power_down.sp, typed out by python3 -m nooktrim.replica from cells/vi_converter.spice
* replicas of xfooter at xdut.xconverter, on copies of its nodes
ereplica_foot replica_foot 0 xdut.xconverter.foot 0 1
ereplica_en replica_en 0 en 0 1
xreplica_footer replica_foot replica_en 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
