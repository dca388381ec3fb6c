Wake-up from power-down at code 255

.include power_down.inc

* en low through the supply ramp and high at 12 us, the first case; low at 33 us and high again at 38 us,
* the second, with the supply long settled
ven en_source 0 pwl(0 0 12u 0 12.001u {vdd} 33u {vdd} 33.001u 0 38u 0 38.001u {vdd})

.save v(en) i(voutp) i(viref) v(xdut.vres)

.control
tran 10n 59u 0 100n

* final levels at the end of each case, and the level held before en fell
meas tran first_a avg i(voutp) from=32u to=33u
meas tran second_a avg i(voutp) from=58u to=59u
meas tran first_iref_a avg i(viref) from=32u to=33u
meas tran second_iref_a avg i(viref) from=58u to=59u
meas tran vres_first find v(xdut.vres) at=33u
meas tran vres_second find v(xdut.vres) at=59u

* en rising edges at half its high level
let half = 0.5 * v(en)[length(v(en)) - 1]
meas tran rise_first when v(en)=$&half rise=1
meas tran rise_second when v(en)=$&half rise=2

* Each case runs 21 us after en rises. A current still outside its 1% band at the end of a case is
* printed at the whole 21 us, so it fails the row.
let window = 21e-6
let band_outp = abs(abs(i(voutp)) - abs(first_a)) - 0.01 * abs(first_a)
meas tran entry_first_outp when band_outp=0 cross=last from=12u to=33u
meas tran end_first_outp find band_outp at=32.9u
let band_iref = abs(abs(i(viref)) - abs(first_iref_a)) - 0.01 * abs(first_iref_a)
meas tran entry_first_iref when band_iref=0 cross=last from=12u to=33u
meas tran end_first_iref find band_iref at=32.9u
let band_outp_second = abs(abs(i(voutp)) - abs(second_a)) - 0.01 * abs(second_a)
meas tran entry_second_outp when band_outp_second=0 cross=last from=38u to=59u
meas tran end_second_outp find band_outp_second at=58.9u
let band_iref_second = abs(abs(i(viref)) - abs(second_iref_a)) - 0.01 * abs(second_iref_a)
meas tran entry_second_iref when band_iref_second=0 cross=last from=38u to=59u
meas tran end_second_iref find band_iref_second at=58.9u

let t_first_us = (entry_first_outp - rise_first) * 1e6
let t_second_us = (entry_second_outp - rise_second) * 1e6
let t_first_converter_us = (entry_first_iref - rise_first) * 1e6
let t_second_converter_us = (entry_second_iref - rise_second) * 1e6
if end_first_outp > 0
  let t_first_us = window * 1e6
end
if end_second_outp > 0
  let t_second_us = window * 1e6
end
if end_first_iref > 0
  let t_first_converter_us = window * 1e6
end
if end_second_iref > 0
  let t_second_converter_us = window * 1e6
end
let t_wake_us = max(t_first_us, t_second_us)
let t_converter_us = max(t_first_converter_us, t_second_converter_us)

* outp after the second wake against the level held before en fell
let wake_error_pct = abs(abs(second_a) / abs(first_a) - 1) * 100
let outp_ua = abs(second_a) * 1e6
let converter_ua = abs(second_iref_a) * 1e6
let en_first_us = rise_first * 1e6
let en_second_us = rise_second * 1e6

if vres_first < 0.4 or vres_first > 0.6 or vres_second < 0.4 or vres_second > 0.6
  echo "Error: resistor node at $&vres_first and $&vres_second V at the ends of the two cases"
end

echo "vres = $&vres_second"
echo "t_first_us = $&t_first_us"
echo "t_second_us = $&t_second_us"
echo "t_wake_us = $&t_wake_us"
echo "t_first_converter_us = $&t_first_converter_us"
echo "t_second_converter_us = $&t_second_converter_us"
echo "t_converter_us = $&t_converter_us"
echo "outp_ua = $&outp_ua"
echo "converter_ua = $&converter_ua"
echo "en_first_us = $&en_first_us"
echo "en_second_us = $&en_second_us"
echo "wake_error_pct = $&wake_error_pct"

* write en and both currents for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(en) i(voutp) i(viref)
quit
.endc
.end
