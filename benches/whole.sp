Whole macro at 10 MS/s

.include macro.inc
.include stimulus/whole.inc

.tran 0.2n {last_time} 0 0.5n
.save v(outp) v(outn) v(xdut.xconverter.vres) i(vsupply)

* supply current over the code sequence
.meas tran idd_avg avg i(vsupply) from={first_edge} to={last_time}
.meas tran idd_ua param='-idd_avg*1e6'

* resistor node
.meas tran vres find v(xdut.xconverter.vres) at={last_time-1e-9}

.control
run
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end
.endc
