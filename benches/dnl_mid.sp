Mid-scale DNL of the core

.include core.inc
.include stimulus/dnl_mid.inc

.tran 0.2n {last_time} 0 1n

* converter start along the resistor chain
.include start/converter.inc
.save v(outdiff) v(xconverter.vres)

.control
run
let vres = v(xconverter.vres)[length(v(xconverter.vres)) - 1]
echo "vres = $&vres"
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end
quit
.endc
