Full-scale settling at 10 MS/s

.include macro.inc
.include stimulus/settle.inc

* A 0.3 ns step ceiling settled within 0.08 ns of a 0.1 ns one at ff_hot and ss_cold, with vlow's bump up to
* 0.9 mV higher, and a 0.5 ns ceiling within 0.11 ns of the 0.3 ns one at every corner at 27 and 125 C on the
* drawn converter, vlow's bump within 0.4 mV, in 40% less time.
.tran 0.1n {last_time} 0 0.5n

* converter start along the resistor chain
.include start/macro.inc

.save v(outdiff) v(xdut.vres) v(xdut.vlow)

.control
run
let vres = v(xdut.vres)[length(v(xdut.vres)) - 1]
echo "vres = $&vres"
if vres < 0.4 or vres > 0.6
  echo "Error: resistor node out of range"
end
wrdata settle_wave.txt v(outdiff)
wrdata settle_vlow.txt v(xdut.vlow)
quit
.endc
