Whole macro at 10 MS/s

.include macro.inc
.include stimulus/whole.inc

* A 1 ns step ceiling gave the code errors of a 0.5 ns one within 0.0003 LSB at tt in 27% less time, and a
* 2 ns one those of 1 ns within 0.0001 LSB and the supply current within 0.05 uA, in a third less time.
.tran 0.2n {last_time} 0 2n

* converter start along the resistor chain
.include start/macro.inc

.save v(outdiff) v(xdut.vres) i(vsupply)

* supply current over the code sequence
.meas tran idd_avg avg i(vsupply) from={first_edge} to={last_time}
.meas tran idd_ua param='-idd_avg*1e6'

.control
run
let vres = v(xdut.vres)[length(v(xdut.vres)) - 1]
echo "vres = $&vres"
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end
quit
.endc
