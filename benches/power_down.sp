Power-down current with code 255 held

.include power_down.inc

* The OTA load's current comes from a replica of the footer under it, since extraction renumbers the
* converter's devices. On a mismatch sample the replica's Vth differs from the footer's, which can move this
* subthreshold leakage by tens of percent, and no row judges it.
.include replicas/power_down.inc

* en high with the supply, low from 25 us
ven en_source 0 pwl(0 0 10u {vdd} 25u {vdd} 25.001u 0)

.save i(vsupply) i(vlogic) i(voutp) i(voutn) i(viref) v(xdut.vres)
.save @m.xreplica_footer.msky130_fd_pr__nfet_01v8[id]

.control
tran 10n 60u 0 100n

* active current with the clock stopped, and the converter's point before en falls
meas tran active_a avg i(vsupply) from=23u to=25u
meas tran active_logic_a avg i(vlogic) from=23u to=25u
meas tran vres find v(xdut.vres) at=25u
meas tran iref_a avg i(viref) from=23u to=25u
let active_ua = -(active_a + active_logic_a) * 1e6
let iref_ua = abs(iref_a) * 1e6

* power-down currents over the last 5 us, 30 us after en fell
meas tran analog_a avg i(vsupply) from=55u to=60u
meas tran logic_a avg i(vlogic) from=55u to=60u
meas tran outp_a avg i(voutp) from=55u to=60u
meas tran outn_a avg i(voutn) from=55u to=60u
meas tran ota_load_a avg @m.xreplica_footer.msky130_fd_pr__nfet_01v8[id] from=55u to=60u
let supply_ua = abs(analog_a + logic_a) * 1e6
let analog_ua = abs(analog_a) * 1e6
let logic_ua = abs(logic_a) * 1e6
let outp_na = abs(outp_a) * 1e9
let outn_na = abs(outn_a) * 1e9
let ota_load_na = abs(ota_load_a) * 1e9

* The converter must have run before en fell, or the power-down figures mean nothing.
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node at $&vres V before en fell, so the converter never ran"
end

echo "vres = $&vres"
echo "iref_ua = $&iref_ua"
echo "active_ua = $&active_ua"
echo "supply_ua = $&supply_ua"
echo "analog_ua = $&analog_ua"
echo "logic_ua = $&logic_ua"
echo "outp_na = $&outp_na"
echo "outn_na = $&outn_na"
echo "ota_load_na = $&ota_load_na"
quit
.endc
.end
