Thermometer decoder: transistor-level decode, latency and reset

.include ../build/decoder/thermometer_decoder.spice

* supplies, decoder apart from its driver loads
vdec vdd 0 {vdd}
vdrv vdddrv 0 {vdd}
vss vss 0 0

* clock, 10 MHz with 1 ns edges, rising at 50 ns and every 100 ns after
vclk clksrc 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
rclk clksrc clk 50

* reset low over the first two edges, released at 170 ns
vrst rstsrc 0 pwl(0 0 170n 0 171n {vdd})
rrst rstsrc rst_n 100

* code 255 under reset, then one code each falling edge from 200 ns:
* 0 127 128 255 15 16 240 85 170 1, then 0 255 0 255 0 to toggle every bit
vcode0 codesrc0 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0 299.5n 0 300.5n {vdd} 399.5n {vdd} 400.5n 0 499.5n 0 500.5n {vdd}
+ 699.5n {vdd} 700.5n 0 899.5n 0 900.5n {vdd} 999.5n {vdd} 1000.5n 0 1099.5n 0 1100.5n {vdd} 1199.5n {vdd} 1200.5n 0
+ 1299.5n 0 1300.5n {vdd} 1399.5n {vdd} 1400.5n 0 1499.5n 0 1500.5n {vdd} 1599.5n {vdd} 1600.5n 0)
vcode1 codesrc1 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0 299.5n 0 300.5n {vdd} 399.5n {vdd} 400.5n 0 499.5n 0 500.5n {vdd}
+ 699.5n {vdd} 700.5n 0 999.5n 0 1000.5n {vdd} 1099.5n {vdd} 1100.5n 0 1299.5n 0 1300.5n {vdd} 1399.5n {vdd} 1400.5n 0
+ 1499.5n 0 1500.5n {vdd} 1599.5n {vdd} 1600.5n 0)
vcode2 codesrc2 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0 299.5n 0 300.5n {vdd} 399.5n {vdd} 400.5n 0 499.5n 0 500.5n {vdd}
+ 699.5n {vdd} 700.5n 0 899.5n 0 900.5n {vdd} 999.5n {vdd} 1000.5n 0 1299.5n 0 1300.5n {vdd} 1399.5n {vdd} 1400.5n 0
+ 1499.5n 0 1500.5n {vdd} 1599.5n {vdd} 1600.5n 0)
vcode3 codesrc3 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0 299.5n 0 300.5n {vdd} 399.5n {vdd} 400.5n 0 499.5n 0 500.5n {vdd}
+ 699.5n {vdd} 700.5n 0 999.5n 0 1000.5n {vdd} 1099.5n {vdd} 1100.5n 0 1299.5n 0 1300.5n {vdd} 1399.5n {vdd} 1400.5n 0
+ 1499.5n 0 1500.5n {vdd} 1599.5n {vdd} 1600.5n 0)
vcode4 codesrc4 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0 299.5n 0 300.5n {vdd} 399.5n {vdd} 400.5n 0 499.5n 0 500.5n {vdd}
+ 599.5n {vdd} 600.5n 0 699.5n 0 700.5n {vdd} 999.5n {vdd} 1000.5n 0 1299.5n 0 1300.5n {vdd} 1399.5n {vdd} 1400.5n 0
+ 1499.5n 0 1500.5n {vdd} 1599.5n {vdd} 1600.5n 0)
vcode5 codesrc5 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0 299.5n 0 300.5n {vdd} 399.5n {vdd} 400.5n 0 499.5n 0 500.5n {vdd}
+ 599.5n {vdd} 600.5n 0 799.5n 0 800.5n {vdd} 899.5n {vdd} 900.5n 0 999.5n 0 1000.5n {vdd} 1099.5n {vdd} 1100.5n 0
+ 1299.5n 0 1300.5n {vdd} 1399.5n {vdd} 1400.5n 0 1499.5n 0 1500.5n {vdd} 1599.5n {vdd} 1600.5n 0)
vcode6 codesrc6 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0 299.5n 0 300.5n {vdd} 399.5n {vdd} 400.5n 0 499.5n 0 500.5n {vdd}
+ 599.5n {vdd} 600.5n 0 799.5n 0 800.5n {vdd} 999.5n {vdd} 1000.5n 0 1299.5n 0 1300.5n {vdd} 1399.5n {vdd} 1400.5n 0
+ 1499.5n 0 1500.5n {vdd} 1599.5n {vdd} 1600.5n 0)
vcode7 codesrc7 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0 399.5n 0 400.5n {vdd} 599.5n {vdd} 600.5n 0 799.5n 0 800.5n {vdd}
+ 899.5n {vdd} 900.5n 0 999.5n 0 1000.5n {vdd} 1099.5n {vdd} 1100.5n 0 1299.5n 0 1300.5n {vdd} 1399.5n {vdd} 1400.5n 0
+ 1499.5n 0 1500.5n {vdd} 1599.5n {vdd} 1600.5n 0)
rcode0 codesrc0 code0 100
rcode1 codesrc1 code1 100
rcode2 codesrc2 code2 100
rcode3 codesrc3 code3 100
rcode4 codesrc4 code4 100
rcode5 codesrc5 code5 100
rcode6 codesrc6 code6 100
rcode7 codesrc7 code7 100

* decoder under test
xdut vdd vss clk rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ bin0 bin1 bin2 bin3 thermometer_decoder

* each output loaded by its switch driver
xload0 vdddrv vss vss clk therm0 swp0 swn0 vdddrv switch_driver
xload1 vdddrv vss vss clk therm1 swp1 swn1 vdddrv switch_driver
xload2 vdddrv vss vss clk therm2 swp2 swn2 vdddrv switch_driver
xload3 vdddrv vss vss clk therm3 swp3 swn3 vdddrv switch_driver
xload4 vdddrv vss vss clk therm4 swp4 swn4 vdddrv switch_driver
xload5 vdddrv vss vss clk therm5 swp5 swn5 vdddrv switch_driver
xload6 vdddrv vss vss clk therm6 swp6 swn6 vdddrv switch_driver
xload7 vdddrv vss vss clk therm7 swp7 swn7 vdddrv switch_driver
xload8 vdddrv vss vss clk therm8 swp8 swn8 vdddrv switch_driver
xload9 vdddrv vss vss clk therm9 swp9 swn9 vdddrv switch_driver
xload10 vdddrv vss vss clk therm10 swp10 swn10 vdddrv switch_driver
xload11 vdddrv vss vss clk therm11 swp11 swn11 vdddrv switch_driver
xload12 vdddrv vss vss clk therm12 swp12 swn12 vdddrv switch_driver
xload13 vdddrv vss vss clk therm13 swp13 swn13 vdddrv switch_driver
xload14 vdddrv vss vss clk therm14 swp14 swn14 vdddrv switch_driver
xload15 vdddrv vss vss clk bin3 swp15 swn15 vdddrv switch_driver
xload16 vdddrv vss vss clk bin2 swp16 swn16 vdddrv switch_driver
xload17 vdddrv vss vss clk bin1 swp17 swn17 vdddrv switch_driver
xload18 vdddrv vss vss clk bin0 swp18 swn18 vdddrv switch_driver

.save v(vdd) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
+ v(bin0) v(bin1) v(bin2) v(bin3) vdec#branch vdrv#branch
.tran 1n 1800n

* Tighten reltol so that the solver takes each clock edge in several steps. At the default it crossed the
* falling edge at 2.0 V and -40 C in one 0.4 ns step, in which a flip-flop's clock, master and slave all
* switched together and the slave came out flipped.
.option reltol=1e-4

* supply current over four periods with every bit toggling
.meas tran idec avg i(vdec) from=1310n to=1710n
.meas tran decoder_idd_ua param='-idec * 1e6'
.meas tran idrv avg i(vdrv) from=1310n to=1710n
.meas tran drivers_idd_ua param='-idrv * 1e6'

.control
run
linearize

* check every output 10 ns before the next rising edge, within 10% of its rail
echo decoder_tran: checking outputs
compose codes values 0 127 128 255 15 16 240 85 170 1 0 255 0 255 0
let supply = v(vdd)[0]
let errors = 0
let checks = 0

* reset holds all outputs at 0 with code 255 on the pins
foreach out therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 bin0 bin1 bin2 bin3
  let level = v($out)[140]
  let errors = errors + (level gt 0.1 * supply)
  let checks = checks + 1
end

* one code a period, sampled at 250 ns and every 100 ns after
let index = 0
while index lt length(codes)
  let code = codes[index]
  let sample = 340 + 100 * index
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let want = floor(code / 16) gt $k
    let level = v(therm$k)[sample]
    let errors = errors + want * (level lt 0.9 * supply) + (1 - want) * (level gt 0.1 * supply)
    let checks = checks + 1
  end
  foreach k 0 1 2 3
    let want = floor(code / 2^$k) % 2
    let level = v(bin$k)[sample]
    let errors = errors + want * (level lt 0.9 * supply) + (1 - want) * (level gt 0.1 * supply)
    let checks = checks + 1
  end
  let index = index + 1
end

echo decoder_errors = $&errors
echo decoder_checks = $&checks

* stop here, since batch mode would otherwise run the deck a second time
quit
.endc

.end
