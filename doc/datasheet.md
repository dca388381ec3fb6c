# Nooktrim IDAC datasheet

Nooktrim IDAC is an 8-bit current-steering DAC hard macro for SKY130 microcontrollers, built on the kit's
1.8 V devices. It sources a full scale of 255 uA (1 uA LSB) into a differential on-chip load of 2 kOhm and
2 pF on each side. You set full scale with a 0.5 V reference, which the macro turns into a current across an
on-chip composite poly resistor, and you trim it once at 27 C with five static trim pins. After that one trim,
full scale stays within 6% of 255 uA from 1.6 to 2.0 V and from -40 to 125 C. The pin en turns the
analog part off, and the macro then draws 13 nA at 1.8 V and 27 C.

```
 vref (0.5 V)                                        code[7:0], clk, rst_n
      |                                                     |
 +----v-----------------+                       +-----------v-------------+
 | vi_converter         |<-- trim[4:0]          | thermometer_decoder     |
 | current-mirror OTA,  |<-- en                 | one 19-bit register     |
 | PMOS pass, composite |                       +-----------+-------------+
 | resistor, start-up   |                                   | 15 therm + 4 bin
 +----+-----------------+   +---------------------+  vlow  +-----------v-------------+
      | iref 16 uA          | low_level_reference |------->| switch_driver x 19      |<-- en
 +----v-----------------+   | replica switch on   |        +-----------+-------------+
 | bias_mirror          |-->| vbp, vbc and vref   |                    | gate pairs
 +----+-----------------+   +---------------------+  +-----------------v---------+
      | vbp, vbc     +-------------+                 | cell_array                |
      +------------->| bias_clamp  |<-- en           | 255 cascoded lvt units    |
      |              +-------------+                 | 15 x 16 unary, 8 4 2 1    |
      +--------------------------------------------->|                           |
  dac_core = bias_mirror + cell_array                +------+-------------+------+
                                                            outp          outn
                                                     +------v-------------v------+
                                                     | output_load: 2 kOhm, 2 pF |
                                                     +---------------------------+
```

The converter holds vref across the composite resistor with a current-mirror OTA and a PMOS pass device, and
a cascoded copy of the pass current (16 uA at the typical trim) feeds the bias mirror. The OTA's lvt input
pair drives NMOS diode loads, copied 2:1 to a pull-down on the pass gate and, through a PMOS mirror, to a
cascoded pull-up, so the pass gate swings between the pull-down's Vdsat and the pull-up cascode's source less
its Vdsat. The mirror sets the gate voltages vbp and vbc of 255 cascoded pfet_01v8_lvt unit sources. The upper
four bits of the code drive 15 unary segments of 16 units through a thermometer decoder, and the lower four
bits drive binary segments of 8, 4, 2 and 1 units. Each segment steers its current to outp or outn through an
lvt switch pair with one W 0.42 L 0.35 finger a unit. The switch drivers pull the on switch's gate down to
a low level, vlow, that the low-level reference sets from a replica finger whose source a loop on vref holds
at 0.98 V, so that the on switches stay saturated and the unit cascodes keep their headroom at code 255 at
every corner. The reference takes its current from the bias lines.
A start-up leg pulls the pass gate down at power-up and at each rise of en, until a small copy of the pass
current releases it. The bias clamp, outside the drawn core, holds vbp and vbc at vdd while en is low.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.6 to 2.0 V | analog and logic supply |
| vss | supply | 0 V | ground |
| vref | input | 0.5 V | full-scale reference, temperature-flat, up to 10 kOhm source |
| clk | input | up to 10 MHz | sample clock, code sampled on the rising edge |
| rst_n | input | logic | asynchronous reset to code 0, active low |
| code[7:0] | input | logic | input code, 255 puts the whole full scale on outp |
| trim[4:0] | input | logic, static | full-scale trim, code 0 gives the lowest current and 31 the highest |
| outp, outn | output | 0 to 0.6 V | current outputs into the on-chip loads |
| en | input | logic, active high | enable; low turns the analog part off, and the output returns at the last code sampled after the wake-up time |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.6 | 1.8 | 2.0 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference vref | | 0.5 | | V |
| Reference source resistance | | | 10 | kOhm |
| Clock rate | | | 10 | MHz |

vref must be temperature-flat, such as a divided bandgap voltage. The trim pins are static and may be tied or
driven from a register that holds them after trim. Tie en to vdd if you never power the macro down.

## Electrical characteristics

Every figure in this section comes from one run of `.ci/run` on a clean clone of commit 03b03d1
(2026-12-26, 27.6 minutes on 8 cores), which ran `signoff run` in full on all three configurations and ended
SIGNOFF PASS on each. The
tables are typed out by `python3 scripts/readme_results.py --datasheet` from signoff's own tables of that run.
Each row is a row of the specification, judged at the corners below and, where the row says so, at every
supply and temperature or on 10 fixed-seed mismatch samples. Worst is the worst figure over all of them, and
Where names the corner, supply, temperature and sample that gave it. The Bench folder is the row's folder
under `build/signoff/nooktrim/` (`build/signoff/dac_core/` and `build/signoff/vi_converter/` for the drawn
blocks' rows) in that run.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.6 V | -40 C | high |
| ff_hot | fast | 2.0 V | 125 C | low |

From says what was simulated. "extracted dac_core, vi_converter, the rest schematic" is the Magic extraction
of the drawn core and converter, with their wiring as capacitors, and the hand-written netlists of the
low-level reference, switch drivers, bias clamp, synthesised decoder and output load. "model" rows take the real-number model's output with the parameters that the block
runs of the same corner and sample gave. "RTL" rows simulate the decoder's SystemVerilog in Icarus, or take
it through the place-and-route flow, on which no transistor corner bears, so signoff files them under tt.

| Row | Parameter | Limit | Worst | Unit | Where | Status | From | Bench folder |
|---|---|---|---|---|---|---|---|---|
| fs_trimmed | Full-scale error from 255 uA after one-point trim at 27 C and 1.8 V (transistors) | at least -6, at most 6 | -3.1588 | % | ss_cold temp=125 vdd=1.6 | met | extracted dac_core, vi_converter, the rest schematic | `spec/fs_trimmed` |
| trim_range | Trim steps to spare beyond the code that the untrimmed full scale needs, under mismatch (transistors) | at least 1 | 3.5059 | steps | ff_hot temp=27 vdd=1.8 sample 5 | met | extracted dac_core, vi_converter, the rest schematic | `spec/fs_untrimmed` |
| dnl_mid | Magnitude of DNL at the 127-to-128 transition, fixed-seed mismatch (extracted array) | at most 0.5 | 0.07063 | LSB | ss_cold sample 6 | met | extracted dac_core, vi_converter, the rest schematic | `spec/dnl_mid` |
| inl | INL over all codes, endpoint line, with mismatch-derived cell currents (model) | at most 1 | 0.2532 | LSB | ss_cold sample 8 | met | model, block runs on extracted dac_core, vi_converter, the rest schematic | `spec/inl_model` |
| inl_stretch | INL over all codes, stretch limit (model) | at most 0.5 | 0.2532 | LSB | ss_cold sample 8 | met (stretch) | model, block runs on extracted dac_core, vi_converter, the rest schematic | `spec/inl_model` |
| settling | Full-scale step settles to 0.5 LSB at 10 MS/s (extracted transistors) | at most 50 | 33.231 | ns | ss_cold | met | extracted dac_core, vi_converter, the rest schematic | `spec/settle` |
| startup | Converter current within 1% of its final value, from the start of a 10 us supply ramp (transistors) | at most 20 | 12.766 | us | ss_cold | met | extracted dac_core, vi_converter, the rest schematic | `spec/startup` |
| stability | Phase margin of the V-to-I loop, worst over trim codes (transistors) | at least 60 | 63.776 | deg | ss_cold | met | extracted vi_converter, the rest schematic | `spec/loop` |
| function_typical | Whole circuit, decoder to load, at 10 MS/s: worst settled code error from the endpoint line (transistors) | at most 0.5 | 0.06344 | LSB | tt | met | extracted dac_core, vi_converter, the rest schematic | `spec/whole` |
| function | Whole circuit, decoder to load, at 10 MS/s: worst settled code error from the endpoint line, every corner (transistors) | at most 0.5 | 0.06529 | LSB | ss_cold | met | extracted dac_core, vi_converter, the rest schematic | `spec/whole` |
| supply_current | Supply current at 10 MS/s (transistors) | at most 650 | 321.8 | uA | tt | met | extracted dac_core, vi_converter, the rest schematic | `spec/whole` |
| model_agreement | Model full scale against the transistors at the same corner | at least -1, at most 1 | 0.0456 | % | ss_cold | met | model against extracted dac_core, vi_converter, the rest schematic | `spec/model_fs` |
| logic_bench | Self-checking bench of the decoder around the model: failed checks | at most 0 | 0 |  | tt | met | RTL and model | `spec/logic_bench` |
| logic_bench_codes | Self-checking bench of the decoder around the model: input codes checked | at least 256 | 1460 |  | tt | met | RTL and model | `spec/logic_bench` |
| logic_reset | Decoder outputs unknown after reset | at most 0 | 0 |  | tt | met | RTL | `spec/logic_reset` |
| flow_setup_slack | Worst setup slack of the routed decoder, slow and fast corners, 5% derate | at least 0 | 47.603 | ns | tt | met | RTL | `spec/decoder_flow` |
| flow_hold_slack | Worst hold slack of the routed decoder, slow and fast corners, 5% derate | at least 0 | 0.4192 | ns | tt | met | RTL | `spec/decoder_flow` |
| flow_violations | Routing, DRC and antenna violations of the routed decoder | at most 0 | 0 |  | tt | met | RTL | `spec/decoder_flow` |
| drift_stretch | Full-scale drift after trim, box method, -40 to 125 C (transistors) | at most 150 | 264 | ppm/C | ss_cold | missed (stretch) | extracted dac_core, vi_converter, the rest schematic | `spec/drift` |

The drawn core alone, with the converter's schematic and the output load, switch gates driven through
1 kOhm:

| Row | Parameter | Limit | Worst | Unit | Where | Status | From | Bench folder |
|---|---|---|---|---|---|---|---|---|
| dnl_mid | Magnitude of DNL at the 127-to-128 transition on the extracted core alone, fixed-seed mismatch | at most 0.5 | 0.1141 | LSB | ss_cold sample 8 | met | extracted dac_core, the rest schematic | `spec/dnl_core` |

The drawn converter alone, with the core, bias clamp and output load as schematics:

| Row | Parameter | Limit | Worst | Unit | Where | Status | From | Bench folder |
|---|---|---|---|---|---|---|---|---|
| startup | Converter current within 1% of its final value, from the start of a 10 us supply ramp, on the extracted converter alone (transistors) | at most 20 | 12.764 | us | ss_cold | met | extracted vi_converter, the rest schematic | `spec/startup` |

The flow rows time the routed decoder at the kit's sky130hd Liberty corners ss_n40C_1v60 and ff_n40C_1v95,
which bound 1.6 to 2.0 V and -40 to 125 C among the corners that the kit provides, with a 5% derate and a
100 ns clock. The worst setup slack, 47.6 ns, is at the slow corner, and the worst hold slack, 0.42 ns, at the
fast one.

The drift row is a stretch goal. It misses as simulated, 254.3 to 264.0 ppm/C over the three corners, because
ngspice drops the res_xhigh_po body coefficient. With the kit's coefficients restored the same bench gives
22.3 to 47.0 ppm/C (`drift.ppm_per_c_kit`), and full scale after trim stays within -1.05% to +0.55% over
supply and temperature (`fs_trimmed.error_kit_pct`).

| Further figure, same run | Worst | Where |
|---|---|---|
| Full-scale error after trim into the load at its own voltage | -3.21% | ss_cold, 1.6 V, 125 C |
| Full-scale error after trim, 10 mismatch samples | -3.55% | tt, 1.6 V, 125 C, sample 4 |
| DNL over all codes (model, 10 samples at each corner) | 0.196 LSB | ss_cold, sample 8 |
| Start-up leg current once running | 0.0055 nA | ff_hot, sample 6 |
| OTA output window margin at trim codes 0 and 31 | 0.254 V | ss_cold, sample 3 |
| Converter loop gain, least over trim codes 0 and 31 | 58.9 dB | ff_hot |
| Unit source Vsd above Vdsat at code 255 | 0.086 V | ff_hot |
| Cascode Vsd above Vdsat at code 255 | 0.051 V | ff_hot |
| On switch Vsd above Vdsat at code 255, gates at the low level (row switch_saturation) | 0.254 V | ss_cold |
| Full-scale settling at 125 C (row settling_hot) | 37.1 ns | ss_cold, 125 C |
| Largest excursion of vlow through a full-scale step (rows low_level_bump, low_level_bump_hot) | 25.4 mV | ff_hot |
| Phase margin of the low-level loop (row low_level_stability) | 74.1 deg | ss_cold |
| Switch low level vlow at code 255 (`dac_core_op`) | 0.28 to 0.84 V | ss_cold to ff_hot |
| Outp current within 1% after the supply ramp | 15.4 us | ss_cold |
| Outp current within 1% after en rises (row wake) | 7.81 us | ss_cold |

## Operation

Drive code[7:0] from a register clocked by clk, so that the code settles away from the rising edge. The
decoder samples the code at a rising edge, and the switch drivers pass it to the current switches at the
next falling edge, half a period later. At 10 MS/s the output therefore moves 50 ns after the sampling edge,
and a full-scale step settles to 0.5 LSB within 33.2 ns of that at worst (row settling), and within 37.1 ns at 125 C (row settling_hot). Code 255 puts 255 LSB on outp and none on
outn, and code 0 does the reverse, so outp plus outn is always full scale. With rst_n low the register holds
code 0, and the output reaches code 0 by the next falling edge of clk.

The macro draws 321.8 uA at 1.8 V and 27 C while the code changes at 10 MS/s (row supply_current), of
which about 255 uA is the full scale itself.

## Power-down and wake-up

Take en low to turn the analog part off. The converter holds its pass gate at vdd, which stops the pass
device, its copies and the OTA, and opens the OTA mirror's footer and the start-up leg's pull-up. A clamp
holds the core's bias lines vbp and vbc at vdd, so every unit source and the low-level reference stop, and
the switch drivers steer every segment to outn. outp then carries leakage alone. The decoder and the drivers'
latches stay powered, so the decoder keeps sampling code[7:0] at each rising edge of clk and the latches keep
passing it while clk is low. You can stop clk while en is low, and the decoder then draws leakage alone.

When en rises, the start-up leg starts the converter as at power-up, the bias lines slew to their level, and
the outp current comes within 1% of its final value in the wake-up time below. The output then carries the
last code sampled, at the level it held before en fell. Treat the output as invalid until the wake-up time
has passed, since the currents climb through it. A power-up with en low, and en raised later, takes about
the same time, and the row holds the worse of the two. The real-number model holds both outputs at zero for
the same time.

| Row | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| pd_supply_current | Supply current with en low, clk stopped low, code 255 held | at most 5 uA | 0.480 uA | ff_hot |
| pd_supply_current_typical | The same at 1.8 V and 27 C | at most 0.1 uA | 0.0132 uA | tt |
| pd_output_current | outp current with en low, at 1.6 and 2.0 V | at most 10 nA | 0.021 nA | ss_cold, 1.6 V |
| wake | outp current within 1% after en rises, trim 17, code 255 | at most 20 us | 7.81 us | ss_cold |
| wake_mismatch | The same on 10 mismatch samples at each corner | at most 20 us | 7.86 us | ss_cold, sample 10 |
| wake_stretch | The same against the stretch limit | at most 10 us | 7.81 us | ss_cold |

The figures come from the CI run named under "Electrical characteristics". Each power-down figure is an
average over 5 us, 30 us after en fell, in a transient from power-up, so the latches hold the state that
the clock left in them. The analog blocks draw all of the power-down current but the decoder's:

| Corner | Supply | Analog blocks | Decoder | outn | Converter within 1% after en |
|---|---|---|---|---|---|
| tt | 0.0132 uA | 0.0123 uA | 0.0009 uA | 3.2 nA | 3.31 us |
| ss_cold | 0.0102 uA | 0.0096 uA | 0.0006 uA | 2.4 nA | 4.63 us |
| ff_hot | 0.480 uA | 0.442 uA | 0.038 uA | 365 nA | 3.02 us |

Outside the corner table, at ss, 1.6 V and 125 C, the wake takes 11.7 us, past the 10 us stretch limit, and
at most 8.5 us at the other crossings that `make crossings` runs (`doc/design_notes.rst`).

At ff and 125 C the unit sources leak about 1.35 nA each with their gates at vdd, and that current goes to
outn, so the analog blocks draw more than the 0.1 uA that open analog IP on this kit holds to 85 C. With en
high and clk stopped the macro draws 316.9 uA at 1.8 V and 27 C.

## Trim

Trim is done once, at 27 C and 1.8 V. Set trim code 17, apply code 255, and measure the current out of outp
while an ammeter holds outp at 0 V. Don't divide the outp voltage by the nominal 2 kOhm, because the load
moves with the same resistor corner as the composite resistor, which would cancel the error that the trim
must correct. Then run

```
python3 -m nooktrim.trim MEASURED_UA
```

and write the printed `trim_code` to the trim pins. The composite resistor falls by a quarter of a unit for
each trim step, from 23.75 units at code 0 to 16 units at code 31, and full scale follows 1/R, so one
measurement fixes the code. The script rejects a missing or non-finite reading and any reading whose code would
fall outside -0.5 to 31.5, such as a reading scaled by 2, since such a part can't be trimmed. It never clamps.
The range covers the resistor corners, OTA offset and mirror mismatch with at least one step to spare at
each end (row trim_range).

## Composite resistor

Each unit of the composite resistor is two res_high_po sections of w 1.41 l 1.75 in series with one
res_xhigh_po section of w 5.73 l 0.60, 1605 Ohm at 27 C. res_high_po has a positive body temperature
coefficient and temperature-free heads, and res_xhigh_po a negative one, so the mix is proportioned from the
kit's own first- and second-order coefficients for the least box drift over -40 to 125 C, among sections that
the kit's device generator draws clean: the generator's res_xhigh_po fails Magic's DRC below l 0.60. The fixed
part (16 units) and the five trim segments (0.25, 0.5, 1, 2 and 4 units, each shorted by an NMOS switch at the
grounded end) are built from that one unit, so trim leaves the temperature coefficient alone. Worked out from
the kit's coefficients by `scripts/composite_mix.py`, the unit drifts about 25 ppm/C, or 35 ppm/C at res high.
One unit drawn by the generator passes signoff's DRC in both of the kit's decks and LVS (`make trial`).

ngspice drops the temperature coefficient of the res_xhigh_po body, because the kit writes that body as a
voltage-dependent resistor. In simulation the composite therefore drifts with its res_high_po share alone,
and every temperature figure here is given as simulated. Figures marked "kit tc" come from a copy of the
res_xhigh_po model with the kit's body tc1 and tc2 put back into its expression, which shows how the silicon
is expected to behave. The drift row (a stretch row) misses as simulated and is met with the kit's
coefficients.

## Real-number model

`model/nooktrim_idac_model.sv` is a real-number SystemVerilog model of the macro for your system simulation
in Icarus Verilog 13. It has the macro's pins, with vdd, vss and vref as real inputs and outp and outn as
real currents in amperes, and it holds the decoder RTL and the switch drivers' latch, so its timing is the
macro's. It reads the parameters of one corner and one sample from a file. `tests/cases/nominal.params` is a
nominal set with 16 uA of reference current at trim 17. `doc/real_number_model.rst` gives its equations,
plusargs, file format, and the benches that write parameter files from transistor runs.

The table below gives the model's figures in the same CI run. Its agreement with the transistors is within
0.05% at every corner (row model_agreement). Under a threshold gradient with no mismatch, the drawn
placement leaves far less INL than a plain placement in which each segment fills the array row by row. A
linear gradient of 1 mV corner to corner cancels in every unary segment, and only the 1-unit segment, which
can't be point-symmetric, keeps an error. A bowl of 1 mV from the centre to a corner leaves 0.046 LSB.

| Figure (`model_fs`, the same at every corner) | Drawn placement | Row-by-row placement |
|---|---|---|
| INL, linear threshold gradient of 1 mV corner to corner | 0.00013 LSB | 0.136 LSB |
| INL, quadratic threshold gradient of 1 mV centre to corner | 0.046 LSB | 0.106 LSB |

| Corner | Model, code 255, trim 17 | Transistors | Error | Converter fit within |
|---|---|---|---|---|
| tt | 254.67 uA | 254.57 uA | +0.039% | 0.26% |
| ss_cold | 228.59 uA | 228.49 uA | +0.046% | 0.29% |
| ff_hot | 287.39 uA | 287.29 uA | +0.036% | 0.27% |

Full scale in this table is untrimmed, at trim 17. The fit column is the worst error of the model's
reference current over the converter run's 32 trim codes at 27 C and 8 temperatures at trim 17. The
converter run now takes its points from a supply ramp (`nooktrim/converter_start.py`).

## Typical curves

Each plot was drawn by `scripts/plots.py` (`make plots`) from the run folders of the same CI run of commit
03b03d1, and its footer names the runs it used.

![Full scale against temperature](plots/drift.png)

Full scale after one trim at 27 C and 1.8 V, at each corner's own supply, as simulated and with the kit's
res_xhigh_po coefficients restored. The simulated slope comes from the coefficient that ngspice drops.

![Transfer curve, INL and DNL](plots/inl.png)

The transfer curve, INL and DNL of the worst of the 30 model runs (ss_cold, sample 8). The steps of INL at the
major transitions come from the unary segments' mismatch, and the small ripple within each 16 codes from the
binary segments'.

![Full-scale settling](plots/settle.png)

A full-scale step from code 0 to 255 and back at 10 MS/s, on the extracted core and converter. Time runs from the falling
clock edge at which the switches take the new code.

![Start-up](plots/startup.png)

Converter, core at code 255 and output load powered on one 10 us supply ramp. The converter's current
reaches 1% of its final value by 12.8 us at ss_cold, and the outp current by 15.4 us.

![Wake-up](plots/wake.png)

The same circuit with the whole macro's decoder, drivers, clamp and low-level reference, powered up with en
low, en raised at 12 us, taken low at 33 us and raised again at 38 us, code 255 held. The outp current comes
within 1% of its final value 6.5 to 7.8 us after each rise, and rises without overshoot. The brief spike of the converter's current as en
falls is the en edge coupled into the pass gate through the gate hold's own capacitance, before the hold
pulls the gate to vdd.

![Loop gain and phase](plots/loop.png)

Loop gain of the V-to-I converter at trim codes 0 and 31, broken at its fb port, the OTA input, by voltage and current
injection. The phase margin is at least 63.8 degrees at 0.35 to 0.55 MHz of unity gain, and the loop gain at
least 58.9 dB.

## Layout

![Drawn core](dac_core_layout.png)

The drawn core, `dac_core`, holds the bias mirror, the 16 by 17 cell array with a ring of dummies and the
row of 255 switch finger pairs below it, in 232 x 327 um (75,750 um2). Every unary segment and the reference group are placed point-symmetric about the
array's centre, so a linear gradient of threshold cancels in each of them, and the thermometer order keeps
the INL from a bowl-shaped gradient small. `doc/dac_core_layout.rst` describes the drawing.

![Drawn converter](vi_converter_layout.png)

The drawn converter, `vi_converter`, holds the OTA with its input pair as a common-centroid quad, the pass
device and its copy as interleaved fingers with their cascodes, the 2 x 2 block of compensation capacitors,
the start-up and power-down devices, and the composite resistor's 29 units in three rows with the trim
switches above them, in 145.8 x 207.7 um (30,284 um2). The fixed and trim units of the resistor share one
centroid. `doc/vi_converter_layout.rst` describes the drawing. The switch drivers, low-level reference, bias
clamp, decoder and output load are not drawn yet and are simulated from their schematics, with estimated
junction areas and wire loads.

## Open items

Only a run whose last line is SIGNOFF PASS is signed off, and the CI run named above ends so on both
configurations. These items stay open in `signoff/pending`, which CI prints.

| Item | State |
|---|---|
| Full-scale drift after trim (stretch) | 254 to 264 ppm/C as simulated against 150, because ngspice drops the res_xhigh_po body coefficient; 22 to 47 ppm/C with the kit's coefficients |
| Review cases P6 and S3 | pending with the drawn macro |

The converter's loop gain of 58.9 to 62.1 dB (`loop.loop_gain_db`, least over trim codes 0 and 31 at each corner)
leaves an OTA error of up to 0.33% of full scale at the corners, which the trim absorbs at 27 C. Only
dac_core and vi_converter are drawn. Their antenna and density rules were not run.
