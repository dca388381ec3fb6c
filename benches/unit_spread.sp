* One unit source of the core under mismatch

.include cells/dac_core.spice

* supply
vsupply vdd 0 {vdd}

* reference, 0.5 V through 10 kOhm
vreference refsrc 0 dc 0.5
rreference refsrc vref 10k

* trim code 17, pins through 1 kOhm
rtrim0 vdd trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 vdd trim4 1k

* segment 18, the one-unit segment, alone on outp and every other segment on outn
rswp0 swp0 vdd 1k
rswp1 swp1 vdd 1k
rswp2 swp2 vdd 1k
rswp3 swp3 vdd 1k
rswp4 swp4 vdd 1k
rswp5 swp5 vdd 1k
rswp6 swp6 vdd 1k
rswp7 swp7 vdd 1k
rswp8 swp8 vdd 1k
rswp9 swp9 vdd 1k
rswp10 swp10 vdd 1k
rswp11 swp11 vdd 1k
rswp12 swp12 vdd 1k
rswp13 swp13 vdd 1k
rswp14 swp14 vdd 1k
rswp15 swp15 vdd 1k
rswp16 swp16 vdd 1k
rswp17 swp17 vdd 1k
rswp18 swp18 0 1k
rswn0 swn0 0 1k
rswn1 swn1 0 1k
rswn2 swn2 0 1k
rswn3 swn3 0 1k
rswn4 swn4 0 1k
rswn5 swn5 0 1k
rswn6 swn6 0 1k
rswn7 swn7 0 1k
rswn8 swn8 0 1k
rswn9 swn9 0 1k
rswn10 swn10 0 1k
rswn11 swn11 0 1k
rswn12 swn12 0 1k
rswn13 swn13 0 1k
rswn14 swn14 0 1k
rswn15 swn15 0 1k
rswn16 swn16 0 1k
rswn17 swn17 0 1k
rswn18 swn18 vdd 1k

xconverter vdd 0 vref trim0 trim1 trim2 trim3 trim4 iref vdd resistor_node resistor_node vi_converter
xcore vdd 0 iref
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ outp outn vbp vbc dac_core

* bias clamp, open with en high
xclamp vdd vbp vbc vdd bias_clamp

* outp held at 0 V by an ammeter, outn into its load through another
voutp outp 0 dc 0
voutn outn loadn dc 0
xload outp loadn 0 output_load

* replica unit of the bench, on the core's vbp and vbc, for the unit's gm over Id
xreplica_source replica_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xreplica_cascode replica_drain vbc replica_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
vreplica replica_drain 0 dc 0

* converter start along the resistor chain
.include start/converter.inc

.option method=gear
.save v(resistor_node) v(vbp) i(voutp) i(voutn) i(vreplica)
.save @m.xreplica_source.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xreplica_source.msky130_fd_pr__pfet_01v8_lvt[id]

.control
op
let vres = v(resistor_node)
let unit_a = i(voutp)
let rest_a = i(voutn)
let gm = @m.xreplica_source.msky130_fd_pr__pfet_01v8_lvt[gm]
let id = @m.xreplica_source.msky130_fd_pr__pfet_01v8_lvt[id]

* Take a false operating point again from a power-up, since a resistor node above the supply is no state
* that the circuit reaches. Run 10 us, because the unit-source gates on vbp settle some 7 us after start.
if vres < 0.4 or vres > 0.6
  echo "unit_spread: false operating point, taken from a 10 us transient"
  tran 10n 10u uic
  meas tran vres_late find v(resistor_node) at=10u
  meas tran unit_late avg i(voutp) from=9.5u to=10u
  meas tran rest_late avg i(voutn) from=9.5u to=10u
  let last = length(time) - 1
  let vres = vres_late
  let unit_a = unit_late
  let rest_a = rest_late
  let gm = @m.xreplica_source.msky130_fd_pr__pfet_01v8_lvt[gm][last]
  let id = @m.xreplica_source.msky130_fd_pr__pfet_01v8_lvt[id][last]
end
echo "vres = $&vres"
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end

* unit against the mean of the other 254
let unit_ua = abs(unit_a) * 1e6
let rest_mean_ua = abs(rest_a) * 1e6 / 254
let unit_share = unit_ua / rest_mean_ua
echo "unit_ua = $&unit_ua"
echo "rest_mean_ua = $&rest_mean_ua"
echo "unit_share = $&unit_share"

* Pelgrom figure for one device from the kit's lvt coefficient, 10.89 mV um
let gm_over_id = abs(gm / id)
let pelgrom_sigma_pct = 100 * gm_over_id * 10.89e-3 / sqrt(5 * 10)
echo "gm_over_id = $&gm_over_id"
echo "pelgrom_sigma_pct = $&pelgrom_sigma_pct"
quit
.endc
.end
