Whole macro at 10 MS/s

.include macro.inc
.include stimulus/whole.inc

.tran 0.2n {last_time} 0 0.5n

* converter start along the resistor chain
.include start/macro.inc

.save v(outdiff) v(xdut.xconverter.vres) i(vsupply)

* supply current over the code sequence
.meas tran idd_avg avg i(vsupply) from={first_edge} to={last_time}
.meas tran idd_ua param='-idd_avg*1e6'

.control
run
let vres = v(xdut.xconverter.vres)[length(v(xdut.xconverter.vres)) - 1]
echo "vres = $&vres"
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end
quit
.endc
