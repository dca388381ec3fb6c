Mid-scale DNL of the whole macro

.include macro.inc
.include stimulus/dnl_mid.inc

.tran 0.2n {last_time} 0 0.5n
.save v(outp) v(outn) v(xdut.xconverter.vres) i(vsupply)
.meas tran vres find v(xdut.xconverter.vres) at={last_time-1e-9}

.control
run
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end
.endc
