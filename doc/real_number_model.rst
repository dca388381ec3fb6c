Real-number model
=================

``model/nooktrim_idac_model.sv`` stands in for the macro in Icarus (``iverilog -g2012``). It instantiates the
decoder RTL of ``rtl/thermometer_decoder.sv`` and holds its 19 outputs in a latch that is transparent while clk
is low, as the switch drivers do, so a code sampled at a rising edge reaches the outputs at the next falling
edge. The output currents are then composed from the reference current and the segment weights.

Ports
-----

The module ``nooktrim_idac_model`` has the macro's pins.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - vdd, vss
     - real input, V
     - supply; below 1.0 V between them both outputs are 0
   * - vref
     - real input, V
     - full-scale reference, 0.5 V nominal
   * - clk, rst_n, code[7:0]
     - logic input
     - as on the macro
   * - trim[4:0]
     - logic input
     - static trim code; an unknown bit makes iref and every segment current NaN
   * - en
     - logic input
     - enable, active high; low or waking gives 0 on both outputs, unknown gives NaN on both
   * - outp, outn
     - real output, A
     - currents out of the pins

Equations
---------

With T the die temperature in C, the model computes

.. code-block:: text

   units(trim) = 16 + sum of 0.25, 0.5, 1, 2, 4 over the trim bits 0 to 4 that are 0
   iref        = vref / (r_unit * units(trim) * (1 + a1 (T - 27) + a2 (T - 27)^2)) * k_copy
   i_k         = n_k * iref / 16 * (1 + e_k)

where n_k is 16 for the thermometer segments 0 to 14 and 8, 4, 2, 1 for segments 15 to 18, which carry bin[3]
down to bin[0]. outp is the sum of i_k over the segments that are on and outn the sum over the rest. A segment
control that is unknown adds to neither output, so you see it as lost current. Reset clears the decoder's
register at once, but while clk is high the latch still holds the previous code, so the outputs reach code 0
at the next falling edge.

Power-down
----------

While en is low, outp and outn are both 0. The decoder and the latch stay powered and go on loading codes from
clk, so the code on the switches keeps following the code pins. When en rises, both outputs stay at 0 for
t_wake_us from the parameter file, and then carry the latched code as above, which is the last code sampled.
t_wake_us stands for the time the macro's outp current takes to come within 1% of its final value after en
rises. If en falls and rises again before the wake-up is over, the wake-up starts again from the second rise.

en high from time 0 is not a rise, so a bench that ties en high sees its outputs at once, as with vdd. A rise
from an unknown level counts as a rise.

Plusargs
--------

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - ``+params=<path>``
     - parameter file of one corner and one sample, required
   * - ``+corner=<name>``
     - corner that the file must name, required
   * - ``+temp=<C>``
     - die temperature, 27 C if not given

Parameter file
--------------

One file holds the parameters of one corner and one sample, one name and one value a line, in this order.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Value
   * - corner
     -
     - corner name, letters, digits and underscores
   * - sample
     -
     - mismatch sample number, or ``nominal``
   * - r_unit
     - ohm
     - resistance of one composite unit, above 0
   * - k_copy
     -
     - gain from the converter's current to iref
   * - a1
     - 1/C
     - first-order resistor coefficient about 27 C
   * - a2
     - 1/C^2
     - second-order resistor coefficient about 27 C
   * - t_wake_us
     - us
     - wake-up time after en rises, above 0
   * - e0 to e18
     -
     - relative error of each segment's current
   * - end
     -
     - no value, closes the file

Values are decimal numbers as Python's ``repr`` or ``%.9g`` writes them. Lines that begin with ``#`` are
comments and blank lines are skipped, wherever they stand. After ``end`` only comments may follow. The model
stops with ``$fatal`` and names the file when ``+params`` or ``+corner`` is missing, when the file can't be
opened, when it ends before ``end``, when a name is out of order, a value is not a number or a line has a
token too many or too few, and when the corner differs from ``+corner``. A file without t_wake_us, as written
before en was added, stops at the line where t_wake_us was due, and a t_wake_us that is 0 or negative stops the
run too.

``tests/cases/nominal.params`` is the nominal set that the logic bench reads. It has no mismatch and no drift,
k_copy is 1, and r_unit is 1602.56 ohm, which gives iref = 16 uA at trim code 17 (19.5 units) from 0.5 V, so
one LSB is 1 uA. Its t_wake_us is the wake bench's figure at tt, 6.57 us.

Parameters from block runs
--------------------------

``python3 -m nooktrim.modelbench`` writes a parameter file for the corner and sample that signoff hands it, from
transistor runs in its run folder, and then runs the model on it. The converter and core runs hold the
converter's schematic, and the core run holds the extracted core.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - ``converter.sp``
     - the converter into the bias mirror's schematic, every trim code at 27 C, then code 17 at -40, -15, 0,
       50, 85, 105 and 125 C
     - r_unit, the slope of vref over the resistor's current, read from a replica of the pass device, against units(trim) through zero at 27 C;
       k_copy, the mean ratio of the output current to that current at 27 C; a1 and a2, a least-squares fit
       of the output current's change over temperature at code 17
   * - ``core.sp``
     - the converter into the extracted core, outp and outn held at 0 V by ammeters, switch gates through
       1 kOhm, each segment on outp alone in turn, then every segment off and every segment on, all in one
       run so that the sample's draw is the same for each
     - e_k, the segment's outp current, less the outp current with every segment off, over n_k / 16 of the
       converter's current into the core, less one; the code-255 current of the transistors
   * - ``wake.sp``
     - ``benches/wake.sp`` with signoff's header and netlist included after its title line, and its own
       ``.include`` paths made absolute against ``benches/``, model_fs only
     - t_wake_us, the outp current's 1% time after en rises, the worse of the deck's two cases

The bench prints ``fit_error_pct``, the worst error of the fitted iref against the converter run's output
current at any of its points, and ``superposition_pct``, the sum of the 19 segment currents against the
code-255 current, and fails when the latter is over 0.1%. model_fs runs the wake deck first and fails when the
deck is missing or prints no finite, positive t_wake_us. inl_model copies t_wake_us from
``tests/cases/nominal.params``, because its code sweep holds en high and never reads it. Because a1 and a2 are fitted on the output current,
the copy's own drift is folded into them. The converter's terms of a mismatch sample come from a converter
run whose devices are drawn apart from the core run's, which INL does not depend on.

.. list-table::
   :header-rows: 1

   * - Bench
     - Model run
     - Figures
   * - ``inl_model``
     - all 256 codes at trim 17 and the corner's temperature, 10 samples at each corner
     - ``inl_lsb`` and ``dnl_lsb``, worst magnitudes against the endpoint line (rows inl and inl_stretch);
       ``levels.csv`` in the run folder holds the 256 outp currents
   * - ``model_fs``
     - code 255 at trim 17 and the corner's temperature, nominal
     - ``error_pct``, the model's code-255 current against the transistors' (row model_agreement),
       ``t_wake_us`` of the wake deck, and ``inl_<gradient>_<placement>_lsb``, the model's INL under a
       threshold gradient with no mismatch

The gradient figures take each unit's current error as -8 /V times its threshold shift, 8 /V being gm/Id at
0.25 V of overdrive, and each segment's error as the mean of its units' over the reference group's mean.
``linear`` is a gradient of 1 mV corner to corner along the array's diagonal, and ``quadratic`` a bowl of
1 mV from the centre to a corner. ``drawn`` is the placement of ``layout/segment_table.py`` and ``rows`` a
plain one in which each group in turn fills the array row by row, for comparison.

Logic bench
-----------

``python3 -m nooktrim.logic_bench`` compiles ``benches/logic_bench.sv`` with the decoder and the model, and runs
it in ``$SIGNOFF_DIR``, or in ``build/logic_bench`` outside signoff. The bench drives trim 17 and vref 0.5 V
with the nominal parameters and a 100 ns clock. Each code is driven 5 ns after a rising edge and is sampled at
the next one. The bench steps all 256 codes and then 1,200 codes from ``$urandom`` with seed 12345, with rst_n
held low for 8 cycles after the 600th random code while code 255 is driven. After the 900th random code en
goes low for 10 cycles, high for half the wake-up, low for 10 cycles again and then high, while random codes
run on. At the end it drops vdd to 0.9 V for one cycle. ``nooktrim.logic_bench`` reads t_wake_us from the
parameter file with ``nooktrim.parameters`` and hands it to the bench as ``+t_wake_us``, and the bench fails
when the model read another figure.

Each code is checked 1 ns before the rising edge after its sampling edge. The decoder's therm and bin must
equal the code's decode, and outp and outn must be within 1e-6 of the currents computed from the parameters
that the model read, or within 1e-6 of one LSB where the current is 0. The outputs are also checked 1 ns
before each falling edge, where the latch must still hold the previous code. A checker woken at the falling
edge itself would read the previous code. During reset both checks expect code 0, and with vdd at 0.9 V both
outputs must be 0. While en is low, and up to t_wake_us after its last rise, both checks expect 0 on both
outputs, and the decoder must still decode. 1 ns before the wake-up ends both outputs must still be 0, and
1 ns after it outp plus outn must carry the whole full scale. Codes checked in that time do not count as
codes checked.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - failures
     - failed checks, plus each code never checked out of reset
     - logic_bench, at most 0
   * - codes_checked
     - codes checked out of reset with en high and awake
     - logic_bench_codes, at least 256
   * - en_checks
     - checks made while en was low or waking, and at the end of the wake-up
     - none

The first 10 failures are printed with their time, the code and what was seen. The planted fault
``tests/faults/decoder_late_bit.patch`` lights therm[6] one step late, which the bench reports as 232 failures.

Code sweep
----------

``benches/model_codes.sv`` runs the model at vdd 1.8 V and vss 0 V with en high from time 0, resets it and steps codes 0 to 255 at
100 ns. It takes ``+params``, ``+corner`` and ``+temp`` as the model does, ``+trim=<0..31>`` (required) and
``+vref=<V>`` (0.5 V if not given). For each code it prints ``code_NNN = <outp in A>`` 1 ns before the rising
edge after its sampling edge, and at the end ``codes = 256``.

From Python, ``nooktrim.logic.model_currents(params_path, corner, trim, temp, folder)`` compiles and runs it in
``folder`` and returns the 256 outp currents in A. It raises ``nooktrim.icarus.SimulationError`` when Icarus fails, when the model
stops, or when a code or the count is missing.
