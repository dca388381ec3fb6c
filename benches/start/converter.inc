* Converter start for xconverter at trim code 17, typed out by python3 -m nooktrim.converter_start
* Start from gmin stepping with every node of the resistor chain set near its point at the
* intended current, because res_xhigh_po's voltage coefficient overflows in a start far from it.
* Source stepping was tried and is worse: adaptive steps overflowed more often, and fixed steps
* failed into ngspice's transient operating point, which left the output copy unsettled.
.option noopiter
.nodeset v(xconverter.f1)=0.47436 v(xconverter.f10)=0.24359 v(xconverter.f11)=0.21795 v(xconverter.f12)=0.19231
+ v(xconverter.f13)=0.16667 v(xconverter.f14)=0.14103 v(xconverter.f15)=0.11538 v(xconverter.f2)=0.44872
+ v(xconverter.f3)=0.42308 v(xconverter.f4)=0.39744 v(xconverter.f5)=0.37179 v(xconverter.f6)=0.34615
+ v(xconverter.f7)=0.32051 v(xconverter.f8)=0.29487 v(xconverter.f9)=0.26923 v(xconverter.s3a)=0.06410
+ v(xconverter.s4a)=0.08974 v(xconverter.s4b)=0.08974 v(xconverter.s4c)=0.08974 v(xconverter.top0)=0.00000
+ v(xconverter.top1)=0.01282 v(xconverter.top2)=0.03846 v(xconverter.top3)=0.08974 v(xconverter.top4)=0.08974
+ v(xconverter.vres)=0.50000 v(xconverter.xfixed1.a)=0.48935 v(xconverter.xfixed1.b)=0.47871 v(xconverter.xfixed10.a)=0.25859
+ v(xconverter.xfixed10.b)=0.24794 v(xconverter.xfixed11.a)=0.23294 v(xconverter.xfixed11.b)=0.22230 v(xconverter.xfixed12.a)=0.20730
+ v(xconverter.xfixed12.b)=0.19666 v(xconverter.xfixed13.a)=0.18166 v(xconverter.xfixed13.b)=0.17102 v(xconverter.xfixed14.a)=0.15602
+ v(xconverter.xfixed14.b)=0.14538 v(xconverter.xfixed15.a)=0.13038 v(xconverter.xfixed15.b)=0.11973 v(xconverter.xfixed16.a)=0.10474
+ v(xconverter.xfixed16.b)=0.09409 v(xconverter.xfixed2.a)=0.46371 v(xconverter.xfixed2.b)=0.45307 v(xconverter.xfixed3.a)=0.43807
+ v(xconverter.xfixed3.b)=0.42743 v(xconverter.xfixed4.a)=0.41243 v(xconverter.xfixed4.b)=0.40179 v(xconverter.xfixed5.a)=0.38679
+ v(xconverter.xfixed5.b)=0.37614 v(xconverter.xfixed6.a)=0.36115 v(xconverter.xfixed6.b)=0.35050 v(xconverter.xfixed7.a)=0.33551
+ v(xconverter.xfixed7.b)=0.32486 v(xconverter.xfixed8.a)=0.30987 v(xconverter.xfixed8.b)=0.29922 v(xconverter.xfixed9.a)=0.28423
+ v(xconverter.xfixed9.b)=0.27358 v(xconverter.xseg0a.a)=0.00000 v(xconverter.xseg0a.b)=0.00000 v(xconverter.xseg0b.a)=0.00000
+ v(xconverter.xseg0b.b)=0.00000 v(xconverter.xseg0c.a)=0.00000 v(xconverter.xseg0c.b)=0.00000 v(xconverter.xseg0d.a)=0.00000
+ v(xconverter.xseg0d.b)=0.00000 v(xconverter.xseg1a.a)=0.00750 v(xconverter.xseg1a.b)=0.00218 v(xconverter.xseg1b.a)=0.00750
+ v(xconverter.xseg1b.b)=0.00218 v(xconverter.xseg2.a)=0.02782 v(xconverter.xseg2.b)=0.01717 v(xconverter.xseg3a.a)=0.07910
+ v(xconverter.xseg3a.b)=0.06845 v(xconverter.xseg3b.a)=0.05346 v(xconverter.xseg3b.b)=0.04281 v(xconverter.xseg4a.a)=0.08974
+ v(xconverter.xseg4a.b)=0.08974 v(xconverter.xseg4b.a)=0.08974 v(xconverter.xseg4b.b)=0.08974 v(xconverter.xseg4c.a)=0.08974
+ v(xconverter.xseg4c.b)=0.08974 v(xconverter.xseg4d.a)=0.08974 v(xconverter.xseg4d.b)=0.08974
