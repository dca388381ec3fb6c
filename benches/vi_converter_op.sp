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

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 iout vi_converter

* bias mirror input, nfet_01v8 diode W=4 L=2
viout iout load dc 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(xdut.vres) v(xdut.gate) v(vref) i(viout)
.save @m.xdut.xpass.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xkick.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xloadout.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xinref.msky130_fd_pr__pfet_01v8_lvt[vth]

.control
tran 20n 40u
meas tran vres find v(xdut.vres) at=39u
meas tran gate_v find v(xdut.gate) at=39u
meas tran iout_a find i(viout) at=39u
meas tran pass_a find @m.xdut.xpass.msky130_fd_pr__pfet_01v8[id] at=39u
meas tran leg_a find @m.xdut.xkick.msky130_fd_pr__nfet_01v8[id] at=39u
meas tran vdsat_v find @m.xdut.xloadout.msky130_fd_pr__nfet_01v8[vdsat] at=39u
meas tran vth_v find @m.xdut.xinref.msky130_fd_pr__pfet_01v8_lvt[vth] at=39u
meas tran vref_v find v(vref) at=39u

* check the resistor node before any figure is trusted
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end

let iout_ua = abs(iout_a) * 1e6
let i_res_ua = abs(pass_a) * 1e6
let margin_low_v = gate_v - abs(vdsat_v)
let margin_high_v = vref_v + abs(vth_v) - gate_v
let leg_na = abs(leg_a) * 1e9
let r_kohm = vres / abs(pass_a) / 1000
echo "iout_ua = $&iout_ua"
echo "i_res_ua = $&i_res_ua"
echo "margin_low_v = $&margin_low_v"
echo "margin_high_v = $&margin_high_v"
echo "leg_na = $&leg_na"
echo "r_kohm = $&r_kohm"
quit
.endc
.end
