* V-to-I converter power-up at code 17

* supply, 0 to vdd in 10 us from t = 0
vsupply vdd 0 pwl(0 0 10u {vdd})

* reference, 0.5 V through 10 kOhm from t = 0
* The reference is present before the supply, because it comes from outside the macro.
vreference refsrc 0 dc 0.5
rreference refsrc vref 10k

* trim code 17, pins through 1 kOhm from the ramping supply
rtrim0 vdd trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 vdd trim4 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 iout vi_converter

* bias mirror input, nfet_01v8 diode W=4 L=2
viout iout load dc 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(xdut.vres) i(viout)
.save @m.xdut.xkick.msky130_fd_pr__nfet_01v8[id]

.control
tran 10n 60u
meas tran vres find v(xdut.vres) at=60u
meas tran final_a avg i(viout) from=58u to=60u
meas tran leg_a find @m.xdut.xkick.msky130_fd_pr__nfet_01v8[id] at=60u

let final_ua = abs(final_a) * 1e6
let leg_na = abs(leg_a) * 1e9

* A resistor node off its range at the end means no start, so the run's whole length is printed.
if vres < 0.4 or vres > 0.6
  echo "startup: the resistor node ends at $&vres V, so the converter did not start"
  let t_start_us = 60
else
  let band = abs(abs(i(viout)) - abs(final_a)) - 0.01 * abs(final_a)
  meas tran entry_s when band=0 cross=last
  let t_start_us = entry_s * 1e6
end

echo "vres = $&vres"
echo "t_start_us = $&t_start_us"
echo "final_ua = $&final_ua"
echo "leg_na = $&leg_na"
quit
.endc
.end
