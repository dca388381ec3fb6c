* vi_converter in the form of Magic's extraction, typed out by python3 scripts/extracted_case.py from cells/vi_converter.spice
.subckt vi_converter vdd vss vref trim0 trim1 trim2 trim3 trim4 iout en vres fb
X0 seg0c_b vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X1 iout vcasc cdrain cdrain sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
X4 pmirror nref turnmid vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1
X5 cdrain gate vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X6 iout vcasc cdrain cdrain sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X7 fixed12_b f12 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X8 fixed8_a fixed8_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X9 seg1a_a seg1a_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X10 top4 trim4 top3 vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=7.5 l=0.15
X11 nres fb tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X12 refmid nref foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X13 seg4d_b top3 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X14 fixed4_a fixed4_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X15 fixed7_b f7 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X16 nref vref tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X17 seg0a_b vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X18 nres fb tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X19 f2 fixed3_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X20 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
X21 enb en vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X22 tail gate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X23 fixed3_b f3 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X24 enb en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X25 seg4b_b s4b vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X26 vcasc vcasc cascmid cascmid sky130_fd_pr__pfet_01v8_lvt ad=0.22 pd=2.08 as=0.22 ps=2.08 w=0.75 l=1
X27 seg3a_b s3a vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X28 fixed5_a fixed5_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X29 s4b seg4c_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X30 gate en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X31 seg0b_a seg0b_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X32 fixed9_b f9 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X33 vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X34 vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X35 f1 fixed2_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X36 seg0d_a seg0d_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X37 f10 fixed11_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X38 top2 seg2_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X39 seg4d_a seg4d_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X40 fixed8_b f8 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X41 f5 fixed6_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X42 cdrain gate vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X43 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X44 seg2_a seg2_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X45 top3 trim4 top4 vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=7.5 l=0.15
X46 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
X47 cascmid vcasc vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X48 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
X49 fixed7_a fixed7_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X50 vres fixed1_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X51 nres fb tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X52 f14 fixed15_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X53 vcasc sense vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X54 s4c seg4d_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X55 fixed14_a fixed14_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X56 fixed1_a fixed1_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X57 fixed4_b f4 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X58 f9 fixed10_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X59 nref vref tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X60 mirrormid pmirror vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X61 nres nres foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X62 seg3b_a seg3b_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X63 seg1b_b top0 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X64 kick enb vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X65 top0 trim0 vss vss sky130_fd_pr__nfet_01v8 ad=69.6 pd=480.58 as=69.6 ps=480.58 w=240 l=0.15
X66 nref nref refmid vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1
X67 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X68 pullmid enb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=20
X69 seg4c_b s4c vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X70 top2 trim2 top1 vss sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.58 as=17.4 ps=120.58 w=60 l=0.15
X71 seg4b_a seg4b_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X72 top4 seg4a_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X73 top0 seg0b_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X74 f15 fixed16_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X75 kick vss pullmid vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=20
X76 vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X77 cdrain gate vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X78 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
X79 nref vref tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X80 f7 fixed8_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X81 fixed11_a fixed11_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X82 iout vcasc cdrain cdrain sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X83 top1 trim1 top0 vss sky130_fd_pr__nfet_01v8 ad=34.8 pd=240.58 as=34.8 ps=240.58 w=120 l=0.15
X84 top1 seg1a_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X85 f4 fixed5_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X86 f11 fixed12_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X87 fixed2_b f2 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X88 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X89 fixed6_a fixed6_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X90 kick sense vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X91 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
X92 top3 seg3a_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X93 fixed1_b f1 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X94 refmid nref foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X95 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X96 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
X97 upmid pmirror vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4
X98 f12 fixed13_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X99 f6 fixed7_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X100 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
X101 seg0a_a seg0a_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X102 top0 seg0d_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X103 fixed10_a fixed10_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X104 seg3a_a seg3a_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X105 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
X106 fixed6_b f6 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X107 f3 fixed4_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X108 seg0c_a seg0c_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X109 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X110 nres nres foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X111 cdrain gate vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X112 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X113 turnmid nref foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X114 f13 fixed14_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X115 fixed2_a fixed2_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X116 fixed16_b top4 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X117 top0 seg0c_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X118 iout vcasc cdrain cdrain sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X119 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X120 fixed15_a fixed15_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X121 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
X122 seg4a_a seg4a_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X123 s4a seg4b_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X124 fixed13_a fixed13_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X125 sense gate vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X126 vres vcasc pdrain pdrain sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X127 pmirror pmirror mirrormid vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X128 fixed14_b f14 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X129 vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X130 foot en vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X131 vres vcasc pdrain pdrain sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X132 vres vcasc pdrain pdrain sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X133 gate pmirror upmid vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X134 fixed5_b f5 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X135 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X136 seg2_b top1 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X137 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X138 top0 seg0a_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X139 top1 seg1b_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X140 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X141 nref nref refmid vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1
X142 fixed13_b f13 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X143 fixed12_a fixed12_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X144 s3a seg3b_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X145 fixed9_a fixed9_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X146 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X147 seg3b_b top2 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X148 top3 trim3 top2 vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=0.15
X149 vres vcasc pdrain pdrain sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X150 fixed11_b f11 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X151 nref vref tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X152 fixed15_b f15 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X153 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
X154 vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X155 gate vdd sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
X156 seg0b_b vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X157 gate nres foot vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8
X158 seg1b_a seg1b_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X159 vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X160 sense sense vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X161 f8 fixed9_a vss sky130_fd_pr__res_high_po_1p41 l=1.75
X162 seg0d_b vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X163 gate kick vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=6
X164 fixed10_b f10 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X165 nres fb tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X166 seg4c_a seg4c_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X167 vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X168 seg4a_b s4a vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
X169 fixed3_a fixed3_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X170 fixed16_a fixed16_b vss sky130_fd_pr__res_high_po_1p41 l=1.75
X171 seg1a_b top0 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6
Cw0 gate vdd 4.2117e-15
Cw1 vres vss 2.871e-15
Cw2 fb nres 3.12e-17
Cw3 f1 fixed1_b 1.05e-17
Cw4 top0 vss 8.826e-16
Cw5 fixed16_a vss 6.04e-17
.ends vi_converter
