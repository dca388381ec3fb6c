* Bias clamp

.subckt bias_clamp vdd vbp vbc en
* vbp hold, pulls the gates of 271 unit sources (about 100 pF) to vdd in a few us
* Long, so that its leakage into vbp with en high stays far below the 16 uA reference.
xclampbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbc hold, the cascode gates
xclampbc vbc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
