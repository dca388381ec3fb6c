* Converter start for xconverter at trim code 17, typed out by python3 -m nooktrim.converter_start
* Start from gmin stepping with every node of the resistor chain set near its point at the
* intended current, because res_xhigh_po's voltage coefficient overflows in a start far from it.
* Source stepping was tried and is worse: adaptive steps overflowed more often, and fixed steps
* failed into ngspice's transient operating point, which left the output copy unsettled.
.option noopiter
.nodeset v(xconverter.f1)=0.47436 v(xconverter.f10)=0.24359 v(xconverter.f11)=0.21795 v(xconverter.f12)=0.19231
+ v(xconverter.f13)=0.16667 v(xconverter.f14)=0.14103 v(xconverter.f15)=0.11538 v(xconverter.f2)=0.44872
+ v(xconverter.f3)=0.42308 v(xconverter.f4)=0.39744 v(xconverter.f5)=0.37179 v(xconverter.f6)=0.34615
+ v(xconverter.f7)=0.32051 v(xconverter.f8)=0.29487 v(xconverter.f9)=0.26923 v(xconverter.fixed10_a)=0.25859
+ v(xconverter.fixed10_b)=0.24794 v(xconverter.fixed11_a)=0.23294 v(xconverter.fixed11_b)=0.22230 v(xconverter.fixed12_a)=0.20730
+ v(xconverter.fixed12_b)=0.19666 v(xconverter.fixed13_a)=0.18166 v(xconverter.fixed13_b)=0.17102 v(xconverter.fixed14_a)=0.15602
+ v(xconverter.fixed14_b)=0.14538 v(xconverter.fixed15_a)=0.13038 v(xconverter.fixed15_b)=0.11973 v(xconverter.fixed16_a)=0.10474
+ v(xconverter.fixed16_b)=0.09409 v(xconverter.fixed1_a)=0.48935 v(xconverter.fixed1_b)=0.47871 v(xconverter.fixed2_a)=0.46371
+ v(xconverter.fixed2_b)=0.45307 v(xconverter.fixed3_a)=0.43807 v(xconverter.fixed3_b)=0.42743 v(xconverter.fixed4_a)=0.41243
+ v(xconverter.fixed4_b)=0.40179 v(xconverter.fixed5_a)=0.38679 v(xconverter.fixed5_b)=0.37614 v(xconverter.fixed6_a)=0.36115
+ v(xconverter.fixed6_b)=0.35050 v(xconverter.fixed7_a)=0.33551 v(xconverter.fixed7_b)=0.32486 v(xconverter.fixed8_a)=0.30987
+ v(xconverter.fixed8_b)=0.29922 v(xconverter.fixed9_a)=0.28423 v(xconverter.fixed9_b)=0.27358 v(xconverter.s3a)=0.06410
+ v(xconverter.s4a)=0.08974 v(xconverter.s4b)=0.08974 v(xconverter.s4c)=0.08974 v(xconverter.seg0a_a)=0.00000
+ v(xconverter.seg0a_b)=0.00000 v(xconverter.seg0b_a)=0.00000 v(xconverter.seg0b_b)=0.00000 v(xconverter.seg0c_a)=0.00000
+ v(xconverter.seg0c_b)=0.00000 v(xconverter.seg0d_a)=0.00000 v(xconverter.seg0d_b)=0.00000 v(xconverter.seg1a_a)=0.00750
+ v(xconverter.seg1a_b)=0.00218 v(xconverter.seg1b_a)=0.00750 v(xconverter.seg1b_b)=0.00218 v(xconverter.seg2_a)=0.02782
+ v(xconverter.seg2_b)=0.01717 v(xconverter.seg3a_a)=0.07910 v(xconverter.seg3a_b)=0.06845 v(xconverter.seg3b_a)=0.05346
+ v(xconverter.seg3b_b)=0.04281 v(xconverter.seg4a_a)=0.08974 v(xconverter.seg4a_b)=0.08974 v(xconverter.seg4b_a)=0.08974
+ v(xconverter.seg4b_b)=0.08974 v(xconverter.seg4c_a)=0.08974 v(xconverter.seg4c_b)=0.08974 v(xconverter.seg4d_a)=0.08974
+ v(xconverter.seg4d_b)=0.08974 v(xconverter.top0)=0.00000 v(xconverter.top1)=0.01282 v(xconverter.top2)=0.03846
+ v(xconverter.top3)=0.08974 v(xconverter.top4)=0.08974 v(resistor_node)=0.50000
