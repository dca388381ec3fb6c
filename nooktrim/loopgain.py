"""Converter loop gain by double injection."""

import argparse
import cmath
import csv
import math
import sys

from . import converter_start, ngspice, replica

VRES_RANGE = (0.4, 0.6)
CODES = (0, 31)
LOOP_TABLE = "loop.csv"
RAMP_POINT = "loop_ramp_nodes.txt"

DECK = """* Converter loop gain at trim codes 0 and 31
.include {header}
.include {netlist}
* The drawn core is listed whole, so its bias mirror, the converter's load, comes from the schematic.
.include {mirror}

vsupply vdd 0 dc {{vdd}}
{converters}

* The output window's Vdsat figures come from replicas of the pull-down and the pull-up cascode, since
* extraction renumbers the converter's devices. On a mismatch sample a replica's Vth differs from its
* device's: on ten tt samples the margins moved by up to 6 mV, small against the 0.05 V limit.
{replicas}
{start_lines}
{options}

.control
{control}
quit
.endc
.end
"""

# The supply ramp, whose end the operating point must equal and whose node voltages it starts from
RAMP_CONTROL = """* the point that a supply ramp reaches, against which the operating point is checked
{ramp_lines}
{point_lines}"""

# The operating point and the three AC runs
AC_CONTROL = """op
{op_lines}

* closed loop, reference driven
{closed_on}
ac dec {points} {start} {stop}
{closed_write}

* voltage injection at the OTA input
{closed_off}
{voltage_on}
ac dec {points} {start} {stop}
{voltage_write}

* current injection at the OTA input
{voltage_off}
{current_on}
ac dec {points} {start} {stop}
{current_write}"""

CONVERTER = """
* code {code}, reference 0.5 V through 10 kOhm, pins through 1 kOhm
vreference{code} refsrc{code} 0 dc 0.5 ac 0
rreference{code} refsrc{code} vref{code} 10k
rtrim{code} {pin} trim{code} 1k
xdut{code} vdd 0 vref{code} trim{code} trim{code} trim{code} trim{code} trim{code} iout{code} vdd vres{code} input{code} vi_converter

* probe between the resistor node and the OTA input at the fb port, both off for the operating point
vinject{code} input{code} vres{code} dc 0 ac 0
iinject{code} 0 input{code} dc 0 ac 0

* bias mirror as the load
xmirror{code} vdd 0 iout{code} vbp{code} vbc{code} bias_mirror
"""

# Figures of the operating point that must equal the supply ramp's end
RAMP_FIGURES = (("vres", "v(vres{code})"), ("gate", "v(xdut{code}.gate)"))
# Pull-down and pull-up cascode of the output stage, whose Vdsat bound the pass gate's window
WINDOW_DEVICES = ("drivedown", "driveupcasc")
POINTS_PER_DECADE = 50
START_HZ = 0.1
STOP_HZ = 1e9


class LoopError(ValueError):
    """The response can't give a loop gain or a phase margin."""


def window_margins(gate, floor, ceiling):
    """(margin above the floor, margin below the ceiling) of the pass gate in the OTA's output window.

    The floor is the power-down footer's drop plus the pull-down's Vdsat, and the ceiling the pull-up cascode's source less its Vdsat."""
    if not all(math.isfinite(value) for value in (gate, floor, ceiling)):
        raise LoopError("the output window holds a value that is not finite")
    if floor >= ceiling:
        raise LoopError(f"the output floor of {floor:.4f} V is not under the ceiling of {ceiling:.4f} V")
    return gate - floor, ceiling - gate


def deck(environment, ramp=True, held=None):
    """The ramp deck, or with ramp unset the deck of the operating point and the AC runs, its every node held
    at the point in the node file held, which the ramp deck wrote. Both have the same circuit text, so that a
    seed draws the same sample in both."""
    converters = "".join(CONVERTER.format(code=code, pin="0" if code == 0 else "vdd") for code in CODES)
    replicas = [line for code in CODES
                for line in replica.lines(f"xdut{code}", WINDOW_DEVICES, {"vdd": "vdd", "vss": "0"}, tag=code)]
    if ramp:
        ramp_lines = converter_start.ramp_lines(
            [(f"ramp_{name}_{code}", vector.format(code=code), "") for code in CODES for name, vector in RAMP_FIGURES],
            [(f"ramp{code}", f"v(xdut{code}.gate)") for code in CODES])
        control = RAMP_CONTROL.format(ramp_lines="\n".join(ramp_lines),
                                      point_lines="\n".join(converter_start.point_lines(RAMP_POINT)))
        start_lines = converter_start.start(environment.netlist.read_text(),
                                            [(f"xdut{code}", code, {"vres": f"vres{code}", "fb": f"input{code}"})
                                             for code in CODES])
    else:
        control = ac_control()
        start_lines = converter_start.held_start(held)
    text = DECK.format(
        options=converter_start.ramp_options(), control=control,
        header=environment.header, netlist=environment.netlist, mirror=ngspice.ROOT / "cells" / "bias_mirror.spice",
        converters=converters, replicas="\n".join(replicas), start_lines=start_lines)
    return converter_start.ramp_sources(text)


def ac_control():
    """Control lines of the operating point, with the OTA window read from replicas, and of the three AC runs."""
    op_lines = []
    for code in CODES:
        down, up = (replica.vector(name, "vdsat", tag=code) for name in WINDOW_DEVICES)
        op_lines += [
            f"let vres_{code} = v(vres{code})",
            f"let vref_{code} = v(vref{code})",
            f"let gate_{code} = v(xdut{code}.gate)",
            f"let floor_{code} = v(xdut{code}.foot) + abs({down})",
            f"let ceiling_{code} = v(xdut{code}.upmid) - abs({up})",
            f"print vres_{code} vref_{code} gate_{code} floor_{code} ceiling_{code}",
        ]

    def write(run, vectors):
        return "\n".join(f"wrdata {run}_{name}.txt {vector}" for name, vector in vectors)

    closed = [(f"h{code}", f"v(vres{code})") for code in CODES]
    voltage = [item for code in CODES for item in ((f"r{code}", f"v(vres{code})"), (f"f{code}", f"v(input{code})"))]
    current = [(f"i{code}", f"i(vinject{code})") for code in CODES]
    return AC_CONTROL.format(
        op_lines="\n".join(op_lines), points=POINTS_PER_DECADE, start=START_HZ, stop=STOP_HZ,
        closed_on="\n".join(f"alter vreference{code} acmag=1" for code in CODES),
        closed_off="\n".join(f"alter vreference{code} acmag=0" for code in CODES),
        voltage_on="\n".join(f"alter vinject{code} acmag=1" for code in CODES),
        voltage_off="\n".join(f"alter vinject{code} acmag=0" for code in CODES),
        current_on="\n".join(f"alter iinject{code} acmag=1" for code in CODES),
        closed_write=write("closed", closed), voltage_write=write("voltage", voltage),
        current_write=write("current", current))


def read_complex(path):
    """(frequencies, complex values) from an ngspice wrdata file of one complex vector."""
    frequencies, values = [], []
    try:
        stream = open(path)
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    with stream:
        for number, line in enumerate(stream, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise LoopError(f"{path}:{number}: expected frequency, real and imaginary parts, got {line.strip()!r}")
            try:
                frequency, real, imaginary = (float(word) for word in words)
            except ValueError:
                raise LoopError(f"{path}:{number}: not numbers: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
                raise LoopError(f"{path}:{number}: not finite")
            if frequencies and frequency <= frequencies[-1]:
                raise LoopError(f"{path}:{number}: frequency does not rise")
            frequencies.append(frequency)
            values.append(complex(real, imaginary))
    if len(frequencies) < 2:
        raise LoopError(f"{path} holds {len(frequencies)} points")
    return frequencies, values


def middlebrook(voltage_gain, current_gain):
    """Loop gain from the voltage and current injection ratios, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def injected_loop_gain(returned, forward, injected_current):
    """Loop gain at each frequency from the two injection runs.

    returned and forward are the resistor-node and OTA-input voltages under a 1 V series injection, and
    injected_current is the current that a 1 A injection into the OTA input sends back into the resistor node."""
    gains = []
    for v_return, v_forward, i_return in zip(returned, forward, injected_current):
        if v_forward == 0 or i_return == 1:
            raise LoopError("an injection run left the OTA input without signal")
        voltage_gain = -v_return / v_forward
        current_gain = i_return / (1 - i_return)
        gains.append(middlebrook(voltage_gain, current_gain))
    return gains


def closed_loop_gain(response):
    """Loop gain of a unity-feedback loop from its closed-loop response H, A = H / (1 - H)."""
    if any(value == 1 for value in response):
        raise LoopError("the closed-loop response reaches 1 exactly")
    return [value / (1 - value) for value in response]


def unwrapped_phases(gains):
    """Phase in degrees at each point, continuous from the first."""
    phases, previous = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase
    return phases


def phase_margin(frequencies, gains):
    """(phase margin in degrees, unity-gain frequency in Hz) at the first fall of |T| through 1.

    A loop whose gain never falls through 1, or starts below it, has no margin to give."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise LoopError("frequencies and gains differ in length or hold under two points")
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise LoopError(f"the loop gain starts at {magnitudes[0]:.3g}, below 1")
    phases = unwrapped_phases(gains)
    if abs(phases[0]) > 90:
        raise LoopError(f"the loop gain starts at {phases[0]:.1f} degrees, so the feedback is not negative")
    for index in range(len(gains) - 1):
        if magnitudes[index] > 1 >= magnitudes[index + 1]:
            share = math.log(magnitudes[index]) / (math.log(magnitudes[index]) - math.log(magnitudes[index + 1]))
            log_frequency = math.log(frequencies[index]) + share * (math.log(frequencies[index + 1]) - math.log(frequencies[index]))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            return 180 + phase, math.exp(log_frequency)
    raise LoopError("the loop gain never falls through 1")


def low_frequency_gain_db(gains):
    return 20 * math.log10(abs(gains[0]))


def table_rows(code, frequencies, gains):
    """Rows of frequency in Hz, code, gain in dB and unwrapped phase in degrees, as text."""
    return [[f"{frequency:.6g}", code, f"{20 * math.log10(abs(gain)):.4f}", f"{phase:.3f}"]
            for frequency, gain, phase in zip(frequencies, gains, unwrapped_phases(gains))]


def least_over_codes(results):
    """The least of each figure over the codes' results, which must all hold the same figures."""
    if not results or any(set(result) != set(results[0]) for result in results):
        raise LoopError("the codes' results are missing or hold different figures")
    return {name: min(result[name] for result in results) for name in results[0]}


def same_frequencies(*sweeps):
    first = sweeps[0]
    for other in sweeps[1:]:
        if len(other) != len(first) or any(abs(a - b) > 1e-9 * a for a, b in zip(first, other)):
            raise LoopError("the analyses were written on different frequency points")
    return first


def loop(environment):
    """Loop gain, phase margin and OTA window of the converter at trim codes 0 and 31.

    A supply ramp finds the point and writes its node voltages. The operating point and the AC runs, each of
    which takes an operating point of its own, then start from node sets at that point, since gmin stepping
    from the chain node sets alone failed on the extracted converter (ss_cold sample 4)."""
    folder = environment.folder
    values = ngspice.run(deck(environment), folder / "loop_ramp.sp")
    values.update(ngspice.run(deck(environment, ramp=False, held=folder / RAMP_POINT), folder / "loop.sp"))

    # check the operating point against the supply ramp, the resistor nodes and the OTA window
    for code in CODES:
        converter_start.settled(values, f"ramp{code}", "loop")
        converter_start.same_point(values, [(f"{name}_{code}", f"ramp_{name}_{code}") for name, _ in RAMP_FIGURES], "loop")
    margins, errors = [], []
    for code in CODES:
        vres = ngspice.need(values, f"vres_{code}", "loop")
        print(f"vres{'' if code == 0 else '_' + str(code)} = {vres:.5f}")
        if not VRES_RANGE[0] <= vres <= VRES_RANGE[1]:
            raise ngspice.SimulationError(f"loop: resistor node at {vres:.4f} V at trim {code}, outside "
                                          f"{VRES_RANGE[0]} to {VRES_RANGE[1]} V (false operating point)")
        error = 100 * abs(vres / ngspice.need(values, f"vref_{code}", "loop") - 1)
        print(f"ota_error_{code}_pct = {error:.4f}")
        errors.append(error)
        low, high = window_margins(ngspice.need(values, f"gate_{code}", "loop"), ngspice.need(values, f"floor_{code}", "loop"),
                                   ngspice.need(values, f"ceiling_{code}", "loop"))
        print(f"margin_low_{code}_v = {low:.5f}")
        print(f"margin_high_{code}_v = {high:.5f}")
        margins += [low, high]
    print(f"window_margin_v = {min(margins):.5f}")
    print(f"ota_error_pct = {max(errors):.4f}")

    # form both loop gains at each code
    results, rows = [], []
    for code in CODES:
        frequencies, response = read_complex(folder / f"closed_h{code}.txt")
        voltage_f, returned = read_complex(folder / f"voltage_r{code}.txt")
        _, forward = read_complex(folder / f"voltage_f{code}.txt")
        current_f, sent_back = read_complex(folder / f"current_i{code}.txt")
        same_frequencies(frequencies, voltage_f, current_f)
        gains = injected_loop_gain(returned, forward, sent_back)
        rows += table_rows(code, frequencies, gains)
        margin, unity = phase_margin(frequencies, gains)
        closed_gains = closed_loop_gain(response)
        closed_margin, _ = phase_margin(frequencies, closed_gains)
        gain_db = low_frequency_gain_db(gains)
        print(f"phase_margin_{code}_deg = {margin:.3f}")
        print(f"phase_margin_closed_{code}_deg = {closed_margin:.3f}")
        print(f"ugf_{code}_mhz = {unity / 1e6:.4f}")
        print(f"loop_gain_{code}_db = {gain_db:.3f}")
        print(f"loop_gain_closed_{code}_db = {low_frequency_gain_db(closed_gains):.3f}")
        results.append({"phase_margin_deg": margin, "phase_margin_closed_deg": closed_margin, "loop_gain_db": gain_db})
    for name, value in least_over_codes(results).items():
        print(f"{name} = {value:.3f}")

    # write the injected loop gains for the datasheet
    path = folder / LOOP_TABLE
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["frequency_hz", "code", "gain_db", "phase_deg"])
        table.writerows(rows)
    print(f"loop: wrote {path.name}, {len(rows)} rows", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.loopgain")
    parser.parse_args(argv)
    try:
        loop(ngspice.Environment())
    except (ngspice.SimulationError, LoopError, converter_start.StartError, replica.ReplicaError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
