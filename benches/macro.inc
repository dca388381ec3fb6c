* Whole macro: every block as transistors, the leaf cells from signoff's netlist

.include ../cells/dac_core.spice
.include ../cells/nooktrim_idac.spice

* supply and reference, 10 kOhm source
vsupply vdd 0 {vdd}
vreference reference 0 0.5
rreference reference vref 10k

* trim pins at code 17, static through 1 kOhm
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim0 trim_high trim0 1k
rtrim1 trim_low trim1 1k
rtrim2 trim_low trim2 1k
rtrim3 trim_low trim3 1k
rtrim4 trim_high trim4 1k

* differential output, a probe of the bench only
boutdiff outdiff 0 v=v(outp)-v(outn)

xdut vdd 0 vref clk rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 trim4 outp outn vdd nooktrim_idac
