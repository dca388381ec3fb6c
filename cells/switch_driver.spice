* Switch driver

.subckt switch_driver vdd vss vlow clk d swp swn en
* enable inverter, long devices for little leakage, since en is static
xenablen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenablep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock inverter, minimum size as it drives four latch gates
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* input gate, open while clk is low, minimum size for a light load on the decoder
xpassn d clkb held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassp d clk held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* storage inverter, minimum size with the pfet doubled for a centred threshold
* The pfet is hvt, since a standard one leaked 150 nA at ff and 125 C while held is high, 2.9 uA over the
* 19 drivers in power-down.
xinvn heldb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp heldb held vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* feedback inverter, long so that the input gate overrides it at once
xfbn fb heldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfbp fb heldb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* feedback gate, closed while clk is high, minimum size
xkeepn fb clk held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepp fb clkb held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* swp stage, NOR of held and swn, held high while en is low
* The pull-downs return to vlow, so an on switch's gate rests at the reference's low level and the switch
* stays saturated. Their bodies stay on vss.
* pull-downs wide for a fast fall into the switch gate
xswpna swp held swpfoot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswpnb swp swn swpfoot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable footer, twice the pull-down's width so that the fall slows little
xswpnen swpfoot en vlow vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* upper pull-up, 0.84 um to keep the stack's rise near 1 ns
xswppa swpm held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* enable pull-up beside it, so that swp rises with held still high
xswppen swpm en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lower pull-up, narrow so swp starts to rise only once swn is near vss
xswppb swp swn swpm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* swn stage, NOR of heldb and swp, sized as the swp stage, held low while en is low
xswnna swn heldb vlow vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnnb swn swp vlow vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable pull-down to vss, not vlow: with swp high it also takes vlow to vss through xswnnb, so the low
* level rests at a known voltage while the reference is off
xswnnen swn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* enable header, twice the upper pull-up's width so that the rise slows little, hvt as it is off through
* power-down
xswnpen swntop enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26
xswnpa swnm heldb swntop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xswnpb swn swp swnm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
