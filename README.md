# Nooktrim IDAC

Nooktrim IDAC is an 8-bit current-steering DAC hard macro for a SKY130 microcontroller, built on the kit's 1.8 V
devices. It sources a 255 uA full scale (1 uA LSB) into a differential on-chip load. Full scale is set by a 0.5 V
reference across an on-chip composite poly resistor, and one production trim at 27 C holds it within 6% from
1.6 to 2.0 V and -40 to 125 C.

The composite resistor is a series mix of res_high_po and res_xhigh_po, whose temperature coefficients have
opposite signs, proportioned from the kit's own coefficients for the least box drift among sections that the
kit's device generator draws clean: two res_high_po sections of w 1.41 l 1.75 and one res_xhigh_po section of
w 5.73 l 0.60 a unit. Every section of the resistor, the fixed part and the five trim segments alike, is built
from that one composite unit, so trimming leaves the temperature coefficient alone.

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
      +--------------------------------------------->| one switch finger a unit  |
  dac_core = bias_mirror + cell_array                +------+-------------+------+
                                                            outp          outn
                                                     +------v-------------v------+
                                                     | output_load: 2 kOhm, 2 pF |
                                                     +---------------------------+
```

Each switch has one least-size lvt finger (W 0.42 L 0.35) for every unit of its segment, so every on switch
runs at 1 uA a finger and every segment node sits at one level. The switch drivers pull the on switch's gate
down to vlow, not to vss. low_level_reference holds the source of a replica finger at 1 uA at 0.98 V from
vref, the middle of the segment node's window at 1.6 V, so that the on switches stay saturated and the unit
cascodes keep their headroom at code 255 at every corner and crossing, and the nodes no longer follow outp.
The reference draws its few microamperes from the bias lines alone.

The pin en turns the analog part off while it is low. The converter holds its pass gate at vdd, opens its
OTA mirror's footer and holds its start-up leg off, bias_clamp holds vbp and vbc at vdd, so that every unit
source and the low-level reference stop, and the drivers steer every segment to outn while their latches keep
the code. The decoder stays powered and keeps sampling, so the output comes back at the last code sampled.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 03b03d1 with an empty HOME
(2026-12-26, 27.6 minutes on 8 cores, 167.2 core-minutes of CPU), which ran `signoff run` in full on all three
configurations and ended SIGNOFF PASS on each. Nothing else ran on the machine during it. The same command on
a clean clone of commit 73673c8, which after it changed only documents and merged repeated code in the
device generator scripts and the benches' fallback, exited 0 in 27.9 minutes and 171.8 core-minutes, with
all three configurations at SIGNOFF PASS and the same signoff tables. The tables are typed
out by `python3 scripts/readme_results.py signoff/dac_core.toml=build/signoff/dac_core
signoff/vi_converter.toml=build/signoff/vi_converter signoff/nooktrim.toml=build/signoff/nooktrim` from signoff's own
tables, with the Status column as signoff printed it. `doc/datasheet.md` gives the specification's rows with
their source, and its curves come from the same run.

The Netlist column tells what each row's runs simulated, read from the cells.spice that signoff wrote into
each run folder: "extracted dac_core, vi_converter" is the Magic extraction of the drawn core and converter
with their wiring as capacitors, and "the rest schematic" is the hand-written netlists of the low-level
reference, switch drivers, bias clamp, decoder and output load. "RTL" marks the logic rows, whose benches simulate the decoder's SystemVerilog, with the
real-number model in the logic bench, or take it through the OpenROAD flow, and read no netlist. The model's
rows (inl, inl_stretch, model_agreement) name the netlist of their block runs. In `signoff/nooktrim.toml`
signoff writes "on the schematic" in the Status column of every row whose runs hold a block without a
layout, the rows that ran on the extracted core and converter among them, since the rest of the macro is
not drawn yet; the loop and converter rows, whose benches hold the converter alone, read "met".

The drawn core, `signoff run signoff/dac_core.toml`, ends SIGNOFF PASS: zero DRC errors in both of the kit's
decks, an LVS match against `cells/dac_core.spice`, the extraction, the row below at tt, ss_cold and ff_hot,
and the planted missing via caught by lvs. Density rules are not run on it, and signoff runs no antenna rules.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Magnitude of DNL at the 127-to-128 transition on the extracted core alone, fixed-seed mismatch | at most 0.5 | 0.1141 | LSB | ss_cold sample 8 | 0.00049 | 0.1141 | met | extracted dac_core, the rest schematic |

The drawn converter, `signoff run signoff/vi_converter.toml`, ends SIGNOFF PASS: zero DRC errors in both of
the kit's decks, an LVS match against `cells/vi_converter.spice`, the extraction, the locked start-up row
below on the extracted converter alone, into the core, bias clamp and load as schematics, at tt, ss_cold and
ff_hot, and the planted missing via in its resistor chain caught by lvs. Density and antenna rules are not
run on it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Converter current within 1% of its final value, from the start of a 10 us supply ramp, on the extracted converter alone (transistors) | at most 20 | 12.764 | us | ss_cold | 10.453 | 12.764 | met | extracted vi_converter, the rest schematic |

The whole macro, `signoff run signoff/nooktrim.toml`, ends SIGNOFF PASS. The rows after the first nineteen,
which are the locked limits, are the project's own: the power-down and wake-up rows, and rows added for cases
from the design review. The stretch row of full-scale drift misses as simulated and gates nothing, and its
cause is in `signoff/pending`. Devices added or removed change the order in which ngspice draws each
sample's mismatch: the power-down devices did so before (`doc/design_notes.rst`, "Unit spread row after the
mismatch draws moved"), and the 510 switch fingers that replaced the 38 switches of one size did so again,
so the mismatch rows ran on other samples than in the runs before, and dnl_mid, inl and trim_range moved
with them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Full-scale error from 255 uA after one-point trim at 27 C and 1.8 V (transistors) | at least -6, at most 6 | -3.1588 | % | ss_cold temp=125 vdd=1.6 | -3.1588 | 2.114 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Trim steps to spare beyond the code that the untrimmed full scale needs, under mismatch (transistors) | at least 1 | 3.5059 | steps | ff_hot temp=27 vdd=1.8 sample 5 | 3.5059 | 14.855 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Magnitude of DNL at the 127-to-128 transition, fixed-seed mismatch (extracted array) | at most 0.5 | 0.07063 | LSB | ss_cold sample 6 | 0.00438 | 0.07063 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| INL over all codes, endpoint line, with mismatch-derived cell currents (model) | at most 1 | 0.2532 | LSB | ss_cold sample 8 | 0.04664 | 0.2532 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| INL over all codes, stretch limit (model) | at most 0.5 | 0.2532 | LSB | ss_cold sample 8 | 0.04664 | 0.2532 | met on the schematic (stretch) | extracted dac_core, vi_converter, the rest schematic |
| Full-scale step settles to 0.5 LSB at 10 MS/s (extracted transistors) | at most 50 | 33.231 | ns | ss_cold | 22.669 | 33.231 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Converter current within 1% of its final value, from the start of a 10 us supply ramp (transistors) | at most 20 | 12.766 | us | ss_cold | 10.47 | 12.766 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Phase margin of the V-to-I loop, worst over trim codes (transistors) | at least 60 | 63.776 | deg | ss_cold | 63.776 | 68.543 | met | extracted vi_converter, the rest schematic |
| Whole circuit, decoder to load, at 10 MS/s: worst settled code error from the endpoint line (transistors) | at most 0.5 | 0.06344 | LSB | tt | 0.06344 | 0.06344 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Whole circuit, decoder to load, at 10 MS/s: worst settled code error from the endpoint line, every corner (transistors) | at most 0.5 | 0.06529 | LSB | ss_cold | 0.05554 | 0.06529 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Supply current at 10 MS/s (transistors) | at most 650 | 321.8 | uA | tt | 321.8 | 321.8 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Model full scale against the transistors at the same corner | at least -1, at most 1 | 0.0456 | % | ss_cold | 0.0358 | 0.0456 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Self-checking bench of the decoder around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Self-checking bench of the decoder around the model: input codes checked | at least 256 | 1460 |  | tt | 1460 | 1460 | met | RTL |
| Decoder outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Worst setup slack of the routed decoder, slow and fast corners, 5% derate | at least 0 | 47.603 | ns | tt | 47.603 | 47.603 | met | RTL |
| Worst hold slack of the routed decoder, slow and fast corners, 5% derate | at least 0 | 0.4192 | ns | tt | 0.4192 | 0.4192 | met | RTL |
| Routing, DRC and antenna violations of the routed decoder | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| Full-scale drift after trim, box method, -40 to 125 C (transistors) | at most 150 | 264 | ppm/C | ss_cold | 254.33 | 264 | missed on the schematic (stretch) | extracted dac_core, vi_converter, the rest schematic |
| Full-scale step settles to 0.5 LSB at 10 MS/s, at 125 C (extracted transistors) | at most 50 | 37.084 | ns | ss_cold temp=125 | 29.546 | 37.084 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Largest excursion of the switch low level through the full-scale rise and fall at 10 MS/s (extracted transistors) | at most 30 | 25.411 | mV | ff_hot | 19.847 | 25.411 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Largest excursion of the switch low level through the full-scale rise and fall at 10 MS/s, at 125 C (extracted transistors) | at most 30 | 22.25 | mV | tt temp=125 | 19.229 | 22.25 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Supply current with en low, clk stopped low and code 255 held, from a transient (transistors) | at most 5 | 0.47988 | uA | ff_hot | 0.010217 | 0.47988 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Supply current with en low at typical, 1.8 V and 27 C (transistors) | at most 0.1 | 0.013222 | uA | tt | 0.013222 | 0.013222 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| outp current with en low and code 255 held (transistors) | at most 10 | 0.020642 | nA | ss_cold vdd=1.6 | 0.0031045 | 0.020642 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| outp current within 1% of its final value after en rises, trim 17 and code 255, the worse of a wake with the supply settled and a power-up with en low (transistors) | at most 20 | 7.8065 | us | ss_cold | 6.6665 | 7.8065 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| outp current within 1% of its final value after en rises, on mismatch samples (transistors) | at most 20 | 7.8649 | us | ss_cold sample 10 | 6.6391 | 7.8649 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| outp current within 1% of its final value after en rises, stretch limit (transistors) | at most 10 | 7.8065 | us | ss_cold | 6.6665 | 7.8065 | met on the schematic (stretch) | extracted dac_core, vi_converter, the rest schematic |
| Self-checking bench of the decoder around the model: checks made while en was low or waking | at least 1 | 241 |  | tt | 241 | 241 | met | RTL |
| Least Vsd above Vdsat of an on switch, segments 0 and 18, at code 255 with the gates at the reference's low level through the drivers (transistors) | at least 0.05 | 0.25402 | V | ss_cold | 0.25402 | 0.2847 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Phase margin of the switch low-level loop by double injection at the pair input, with the 19 drivers on vlow (transistors) | at least 60 | 74.101 | deg | ss_cold | 74.101 | 76.563 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Full-scale error after trim with the kit's res_xhigh_po body tc1 and tc2 restored, which ngspice drops (transistors) | at least -6, at most 6 | -1.0452 | % | ss_cold temp=-40 vdd=1.6 | -1.0452 | 0.5545 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Full-scale error after trim of the code-255 current delivered into the output load at its own voltage (transistors) | at least -6, at most 6 | -3.2081 | % | ss_cold temp=125 vdd=1.6 | -3.2081 | 2.0887 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Full-scale error after trim on mismatch samples, each measured, trimmed and remeasured as one die (transistors) | at least -6, at most 6 | -3.5497 | % | tt temp=125 vdd=1.6 sample 4 | -3.5497 | 1.6773 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Least margin of the pass gate to either OTA output limit, trim codes 0 and 31 (transistors) | at least 0.05 | 0.25508 | V | ss_cold | 0.25508 | 0.52973 | met | extracted vi_converter, the rest schematic |
| Start-up leg current once the loop runs, under 0.05% of the 16 uA reference (transistors) | at most 8 | 0.0053465 | nA | ff_hot | 4.7824e-08 | 0.0053465 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Unit source Vsd above its Vdsat at code 255 (transistors) | at least 0.05 | 0.086041 | V | ff_hot | 0.086041 | 0.095366 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Least cascode Vsd above its Vdsat, array and reference units, at code 255 (transistors) | at least 0.02 | 0.050921 | V | ff_hot | 0.050921 | 0.3394 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Full-scale drift after trim, box method, with the kit's res_xhigh_po body tc1 and tc2 restored (transistors) | at most 150 | 47.011 | ppm/C | ss_cold | 22.298 | 47.011 | met on the schematic (stretch) | extracted dac_core, vi_converter, the rest schematic |
| Least Vsd above Vdsat of the converter's output copy and its cascode, into the bias mirror (transistors) | at least 0.02 | 0.054337 | V | ff_hot temp=-40 vdd=1.6 | 0.054337 | 0.35104 | met | extracted vi_converter, the rest schematic |
| Converter current within 1% of its final value from the start of a 10 us supply ramp, on mismatch samples (transistors) | at most 20 | 12.796 | us | ss_cold sample 5 | 10.406 | 12.796 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Start-up leg current once the loop runs, on mismatch samples (transistors) | at most 8 | 0.0055478 | nA | ff_hot sample 6 | 4.0578e-08 | 0.0055478 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |
| Least margin of the pass gate to either OTA output limit, trim codes 0 and 31, on mismatch samples (transistors) | at least 0.05 | 0.25441 | V | ss_cold sample 3 | 0.25441 | 0.53063 | met | extracted vi_converter, the rest schematic |
| Sigma over mean of one unit source's current over the mean of the other 254 units of the same run, segment 18 alone on outp, 30 mismatch samples (transistors) | at most 0.012 | 0.0068035 |  | tt, sigma/mean of 30 samples | 0.0068035 | 0.0068035 | met on the schematic | extracted dac_core, vi_converter, the rest schematic |

The four planted faults of the macro's configuration were caught: the start-up leg with its gate tied off in
the schematic and the drawn converter failed startup (60 us at all three corners), the start-up leg's
pull-up left on in power-down, in both as well, failed pd_supply_current_typical (0.285 uA at tt), the half
binary segment failed inl (3.90 to 3.96 LSB over the 30 runs, worst at ss_cold sample 10), and the late
thermometer bit failed logic_bench (216 failed checks). In the drawn core's configuration the missing via
failed lvs, and in the drawn converter's the missing via in the resistor chain failed lvs, with node f8 split
from one section's end.

Only a run whose last line is SIGNOFF PASS is signed off, as all three runs above are. `signoff/pending`,
which CI prints, keeps the stretch row that misses as simulated, with its figure, and the review cases P6
and S3 that come with the assembled macro.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.6 to 2.0 V | analog and logic supply |
| vss | supply | 0 V | ground |
| vref | input | 0.5 V | full-scale reference, temperature-flat, up to 10 kOhm source |
| clk | input | 10 MS/s | sample clock, code sampled on the rising edge |
| rst_n | input | logic | asynchronous reset to code 0, active low |
| code[7:0] | input | logic | input code, 255 puts full scale on outp |
| trim[4:0] | input | logic, static | full-scale trim, code 0 lowest current and code 31 highest |
| outp, outn | output | 0 to 0.6 V | differential current output into the on-chip 2 kOhm and 2 pF loads |
| en | input | logic, active high | enable; low turns the analog part off, and the output comes back at the last code sampled after the wake-up time |

A code sampled at a rising clock edge reaches the switches at the next falling edge, half a period later.

## Trim

Full scale is the code-255 current out of outp while an ammeter holds outp at 0 V. Never divide the outp voltage
by the nominal 2 kOhm, because the load moves with the same resistor corner as the composite resistor and
cancels the very error that the trim must correct. Measure full scale at 27 C and 1.8 V with trim code 17, then
run

```
python3 -m nooktrim.trim MEASURED_UA
```

It prints `trim_code`. Full scale follows the 1/R law and the resistor falls by a quarter unit a code, so one
measurement fixes the code. The script rejects a missing or non-finite reading and any reading whose code would
fall outside -0.5 to 31.5, such as a reading scaled by 2. It never clamps.

## Power-down

Take en low to turn the analog part off. outp then carries leakage alone (0.021 nA at worst, row
pd_output_current) and the macro draws 13 nA at 1.8 V and 27 C, 0.48 uA at worst at ff and 125 C (rows
pd_supply_current_typical and pd_supply_current), with clk stopped. The decoder and the drivers' latches keep
loading codes from clk while en is low. When en rises, the outp current comes within 1% of its final value
in 7.8 us at worst (row wake, 7.9 us on mismatch samples), at the level it held before en fell, and the
output is not valid before then. `doc/datasheet.md` gives the figures at each corner and the wake-up curve.

## Set-up and use

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs every bench at every corner and holds each figure to the specification |
| ngspice | every simulation |
| Yosys | synthesis of the decoder to sky130_fd_sc_hd |
| Magic and Netgen | the kit's device generator for the drawn core and converter, and signoff's DRC, LVS and extraction |
| KLayout, with its Python module `klayout.db` | the layout scripts, the kit's DRC deck and the layout plots |
| OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` | the decoder's stock place-and-route flow on sky130hd |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the real-number model, the logic bench and the decoder's reset test |
| Python 3 with pytest and matplotlib, installed from PyPI by `.ci/run` from `requirements-test.txt` before the tests | trim script, bench helpers, their tests and the datasheet's curves |
| the SKY130 kit in `$PDK_ROOT` | device models and standard cells |

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the decoder netlist and the drawn core and converter from source and runs the whole macro at typical, printing its figures |
| `make check` | the test command: the unit tests, then `signoff run` in full on `signoff/dac_core.toml` with 2 jobs (`CORE_JOBS`), on `signoff/vi_converter.toml` with 2 (`CONVERTER_JOBS`) and on `signoff/nooktrim.toml` with 8 (`SIGNOFF_JOBS`), one a core, side by side, of which signoff gives each of the macro's four planted faults an equal share; the blocks' lines are printed from `build/check_dac_core.log` and `build/check_vi_converter.log` once all three have ended |

`make bench BENCH=settle CORNER=ss_cold` runs one bench at one corner, and `make generated` types out the
generated cell array netlist, the benches' code stimulus, the converter start, the converter replicas of the
plain decks, the probed top level (`benches/macro_probed.inc`, from `python3 -m nooktrim.probed_top`) and the
tests' extracted-style converter again. `make layout` draws the core into
`build/layout/dac_core.gds` and the converter into `build/layout/vi_converter.gds`, its resistor block first
into `build/layout/converter_resistor.gds`, `make plot` redraws `doc/dac_core_layout.png` and
`doc/vi_converter_layout.png` from them, and `make caps` prints each
segment net's capacitance from the last `signoff extract signoff/dac_core.toml dac_core`. `make flow` runs the
decoder's OpenROAD flow into `build/flow` and prints its slack and violations. `make plots RUN="LABEL"` draws
the datasheet's curves into `doc/plots/` from the run folders of the last `signoff run`, and `.ci/run` draws
them into `build/plots/`. `make crossings`
runs each block's shortest bench at the corner crossings, outside CI, into `build/crossings/table.md`,
`CROSSING_JOBS` runs at once.
`make stress` runs the model bench's converter deck on 100 mismatch samples at tt, ss_cold and ff_hot with
seeds that no CI row uses (520001 to 520100), outside CI, and fails on any solver error, fallback, unsettled
point or resistor node out of range (`STRESS_JOBS` sets its cores, 2 unless given). `make trial` draws one
composite unit from the kit's generator into `build/trial` and runs signoff's DRC in both decks and LVS on it.

## Benches

| Bench | Kind | Rows | What it runs |
|---|---|---|---|
| whole | deck | function_typical, function, supply_current | whole macro at 10 MS/s through 32 codes that light every segment, each code compared with the endpoint line one switch period after its sampling edge |
| settle | deck | settling, settling_hot, low_level_bump, low_level_bump_hot | steps 0 to 255 and back, time from the falling clock edge to the last exit from a 0.5 LSB band, and the largest excursion of the low level over both steps |
| dnl_mid | deck | dnl_mid | converter and core with codes 0, 127, 128, 255 and 0 stepped in one transient, failing when the two code-0 levels differ by more than 0.05 LSB |
| dnl_core (`signoff/dac_core.toml`) | deck | dnl_mid of the drawn core | the same codes on the converter's schematic and the extracted core, switch gates through 1 kOhm |
| startup (`signoff/vi_converter.toml`) | deck | startup of the drawn converter | the start-up deck on the extracted converter alone, with the core, bias clamp and output load as schematics |
| fs_trimmed | command | fs_trimmed, fs_trimmed_kit_tc, fs_trimmed_loaded, fs_trimmed_mismatch | measures at 27 C and 1.8 V, trims, and measures at the row's supply and temperature into the ammeter and into the load, as simulated and with the kit's res_xhigh_po body coefficients restored; each deck's points are operating points, a false one taken again from a supply ramp alone and the whole deck where ngspice's solver fails |
| fs_untrimmed | command | trim_range | every trim code, and the real-valued code that gives 255 uA |
| drift | command | drift_stretch, drift_kit_tc_stretch | box drift after trim over -40 to 125 C |
| startup | deck | startup, startup_leg, startup_mismatch, startup_leg_mismatch | converter, core at code 255 and output load powered on one 10 us supply ramp, with the 1% times of the converter's and the outp current, and the start-up leg's current from a replica |
| loop | command | stability, ota_window, ota_window_mismatch | loop gain at trim codes 0 and 31 by voltage and current injection at the converter's fb port, the OTA input, the closed-loop figure beside it, the OTA output window from replicas of the output stage, and the operating point checked against a supply ramp |
| unit_spread | deck | unit_spread | one unit's current over the mean of the other 254 units, 30 mismatch samples, beside the Pelgrom figure |
| vi_converter_op | deck | copy_headroom | converter into the bias mirror, margins of the reference path from replicas, and its supply current at its vdd port |
| dac_core_op | deck | unit_source_headroom, unit_cascode_headroom, switch_saturation | converter, core at code 255 trimmed to 255 uA, the low-level reference, 19 drivers and the output load; Vsd from nodes and Vdsat from replica units and switch fingers, and the segment node's window, from outp plus the switch's Vdsat and 0.05 V to the unit cascode's source less its Vdsat and 0.02 V |
| inl_model | command | inl, inl_stretch | the converter through its 32 trim codes in windows of one supply ramp and at 7 temperatures, then converter and extracted core with each segment alone on outp as operating points, taken again from one ramp where ngspice's solver fails on one or a point is false, then the real-number model over all 256 codes, 10 samples at each corner |
| model_fs | command | model_agreement | the wake deck at its corner for the model's wake-up time, then the model's code-255 current from converter and core runs against the transistors', and the model's INL under threshold gradients |
| logic_bench | command, no corners | logic_bench, logic_bench_codes, logic_bench_en_checks | self-checking bench of the decoder around the model in Icarus, 256 codes and 1,200 random ones through a reset, with en dropped in mid-sequence and the outputs checked at zero while it is low and through the wake-up time |
| power_down | deck | pd_supply_current, pd_supply_current_typical, pd_output_current | the probed macro powered up with en high, code 255 clocked in and clk stopped low, then en low for 35 us; supply, analog, logic, outp, outn and OTA-load currents averaged over its last 5 us |
| wake | deck | wake, wake_mismatch, wake_stretch | the probed macro powered up with en low, en raised, dropped for 5 us and raised again, code 255 held; the outp and converter currents' 1% times after each rise, the worse of the two printed, and outp against the level held before en fell |
| logic_reset | command, no corners | logic_reset | the decoder in Icarus from unknown inputs and states, outputs that stay unknown after reset |
| decoder_flow | command, no corners | flow_setup_slack, flow_hold_slack, flow_violations | the stock OpenROAD flow on the decoder at a 100 ns clock, slack at the slow and fast corners with a 5% derate, and routing, DRC and antenna violations |
| reference_loop | command | low_level_stability | loop gain and phase margin of the low-level reference by double injection at its pair input, with the bias mirror, vref through 10 kOhm and the 19 drivers on vlow, and the replica's current through an ammeter in its drain |
| converter_stress | command | none | the model bench's converter run alone, for `make stress` |
| switch_driver | deck | none | two drivers on the low-level reference, biased from the bias mirror, one on a 16-unit and one on a 1-unit segment pair, each into its own output load, with the delay, the fall and rise into the gates, the crossing, the on level against vlow and the charge into outp at each changeover |
| decoder_tran | deck | none | block bench for design work |

Benches that hold dac_core simulate its extraction, so they probe only nodes. Extraction keeps the schematic's
name of an inner net where that net is unique (`xcore.xarray_seg0`), and the inner nodes of alike units are
read from replica units of the bench.

Benches that hold the converter read it as they will read its extraction, in which devices are renumbered and
only the labelled nets keep their names. The resistor node leaves through the vres port and the OTA input
through fb, tied together one level up. Currents come through ammeters at ports. A current that no port
carries and every Vdsat come from a replica in the deck (`nooktrim/replica.py`): a kit device of the
schematic's model and sizes, held at copies of the converter's node voltages, so that on a mismatch sample it
differs from its device by its own draw alone. The resistor chain's sections are written flat, with the
labelled names of the layout on every node (vres, f1 to f15, top4 to top0, s4a to s4c, s3a and UNIT_a and
UNIT_b inside each unit), so that one set of chain node sets serves the schematic and the extraction.
`nooktrim.converter_start` reads the chain by those names from whichever netlist is simulated and stops
unless it finds all 29 units, and `python3 -m nooktrim.converter_start --check NETLIST` reads an extraction
alone. A deck whose log shows a node set on a node that the circuit lacks fails.

Every bench that holds the composite resistor prints the resistor node voltage (`vres`) and fails outside 0.4 to
0.6 V, because res_xhigh_po can settle at a false operating point. Its voltage coefficient can also overflow
ngspice during gmin stepping, so the command benches take their converter points from a supply ramp
(`nooktrim/converter_start.py`): the supply and every pin tied to it rise from 0 in 10 us, at reltol 1e-5 and
by Gear's method, and a point counts only where its output reads the same to 1e-5 a window earlier. The
decks that hold the drawn core, those of the full-scale benches and the model bench's core run, take
operating points first, since a ramp costs about 16 s a point there. Their first deck finds its point by gmin
stepping from node sets along the chain and writes every node voltage, and their later decks of the same
circuit hold every node at that point at reltol 1e-5, so a point takes about ten Newton steps where gmin
stepping from zero took about 450. Each point sets its supply, trim pins and ammeter by altering the sources,
with no reset that would parse the deck again. Where ngspice's solver overflows or does not converge on a
held deck, the deck runs again by gmin stepping from the chain node sets, and where it fails on that, again
from ramps. The loop bench writes its ramp's end point and takes its operating point and AC runs from node
sets there. A false point is taken again from a ramp alone in the full-scale
benches, and with the whole deck in the model bench's core run. Any other error, such as a missing figure or
a ramp that has not settled, fails the bench at once. `make stress` runs the converter deck on 300 samples.
The plain decks' transients start from node sets along the resistor chain (`benches/start/`). ngspice drops the temperature coefficient of
the res_xhigh_po body, so temperature figures are reported as simulated, and the `_kit` figures add the kit's
stated body tc1 and tc2 back in a bench-side copy of that resistor, under the generic name and the
fixed-width name that Magic extracts, and stop unless exactly 29 live sections were renamed.

Run times of the clean-clone `.ci/run` of commit 03b03d1 (2026-12-26, 8 cores, 27.6 minutes from the start
of `.ci/run` to its end, and 167.2 core-minutes of user and system CPU time, read by GNU time around it,
against the budget of 30 minutes and 180 core-minutes). `make check` runs the three configurations side by
side, the blocks' with 2 jobs each and the macro's with 8. The same decks take 10 to 90% longer from one run
to the next on this machine (`doc/design_notes.rst`, "CI with the scaled switches"): the run of commit
1172735, before the operating points were held at a first deck's point, took 39.5 minutes and 214.4
core-minutes, and the run of aa24b1a, on the converter's schematic, 23.2 minutes and 147.2. The check times
are as signoff printed them. signoff runs a bench's conditions and samples in parallel, so a check takes far
less than the sum of its runs.

| Check | Configuration | Seconds |
|---|---|---|
| drc, both of the kit's decks | dac_core | 49 |
| lvs | dac_core | 16 |
| pex, wiring as capacitors | dac_core | 16 |
| spec, bench dnl_core on the extracted core at three corners | dac_core | 324 |
| faults, layout rebuilt without one via | dac_core | 17 |
| drc, both of the kit's decks | vi_converter | 9 |
| lvs | vi_converter | 3 |
| pex, wiring as capacitors | vi_converter | 2 |
| spec, bench startup on the extracted converter at three corners | vi_converter | 35 |
| faults, layout rebuilt without one via in the resistor chain | vi_converter | 5 |
| spec, every bench at every corner | nooktrim | 1143 |
| faults, start-up leg, power-down pull-up, half binary segment and late decoder bit | nooktrim | 496 |

Wall time of each bench's runs at ss_cold in that run, from `make times` (`scripts/bench_times.py`, and for
dnl_core and the converter's startup the same script on `build/signoff/dac_core` and
`build/signoff/vi_converter`), with unit_spread, which runs at tt alone, read at tt,
and the three logic benches, which run once. A
run's time is from its deck or command being written to the last file it left, with the other runs of the
check sharing the cores. power_down's runs at ss_cold are its three supply points.

| Bench | Netlist | Runs | Median run (s) | Longest run (s) |
|---|---|---|---|---|
| whole | extracted dac_core, vi_converter, the rest schematic | 1 | 184 | 184 |
| settle | extracted dac_core, vi_converter, the rest schematic | 2 | 128 | 130 |
| dnl_mid | extracted dac_core, vi_converter, the rest schematic | 10 | 20 | 21 |
| dnl_core | extracted dac_core, vi_converter, the rest schematic | 10 | 19 | 22 |
| inl_model | extracted dac_core, vi_converter, the rest schematic | 10 | 30 | 32 |
| model_fs | extracted dac_core, vi_converter, the rest schematic | 1 | 97 | 97 |
| fs_trimmed | extracted dac_core, vi_converter, the rest schematic | 9 | 34 | 43 |
| fs_untrimmed | extracted dac_core, vi_converter, the rest schematic | 10 | 23 | 32 |
| drift | extracted dac_core, vi_converter, the rest schematic | 1 | 54 | 54 |
| startup | extracted dac_core, vi_converter, the rest schematic | 11 | 16 | 17 |
| wake | extracted dac_core, vi_converter, the rest schematic | 11 | 62 | 65 |
| power_down | extracted dac_core, vi_converter, the rest schematic | 3 | 46 | 48 |
| unit_spread (at tt) | extracted dac_core, vi_converter, the rest schematic | 30 | 5 | 6 |
| dac_core_op | extracted dac_core, vi_converter, the rest schematic | 1 | 43 | 43 |
| reference_loop | extracted dac_core, vi_converter, the rest schematic | 1 | 36 | 36 |
| loop | extracted vi_converter, the rest schematic | 11 | 8 | 14 |
| vi_converter_op | extracted vi_converter, the rest schematic | 4 | 3 | 4 |
| decoder_flow | RTL | 1 | 71 | 71 |
| logic_bench | RTL | 1 | 1 | 1 |
| logic_reset | RTL | 1 | 0 | 0 |
| startup (`signoff/vi_converter.toml`) | extracted vi_converter, the rest schematic | 1 | 14 | 14 |

switch_driver, decoder_tran and converter_stress are benches for design work and `make stress`; no row uses
them, so signoff did not run them.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `cell_array.spice` is typed out by `scripts/write_cell_array.py` |
| `layout/` | the segment table, the layout scripts of the drawn core, converter and the converter's resistor block, their device generator scripts and the plot script, and in `layout/trial/` the trial cell of one composite unit for `make trial` and the trial configuration of the resistor block, which `signoff run layout/trial/converter_resistor.toml --only drc,lvs` checks after `make layout`; `doc/dac_core_layout.rst` and `doc/vi_converter_layout.rst` describe the drawings |
| `crossings/` | the passive-crossing configuration that `make crossings` alone uses |
| `rtl/` | the decoder in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the macro; `doc/real_number_model.rst` is its guide |
| `flow/` | the decoder's OpenROAD flow configuration, constraints and final checks |
| `benches/` | ngspice decks and the SystemVerilog benches of the model and decoder; `benches/stimulus/` is typed out by `python3 -m nooktrim.stimulus`, `benches/start/` by `python3 -m nooktrim.converter_start`, `benches/replicas/` by `python3 -m nooktrim.replica` and `benches/macro_probed.inc` by `python3 -m nooktrim.probed_top` |
| `scripts/` | the composite resistor's mix, the cell-array and decoder netlist writers, the decoder's synthesis script, the crossing runs, the run-time and results-table readers of signoff's run folders, and the writer of the tests' extracted-style converter |
| `nooktrim/` | trim script, linearity and settling extractors, the full-scale, loop-gain, model, logic and flow command benches, the writer of the probed top level that the power-down and wake benches use, and the converter's start and replicas |
| `signoff/` | the configurations of the macro (kind models) and of the drawn core and converter (kind analog), the locked limits (copied, never edited) and the pending list |
| `doc/` | the datasheet, design review, design notes, the drawn core and converter, the model's guide, and `doc/plots/`, the datasheet's curves from `scripts/plots.py` |
| `tests/` | unit tests; `tests/faults/` holds the planted faults, `tests/cases/` the test inputs the project writes, among them `vi_converter_extracted.spice`, the converter in the form of Magic's extraction, typed out by `python3 scripts/extracted_case.py` |
