* V-to-I converter operating point at code 17

* supply, 2 us ramp
vsupply vdd 0 pwl(0 0 2u {vdd})

* reference, 0.5 V through 10 kOhm
vreference refsrc 0 dc 0.5
rreference refsrc vref 10k

* trim code 17, pins through 1 kOhm
rtrim0 vdd trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 vdd trim4 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 iout vdd vi_converter

* bias mirror as the load, its input held by an ammeter
* The drawn core is listed whole, so its bias mirror comes from the schematic.
.include ../cells/bias_mirror.spice
viout iout iin dc 0
xmirror vdd 0 iin vbp vbc bias_mirror

* Integrate with Gear, because trapezoidal ringing moves the ammeter current by several percent at ss_cold.
.option method=gear

.save v(xdut.vres) v(xdut.gate) v(vref) v(iin) v(vdd) i(viout)
.save v(xdut.pdrain) v(xdut.cdrain) v(xdut.vcasc) v(xdut.cascmid) v(xdut.upmid)
.save @m.xdut.xpass.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcopy.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xsense.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcasctop.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpullup1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xkick.msky130_fd_pr__nfet_01v8[id] @m.xdut.xturn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdriveup.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xdrivedown.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xdriveupcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xpass.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcopy.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xpasscasc.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcopycasc.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
tran 20n 40u

* take every figure at the last point
let last = length(time) - 1
let vres = v(xdut.vres)[last]
let gate_v = v(xdut.gate)[last]
let iin_v = v(iin)[last]
let vdd_v = v(vdd)[last]
let pdrain_v = v(xdut.pdrain)[last]
let cdrain_v = v(xdut.cdrain)[last]
let pass_a = @m.xdut.xpass.msky130_fd_pr__pfet_01v8[id][last]
let iout_a = i(viout)[last]
let leg_a = @m.xdut.xkick.msky130_fd_pr__nfet_01v8[id][last]
let vdsat_down_v = @m.xdut.xdrivedown.msky130_fd_pr__nfet_01v8[vdsat][last]
let vdsat_up_v = @m.xdut.xdriveupcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
let upmid_v = v(xdut.upmid)[last]
let vdsat_pass = abs(@m.xdut.xpass.msky130_fd_pr__pfet_01v8[vdsat][last])
let vdsat_copy = abs(@m.xdut.xcopy.msky130_fd_pr__pfet_01v8[vdsat][last])
let vdsat_passcasc = abs(@m.xdut.xpasscasc.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let vdsat_copycasc = abs(@m.xdut.xcopycasc.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])

* check the resistor node before any figure is trusted
echo "vres = $&vres"
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end

* print currents and the OTA window
let iout_ua = abs(iout_a) * 1e6
let i_res_ua = abs(pass_a) * 1e6
let margin_low_v = gate_v - abs(vdsat_down_v)
let margin_high_v = upmid_v - abs(vdsat_up_v) - gate_v
let leg_na = abs(leg_a) * 1e9
let r_kohm = vres / abs(pass_a) / 1000
echo "iout_ua = $&iout_ua"
echo "i_res_ua = $&i_res_ua"
echo "margin_low_v = $&margin_low_v"
echo "margin_high_v = $&margin_high_v"
echo "leg_na = $&leg_na"
echo "r_kohm = $&r_kohm"

* print the converter's supply current, its budgeted branches and the bias branches
let copy_a = @m.xdut.xcopy.msky130_fd_pr__pfet_01v8[id][last]
let tail_a = @m.xdut.xtail.msky130_fd_pr__pfet_01v8_lvt[id][last]
let turn_a = @m.xdut.xturn.msky130_fd_pr__nfet_01v8[id][last]
let drive_a = @m.xdut.xdriveup.msky130_fd_pr__pfet_01v8[id][last]
let sense_a = @m.xdut.xsense.msky130_fd_pr__pfet_01v8[id][last]
let casc_a = @m.xdut.xcasctop.msky130_fd_pr__pfet_01v8[id][last]
let pullup_a = @m.xdut.xpullup1.msky130_fd_pr__pfet_01v8[id][last]
let budget_ua = 1e6 * (abs(pass_a) + abs(copy_a) + abs(tail_a) + abs(turn_a) + abs(drive_a))
let converter_ua = budget_ua + 1e6 * (abs(sense_a) + abs(casc_a) + abs(pullup_a))
echo "budget_ua = $&budget_ua"
echo "converter_ua = $&converter_ua"

* print Vsd less Vdsat along the reference path, Vsd from the nodes
let pass_margin_v = vdd_v - pdrain_v - vdsat_pass
let passcasc_margin_v = pdrain_v - vres - vdsat_passcasc
let copy_margin_v = vdd_v - cdrain_v - vdsat_copy
let copycasc_margin_v = cdrain_v - iin_v - vdsat_copycasc
let copy_headroom_v = min(copy_margin_v, copycasc_margin_v)
echo "iin_v = $&iin_v"
echo "pass_margin_v = $&pass_margin_v"
echo "passcasc_margin_v = $&passcasc_margin_v"
echo "copy_margin_v = $&copy_margin_v"
echo "copycasc_margin_v = $&copycasc_margin_v"
echo "copy_headroom_v = $&copy_headroom_v"
quit
.endc
.end
