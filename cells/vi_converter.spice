* V-to-I converter

.subckt vi_converter vdd vss vref trim0 trim1 trim2 trim3 trim4 iout en vres fb
* enable inverter, long devices for little leakage, since en is static
xenablen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenablep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair, lvt with n-well on vdd, 64 um2 each for 1.3% 3-sigma offset, wide for weak inversion
* vres drives the side that mirrors straight to the pull-down, so the PMOS pass stage closes a negative loop.
* That side's gate is the port fb, which the level above ties to vres.
* Each side is drawn as four W 4 quarters, the two sides as a common-centroid quad with a dummy at each row end.
xinres1 nres fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinres2 nres fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinres3 nres fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinres4 nres fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinref1 nref vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinref2 nref vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinref3 nref vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinref4 nref vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputdummy1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputdummy2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputdummy3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinputdummy4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS diode loads, two units a side against one unit in each copy, so the output carries half the input current
xloadres1 nres nres foot vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadres2 nres nres foot vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadref1 refmid nref foot vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadref2 refmid nref foot vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dummies at the ends of the drawn row of the six W 6 L 8 devices
xloaddummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloaddummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascode at the turn cascode's current density, so the loads and the turn see equal drains
* Drawn as two W 6 halves, one above each nref load.
xloadrefcasc1 nref nref refmid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadrefcasc2 nref nref refmid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* power-down footer under the mirror's sources, off while en is low
* It opens every path from the held pass gate through the OTA to vss, whatever the pair and tail do. Wide and
* short: its drop of under a millivolt moved the OTA window's low margin by 0.4 mV.
xfooter foot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* turn of the vref side up to the PMOS mirror
* Every device on the way up sits under an lvt cascode with its gate on its mirror node, the diode side too, so
* the copies' drains follow the diodes' as the tail current moves. Without them the tail, which follows the pass
* gate, closed a positive loop through the mirrors and the loop bench read the feedback as positive.
xturn turnmid nref foot vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xturncasc pmirror nref turnmid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PMOS mirror, W/L 4 for a low Vsg, which lifts pmirror and with it the ceiling
xmirrordiode mirrormid pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirrorcasc pmirror pmirror mirrormid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage on the pass gate
* Its floor is the pull-down's Vdsat and its ceiling the pull-up cascode's source less its Vdsat, so the input
* pair no longer limits the gate. The pull-down is uncascoded: its finite output resistance holds the output's
* common mode to nres, and its low floor leaves room for a power-down footer.
xdrivedown gate nres foot vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdriveup upmid pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdriveupcasc gate pmirror upmid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, long lvt device on the pass gate, 1.0 to 1.3 uA
* An lvt device at the pass device's Vsg runs at 0.5 to 0.7 V of overdrive, in triode at ss and 1.6 V, with a quarter of
* a pass copy's gm/Id. That keeps the tail's common-mode loop around the output weak under mismatch. A cascode
* between vdd and the tail finds no headroom above 0.5 V plus Vsg.
xtail tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down hold of the pass gate at vdd, which stops the pass device, both copies, the tail and the sense
* copy, and with it the cascode bias; long for little leakage into the gate while en is high
xgatehold gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device, W/L 20 keeps the gate near 0.3 V at ss, 1.6 V, -40 C with res low at code 31
* Drawn as four W 20 fingers interleaved with the copy's, since the pass-to-copy ratio sets the reference current.
xpass1 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpass2 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpass3 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpass4 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pass cascode, gate on vcasc like the copy's, so pass and copy see equal Vsd
* four W 5 fingers, each above a pass finger in its own n-well on pdrain
xpasscasc1 vres vcasc pdrain pdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpasscasc2 vres vcasc pdrain pdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpasscasc3 vres vcasc pdrain pdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpasscasc4 vres vcasc pdrain pdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output copy and its cascode, matched to the pass pair and drawn the same way
xcopy1 cdrain gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy2 cdrain gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy3 cdrain gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy4 cdrain gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopycasc1 iout vcasc cdrain cdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcopycasc2 iout vcasc cdrain cdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcopycasc3 iout vcasc cdrain cdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcopycasc4 iout vcasc cdrain cdrain sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode bias, referred to vdd
* The copy's drain sits the top device's Vth less the lvt diode's Vsg under vdd. Both fall together with
* temperature and process, so the copy clears the 0.84 to 0.92 V mirror input at every corner.
* top device, wide so that its overdrive adds little to the step
xcasctop cascmid vcasc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode at the cascodes' current density for 0.55 uA
xcascdiode vcasc vcasc cascmid cascmid sky130_fd_pr__pfet_01v8_lvt w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
* sink, the sense diode's width at twice its length for half its current
xcascsink vcasc sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation, 4 x 1.5 pF MIM from the pass gate to vdd
xcomp1 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcomp2 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcomp3 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcomp4 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* start-up sense, 1/20 copy of the pass current
xsense sense gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsensediode sense sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release, 4x the sense current against the pull-up
xrelease kick sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* weak pull-up, 0.15 to 0.43 uA over corners, opened while en is low
xpullup1 pullmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpullup2 kick vss pullmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* leg hold, keeps kick low while en is low, so that the leg does not fight the gate hold
xkickhold kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up leg on the pass gate, off once kick is low
* Long and weak: at a wake-up the supply is already up, and a W 1 L 1 leg pulled the gate so far past its
* point that the converter overshot to four times its current and outp to two and a half. At L 6 outp rises
* without overshoot at every crossing run, and the start at ss, 1.6 V, 125 C keeps 5 us of the 20.
xkick gate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Resistor chain of 29 composite units, 1605 Ohm each at 27 C
* Mix from scripts/composite_mix.py for least box drift with the kit's coefficients, among sections
* that the kit's generator draws clean (res_xhigh_po fails Magic's P+ poly.1a below l 0.6):
* 2 x res_high_po w=1.41 l=1.75 (921 Ohm body, 442 Ohm TC-free heads) in series with
* res_xhigh_po w=5.73 l=0.60 (191 Ohm body, 53 Ohm heads). Kit box drift 25 ppm/C
* (35 ppm/C at res high). ngspice drops the res_xhigh_po body TC, so it simulates
* near +283 ppm/C.
* The sections are written flat, with each unit's inner nodes named UNIT_a and UNIT_b as the layout labels
* them, so that the chain's node sets name the same nodes in the schematic and in the extraction.

* fixed part, 16 units from vres
xfixed1_high1 vres fixed1_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed1_high2 fixed1_a fixed1_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed1_xhigh fixed1_b f1 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed2_high1 f1 fixed2_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed2_high2 fixed2_a fixed2_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed2_xhigh fixed2_b f2 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed3_high1 f2 fixed3_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed3_high2 fixed3_a fixed3_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed3_xhigh fixed3_b f3 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed4_high1 f3 fixed4_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed4_high2 fixed4_a fixed4_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed4_xhigh fixed4_b f4 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed5_high1 f4 fixed5_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed5_high2 fixed5_a fixed5_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed5_xhigh fixed5_b f5 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed6_high1 f5 fixed6_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed6_high2 fixed6_a fixed6_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed6_xhigh fixed6_b f6 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed7_high1 f6 fixed7_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed7_high2 fixed7_a fixed7_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed7_xhigh fixed7_b f7 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed8_high1 f7 fixed8_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed8_high2 fixed8_a fixed8_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed8_xhigh fixed8_b f8 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed9_high1 f8 fixed9_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed9_high2 fixed9_a fixed9_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed9_xhigh fixed9_b f9 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed10_high1 f9 fixed10_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed10_high2 fixed10_a fixed10_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed10_xhigh fixed10_b f10 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed11_high1 f10 fixed11_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed11_high2 fixed11_a fixed11_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed11_xhigh fixed11_b f11 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed12_high1 f11 fixed12_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed12_high2 fixed12_a fixed12_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed12_xhigh fixed12_b f12 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed13_high1 f12 fixed13_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed13_high2 fixed13_a fixed13_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed13_xhigh fixed13_b f13 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed14_high1 f13 fixed14_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed14_high2 fixed14_a fixed14_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed14_xhigh fixed14_b f14 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed15_high1 f14 fixed15_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed15_high2 fixed15_a fixed15_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed15_xhigh fixed15_b f15 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xfixed16_high1 f15 fixed16_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed16_high2 fixed16_a fixed16_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xfixed16_xhigh fixed16_b top4 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60

* segment 4, 4 units in series
xseg4a_high1 top4 seg4a_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg4a_high2 seg4a_a seg4a_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg4a_xhigh seg4a_b s4a vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xseg4b_high1 s4a seg4b_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg4b_high2 seg4b_a seg4b_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg4b_xhigh seg4b_b s4b vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xseg4c_high1 s4b seg4c_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg4c_high2 seg4c_a seg4c_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg4c_xhigh seg4c_b s4c vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xseg4d_high1 s4c seg4d_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg4d_high2 seg4d_a seg4d_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg4d_xhigh seg4d_b top3 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60

* segment 3, 2 units in series
xseg3a_high1 top3 seg3a_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg3a_high2 seg3a_a seg3a_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg3a_xhigh seg3a_b s3a vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xseg3b_high1 s3a seg3b_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg3b_high2 seg3b_a seg3b_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg3b_xhigh seg3b_b top2 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60

* segment 2, 1 unit
xseg2_high1 top2 seg2_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg2_high2 seg2_a seg2_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg2_xhigh seg2_b top1 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60

* segment 1, 2 units in parallel
xseg1a_high1 top1 seg1a_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg1a_high2 seg1a_a seg1a_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg1a_xhigh seg1a_b top0 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xseg1b_high1 top1 seg1b_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg1b_high2 seg1b_a seg1b_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg1b_xhigh seg1b_b top0 vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60

* segment 0, 4 units in parallel, next to vss where its switch has the most gate drive
xseg0a_high1 top0 seg0a_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg0a_high2 seg0a_a seg0a_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg0a_xhigh seg0a_b vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xseg0b_high1 top0 seg0b_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg0b_high2 seg0b_a seg0b_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg0b_xhigh seg0b_b vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xseg0c_high1 top0 seg0c_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg0c_high2 seg0c_a seg0c_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg0c_xhigh seg0c_b vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xseg0d_high1 top0 seg0d_a vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg0d_high2 seg0d_a seg0d_b vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xseg0d_xhigh seg0d_b vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60

* trim switches, on-resistance under 1% of each segment
xswitch4 top4 trim4 top3 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch3 top3 trim3 top2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xswitch2 top2 trim2 top1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xswitch1 top1 trim1 top0 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xswitch0 top0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58

* dummy sections at both ends of every row of the two resistor arrays, so that the end units etch like the
* inner ones; every terminal on vss
xdummyhigh1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyhigh2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyhigh3 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyhigh4 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyhigh5 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyhigh6 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=1.75
xdummyxhigh1 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xdummyxhigh2 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xdummyxhigh3 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xdummyxhigh4 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xdummyxhigh5 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
xdummyxhigh6 vss vss vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.60
.ends vi_converter
