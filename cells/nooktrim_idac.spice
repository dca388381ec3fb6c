* Nooktrim IDAC top level

.subckt nooktrim_idac vdd vss vref clk rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 trim4 outp outn en

* reference current and core, the converter's resistor node tied to its OTA input here
xconverter vdd vss vref trim0 trim1 trim2 trim3 trim4 iref en vres vres vi_converter
xcore vdd vss iref swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ outp outn vbp vbc dac_core

* power-down clamp of the core's bias lines, outside the drawn core
xclamp vdd vbp vbc en bias_clamp

* switch low level, biased from the core's vbp and vbc and set from vref
xlow vdd vss vref vbp vbc vlow low_level_reference

* decoder, one register stage
xdecoder vdd vss clk rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ bin0 bin1 bin2 bin3 thermometer_decoder

* unary segment drivers
xdriver0 vdd vss vlow clk therm0 swp0 swn0 en switch_driver
xdriver1 vdd vss vlow clk therm1 swp1 swn1 en switch_driver
xdriver2 vdd vss vlow clk therm2 swp2 swn2 en switch_driver
xdriver3 vdd vss vlow clk therm3 swp3 swn3 en switch_driver
xdriver4 vdd vss vlow clk therm4 swp4 swn4 en switch_driver
xdriver5 vdd vss vlow clk therm5 swp5 swn5 en switch_driver
xdriver6 vdd vss vlow clk therm6 swp6 swn6 en switch_driver
xdriver7 vdd vss vlow clk therm7 swp7 swn7 en switch_driver
xdriver8 vdd vss vlow clk therm8 swp8 swn8 en switch_driver
xdriver9 vdd vss vlow clk therm9 swp9 swn9 en switch_driver
xdriver10 vdd vss vlow clk therm10 swp10 swn10 en switch_driver
xdriver11 vdd vss vlow clk therm11 swp11 swn11 en switch_driver
xdriver12 vdd vss vlow clk therm12 swp12 swn12 en switch_driver
xdriver13 vdd vss vlow clk therm13 swp13 swn13 en switch_driver
xdriver14 vdd vss vlow clk therm14 swp14 swn14 en switch_driver

* binary segment drivers, 8 4 2 1 units
xdriver15 vdd vss vlow clk bin3 swp15 swn15 en switch_driver
xdriver16 vdd vss vlow clk bin2 swp16 swn16 en switch_driver
xdriver17 vdd vss vlow clk bin1 swp17 swn17 en switch_driver
xdriver18 vdd vss vlow clk bin0 swp18 swn18 en switch_driver

* differential load
xload outp outn vss output_load
.ends
