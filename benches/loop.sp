* V-to-I converter loop gain at trim codes 0 and 31

vsupply vdd 0 dc {vdd}

* references, 0.5 V with an AC drive through 10 kOhm
vreference0 refsrc0 0 dc 0.5 ac 1
rreference0 refsrc0 vref0 10k
vreference31 refsrc31 0 dc 0.5 ac 1
rreference31 refsrc31 vref31 10k

* code 0 and code 31 as two converters, pins through 1 kOhm
rlow0 0 low 1k
rhigh31 vdd high 1k
xdut0 vdd 0 vref0 low low low low low iout0 vi_converter
xdut31 vdd 0 vref31 high high high high high iout31 vi_converter

* bias mirror inputs, nfet_01v8 diode W=4 L=2
xload0 iout0 iout0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload31 iout31 iout31 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(xdut0.vres) v(xdut31.vres) v(vref0) v(vref31) v(xdut0.gate) v(xdut31.gate)

.control
op
let vres = v(xdut0.vres)
let vres_31 = v(xdut31.vres)
echo "vres = $&vres"
echo "vres_31 = $&vres_31"
if vres < 0.4 or vres > 0.6 or vres_31 < 0.4 or vres_31 > 0.6
  echo "Error: resistor node out of range"
end

* report the OTA output window at both codes
let margin_low_0_v = v(xdut0.gate) - abs(@m.xdut0.xloadout.msky130_fd_pr__nfet_01v8[vdsat])
let margin_low_31_v = v(xdut31.gate) - abs(@m.xdut31.xloadout.msky130_fd_pr__nfet_01v8[vdsat])
let margin_high_0_v = v(vref0) + abs(@m.xdut0.xinref.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(xdut0.gate)
let margin_high_31_v = v(vref31) + abs(@m.xdut31.xinref.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(xdut31.gate)
echo "margin_low_0_v = $&margin_low_0_v"
echo "margin_low_31_v = $&margin_low_31_v"
echo "margin_high_0_v = $&margin_high_0_v"
echo "margin_high_31_v = $&margin_high_31_v"
let window_margin_v = min(min(margin_low_0_v, margin_low_31_v), min(margin_high_0_v, margin_high_31_v))
echo "window_margin_v = $&window_margin_v"

* report trim switches, on at code 31 and off at code 0
let unit_ohm = v(xdut0.vres) / (23.75 * abs(@m.xdut0.xpass.msky130_fd_pr__pfet_01v8[id]))
let ron0 = @m.xdut31.xswitch0.msky130_fd_pr__nfet_01v8[vds] / @m.xdut31.xswitch0.msky130_fd_pr__nfet_01v8[id] / (unit_ohm / 4)
let ron1 = @m.xdut31.xswitch1.msky130_fd_pr__nfet_01v8[vds] / @m.xdut31.xswitch1.msky130_fd_pr__nfet_01v8[id] / (unit_ohm / 2)
let ron2 = @m.xdut31.xswitch2.msky130_fd_pr__nfet_01v8[vds] / @m.xdut31.xswitch2.msky130_fd_pr__nfet_01v8[id] / unit_ohm
let ron3 = @m.xdut31.xswitch3.msky130_fd_pr__nfet_01v8[vds] / @m.xdut31.xswitch3.msky130_fd_pr__nfet_01v8[id] / (unit_ohm * 2)
let ron4 = @m.xdut31.xswitch4.msky130_fd_pr__nfet_01v8[vds] / @m.xdut31.xswitch4.msky130_fd_pr__nfet_01v8[id] / (unit_ohm * 4)
let switch_ron_pct = 100 * max(max(max(ron0, ron1), max(ron2, ron3)), ron4)
let leak0 = abs(@m.xdut0.xswitch0.msky130_fd_pr__nfet_01v8[id])
let leak1 = abs(@m.xdut0.xswitch1.msky130_fd_pr__nfet_01v8[id])
let leak2 = abs(@m.xdut0.xswitch2.msky130_fd_pr__nfet_01v8[id])
let leak3 = abs(@m.xdut0.xswitch3.msky130_fd_pr__nfet_01v8[id])
let leak4 = abs(@m.xdut0.xswitch4.msky130_fd_pr__nfet_01v8[id])
let switch_leak_na = 1e9 * max(max(max(leak0, leak1), max(leak2, leak3)), leak4)
let unit_kohm = unit_ohm / 1000
echo "unit_kohm = $&unit_kohm"
echo "switch_ron_pct = $&switch_ron_pct"
echo "switch_leak_na = $&switch_leak_na"

ac dec 50 100 1g

* form the loop gain A = H / (1 - H) for each code
let h0 = v(xdut0.vres) / v(vref0)
let h31 = v(xdut31.vres) / v(vref31)
let gain0 = mag(h0 / (1 - h0))
let gain31 = mag(h31 / (1 - h31))
let phase0 = 180 / pi * cph(h0 / (1 - h0))
let phase31 = 180 / pi * cph(h31 / (1 - h31))

meas ac ugf0_hz when gain0=1 fall=1
meas ac ugf31_hz when gain31=1 fall=1
meas ac phase0_deg find phase0 at=ugf0_hz
meas ac phase31_deg find phase31 at=ugf31_hz
meas ac dc_gain0 find gain0 at=100
meas ac dc_gain31 find gain31 at=100

let phase_margin_0_deg = 180 + phase0_deg
let phase_margin_31_deg = 180 + phase31_deg
let phase_margin_deg = min(phase_margin_0_deg, phase_margin_31_deg)
let ugf_mhz = max(ugf0_hz, ugf31_hz) / 1e6
let loop_gain_0_db = 20 * log10(dc_gain0)
let loop_gain_31_db = 20 * log10(dc_gain31)
echo "phase_margin_0_deg = $&phase_margin_0_deg"
echo "phase_margin_31_deg = $&phase_margin_31_deg"
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_0_db = $&loop_gain_0_db"
echo "loop_gain_31_db = $&loop_gain_31_db"
quit
.endc
.end
