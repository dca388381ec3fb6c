Full-scale settling at 10 MS/s

.include macro.inc
.include stimulus/settle.inc

.tran 0.05n {last_time} 0 0.1n
.save v(outp) v(outn) v(xdut.xconverter.vres)
.meas tran vres find v(xdut.xconverter.vres) at={last_time-1e-9}

.control
run
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end
wrdata settle_wave.txt v(outp,outn)
.endc
