Mid-scale DNL of the core

.include core.inc
.include stimulus/dnl_mid.inc

* Each code holds for 250 ns. A 3 ns step ceiling gave the levels of a 1 ns one within 0.01 mV at tt, the
* 127-to-128 step within 0.0001 LSB, in half the time.
.tran 0.2n {last_time} 0 3n

* converter start along the resistor chain
.include start/converter.inc
.save v(outdiff) v(resistor_node)

.control
run
let vres = v(resistor_node)[length(v(resistor_node)) - 1]
echo "vres = $&vres"
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end
quit
.endc
