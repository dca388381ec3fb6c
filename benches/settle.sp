Full-scale settling at 10 MS/s

.include macro.inc
.include stimulus/settle.inc

.tran 0.1n {last_time} 0 0.2n

* converter start along the resistor chain
.include start/macro.inc

.save v(outdiff) v(xdut.xconverter.vres) v(xdut.vlow)

.control
run
let vres = v(xdut.xconverter.vres)[length(v(xdut.xconverter.vres)) - 1]
echo "vres = $&vres"
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end
wrdata settle_wave.txt v(outdiff)
wrdata settle_vlow.txt v(xdut.vlow)
quit
.endc
