Switch driver: latch delay, gate crossing, fall into the gate and charge into outp

.include ../cells/bias_mirror.spice

* supplies, each driver apart from the array and the reference
vdrive16 vdd16 0 {vdd}
vdrive1 vdd1 0 {vdd}
vanalog vdda 0 {vdd}

* core bias, the converter's 16 uA into the bias mirror
iref vdda iin 16u
xbias vdda 0 iin vbp vbc bias_mirror

* switch low level, reference 0.5 V through 10 kOhm
vreference reference 0 0.5
rreference reference vref 10k
xlow vdda 0 vref vbp vbc vlow low_level_reference

* each driver's low level through its own sense source
vlow16 vlow16 vlow 0
vlow1 vlow1 vlow 0

* clock, 10 MHz with 1 ns edges, falling at 100 ns and every 100 ns after
vclk clksrc 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clksrc clk 50

* decoder bit, moving 0.5 ns after each rising edge, through 1 kOhm to each driver
vd dsrc 0 pwl(0 0 50.5n 0 51n {vdd} 150.5n {vdd} 151n 0 250.5n 0 251n {vdd}
+ 350.5n {vdd} 351n 0 450.5n 0 451n {vdd} 550.5n {vdd} 551n 0)
rd16 dsrc d16 1k
rd1 dsrc d1 1k

* drivers under test, enabled
xdriver16 vdd16 0 vlow16 clk d16 swp16 swn16 vdd16 switch_driver
xdriver1 vdd1 0 vlow1 clk d1 swp1 swn1 vdd1 switch_driver

* array unit, source and cascode as drawn
.subckt array_unit vdd vbp vbc drain
xsource mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcascode drain vbc mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends

* 16-unit segment, 95 fF of extracted wiring on its node
xunit16_0 vdda vbp vbc seg16 array_unit
xunit16_1 vdda vbp vbc seg16 array_unit
xunit16_2 vdda vbp vbc seg16 array_unit
xunit16_3 vdda vbp vbc seg16 array_unit
xunit16_4 vdda vbp vbc seg16 array_unit
xunit16_5 vdda vbp vbc seg16 array_unit
xunit16_6 vdda vbp vbc seg16 array_unit
xunit16_7 vdda vbp vbc seg16 array_unit
xunit16_8 vdda vbp vbc seg16 array_unit
xunit16_9 vdda vbp vbc seg16 array_unit
xunit16_10 vdda vbp vbc seg16 array_unit
xunit16_11 vdda vbp vbc seg16 array_unit
xunit16_12 vdda vbp vbc seg16 array_unit
xunit16_13 vdda vbp vbc seg16 array_unit
xunit16_14 vdda vbp vbc seg16 array_unit
xunit16_15 vdda vbp vbc seg16 array_unit
cseg16 seg16 0 95f
xswitchp16_0 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_1 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_2 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_3 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_4 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_5 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_6 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_7 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_8 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_9 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_10 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_11 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_12 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_13 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_14 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchp16_15 pair_p16 swp16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_0 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_1 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_2 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_3 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_4 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_5 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_6 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_7 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_8 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_9 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_10 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_11 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_12 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_13 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_14 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn16_15 pair_n16 swn16 seg16 seg16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 1-unit segment, 31 fF of extracted wiring on its node
xunit1_0 vdda vbp vbc seg1 array_unit
cseg1 seg1 0 31f
xswitchp1 pair_p1 swp1 seg1 seg1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchn1 pair_n1 swn1 seg1 seg1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* each pair into its own output load through sense sources
* The rest of a full-scale code flows into outp from an ideal source, so the pair's drains sit at the
* full-scale output level, where the switches have the least room.
vpair_p16 pair_p16 outp16 0
vpair_n16 pair_n16 outn16 0
irest16 vdda outp16 239u
xload16 outp16 outn16 0 output_load
vpair_p1 pair_p1 outp1 0
vpair_n1 pair_n1 outn1 0
irest1 vdda outp1 254u
xload1 outp1 outn1 0 output_load

* both gates of a pair above the switch turn-off level, vdd - 0.4 V
bboth16 bothoff16 0 v = u(min(v(swp16), v(swn16)) - ({vdd} - 0.4))
bboth1 bothoff1 0 v = u(min(v(swp1), v(swn1)) - ({vdd} - 0.4))

* 90% and 10% points of the swing between vlow and vdd
bhigh level_high 0 v = v(vlow) + 0.9 * ({vdd} - v(vlow))
blow level_low 0 v = v(vlow) + 0.1 * ({vdd} - v(vlow))

.save v(clk) v(vlow) v(level_high) v(level_low) v(swp16) v(swn16) v(swp1) v(swn1) v(seg16) v(seg1)
.save v(outp16) v(outp1) v(bothoff16) v(bothoff1)
.save vdrive16#branch vdrive1#branch vlow16#branch vlow1#branch vpair_p16#branch vpair_p1#branch
.tran 20p 700n

* delay from the falling clock edge to the gate crossing, d set then cleared
.meas tran tclk_set when v(clk)={vdd/2} td=295n fall=1
.meas tran tclk_clear when v(clk)={vdd/2} td=395n fall=1
.meas tran tx16_set when v(swp16)=v(swn16) td=295n cross=1
.meas tran tx16_clear when v(swp16)=v(swn16) td=395n cross=1
.meas tran tx1_set when v(swp1)=v(swn1) td=295n cross=1
.meas tran tx1_clear when v(swp1)=v(swn1) td=395n cross=1
.meas tran t_delay_16_ns param='max(tx16_set - tclk_set, tx16_clear - tclk_clear) * 1e9'
.meas tran t_delay_1_ns param='max(tx1_set - tclk_set, tx1_clear - tclk_clear) * 1e9'
.meas tran t_delay_ns param='max(t_delay_16_ns, t_delay_1_ns)'
.meas tran skew_ns param='t_delay_16_ns - t_delay_1_ns'

* crossing level, and its height above the low level
.meas tran vx16_set find v(swp16) when v(swp16)=v(swn16) td=295n cross=1
.meas tran vx16_clear find v(swp16) when v(swp16)=v(swn16) td=395n cross=1
.meas tran vx1_set find v(swp1) when v(swp1)=v(swn1) td=295n cross=1
.meas tran vx1_clear find v(swp1) when v(swp1)=v(swn1) td=395n cross=1
.meas tran v_cross param='max(max(vx16_set, vx16_clear), max(vx1_set, vx1_clear))'
.meas tran vlow_v find v(vlow) at=295n
.meas tran cross_above_low_mv param='(v_cross - vlow_v) * 1e3'

* fall into the on gate, 90% to 10% of the swing
.meas tran tp16_high when v(swp16)=v(level_high) td=295n fall=1
.meas tran tp16_low when v(swp16)=v(level_low) td=295n fall=1
.meas tran tn16_high when v(swn16)=v(level_high) td=395n fall=1
.meas tran tn16_low when v(swn16)=v(level_low) td=395n fall=1
.meas tran tp1_high when v(swp1)=v(level_high) td=295n fall=1
.meas tran tp1_low when v(swp1)=v(level_low) td=295n fall=1
.meas tran tn1_high when v(swn1)=v(level_high) td=395n fall=1
.meas tran tn1_low when v(swn1)=v(level_low) td=395n fall=1
.meas tran t_fall_16_ns param='max(tp16_low - tp16_high, tn16_low - tn16_high) * 1e9'
.meas tran t_fall_1_ns param='max(tp1_low - tp1_high, tn1_low - tn1_high) * 1e9'

* rise of the off gate, 10% to 90% of the swing
.meas tran tn16_rise_low when v(swn16)=v(level_low) td=295n rise=1
.meas tran tn16_rise_high when v(swn16)=v(level_high) td=295n rise=1
.meas tran tp16_rise_low when v(swp16)=v(level_low) td=395n rise=1
.meas tran tp16_rise_high when v(swp16)=v(level_high) td=395n rise=1
.meas tran tn1_rise_low when v(swn1)=v(level_low) td=295n rise=1
.meas tran tn1_rise_high when v(swn1)=v(level_high) td=295n rise=1
.meas tran tp1_rise_low when v(swp1)=v(level_low) td=395n rise=1
.meas tran tp1_rise_high when v(swp1)=v(level_high) td=395n rise=1
.meas tran t_rise_16_ns param='max(tn16_rise_high - tn16_rise_low, tp16_rise_high - tp16_rise_low) * 1e9'
.meas tran t_rise_1_ns param='max(tn1_rise_high - tn1_rise_low, tp1_rise_high - tp1_rise_low) * 1e9'

* settled levels, d latched at 0 for 295 ns and at 1 for 395 ns
.meas tran vlow_clear find v(vlow) at=395n
.meas tran swp16_off find v(swp16) at=295n
.meas tran swn16_on find v(swn16) at=295n
.meas tran swp16_on find v(swp16) at=395n
.meas tran swn16_off find v(swn16) at=395n
.meas tran swp1_off find v(swp1) at=295n
.meas tran swn1_on find v(swn1) at=295n
.meas tran swp1_on find v(swp1) at=395n
.meas tran swn1_off find v(swn1) at=395n
.meas tran on_error_16_mv param='max(abs(swn16_on - vlow_v), abs(swp16_on - vlow_clear)) * 1e3'
.meas tran on_error_1_mv param='max(abs(swn1_on - vlow_v), abs(swp1_on - vlow_clear)) * 1e3'
.meas tran swing_v param='min(min(swp16_off - swp16_on, swn16_off - swn16_on), min(swp1_off - swp1_on, swn1_off - swn1_on))'
.meas tran level_errors param='(min(min(swp16_off, swn16_off), min(swp1_off, swn1_off)) < 0.9 * vdd) + (on_error_16_mv > 20) + (on_error_1_mv > 20)'

* coupling kicks beyond vdd and below the low level
.meas tran swp16_peak max v(swp16) from=250n to=650n
.meas tran swp16_dip min v(swp16) from=250n to=650n
.meas tran swp1_peak max v(swp1) from=250n to=650n
.meas tran swp1_dip min v(swp1) from=250n to=650n
.meas tran vlow_min min v(vlow) from=250n to=650n
.meas tran kick_mv param='max(max(swp16_peak, swp1_peak) - vdd, vlow_min - min(swp16_dip, swp1_dip)) * 1e3'

* overlap of both switches off
.meas tran both_off16 integ v(bothoff16) from=250n to=650n
.meas tran both_off1 integ v(bothoff1) from=250n to=650n
.meas tran both_off_ns param='max(both_off16, both_off1) * 1e9'

* segment node lift while the pair changes over, above the higher of its two settled levels
* The node settles some 40 mV higher with the pair on outp, whose drain sits at the full-scale level.
.meas tran seg16_outn find v(seg16) at=299n
.meas tran seg16_outp find v(seg16) at=399n
.meas tran seg16_peak max v(seg16) from=300n to=420n
.meas tran seg1_outn find v(seg1) at=299n
.meas tran seg1_outp find v(seg1) at=399n
.meas tran seg1_peak max v(seg1) from=300n to=420n
.meas tran seg_rise_mv param='max(seg16_peak - max(seg16_outn, seg16_outp), seg1_peak - max(seg1_outn, seg1_outp)) * 1e3'

* hold while clk is high, with d moved at 251 ns
.meas tran hold16_low min v(swp16) from=252n to=298n
.meas tran hold1_low min v(swp1) from=252n to=298n
.meas tran hold_droop_mv param='max(swp16_off - hold16_low, swp1_off - hold1_low) * 1e3'

* supply current of each driver over four periods
.meas tran idrive16 avg i(vdrive16) from=250n to=650n
.meas tran idrive1 avg i(vdrive1) from=250n to=650n
.meas tran idd_ua param='-idrive16 * 1e6'
.meas tran idd_1_ua param='-idrive1 * 1e6'

* charge into the low level for each changeover of a pair, four in the window
.meas tran ilow16 avg i(vlow16) from=250n to=650n
.meas tran ilow1 avg i(vlow1) from=250n to=650n
.meas tran low_charge_fc param='ilow16 * 400n / 4 * 1e15'
.meas tran low_charge_1_fc param='ilow1 * 400n / 4 * 1e15'

* charge into outp at each changeover
* The pair's current into outp less its settled value, integrated over the 100 ns sample period from the
* falling clock edge, in LSB: one unit (1 uA) held for one period, 100 fC. The turn-on is at 300 ns and
* the turn-off at 400 ns; the driver's delay counts in it.
.meas tran ion16_sum integ i(vpair_p16) from=300n to=400n
.meas tran ion16_end avg i(vpair_p16) from=390n to=399n
.meas tran ioff16_sum integ i(vpair_p16) from=400n to=500n
.meas tran ioff16_end avg i(vpair_p16) from=490n to=499n
.meas tran ion1_sum integ i(vpair_p1) from=300n to=400n
.meas tran ion1_end avg i(vpair_p1) from=390n to=399n
.meas tran ioff1_sum integ i(vpair_p1) from=400n to=500n
.meas tran ioff1_end avg i(vpair_p1) from=490n to=499n
.meas tran charge_on_16_lsb param='(ion16_sum - ion16_end * 100n) / (1u * 100n)'
.meas tran charge_off_16_lsb param='(ioff16_sum - ioff16_end * 100n) / (1u * 100n)'
.meas tran charge_on_1_lsb param='(ion1_sum - ion1_end * 100n) / (1u * 100n)'
.meas tran charge_off_1_lsb param='(ioff1_sum - ioff1_end * 100n) / (1u * 100n)'

.end
