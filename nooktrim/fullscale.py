"""Full-scale benches."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from . import converter_start, design, ngspice, trim

VRES_RANGE = (0.4, 0.6)
RAMPED_POINT = "fullscale: false operating point, that point taken again from a supply ramp"
SAME_DIE_TOLERANCE = 1e-6
UNTRIMMED_RUNS = 4
AMMETER_OHMS = 1e-3
OPEN_OHMS = 1e12
DRIFT_TEMPS = (-40.0, -15.0, 0.0, 27.0, 50.0, 85.0, 105.0, 125.0)
KIT_TC_NAME = "kit_tc_res_xhigh_po"
# res_xhigh_po under its generic name or a fixed-width name that Magic extracts, such as _5p73
XHIGH = re.compile(r"(?i)\bsky130_fd_pr__res_xhigh_po(_\d+p\d+)?(?=\s|$)")
DRIFT_TABLE = "drift.csv"

CORE = ngspice.ROOT / "benches" / "core.inc"
# Net of benches/core.inc on the converter's vres and fb ports
RESISTOR_NODE = "resistor_node"
RESISTOR_VECTOR = f"v({RESISTOR_NODE})"
# Nodes of benches/core.inc that only a voltage source drives, its differential output probe
PROBES = ("outdiff",)

DECK = """* Full-scale measurement of the converter and core
.include {header}
.include {netlist}
{kit_tc}
{core}
.param {trim_params}
.param meter_ohms={meter_ohms}

* code 255, switch gates through 1 kOhm
vgate_on gate_on 0 0
vgate_off gate_off 0 {{vdd}}
{gate_drive}

* Hold outp at 0 V with an ammeter, as a production tester does, because dividing the outp voltage by a
* nominal 2 kOhm would cancel the very resistor error that the trim corrects.
* The loaded reading raises the ammeter's shunt to 1 TOhm instead of removing it, so that the circuit text,
* and with it a mismatch sample, stays the same.
vammeter outp ammeter 0
rammeter ammeter 0 {{meter_ohms}}

{start}

.control
{steps}
quit
.endc
.end
"""


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(design.TRIM_BITS)]


def deck(environment, steps, kit_tc=False, first_code=design.TRIM_MEASURE_CODE, ramp=False, held=None):
    """A deck whose circuit text does not depend on the steps, so a seed draws the same sample in every run.

    With ramp set, the supply, trim pins and off gates rise together and every point is the end of a supply
    ramp (nooktrim/converter_start.py); without it, every point is an operating point started from the
    chain node sets by gmin stepping, or, where held names the node file of an earlier deck of the same
    circuit text, from every node held at that deck's point."""
    drive = "\n".join([f"rgate_p{k} gate_on swp{k} 1k" for k in range(19)] + [f"rgate_n{k} gate_off swn{k} 1k" for k in range(19)])
    params = " ".join(f"t{bit}={value}" for bit, value in enumerate(trim_bits(first_code)))
    netlist = environment.netlist
    kit_text = ""
    if kit_tc:
        netlist = environment.folder / "cells_kit_tc.spice"
        renamed, widths = kit_tc_netlist(environment.netlist.read_text())
        netlist.write_text(renamed)
        kit_text = kit_tc_resistor(environment.header, widths)
    if ramp:
        text = DECK.format(header=environment.header, netlist=netlist, kit_tc=kit_text, core=core_text(),
                           trim_params=params, meter_ohms=AMMETER_OHMS, gate_drive=drive,
                           start=converter_start.ramp_options(), steps=steps)
        return converter_start.ramp_sources(text)
    start = (converter_start.held_start(held, skip=PROBES) if held
             else converter_start.start(environment.netlist.read_text(),
                                        [("xconverter", first_code, {"vres": RESISTOR_NODE})]))
    return DECK.format(header=environment.header, netlist=netlist, kit_tc=kit_text, core=f".include {CORE}",
                       trim_params=params, meter_ohms=AMMETER_OHMS, gate_drive=drive, start=start, steps=steps)


def core_text():
    """benches/core.inc typed into a ramp deck, its includes made absolute, so that its supply and trim pins
    ramp with the rest."""
    return absolute_includes(CORE.read_text(), CORE.parent)


def absolute_includes(text, folder):
    """text with each .include line's path made absolute against folder, so that the deck runs from any folder."""
    return re.sub(r"(?im)^(\.include\s+)(\S+)",
                  lambda found: found[1] + str((Path(folder) / found[2].strip("\"'")).resolve()), text)


def kit_tc_netlist(text):
    """(the netlist with every res_xhigh_po section under its kit-coefficient name, [fixed-width suffixes renamed]).

    The schematic names the generic res_xhigh_po, and Magic's extraction the fixed-width
    sky130_fd_pr__res_xhigh_po_5p73, so both are renamed. The run stops unless exactly one live section of each
    composite unit was renamed in the converter, and no section of it is left under a kit name, since a section
    missed would report the simulator's resistor as the kit's. Dummy sections, every terminal on a rail, are
    renamed and not counted."""
    suffixes = sorted({(found[1] or "").lower() for found in XHIGH.finditer(text)})
    renamed = XHIGH.sub(lambda found: KIT_TC_NAME + (found[1] or "").lower(), text)

    # Count the converter's renamed sections
    live, left = [], []
    for words in converter_start.subcircuit(renamed)[1]:
        name, nodes, model, _ = converter_start.element(words)
        if model.startswith(KIT_TC_NAME) and len(nodes) >= 2 and converter_start.live(*nodes[:2]):
            live.append(name)
        elif "res_xhigh_po" in model and not model.startswith(KIT_TC_NAME):
            left.append(name)
    units = len(converter_start.unit_names())
    if len(live) != units or left:
        raise ngspice.SimulationError(f"the kit-coefficient netlist renamed {len(live)} live res_xhigh_po sections "
                                      f"of {converter_start.SUBCIRCUIT}, where {units} were expected"
                                      + (f", and left {', '.join(left)}" if left else ""))
    print(f"kit_tc: renamed {len(live)} live res_xhigh_po sections of {converter_start.SUBCIRCUIT}", flush=True)
    return renamed, [suffix for suffix in suffixes if suffix]


def included_files(header):
    """The header's included files and the files that they include in turn, in order."""
    found, pending = [], [Path(header)]
    while pending:
        path = pending.pop(0)
        for name in re.findall(r"(?im)^\.include\s+(\S+)", path.read_text()):
            included = path.parent / name.strip("\"'")
            if included.is_file() and included not in found:
                found.append(included)
                pending.append(included)
    return found


def kit_subcircuit(header, name):
    """The text of the kit's subcircuit name, from the first of the header's included files that defines it."""
    for path in included_files(header):
        body = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends {name}\b", path.read_text())
        if body:
            return body[0]
    raise ngspice.SimulationError(f"{header} includes no file that defines {name}")


def kit_tc_resistor(header, widths=()):
    """The kit's res_xhigh_po with its body's tc1 and tc2 applied in the expression, which ngspice otherwise drops,
    and the kit's fixed-width wrapper of each suffix in widths, such as _5p73, on it."""
    sub = kit_subcircuit(header, "sky130_fd_pr__res_xhigh_po")
    model = re.search(r"\.model resbody r tc1 = \{([^}]*)\} tc2 = (\S+) tnom = (\S+)", sub)
    if not model:
        raise ngspice.SimulationError("the kit's res_xhigh_po body model is not in the expected form")
    tc1, tc2, tnom = model[1], model[2], model[3]
    factor = f"(1+({tc1})*(temper-{tnom})+({tc2})*(temper-{tnom})**2)"
    sub, count = re.subn(r"(?m)^(rbody t1 t2 resbody r = \{)rbody\*", rf"\1rbody*{factor}*", sub)
    if count != 1:
        raise ngspice.SimulationError("the kit's res_xhigh_po body line is not in the expected form")
    parts = ["* kit res_xhigh_po with its body temperature coefficients restored", sub]
    for suffix in widths:
        parts += [f"* the kit's fixed-width res_xhigh_po{suffix} on it", kit_subcircuit(header, f"sky130_fd_pr__res_xhigh_po{suffix}")]
    return XHIGH.sub(lambda found: KIT_TC_NAME + (found[1] or "").lower(), "\n".join(parts))


# Every element of the deck and of benches/core.inc whose value follows a parameter that a point sets, with
# that value, so that an operating point can alter each one where a reset would parse the whole deck again
PARAMETER_ELEMENTS = {"vsupply": "{vdd}", "vgate_off": "{vdd}", "rammeter": "{meter_ohms}",
                      **{f"vtrim{bit}": f"{{t{bit}*vdd}}" for bit in range(design.TRIM_BITS)}}


def parameter_lines(vdd, code, ohms):
    """alter lines that set every element of PARAMETER_ELEMENTS to its value at vdd, trim code and ammeter
    shunt, as alterparam and a reset would."""
    bits = trim_bits(code)
    values = {"vsupply": vdd, "vgate_off": vdd, "rammeter": ohms, **{f"vtrim{bit}": bits[bit] * vdd for bit in range(len(bits))}}
    if sorted(values) != sorted(PARAMETER_ELEMENTS):
        raise ngspice.SimulationError("the altered elements are not those that follow the point's parameters")
    return [f"alter {name} = {value:g}" if name.startswith("r") else f"alter {name} dc = {value:g}"
            for name, value in values.items()]


def step_lines(points, loaded=False, ramp=False):
    """Control lines that measure full scale at (label, vdd, temp, trim code) points in one run, each an
    operating point, or the end of a supply ramp where ramp is set.

    An operating point alters the sources and the ammeter's shunt and sets the temperature, which ngspice
    applies to the next analysis, temperature expressions included; a ramp sets the parameters and parses
    the deck again, since its sources rise from zero as expressions of them. With loaded set, each point is
    measured a second time with the ammeter open, as the current that the output load takes at its own
    voltage."""
    lines = []
    for label, vdd, temp, code in points:
        figures = [(f"ifs_{label}", "i(vammeter)", "1e6")]
        if ramp:
            lines += [f"alterparam vdd={vdd}", *(f"alterparam t{bit}={value}" for bit, value in enumerate(trim_bits(code))),
                      f"alterparam meter_ohms={AMMETER_OHMS:g}", "reset", f"option temp={temp}"]
            lines += converter_start.ramp_lines([*figures, (f"vres_{label}", RESISTOR_VECTOR, "")],
                                                [(f"m_{label}", "i(vammeter)")])
        else:
            lines += [*parameter_lines(vdd, code, AMMETER_OHMS), f"option temp={temp}"]
            lines += operating_point(f"vres_{label}", figures)
        if loaded:
            figures = [(f"iload_{label}", "i(vload_p)", "1e6"), (f"vout_{label}", "v(outp)", "")]
            if ramp:
                lines += [f"alterparam meter_ohms={OPEN_OHMS:g}", "reset", f"option temp={temp}"]
                lines += converter_start.ramp_lines([*figures, (f"vresload_{label}", RESISTOR_VECTOR, "")],
                                                    [(f"l_{label}", "i(vload_p)")])
            else:
                lines += parameter_lines(vdd, code, OPEN_OHMS)
                lines += operating_point(f"vresload_{label}", figures)
    return "\n".join(lines)


def operating_point(vres_name, figures):
    """Control lines that take one operating point and print its figures and resistor node."""
    figures = [*figures, (vres_name, RESISTOR_VECTOR, "")]
    return ["op", *converter_start.let_lines(figures), f"print {' '.join(name for name, _, _ in figures)}"]


def check_vres(vres, name, vdd, temp, code):
    if not VRES_RANGE[0] <= vres <= VRES_RANGE[1]:
        raise converter_start.FalsePoint(f"{name}: resistor node at {vres:.4f} V at {vdd} V, {temp} C, trim {code}, "
                                         f"outside {VRES_RANGE[0]} to {VRES_RANGE[1]} V (false operating point)")


def readings(values, name, points, loaded=False, ramp=False):
    """{label: full scale in uA} and, when loaded, {label: load current in uA}, from one run's printed values."""
    found, into_load = {}, {}
    for label, vdd, temp, code in points:
        if ramp:
            converter_start.settled(values, f"m_{label}", name)
        vres = ngspice.need(values, f"vres_{label}", name)
        check_vres(vres, name, vdd, temp, code)
        found[label] = ngspice.need(values, f"ifs_{label}", name)
        print(f"{name}: {vdd} V, {temp:g} C, trim {code}: full scale {found[label]:.3f} uA, vres {vres:.4f} V", flush=True)
        if loaded:
            if ramp:
                converter_start.settled(values, f"l_{label}", name)
            check_vres(ngspice.need(values, f"vresload_{label}", name), name, vdd, temp, code)
            into_load[label] = ngspice.need(values, f"iload_{label}", name)
            vout = ngspice.need(values, f"vout_{label}", name)
            print(f"{name}: {vdd} V, {temp:g} C, trim {code}: into the load {into_load[label]:.3f} uA at {vout:.4f} V",
                  flush=True)
    return found, into_load


def measure(environment, name, points, kit_tc=False, loaded=False, start=None, keep=None):
    """Full scale in uA at each point, and the load current too when loaded, after checking the resistor node.

    Every point is first an operating point, found by gmin stepping from the chain node sets, or, where start
    names the node file of an earlier deck of the same circuit text, from every node held at its point. With
    keep, a lowercase file name, the deck writes its last point's node voltages there for a later deck.
    Where ngspice's solver fails on a deck held at a node file, as when res_xhigh_po's voltage coefficient
    overflows on the way from the held point to one far from it, the deck runs again from the chain node
    sets by gmin stepping. Where it fails on that, the deck runs again with every point the end of a supply
    ramp, which costs about 16 s a point with the drawn core against 1 s, and writes no node file. A false
    point is taken again from a ramp alone, and the other points keep their operating points. Any other
    failure, a missing figure among them, stops the bench."""
    if keep:
        (environment.folder / keep).unlink(missing_ok=True)

    def run(subset, ramp, held=None):
        steps = step_lines(subset, loaded, ramp=ramp)
        if keep and not ramp:
            steps += "\n" + "\n".join(converter_start.point_lines(keep))
        deck_text = deck(environment, steps, kit_tc, ramp=ramp, held=held)
        suffix = "_ramp" if ramp else "_gmin" if start and not held else ""
        return ngspice.run(deck_text, environment.folder / f"{name}{suffix}.sp")

    def operating_points(held=None):
        values = run(points, False, held)
        found, into_load, false = {}, {}, []

        # Read each point, setting aside the false ones
        for point in points:
            try:
                one, load = readings(values, name, [point], loaded)
            except converter_start.FalsePoint as error:
                print(f"{RAMPED_POINT}: {name}: {error}", flush=True)
                false.append(point)
                continue
            found.update(one)
            into_load.update(load)

        return found, into_load, false

    def ramps():
        # The failed deck may have written its node file, which no later deck may start from
        if keep:
            (environment.folder / keep).unlink(missing_ok=True)
        return (*readings(run(points, True), name, points, loaded, ramp=True), [])

    def from_gmin():
        return converter_start.with_ramp_fallback(name, operating_points, ramps)

    if start is None:
        found, into_load, false = from_gmin()
    else:
        found, into_load, false = converter_start.with_gmin_fallback(name, lambda: operating_points(start), from_gmin)

    # Nor from a deck with a false point
    if keep and false:
        (environment.folder / keep).unlink(missing_ok=True)

    # Take the false points again from ramps
    if false:
        one, load = readings(run(false, True), name, false, loaded, ramp=True)
        found.update(one)
        into_load.update(load)
    return (found, into_load) if loaded else found


def kept(environment, name):
    """The node file that an earlier measure() of the run kept under name, or None where it kept none because it
    fell back to a ramp or met a false point; a later deck then starts by gmin stepping as the first did."""
    path = environment.folder / name
    return path if path.is_file() else None


def error_pct(current_ua):
    """Error of a full-scale current from 255 uA, in percent."""
    if not math.isfinite(current_ua) or current_ua <= 0:
        raise ngspice.SimulationError(f"full scale of {current_ua} uA is not a positive current")
    return 100 * (current_ua / design.FULL_SCALE_UA - 1)


def trimmed(environment, name, kit_tc):
    """Measure at the trim point, trim, and measure again at the bench's own supply and temperature, into the
    ammeter and into the load.

    The check run repeats the trim point first. Both decks have the same circuit text, so a seed draws the
    same die in both, and the repeat must equal the first reading, or the run is void."""
    trim_point = (design.TRIM_MEASURE_VDD, design.TRIM_MEASURE_TEMP, design.TRIM_MEASURE_CODE)
    nodes = f"{name}_nodes.txt"
    first = measure(environment, f"{name}_measure", [("m", *trim_point)], kit_tc, keep=nodes)["m"]
    code = trim.trim_code(first)
    found, into_load = measure(environment, f"{name}_check",
                               [("r", *trim_point), ("c", environment.vdd, environment.temp, code)], kit_tc, loaded=True,
                               start=kept(environment, nodes))
    same_die(first, found["r"], name)
    return first, code, found["c"], into_load["c"]


def same_die(first, repeat, name):
    """Fail unless a repeated reading equals the first run's, which shows that both runs drew the same die."""
    if not abs(repeat - first) <= SAME_DIE_TOLERANCE * abs(first):
        raise ngspice.SimulationError(f"{name}: the trim point read {first:.6f} uA, then {repeat:.6f} uA in a later "
                                      "run, so the two runs did not simulate the same die")


def fs_trimmed(environment):
    for kit_tc, suffix in ((False, ""), (True, "_kit")):
        first, code, after, loaded = trimmed(environment, "fs_trimmed" + suffix, kit_tc)
        print(f"measured{suffix}_ua = {first:.4f}")
        print(f"trim_code{suffix} = {code}")
        print(f"ifs{suffix}_ua = {after:.4f}")
        print(f"error{suffix}_pct = {error_pct(after):.4f}")
        print(f"ifs_loaded{suffix}_ua = {loaded:.4f}")
        print(f"error_loaded{suffix}_pct = {error_pct(loaded):.4f}")


def fs_untrimmed(environment):
    """The real-valued code that gives 255 uA, from the code-17 reading, the end codes and the codes around it.

    The 1/R law from the code-17 reading predicts the code, and each further run measures the two codes on
    either side of the estimate until a pair of neighbouring codes brackets the target."""
    nodes = "fs_untrimmed_nodes.txt"
    first = measure(environment, "fs_untrimmed_measure",
                    [("m", environment.vdd, environment.temp, design.TRIM_MEASURE_CODE)], keep=nodes)["m"]
    currents = {design.TRIM_MEASURE_CODE: first}
    estimate = trim.real_code(first)
    for attempt in range(1, UNTRIMMED_RUNS + 1):
        low = min(design.TRIM_CODES - 2, max(0, math.floor(estimate)))
        wanted = sorted({0, design.TRIM_CODES - 1, low, low + 1} - set(currents))
        points = [("r", environment.vdd, environment.temp, design.TRIM_MEASURE_CODE),
                  *((f"k{code}", environment.vdd, environment.temp, code) for code in wanted)]
        found = measure(environment, f"fs_untrimmed_{attempt}", points, start=kept(environment, nodes))
        same_die(first, found["r"], "fs_untrimmed")
        currents.update({code: found[f"k{code}"] for code in wanted})
        code, estimate = real_code_from_points(currents)
        if code is not None:
            break
    else:
        raise ngspice.SimulationError(f"no two neighbouring trim codes bracket {design.FULL_SCALE_UA:g} uA after "
                                      f"{UNTRIMMED_RUNS} runs")
    print(f"ifs17_ua = {first:.4f}")
    print(f"codes_measured = {len(currents)}")
    print(f"code_real = {code:.4f}")
    print(f"spare_steps = {min(code, design.TRIM_CODES - 1 - code):.4f}")


def real_code_from_points(currents, target=design.FULL_SCALE_UA):
    """(code, None) where two neighbouring measured codes bracket the target, interpolated in 1/I, or else
    (None, estimate) from the nearest measured codes on either side.

    Beyond the ends the first or last step is extended. Full scale must rise with the code."""
    codes = sorted(currents)
    if any(not currents[code] > 0 for code in codes):
        raise ngspice.SimulationError("the trim sweep needs a positive current at every measured code")
    if any(currents[later] <= currents[earlier] for earlier, later in zip(codes, codes[1:])):
        raise ngspice.SimulationError("full scale does not rise with the trim code")
    if codes[0] != 0 or codes[-1] != design.TRIM_CODES - 1:
        raise ngspice.SimulationError("the trim sweep needs both end codes")
    inverse = {code: 1 / currents[code] for code in codes}
    goal = 1 / target

    def between(low, high):
        return low + (inverse[low] - goal) * (high - low) / (inverse[low] - inverse[high])

    if goal > inverse[0]:
        return (between(0, 1), None) if 1 in inverse else (None, 0.0)
    last = design.TRIM_CODES - 1
    if goal < inverse[last]:
        return (between(last - 1, last), None) if last - 1 in inverse else (None, float(last - 1))
    for low, high in zip(codes, codes[1:]):
        if inverse[low] >= goal >= inverse[high]:
            return (between(low, high), None) if high == low + 1 else (None, between(low, high))
    raise ngspice.SimulationError("no trim code brackets the target")


def drift(environment):
    curves = []
    for kit_tc, suffix in ((False, ""), (True, "_kit")):
        nodes = f"drift{suffix}_nodes.txt"
        first = measure(environment, f"drift{suffix}_measure",
                        [("m", design.TRIM_MEASURE_VDD, design.TRIM_MEASURE_TEMP, design.TRIM_MEASURE_CODE)], kit_tc,
                        keep=nodes)["m"]
        code = trim.trim_code(first)
        points = [(f"t{index}", environment.vdd, temp, code) for index, temp in enumerate(DRIFT_TEMPS)]
        found = measure(environment, f"drift{suffix}", points, kit_tc, start=kept(environment, nodes))
        currents = [found[f"t{index}"] for index in range(len(DRIFT_TEMPS))]
        mean = sum(currents) / len(currents)
        ppm = (max(currents) - min(currents)) / mean / (max(DRIFT_TEMPS) - min(DRIFT_TEMPS)) * 1e6
        print(f"ppm_per_c{suffix} = {ppm:.3f}")
        curves.append(currents)

    # write the curves for the datasheet
    path = environment.folder / DRIFT_TABLE
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["temp_c", "fs_ua", "fs_kit_ua"])
        for temp, simulated, kit in zip(DRIFT_TEMPS, *curves):
            table.writerow([f"{temp:g}", f"{simulated:.4f}", f"{kit:.4f}"])
    print(f"drift: wrote {path.name}, {len(DRIFT_TEMPS)} temperatures", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.fullscale")
    parser.add_argument("bench", choices=["fs_trimmed", "fs_untrimmed", "drift"])
    args = parser.parse_args(argv)
    try:
        environment = ngspice.Environment()
        {"fs_trimmed": fs_trimmed, "fs_untrimmed": fs_untrimmed, "drift": drift}[args.bench](environment)
    except (ngspice.SimulationError, trim.TrimError, converter_start.StartError) as error:
        print(f"{args.bench}: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
