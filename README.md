# Nooktrim IDAC

Nooktrim IDAC is an 8-bit current-steering DAC hard macro for a SKY130 microcontroller, built on the kit's 1.8 V
devices. It sources a 255 uA full scale (1 uA LSB) into a differential on-chip load. Full scale is set by a 0.5 V
reference across an on-chip composite poly resistor, and one production trim at 27 C holds it within 6% from
1.6 to 2.0 V and -40 to 125 C.

The composite resistor is a series mix of res_high_po and res_xhigh_po, whose temperature coefficients have
opposite signs, proportioned from the kit's own coefficients for the least box drift. Every section of the
resistor, the fixed part and the five trim segments alike, is built from one composite unit, so trimming leaves
the temperature coefficient alone.

```
 vref (0.5 V)                                   code[7:0], clk, rst_n
      |                                                |
 +----v-----------------+                  +-----------v-------------+
 | vi_converter         |<-- trim[4:0]     | thermometer_decoder     |
 | OTA, PMOS pass,      |                  | one 19-bit register     |
 | composite resistor,  |                  +-----------+-------------+
 | start-up leg         |                              | 15 therm + 4 bin
 +----+-----------------+                  +-----------v-------------+
      | iref 16 uA                         | switch_driver x 19      |
 +----v-----------------+   vbp, vbc       +-----------+-------------+
 | bias_mirror          |--------------+               | gate pairs
 +----------------------+       +------v---------------v----+
                                | cell_array                |
  dac_core = bias_mirror        | 255 cascoded lvt units    |
             + cell_array       | 15 x 16 unary, 8 4 2 1    |
                                +------+-------------+------+
                                       outp          outn
                                +------v-------------v------+
                                | output_load: 2 kOhm, 2 pF |
                                +---------------------------+
```

## Results

Every figure below comes from `signoff run signoff/nooktrim.toml` as `.ci/run` ran it on a clean clone
(2026-12-25). "On the schematic" means the hand-written netlists with estimated wiring, since dac_core is not
drawn yet. The rows for DNL and settling are meant for the extracted array and stand on the schematic until then.
The last seven rows are the project's own, added for cases from the design review.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Full-scale error from 255 uA after one-point trim at 27 C and 1.8 V (transistors) | at least -6, at most 6 | -2.5072 | % | tt temp=125 vdd=1.6 | -2.5072 | 1.5936 | met on the schematic |
| Trim steps to spare beyond the code that the untrimmed full scale needs, under mismatch (transistors) | at least 1 | 4.301 | steps | ff_hot temp=27 vdd=1.8 sample 4 | 4.301 | 14.407 | met on the schematic |
| Magnitude of DNL at the 127-to-128 transition, fixed-seed mismatch (extracted array) | at most 0.5 | 0.0733 | LSB | ss_cold sample 6 | 0.0001 | 0.0733 | met on the schematic |
| INL over all codes, endpoint line, with mismatch-derived cell currents (model) | at most 1 |  | LSB |  |  |  | not measured |
| INL over all codes, stretch limit (model) | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| Full-scale step settles to 0.5 LSB at 10 MS/s (extracted transistors) | at most 50 | 32.736 | ns | ss_cold | 24.894 | 32.736 | met on the schematic |
| Converter current within 1% of its final value, from the start of a 10 us supply ramp (transistors) | at most 20 | 10.292 | us | ss_cold | 8.379 | 10.292 | met on the schematic |
| Phase margin of the V-to-I loop, worst over trim codes (transistors) | at least 60 | 83.124 | deg | ss_cold | 83.124 | 85.071 | met on the schematic |
| Whole circuit, decoder to load, at 10 MS/s: worst settled code error from the endpoint line (transistors) | at most 0.5 | 0.00923 | LSB | tt | 0.00923 | 0.00923 | met on the schematic |
| Whole circuit, decoder to load, at 10 MS/s: worst settled code error from the endpoint line, every corner (transistors) | at most 0.5 | 0.01675 | LSB | ff_hot | 0.00688 | 0.01675 | met on the schematic |
| Supply current at 10 MS/s (transistors) | at most 650 | 313.77 | uA | tt | 313.77 | 313.77 | met on the schematic |
| Model full scale against the transistors at the same corner | at least -1, at most 1 |  | % |  |  |  | not measured |
| Self-checking bench of the decoder around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Self-checking bench of the decoder around the model: input codes checked | at least 256 |  |  |  |  |  | not measured |
| Decoder outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed decoder, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed decoder, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing, DRC and antenna violations of the routed decoder | at most 0 |  |  |  |  |  | not measured |
| Full-scale drift after trim, box method, -40 to 125 C (transistors) | at most 150 | 192.96 | ppm/C | tt | 175.26 | 192.96 | missed on the schematic (stretch) |
| Full-scale error after trim with the kit's res_xhigh_po body tc1 and tc2 restored, which ngspice drops (transistors) | at least -6, at most 6 | -1.1787 | % | ss_cold temp=-40 vdd=1.6 | -1.1787 | 0.589 | met on the schematic |
| Full-scale error after trim on mismatch samples, each measured, trimmed and remeasured as one die (transistors) | at least -6, at most 6 | -2.8589 | % | tt temp=125 vdd=1.6 sample 1 | -2.8589 | 1.3865 | met on the schematic |
| Least margin of the pass gate to either OTA output limit, trim codes 0 and 31 (transistors) | at least 0.05 | 0.087756 | V | ss_cold | 0.087756 | 0.32777 | met on the schematic |
| Start-up leg current once the loop runs, under 0.05% of the 16 uA reference (transistors) | at most 8 | 0.011981 | nA | ff_hot | 2.0129e-08 | 0.011981 | met on the schematic |
| Unit source Vsd above its Vdsat at code 255 (transistors) | at least 0.05 | 0.086042 | V | ff_hot | 0.086042 | 0.095354 | met on the schematic |
| Least cascode Vsd above its Vdsat, array and reference units, at code 255 (transistors) | at least 0.02 | 0.050835 | V | ff_hot | 0.050835 | 0.44975 | met on the schematic |
| Full-scale drift after trim, box method, with the kit's res_xhigh_po body tc1 and tc2 restored (transistors) | at most 150 | 63.007 | ppm/C | ss_cold | 32.956 | 63.007 | met on the schematic (stretch) |

Only a run whose last line is SIGNOFF PASS is signed off. This run ends SIGNOFF OPEN: every miss and every part
not built yet stands in `signoff/pending`, which CI prints.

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

## Set-up and use

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs every bench at every corner and holds each figure to the specification |
| ngspice | every simulation |
| Yosys | synthesis of the decoder to sky130_fd_sc_hd |
| Magic and Netgen | the kit's device generator for the drawn core, and signoff's DRC, LVS and extraction |
| KLayout, with its Python module `klayout.db` | the layout script, the kit's DRC deck and the layout plot |
| Python 3 with pytest | trim script, bench helpers and their tests |
| the SKY130 kit in `$PDK_ROOT` | device models and standard cells |

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the decoder netlist and the drawn core from source and runs the whole macro at typical, printing its figures |
| `make check` | the test command: the unit tests, then `signoff run` in full on `signoff/dac_core.toml` and on `signoff/nooktrim.toml` |

`make bench BENCH=settle CORNER=ss_cold` runs one bench at one corner, and `make generated` types out the
generated cell array netlist and the benches' code stimulus again. `make layout` draws the core into
`build/layout/dac_core.gds`, `make plot` redraws `doc/dac_core_layout.png` from it, and `make caps` prints each
segment net's capacitance from the last `signoff extract signoff/dac_core.toml dac_core`. `make crossings`
runs each block's shortest bench at the corner crossings, outside CI, into `build/crossings/table.md`.

## Benches

| Bench | Kind | Rows | What it runs |
|---|---|---|---|
| whole | deck | function_typical, function, supply_current | whole macro at 10 MS/s through 32 codes that light every segment, each code compared with the endpoint line one switch period after its sampling edge |
| settle | deck | settling | steps 0 to 255 and back, time from the falling clock edge to the last exit from a 0.5 LSB band |
| dnl_mid | deck | dnl_mid | converter and core with codes 0, 127, 128, 255 and 0 stepped in one transient, failing when the two code-0 levels differ by more than 0.05 LSB |
| dnl_core (`signoff/dac_core.toml`) | deck | dnl_mid of the drawn core | the same codes on the converter's schematic and the extracted core, switch gates through 1 kOhm |
| fs_trimmed | command | fs_trimmed, fs_trimmed_kit_tc, fs_trimmed_loaded, fs_trimmed_mismatch | measures at 27 C and 1.8 V, trims, and measures at the row's supply and temperature into the ammeter and into the load, as simulated and with the kit's res_xhigh_po body coefficients restored |
| fs_untrimmed | command | trim_range | every trim code, and the real-valued code that gives 255 uA |
| drift | command | drift_stretch, drift_kit_tc_stretch | box drift after trim over -40 to 125 C |
| startup | deck | startup, startup_leg, startup_mismatch, startup_leg_mismatch | converter, core at code 255 and output load powered on one 10 us supply ramp, with the 1% times of the converter's and the outp current |
| loop | command | stability, ota_window, ota_window_mismatch | loop gain at trim codes 0 and 31 by voltage and current injection at the OTA input, the closed-loop figure beside it, and the OTA output window |
| unit_spread | deck | unit_spread | one unit's current over 30 mismatch samples beside the Pelgrom figure |
| vi_converter_op | deck | copy_headroom | converter into the bias mirror, margins of the reference path |
| dac_core_op | deck | unit_source_headroom, unit_cascode_headroom | converter, core at code 255 trimmed to 255 uA and output load, Vsd from nodes and Vdsat from replica units |
| switch_driver, decoder_tran | deck | none | block benches for design work |

Benches that hold dac_core simulate its extraction, so they probe only nodes. Extraction keeps the schematic's
name of an inner net where that net is unique (`xcore.xarray_seg0`), and the inner nodes of alike units are
read from replica units of the bench.

Every bench that holds the composite resistor prints the resistor node voltage (`vres`) and fails outside 0.4 to
0.6 V, because res_xhigh_po can settle at a false operating point. ngspice drops the temperature coefficient of
the res_xhigh_po body, so temperature figures are reported as simulated, and the `_kit` figures add the kit's
stated body tc1 and tc2 back in a bench-side copy of that resistor.

Wall time of one run of each bench at ss_cold without mismatch, from `make times` on an 8-core machine
(2026-12-25). signoff runs a bench's conditions in parallel, so fs_trimmed's nine supply and temperature points
take the time of about one.

| Bench | Wall time at ss_cold (s) | Result |
|---|---|---|
| whole | 217 | ran |
| settle | 206 | ran |
| dnl_mid | 9 | ran |
| fs_trimmed | 15 | ran |
| fs_untrimmed | 24 | ran |
| drift | 16 | ran |
| startup | 5 | ran |
| loop | 1 | ran |
| vi_converter_op | 2 | ran |
| dac_core_op | 8 | ran |
| switch_driver | 2 | ran |
| decoder_tran | 50 | ran |

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `cell_array.spice` is typed out by `scripts/write_cell_array.py` |
| `layout/` | the segment table, the layout script of the drawn core, its device generator script and its plot; `doc/dac_core_layout.rst` describes the drawing |
| `crossings/` | the passive-crossing configuration that `make crossings` alone uses |
| `rtl/` | the decoder in SystemVerilog |
| `benches/` | ngspice decks; `benches/stimulus/` is typed out by `python3 -m nooktrim.stimulus` |
| `nooktrim/` | trim script, linearity and settling extractors, full-scale and loop-gain command benches |
| `signoff/` | the configurations of the macro (kind models) and of the drawn core (kind analog), the locked limits (copied, never edited) and the pending list |
| `doc/` | design review, design notes, the drawn core and its plot |
| `tests/` | unit tests; `tests/faults/` holds the planted faults, `tests/cases/` the test inputs the project writes |
