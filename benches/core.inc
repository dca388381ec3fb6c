* Converter, core and load as transistors, switch gates from the bench

.include ../cells/dac_core.spice

* supply and reference, 10 kOhm source
vsupply vdd 0 {vdd}
vreference reference 0 0.5
rreference reference vref 10k

* trim pins, static through 1 kOhm, code 17 unless a deck sets t0 to t4
.param t0=1 t1=0 t2=0 t3=0 t4=1
vtrim0 trim0_source 0 {t0*vdd}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 {t1*vdd}
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 {t2*vdd}
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 {t3*vdd}
rtrim3 trim3_source trim3 1k
vtrim4 trim4_source 0 {t4*vdd}
rtrim4 trim4_source trim4 1k

* differential output, a probe of the bench only
boutdiff outdiff 0 v=v(outp)-v(outn)

xconverter vdd 0 vref trim0 trim1 trim2 trim3 trim4 iref vdd resistor_node resistor_node vi_converter
xcore vdd 0 iref swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ outp outn vbp vbc dac_core

* bias clamp, open with en high
xclamp vdd vbp vbc vdd bias_clamp

* output load behind sense sources, so a bench can read the current it takes
vload_p outp load_p 0
vload_n outn load_n 0
xload load_p load_n 0 output_load
