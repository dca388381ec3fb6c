Switch driver: latch delay, gate crossing and supply current

* supplies, driver apart from the segment current
vdrv vdd 0 {vdd}
vss vss 0 0
varray varray 0 {vdd}

* switch low level at its slow-hot value, from a source so that its current gives the drivers' charge
vlow_source vlow 0 0.3

* clock, 10 MHz with 1 ns edges, falling at 100 ns and every 100 ns after
vclk clksrc 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clksrc clk 50

* decoder bit, moving 0.5 ns after each rising edge
vd dsrc 0 pwl(0 0 50.5n 0 51n {vdd} 150.5n {vdd} 151n 0 250.5n 0 251n {vdd}
+ 350.5n {vdd} 351n 0 450.5n 0 451n {vdd} 550.5n {vdd} 551n 0)
rd dsrc d 1k

* driver under test
xdut vdd vss vlow clk d swp swn vdd switch_driver

* segment at 16 uA on its lvt switch pair, drains held at the slow-hot full-scale output
iseg varray seg 16u
cseg seg 0 40f
xswitchp outp swp seg seg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitchn outn swn seg seg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
voutp outp 0 0.6
voutn outn 0 0.6

* both gates above the switch turn-off level, vdd - 0.4 V
bboth bothoff 0 v = u(min(v(swp), v(swn)) - ({vdd} - 0.4))

.save v(clk) v(swp) v(swn) v(seg) v(bothoff) vdrv#branch vlow_source#branch
.tran 50p 700n

* delay from the falling clock edge to the gate crossing, d set then cleared
.meas tran tclk_set when v(clk)={vdd/2} td=295n fall=1
.meas tran tx_set when v(swp)=v(swn) td=295n cross=1
.meas tran tclk_clear when v(clk)={vdd/2} td=395n fall=1
.meas tran tx_clear when v(swp)=v(swn) td=395n cross=1
.meas tran t_delay_ns param='max(tx_set - tclk_set, tx_clear - tclk_clear) * 1e9'

* crossing level
.meas tran vx_set find v(swp) when v(swp)=v(swn) td=295n cross=1
.meas tran vx_clear find v(swp) when v(swp)=v(swn) td=395n cross=1
.meas tran v_cross param='max(vx_set, vx_clear)'

* settled levels, d latched at 0 for 295 ns and at 1 for 395 ns
.meas tran swp_off find v(swp) at=295n
.meas tran swn_on find v(swn) at=295n
.meas tran swp_on find v(swp) at=395n
.meas tran swn_off find v(swn) at=395n
.meas tran swing_v param='min(swp_off - swp_on, swn_off - swn_on)'
.meas tran level_errors param='(swp_off < 0.9 * vdd) + (swn_on > 0.35) + (swp_on > 0.35) + (swn_off < 0.9 * vdd)'

* coupling kicks beyond vdd and the low level
.meas tran swp_peak max v(swp) from=250n to=650n
.meas tran swp_dip min v(swp) from=250n to=650n
.meas tran kick_mv param='max(swp_peak - vdd, 0.3 - swp_dip) * 1e3'

* overlap of both switches off
.meas tran both_off integ v(bothoff) from=250n to=650n
.meas tran both_off_ns param='both_off * 1e9'

* segment node lift while the pair changes over
.meas tran seg_rest find v(seg) at=295n
.meas tran seg_peak max v(seg) from=250n to=650n
.meas tran seg_rise_mv param='(seg_peak - seg_rest) * 1e3'

* hold while clk is high, with d moved at 251 ns
.meas tran hold_low min v(swp) from=252n to=298n
.meas tran hold_droop_mv param='(swp_off - hold_low) * 1e3'

* driver supply current over four periods
.meas tran idrv avg i(vdrv) from=250n to=650n
.meas tran idd_ua param='-idrv * 1e6'

* charge into the low level for each changeover of the pair, four in the window
.meas tran ilow avg i(vlow_source) from=250n to=650n
.meas tran low_charge_fc param='ilow * 400n / 4 * 1e15'

.end
