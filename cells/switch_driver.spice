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
* stays saturated. Their bodies stay on vss, so with vlow at up to 0.85 V they have little gate drive.
* data pull-down, lvt for its drive above vlow
* A standard device fell in 0.80 ns into half of today's 16-unit gate at ff, 1.6 V and 125 C; this one
* falls in 0.67 ns into the whole 2.35 um2 there.
* Its gate falls to 0 V, below vlow, when it is off.
xswpna swp held swpfoot vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross pull-down, standard as its gate rests at vlow while swp is high
xswpnb swp swn swpfoot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable footer, four times the pull-down's width, as vlow takes its gate drive too
* It stays standard, since at code 255 it holds the whole supply through power-down.
xswpnen swpfoot en vlow vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* upper pull-up, 1.26 um for a rise near 0.5 ns into a 16-unit gate
xswppa swpm held vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* enable pull-up beside it, so that swp rises with held still high
xswppen swpm en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lower pull-up, half the upper's width so swp starts to rise only once swn is near vlow
xswppb swp swn swpm vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84

* swn stage, NOR of heldb and swp, sized as the swp stage, held low while en is low
* data pull-down, lvt as in the swp stage
xswnna swn heldb vlow vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross pull-down, standard as in the swp stage
xswnnb swn swp vlow vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable pull-down to vss, not vlow: with swp high it also takes vlow to vss through xswnnb, so the low
* level rests at a known voltage while the reference is off
xswnnen swn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* enable header, twice the upper pull-up's width so that the rise slows little, hvt as it is off through
* power-down
xswnpen swntop enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* upper and lower pull-ups, as in the swp stage
xswnpa swnm heldb swntop vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xswnpb swn swp swnm vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
.ends
