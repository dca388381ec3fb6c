* Probed macro powered on a 10 us ramp with code 255 clocked in, en from a pin source

.include macro_probed.inc

* supplies, the decoder's apart, each 0 to vdd in 10 us
vsupply vdd 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 pwl(0 0 10u {vdd})

* reference, 0.5 V through 10 kOhm, present before the supply
vreference reference 0 dc 0.5
rreference reference vref 10k

* trim code 17, pins through 1 kOhm from the ramping supply
rtrim0 vdd trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 vdd trim4 1k

* code 255, pins through 1 kOhm from the ramping supply
rcode0 vdd code0 1k
rcode1 vdd code1 1k
rcode2 vdd code2 1k
rcode3 vdd code3 1k
rcode4 vdd code4 1k
rcode5 vdd code5 1k
rcode6 vdd code6 1k
rcode7 vdd code7 1k

* reset released at 10.5 us, then three clock pulses load the code and the clock stops low
* With clk low the drivers' latches stay open and pass the registered code.
vreset reset_source 0 pwl(0 0 10.5u 0 10.501u {vdd})
rreset reset_source rst_n 1k
vclock clock_source 0 pwl(0 0 11u 0 11.001u {vdd} 11.05u {vdd} 11.051u 0 11.1u 0 11.101u {vdd} 11.15u {vdd}
+ 11.151u 0 11.2u 0 11.201u {vdd} 11.25u {vdd} 11.251u 0)
rclock clock_source clk 50

* en through 1 kOhm, its levels from the deck's source ven
ren en_source en 1k

* macro with the converter into the core and both outputs into the load through ammeters
xdut vdd 0 vref clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 trim4
+ outp outn en vdd_logic iref_out iref_in load_p load_n nooktrim_idac_probed
viref iref_out iref_in dc 0
voutp outp load_p dc 0
voutn outn load_n dc 0

* Integrate with Gear, because trapezoidal ringing moves the ammeter currents at ss_cold.
.option method=gear
