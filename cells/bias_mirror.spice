* Bias mirror

.subckt bias_mirror vdd vss iin vbp vbc
* level shift for the NMOS cascodes
* Its 0.23 V drop sets the feet of the input and the sinks equal, so the copy ignores vbp as the supply moves.
xshift iin gate vss sky130_fd_pr__res_high_po w=1 l=44

* input, long NMOS fingers of 4 uA for matching
xinput_0 foot_in gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xinput_1 foot_in gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xinput_2 foot_in gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xinput_3 foot_in gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6

* input cascode, wide for a low Vdsat
xinput_cascode_0 gate iin foot_in vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xinput_cascode_1 gate iin foot_in vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xinput_cascode_2 gate iin foot_in vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xinput_cascode_3 gate iin foot_in vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* reference sink, copies of the input fingers
xsink_0 foot_ref gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsink_1 foot_ref gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsink_2 foot_ref gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsink_3 foot_ref gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6

* reference sink cascode
xsink_cascode_0 vbp iin foot_ref vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsink_cascode_1 vbp iin foot_ref vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsink_cascode_2 vbp iin foot_ref vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsink_cascode_3 vbp iin foot_ref vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* cascode bias sink, one finger for 4 uA
xbias_sink foot_bias gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xbias_sink_cascode vbc iin foot_bias vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* reference units, the array's source and cascode
xref_source_0 ref_mid_0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_0 vbp vbc ref_mid_0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_1 ref_mid_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_1 vbp vbc ref_mid_1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_2 ref_mid_2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_2 vbp vbc ref_mid_2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_3 ref_mid_3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_3 vbp vbc ref_mid_3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_4 ref_mid_4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_4 vbp vbc ref_mid_4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_5 ref_mid_5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_5 vbp vbc ref_mid_5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_6 ref_mid_6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_6 vbp vbc ref_mid_6 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_7 ref_mid_7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_7 vbp vbc ref_mid_7 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_8 ref_mid_8 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_8 vbp vbc ref_mid_8 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_9 ref_mid_9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_9 vbp vbc ref_mid_9 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_10 ref_mid_10 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_10 vbp vbc ref_mid_10 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_11 ref_mid_11 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_11 vbp vbc ref_mid_11 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_12 ref_mid_12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_12 vbp vbc ref_mid_12 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_13 ref_mid_13 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_13 vbp vbc ref_mid_13 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_14 ref_mid_14 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_14 vbp vbc ref_mid_14 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xref_source_15 ref_mid_15 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xref_cascode_15 vbp vbc ref_mid_15 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* wide-swing top in triode, 2 x 2.4 um for 0.1 V over the unit Vdsat at every corner
xbias_top bias_mid vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wide-swing diode, four unit cascodes at 1 uA each
xbias_diode_0 vbc vbc bias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbias_diode_1 vbc vbc bias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbias_diode_2 vbc vbc bias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbias_diode_3 vbc vbc bias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends
