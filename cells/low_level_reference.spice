* Switch low-level reference

.subckt low_level_reference vdd vss vref vbp vbc vlow
* target feed, two array units into the replica's source
* Every current of the cell comes from vbp and vbc, so it stops when vbp is held at vdd.
xfeed_source_0 feed_mid_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xfeed_cascode_0 target vbc feed_mid_0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfeed_source_1 feed_mid_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xfeed_cascode_1 target vbc feed_mid_1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* replica switch, one array switch finger with its n-well on its source, at the finger's one unit
xreplica replica_drain vlow target target sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* replica drain, an lvt diode that holds it near the full-scale output as a segment's drain is held
xdrain replica_drain replica_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* target divider, res_high_po sections of 265, 265, 275 and 275 um, tap at 0.509
* The loop holds the tap at vref, so every segment node sits at 0.98 V, the middle of its window at 1.6 V
* and 125 C: outp's highest level plus the switch's Vdsat and margin below, the unit cascode's room above.
* Its 1080 um take about 1 uA, which leaves one unit for the replica.
xdivider_top target divider_upper vss sky130_fd_pr__res_high_po w=0.35 l=265
xdivider_upper divider_upper tap vss sky130_fd_pr__res_high_po w=0.35 l=265
xdivider_middle tap divider_mid vss sky130_fd_pr__res_high_po w=0.35 l=275
xdivider_bottom divider_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=275

* error amplifier tail, one array unit source alone, as a cascode finds no room above the pair at 1.6 V
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6

* input pair, lvt with its n-well on the tail, 16 um2 each for about 3 mV of offset
xintap load_diode tap tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinref error vref tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS mirror load, long for a high gain at the error node
xloaddiode load_diode load_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadout error load_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt, sinks the drivers' charge with its gate free to swing up to vdd
* It is twice as wide on twice the current as before the switches were scaled, so that the loop takes back
* one changeover's bump before the next: at 4 um, 7 mV of a 19 mV bump was left 350 ns later at ff_hot.
xshunt vlow error vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* low-level pull-up, four array units that bias the shunt
xpull_source_0 pull_mid_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpull_cascode_0 vlow vbc pull_mid_0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpull_source_1 pull_mid_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpull_cascode_1 vlow vbc pull_mid_1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpull_source_2 pull_mid_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpull_cascode_2 vlow vbc pull_mid_2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpull_source_3 pull_mid_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpull_cascode_3 vlow vbc pull_mid_3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Miller capacitor across the shunt, 2.5 pF so the loop crosses below the output pole
xmiller error vlow sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* decoupling, 8 x 2.4 pF, since six let the gate charge of a full-scale changeover of the 255 switch
* fingers, with the extracted core's gate wiring, lift vlow by 27.5 mV at ff_hot
xdecouple_0 vlow vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple_1 vlow vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple_2 vlow vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple_3 vlow vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple_4 vlow vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple_5 vlow vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple_6 vlow vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xdecouple_7 vlow vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends
