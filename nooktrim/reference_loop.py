"""Low-level reference loop gain."""

import argparse
import cmath
import math
import re
import sys

from . import ngspice
from .loopgain import (LoopError, closed_loop_gain, injected_loop_gain, low_frequency_gain_db, phase_margin, read_complex,
                       same_frequencies)

VRES_RANGE = (0.4, 0.6)
PROBED = "low_level_reference_probed"
SEGMENTS = 19
POINTS_PER_DECADE = 50
START_HZ = 0.1
STOP_HZ = 1e9
SETTLE_TIME = "3u"
AGREEMENT_V = 1e-3

DECK = """* Switch low-level reference loop gain
.include {header}
.include {netlist}

vsupply vdd 0 dc {{vdd}}

* converter reference, 0.5 V through 10 kOhm
vreference_converter converter_source 0 dc 0.5
rreference_converter converter_source vref_converter 10k

* The low-level reference takes its own 0.5 V source and 10 kOhm, since vref draws no current, so that
* the closed-loop run moves its pair alone and not the converter's current as well.
vreference reference_source 0 dc 0.5 ac 0
rreference reference_source vref 10k

* trim pins at code 17 through 1 kOhm
vtrim_high trim_high 0 dc {{vdd}}
vtrim_low trim_low 0 dc 0
rtrim0 trim_high trim0 1k
rtrim1 trim_low trim1 1k
rtrim2 trim_low trim2 1k
rtrim3 trim_low trim3 1k
rtrim4 trim_high trim4 1k

* converter, core and output load, as in the macro
xconverter vdd 0 vref_converter trim0 trim1 trim2 trim3 trim4 iref vdd resistor_node resistor_node vi_converter
xcore vdd 0 iref {swp} {swn} outp outn vbp vbc dac_core
xclamp vdd vbp vbc vdd bias_clamp
xload outp outn 0 output_load

* reference with its pair input on a port
xlow vdd 0 vref vbp vbc vlow tap amp_input {probed}

* probe between the tap and the pair input, both off for the operating point
vinject amp_input tap dc 0 ac 0
iinject 0 amp_input dc 0 ac 0

* code 255 on every driver through 1 kOhm
vcode code_source 0 dc {{vdd}}
rcode code_source code_on 1k

* The clock is held low, so that every latch stays open and passes the code, and no driver holds a state
* that an operating point would have to guess.
vclock clock_source 0 dc 0
rclock clock_source clk 50
{drivers}

* Start from gmin stepping near the resistor's operating point, because res_xhigh_po's voltage
* coefficient can overflow in a plain Newton start from zero.
.option noopiter
.nodeset v(resistor_node)=0.5

.control
op
let op_vlow = v(vlow)
let op_gate = v(swp0)
print op_vlow op_gate

* hold the operating point in a transient, whose end must agree with it
tran 10n {settle}
let last = length(time) - 1
let vres = v(resistor_node)[last]
let low_level = v(vlow)[last]
let gate_on = v(swp0)[last]
let gate_off = v(swn0)[last]
let target = v(xlow.target)[last]
let amplifier_output = v(xlow.error)[last]
let replica_current = i(v.xlow.vreplica)[last]
print vres low_level gate_on gate_off target amplifier_output replica_current
setplot op1

* closed loop, reference driven
alter vreference acmag=1
ac dec {points} {start} {stop}
wrdata closed_tap.txt v(tap)
wrdata closed_vref.txt v(vref)

* voltage injection at the pair input
alter vreference acmag=0
alter vinject acmag=1
ac dec {points} {start} {stop}
wrdata voltage_return.txt v(tap)
wrdata voltage_forward.txt v(amp_input)

* current injection at the pair input
alter vinject acmag=0
alter iinject acmag=1
ac dec {points} {start} {stop}
wrdata current_return.txt i(vinject)
quit
.endc
.end
"""

DRIVER = "xdriver{index} vdd 0 vlow clk code_on swp{index} swn{index} vdd switch_driver"


def probed_netlist(text):
    """A copy of the reference whose tap-side pair input leaves through a port, with the tap beside it, and an
    ammeter in the replica's drain.

    loopgain.probed_netlist names the converter's device and nodes, so this is its twin for xintap and tap."""
    body = re.search(r"(?ms)^\.subckt\s+low_level_reference\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not body:
        raise ngspice.SimulationError("the netlist holds no low_level_reference subcircuit")
    lines, count = re.subn(r"(?m)^(xintap\s+\S+\s+)tap(\s)", r"\1amp_input\2", body[2])
    if count != 1:
        raise ngspice.SimulationError(f"low_level_reference has {count} pair inputs on tap, where one was expected")
    lines, count = re.subn(r"(?m)^(xreplica\s+)replica_drain(\s)", r"\1replica_sense\2", lines)
    if count != 1:
        raise ngspice.SimulationError(f"low_level_reference has {count} replica drains, where one was expected")
    lines += "vreplica replica_sense replica_drain 0\n"
    ports = body[1].split()
    if "tap" in ports or "amp_input" in ports:
        raise ngspice.SimulationError("low_level_reference already has a port named tap or amp_input")
    copy = f".subckt {PROBED} {' '.join(ports)} tap amp_input\n{lines}.ends {PROBED}\n"
    return text + "\n* reference with its pair input on a port\n" + copy


def deck(environment, netlist):
    return DECK.format(
        header=environment.header, netlist=netlist, probed=PROBED,
        swp=" ".join(f"swp{index}" for index in range(SEGMENTS)), swn=" ".join(f"swn{index}" for index in range(SEGMENTS)),
        drivers="\n".join(DRIVER.format(index=index) for index in range(SEGMENTS)),
        settle=SETTLE_TIME, points=POINTS_PER_DECADE, start=START_HZ, stop=STOP_HZ)


def ratio(numerators, denominators):
    if any(value == 0 for value in denominators):
        raise LoopError("the reference input has no signal in the closed-loop run")
    return [top / bottom for top, bottom in zip(numerators, denominators)]


def injected_figures(frequencies, gains):
    margin, unity = phase_margin(frequencies, gains)
    return {"phase_margin_deg": margin, "loop_gain_db": low_frequency_gain_db(gains), "ugf_mhz": unity / 1e6}


def first_crossing(frequencies, gains):
    """(phase margin in degrees, unity-gain frequency in Hz) at the first fall of |T| through 1, phase wrapped.

    loopgain.phase_margin refuses a loop that starts near -180 degrees. The reference also reaches the error
    node through the pair's common-mode gain, so its closed loop sits just above 1 at low frequency at the hot
    corners and the inverted gain starts at -180 degrees with a peak, yet meets the true loop gain near the
    crossing. Here the start is not judged, and the phase is taken as it stands at the crossing."""
    magnitudes = [abs(gain) for gain in gains]
    for index in range(len(gains) - 1):
        if magnitudes[index] > 1 >= magnitudes[index + 1]:
            share = math.log(magnitudes[index]) / (math.log(magnitudes[index]) - math.log(magnitudes[index + 1]))
            log_frequency = math.log(frequencies[index]) + share * (math.log(frequencies[index + 1]) - math.log(frequencies[index]))
            phase = cmath.phase(gains[index] * (gains[index + 1] / gains[index]) ** share)
            return math.degrees(phase) % 360 - 180, math.exp(log_frequency)
    raise LoopError("the closed-loop gain never falls through 1")


def closed_figures(frequencies, gains, reference_gain):
    margin, unity = first_crossing(frequencies, gains)
    return {"phase_margin_closed_deg": margin, "ugf_closed_mhz": unity / 1e6,
            "loop_gain_closed_db": low_frequency_gain_db(gains), "reference_gain": reference_gain}


def responses(folder):
    """Figures of the double injection and of the closed loop."""
    frequencies, returned = read_complex(folder / "voltage_return.txt")
    forward_frequencies, forward = read_complex(folder / "voltage_forward.txt")
    current_frequencies, sent_back = read_complex(folder / "current_return.txt")
    closed_frequencies, tap = read_complex(folder / "closed_tap.txt")
    reference_frequencies, reference = read_complex(folder / "closed_vref.txt")
    same_frequencies(frequencies, forward_frequencies, current_frequencies, closed_frequencies, reference_frequencies)
    injected = injected_figures(frequencies, injected_loop_gain(returned, forward, sent_back))
    response = ratio(tap, reference)
    closed = closed_figures(frequencies, closed_loop_gain(response), abs(response[0]))
    return injected, closed


def loop(environment):
    folder = environment.folder
    netlist = folder / "cells_probed.spice"
    netlist.write_text(probed_netlist(environment.netlist.read_text()))
    values = ngspice.run(deck(environment, netlist), folder / "reference_loop.sp")

    # check the resistor node and the operating point against the transient
    vres = ngspice.need(values, "vres", "reference_loop")
    print(f"vres = {vres:.5f}")
    if not VRES_RANGE[0] <= vres <= VRES_RANGE[1]:
        raise ngspice.SimulationError(f"reference_loop: resistor node at {vres:.4f} V, outside "
                                      f"{VRES_RANGE[0]} to {VRES_RANGE[1]} V (false operating point)")
    for held_name, op_name in (("low_level", "op_vlow"), ("gate_on", "op_gate")):
        held = ngspice.need(values, held_name, "reference_loop")
        found = ngspice.need(values, op_name, "reference_loop")
        if abs(held - found) > AGREEMENT_V:
            raise ngspice.SimulationError(f"reference_loop: {held_name} is {found:.4f} V at the operating point but "
                                          f"{held:.4f} V after {SETTLE_TIME}s of transient")
    for name in ("gate_off", "target", "amplifier_output"):
        print(f"{name}_v = {ngspice.need(values, name, 'reference_loop'):.5f}")
    print(f"vlow = {ngspice.need(values, 'low_level', 'reference_loop'):.5f}")
    print(f"replica_ua = {ngspice.need(values, 'replica_current', 'reference_loop') * 1e6:.5f}")

    # form the loop gain both ways
    injected, closed = responses(folder)
    for name, value in {**injected, **closed}.items():
        print(f"{name} = {value:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.reference_loop")
    parser.parse_args(argv)
    try:
        loop(ngspice.Environment())
    except (ngspice.SimulationError, LoopError) as error:
        print(f"reference_loop: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
