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

* converter from its own supply ammeter, resistor node tied to the OTA input
vconverter vdd vdd_converter dc 0
xdut vdd_converter 0 vref trim0 trim1 trim2 trim3 trim4 iout vdd resistor_node resistor_node vi_converter

* bias mirror as the load, its input held by an ammeter
* The drawn core is listed whole, so its bias mirror comes from the schematic.
.include ../cells/bias_mirror.spice
viout iout iin dc 0
xmirror vdd 0 iin vbp vbc bias_mirror

* Vdsat and the pass current come from replicas, since extraction renumbers the converter's devices. On a
* mismatch sample a replica's Vth differs from its device's by a few mV, small against the margins here.
.include replicas/vi_converter_op.inc

* Integrate with Gear, because trapezoidal ringing moves the ammeter current by several percent at ss_cold.
.option method=gear

.save v(resistor_node) v(xdut.gate) v(vref) v(iin) v(vdd) i(viout) i(vconverter)
.save v(xdut.pdrain) v(xdut.cdrain) v(xdut.upmid)
.save i(vreplica_pass) @m.xreplica_pass1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xreplica_passcasc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xreplica_copy1.msky130_fd_pr__pfet_01v8[vdsat] @m.xreplica_copycasc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xreplica_drivedown.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica_driveupcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
tran 20n 40u

* take every figure at the last point
let last = length(time) - 1
let vres = v(resistor_node)[last]
let gate_v = v(xdut.gate)[last]
let iin_v = v(iin)[last]
let vdd_v = v(vdd)[last]
let pdrain_v = v(xdut.pdrain)[last]
let cdrain_v = v(xdut.cdrain)[last]
let pass_a = i(vreplica_pass)[last]
let iout_a = i(viout)[last]
let vdsat_down_v = @m.xreplica_drivedown.msky130_fd_pr__nfet_01v8[vdsat][last]
let vdsat_up_v = @m.xreplica_driveupcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
let upmid_v = v(xdut.upmid)[last]
let vdsat_pass = abs(@m.xreplica_pass1.msky130_fd_pr__pfet_01v8[vdsat][last])
let vdsat_copy = abs(@m.xreplica_copy1.msky130_fd_pr__pfet_01v8[vdsat][last])
let vdsat_passcasc = abs(@m.xreplica_passcasc1.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let vdsat_copycasc = abs(@m.xreplica_copycasc1.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])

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
let r_kohm = vres / abs(pass_a) / 1000
echo "iout_ua = $&iout_ua"
echo "i_res_ua = $&i_res_ua"
echo "margin_low_v = $&margin_low_v"
echo "margin_high_v = $&margin_high_v"
echo "r_kohm = $&r_kohm"

* print the converter's supply current at its vdd port
let converter_ua = abs(i(vconverter)[last]) * 1e6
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
