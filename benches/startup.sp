* Converter and core power-up at trim code 17 and code 255

* Blocks around the converter as schematics, for the converter's own configuration; where a configuration
* lists a block, signoff's netlist of it comes first and ngspice ignores the copy here.
.include cells/dac_core.spice
.include cells/bias_clamp.spice
.include cells/output_load.spice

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

* code 255, switch gates through 1 kOhm from the ramping supply
rswp0 swp0 0 1k
rswp1 swp1 0 1k
rswp2 swp2 0 1k
rswp3 swp3 0 1k
rswp4 swp4 0 1k
rswp5 swp5 0 1k
rswp6 swp6 0 1k
rswp7 swp7 0 1k
rswp8 swp8 0 1k
rswp9 swp9 0 1k
rswp10 swp10 0 1k
rswp11 swp11 0 1k
rswp12 swp12 0 1k
rswp13 swp13 0 1k
rswp14 swp14 0 1k
rswp15 swp15 0 1k
rswp16 swp16 0 1k
rswp17 swp17 0 1k
rswp18 swp18 0 1k
rswn0 swn0 vdd 1k
rswn1 swn1 vdd 1k
rswn2 swn2 vdd 1k
rswn3 swn3 vdd 1k
rswn4 swn4 vdd 1k
rswn5 swn5 vdd 1k
rswn6 swn6 vdd 1k
rswn7 swn7 vdd 1k
rswn8 swn8 vdd 1k
rswn9 swn9 vdd 1k
rswn10 swn10 vdd 1k
rswn11 swn11 vdd 1k
rswn12 swn12 vdd 1k
rswn13 swn13 vdd 1k
rswn14 swn14 vdd 1k
rswn15 swn15 vdd 1k
rswn16 swn16 vdd 1k
rswn17 swn17 vdd 1k
rswn18 swn18 vdd 1k

* converter into the core through an ammeter
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 iref vdd resistor_node resistor_node vi_converter
viref iref iin dc 0
xcore vdd 0 iin
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ outp outn vbp vbc dac_core

* bias clamp, open with en high
xclamp vdd vbp vbc vdd bias_clamp

* outp into its load through an ammeter
voutp outp loadp dc 0
xload loadp outn 0 output_load

* The leg's current comes from a replica, since extraction renumbers the converter's devices. On a mismatch
* sample the replica's Vth differs from the leg's, which moved this leakage of some 30 fA by up to 26% on ten
* tt samples, far inside the 8 nA limit.
.include replicas/startup.inc

* Integrate with Gear, because trapezoidal ringing moves the ammeter currents by several percent at ss_cold.
.option method=gear

.save v(vdd) v(resistor_node) i(viref) i(voutp)
.save @m.xreplica_kick.msky130_fd_pr__nfet_01v8[id]

.control
* A 100 ns step ceiling, as in the wake deck, gave the 1% times of a 20 ns one within 0.07 us at tt and ss_cold
* and the final currents to six digits, in a quarter of the time.
tran 20n 60u 0 100n

* write the supply and both currents for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdd) i(viref) i(voutp)

meas tran vres find v(resistor_node) at=60u
meas tran final_a avg i(viref) from=58u to=60u
meas tran final_outp_a avg i(voutp) from=58u to=60u
meas tran leg_a find @m.xreplica_kick.msky130_fd_pr__nfet_01v8[id] at=60u

let final_ua = abs(final_a) * 1e6
let final_outp_ua = abs(final_outp_a) * 1e6
let leg_na = abs(leg_a) * 1e9

* A resistor node off its range at the end means no start, so the run's whole length is printed.
if vres < 0.4 or vres > 0.6
  echo "startup: the resistor node ends at $&vres V, so the converter did not start"
  let t_start_us = 60
  let t_outp_us = 60
else
  let band = abs(abs(i(viref)) - abs(final_a)) - 0.01 * abs(final_a)
  meas tran entry_s when band=0 cross=last
  let t_start_us = entry_s * 1e6
  let band_outp = abs(abs(i(voutp)) - abs(final_outp_a)) - 0.01 * abs(final_outp_a)
  meas tran entry_outp_s when band_outp=0 cross=last
  let t_outp_us = entry_outp_s * 1e6
end

echo "vres = $&vres"
echo "t_start_us = $&t_start_us"
echo "t_outp_us = $&t_outp_us"
echo "final_ua = $&final_ua"
echo "final_outp_ua = $&final_outp_ua"
echo "leg_na = $&leg_na"
quit
.endc
.end
