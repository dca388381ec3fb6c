* vi_converter in the form of Magic's extraction, typed out by python3 scripts/extracted_case.py from cells/vi_converter.spice
.subckt vi_converter vdd vss vref trim0 trim1 trim2 trim3 trim4 iout en vres fb
X0 f15 fixed16_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X1 refmid nref foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X2 mirrormid pmirror vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X3 top3 trim3 top2 vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=0.15
X4 seg4d_a seg4d_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X5 nres nres foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X6 enb en vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X7 sense sense vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X8 top0 seg0b_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X9 seg4c_b s4c vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X10 fixed3_a fixed3_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X11 s3a seg3b_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X12 refmid nref foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X13 vcasc vcasc cascmid cascmid sky130_fd_pr__pfet_01v8_lvt ad=0.22 pd=2.08 as=0.22 ps=2.08 w=0.75 l=1
X14 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X15 seg3a_a seg3a_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X16 sense gate vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X17 fixed8_b f8 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X18 top3 seg3a_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X19 s4a seg4b_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X20 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
X21 f7 fixed8_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X22 enb en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X23 top1 seg1a_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X24 fixed2_a fixed2_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X25 seg4b_b s4b vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X26 seg2_a seg2_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X27 fixed7_b f7 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X28 seg3b_a seg3b_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X29 fixed2_b f2 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X30 top0 seg0c_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X31 vres vcasc pdrain pdrain sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X32 vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X33 top2 seg2_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X34 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
X35 seg1b_b top0 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X36 iout vcasc cdrain cdrain sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X37 top1 seg1b_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X38 seg4b_a seg4b_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X39 vres fixed1_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X40 fixed12_b f12 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X41 pullmid enb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=20
X42 f13 fixed14_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X43 top2 trim2 top1 vss sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.58 as=17.4 ps=120.58 w=60 l=0.15
X44 top4 trim4 top3 vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=7.5 l=0.15
X45 kick vss pullmid vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=20
X46 cdrain gate vdd vdd sky130_fd_pr__pfet_01v8 ad=23.2 pd=160.58 as=23.2 ps=160.58 w=80 l=4
X47 f9 fixed10_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X48 nref nref refmid vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=1
X49 foot en vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X50 fixed13_b f13 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X51 seg0a_b vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X52 f4 fixed5_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X53 f1 fixed2_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X54 fixed14_a fixed14_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X55 seg4a_a seg4a_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X56 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
X57 seg1b_a seg1b_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X58 fixed14_b f14 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X59 vcasc sense vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X60 fixed8_a fixed8_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X61 fixed1_b f1 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X62 kick enb vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X63 f12 fixed13_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X64 kick sense vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X65 upmid pmirror vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X66 seg3a_b s3a vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X67 seg3b_b top2 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X68 cascmid vcasc vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X69 fixed10_b f10 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X70 f3 fixed4_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X71 s4c seg4d_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X72 f5 fixed6_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X73 f6 fixed7_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X74 gate kick vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=6
X75 seg0b_a seg0b_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X76 fixed5_b f5 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X77 fixed7_a fixed7_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X78 pmirror nref turnmid vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1
X79 fixed15_a fixed15_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X80 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 ad=23.2 pd=160.58 as=23.2 ps=160.58 w=80 l=4
X81 gate nres foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X82 fixed1_a fixed1_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X83 f14 fixed15_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X84 gate pmirror upmid vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X85 fixed10_a fixed10_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X86 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X87 fixed15_b f15 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X88 fixed11_a fixed11_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X89 top0 seg0d_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X90 top1 trim1 top0 vss sky130_fd_pr__nfet_01v8 ad=34.8 pd=240.58 as=34.8 ps=240.58 w=120 l=0.15
X91 f11 fixed12_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X92 top0 trim0 vss vss sky130_fd_pr__nfet_01v8 ad=69.6 pd=480.58 as=69.6 ps=480.58 w=240 l=0.15
X93 seg0d_a seg0d_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X94 turnmid nref foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X95 fixed5_a fixed5_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X96 fixed4_b f4 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X97 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
X98 fixed9_a fixed9_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X99 seg0d_b vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X100 fixed6_b f6 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X101 fixed9_b f9 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X102 seg0c_a seg0c_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X103 seg1a_a seg1a_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X104 gate en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X105 fixed4_a fixed4_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X106 seg4d_b top3 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X107 nref vref tail vdd sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X108 fixed6_a fixed6_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X109 nres fb tail vdd sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X110 fixed3_b f3 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X111 seg2_b top1 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X112 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
X113 fixed16_a fixed16_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X114 seg4a_b s4a vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X115 fixed12_a fixed12_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X116 pmirror pmirror mirrormid vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X117 seg4c_a seg4c_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X118 top4 seg4a_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X119 seg0a_a seg0a_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X120 f10 fixed11_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X121 seg0c_b vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X122 fixed16_b top4 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X123 top3 trim4 top4 vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=7.5 l=0.15
X124 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
X125 f2 fixed3_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X126 fixed13_a fixed13_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X127 f8 fixed9_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X128 s4b seg4c_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X129 nres nres foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X130 seg0b_b vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X131 top0 seg0a_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X132 fixed11_b f11 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X133 seg1a_b top0 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X134 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
Cw0 gate vdd 4.2117e-15
Cw1 vres vss 2.871e-15
Cw2 fb nres 3.12e-17
Cw3 f1 fixed1_b 1.05e-17
Cw4 top0 vss 8.826e-16
Cw5 fixed16_a vss 6.04e-17
.ends vi_converter
