* Replicas of benches/startup.sp, typed out by python3 -m nooktrim.replica from cells/vi_converter.spice
* replicas of xkick at xdut, on copies of its nodes
ereplica_gate replica_gate 0 xdut.gate 0 1
ereplica_kick replica_kick 0 xdut.kick 0 1
xreplica_kick replica_gate replica_kick 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
