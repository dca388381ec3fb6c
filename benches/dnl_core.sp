Mid-scale DNL of the drawn core

* The converter and the load are the schematic's; the core comes from signoff, extracted.
.include ../cells/vi_converter.spice
.include ../cells/output_load.spice
.include ../cells/bias_clamp.spice
.include stimulus/dnl_core.inc

* supply and reference, 10 kOhm source
vsupply vdd 0 {vdd}
vreference reference 0 0.5
rreference reference vref 10k

* trim code 17, static through 1 kOhm
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim0 trim_high trim0 1k
rtrim1 trim_low trim1 1k
rtrim2 trim_low trim2 1k
rtrim3 trim_low trim3 1k
rtrim4 trim_high trim4 1k

* differential output, a probe of the bench only
boutdiff outdiff 0 v=v(outp)-v(outn)

xconverter vdd 0 vref trim0 trim1 trim2 trim3 trim4 iref vdd resistor_node resistor_node vi_converter
xcore vdd 0 iref swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ outp outn vbp vbc dac_core

* bias clamp, open with en high
xclamp vdd vbp vbc vdd bias_clamp
xload outp outn 0 output_load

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
.end
