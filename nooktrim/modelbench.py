"""Model benches: block runs, parameter files and the real-number model."""

import argparse
import math
import re
import sys

from . import converter_start, design, fullscale, icarus, layout_gradient, linearity, logic, ngspice, parameters, replica, trim

VREF = 0.5
TRIM_CODE = design.TRIM_MEASURE_CODE
FIT_TEMPS = (-40.0, -15.0, 0.0, 50.0, 85.0, 105.0, 125.0)
# The resistor's current, which no port carries, read from a replica of the pass device (replica_lines)
PASS_DEVICE = "pass"
PASS_CURRENT = replica.vector(PASS_DEVICE, "id")
RESISTOR_NODE = "resistor_node"
SUPERPOSITION_LIMIT_PCT = 0.1
GATES = converter_start.GATE_WINDOW
TRIMS = converter_start.TRIM_WINDOW
FALLBACK = re.compile(r"(?im)^warning: .*stepping failed|^note: transient op started")
WAKE = ngspice.ROOT / "benches" / "wake.sp"
CORE_POINT = "core_start_nodes.txt"
GMIN_START = "Starting dynamic gmin stepping"
NOMINAL = ngspice.ROOT / "tests" / "cases" / "nominal.params"

SUPPLY = """* supply, and the reference through its 10 kOhm source
vsupply vdd 0 {{vdd}}
vreference reference 0 {vref}
rreference reference vref 10k
{trim_pins}"""

CONVERTER_DECK = """* Converter alone into the bias mirror
.include {header}
.include {netlist}
* The drawn core is listed whole, so its bias mirror, the converter's load, comes from the schematic.
.include {mirror}

{supply}

xconverter vdd 0 vref trim0 trim1 trim2 trim3 trim4 iout vdd resistor_node resistor_node vi_converter
viout iout iin 0
xmirror vdd 0 iin vbp vbc bias_mirror

{replicas}

{options}
.save i(viout) v(resistor_node) {pass_current}

.control
{steps}
quit
.endc
.end
"""

CORE_DECK = """* Segment currents of the converter and the core
.include {header}
.include {netlist}

{supply}

* converter into the core through an ammeter
xconverter vdd 0 vref trim0 trim1 trim2 trim3 trim4 iref vdd resistor_node resistor_node vi_converter
viref iref iin 0
xcore vdd 0 iin
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ outp outn vbp vbc dac_core

* bias clamp, open with en high
xclamp vdd vbp vbc vdd bias_clamp

* both outputs held at 0 V by ammeters
voutp outp 0 0
voutn outn 0 0

* switch gates through 1 kOhm, all on outn, then each segment alone on outp, then all on outp, one a window
{gates}

{options}
.save i(viref) i(voutp) i(voutn) v(resistor_node)

.control
{steps}
quit
.endc
.end
"""


def trim_pins(code):
    """Trim pins through 1 kOhm, each set by a parameter t0 to t4 that alterparam can change."""
    levels = fullscale.trim_bits(code)
    lines = [".param " + " ".join(f"t{bit}={level}" for bit, level in enumerate(levels))]
    for bit in range(len(levels)):
        lines += [f"vtrim{bit} trim{bit}_source 0 {{t{bit}*vdd}}", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    return "\n".join(lines)


def supply(trim_code):
    return SUPPLY.format(vref=VREF, trim_pins=trim_pins(trim_code))


def switch(segments, on, vdd):
    """alter lines that turn segments on (outp) or off (outn)."""
    low, high = (0, vdd) if on else (vdd, 0)
    return [line for k in segments for line in (f"alter vgatep{k} dc = {low:g}", f"alter vgaten{k} dc = {high:g}")]


def gate_lines(states):
    """Gate sources through 1 kOhm for [(label, segments on outp)].

    A single state gives steady levels, which alter lines switch between operating points. Several states
    give sources that follow the supply and then step through the states, one a window."""
    def source(levels):
        return levels[0] if len(levels) == 1 else converter_start.stepped(levels, GATES)

    lines = []
    for k in range(parameters.SEGMENTS):
        on = [k in segments for _, segments in states]
        lines += [f"vgatep{k} gatep{k} 0 {source(['0' if state else '{vdd}' for state in on])}",
                  f"rgatep{k} gatep{k} swp{k} 1k",
                  f"vgaten{k} gaten{k} 0 {source(['{vdd}' if state else '0' for state in on])}",
                  f"rgaten{k} gaten{k} swn{k} 1k"]
    return "\n".join(lines)


def check_vres(values, labels, name):
    for label in labels:
        vres = ngspice.need(values, f"vres_{label}", name)
        if not fullscale.VRES_RANGE[0] <= vres <= fullscale.VRES_RANGE[1]:
            raise converter_start.FalsePoint(f"{name}: resistor node at {vres:.4f} V in state {label}, outside "
                                             f"{fullscale.VRES_RANGE[0]} to {fullscale.VRES_RANGE[1]} V")


def converter_points():
    """(label, temp, trim code) of the converter run: every trim code at 27 C, then code 17 over temperature."""
    points = [(f"c{code}", parameters.TEMP_REF, code) for code in range(design.TRIM_CODES)]
    return points + [(f"t{index}", temp, TRIM_CODE) for index, temp in enumerate(FIT_TEMPS)]


def swept_trim_pins():
    """Trim pins through 1 kOhm that step through every code, one a window, while sweep is 1, and hold the
    code of t0 to t4 while it is 0."""
    lines = [".param sweep=1 " + " ".join(f"t{bit}={level}" for bit, level in enumerate(fullscale.trim_bits(TRIM_CODE)))]
    for bit in range(design.TRIM_BITS):
        levels = [f"{{vdd*(sweep*{(code >> bit) & 1}+(1-sweep)*t{bit})}}" for code in range(design.TRIM_CODES)]
        lines += [f"vtrim{bit} trim{bit}_source 0 {converter_start.stepped(levels, TRIMS)}",
                  f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    return "\n".join(lines)


def replica_lines():
    """The pass device's replica in the converter deck.

    On a mismatch sample the replica's current differs from the pass device's by its own draw. r_unit, the
    resistor's slope, and k_copy, the output over the resistor current, both carry that error, but the model's
    iref rests on k_copy over r_unit alone, where it cancels as far as the error is the same at every trim
    code. On ten tt samples a single W 80 replica, before the pass device was drawn as four fingers, which are
    now replicated finger for finger, moved r_unit and k_copy by -1.3 to +1.3%, their ratio by under 0.07%
    and the fit error by under 0.04 points, and left inl_lsb and dnl_lsb unchanged. a1 and a2 come from the
    output current alone. The pass device is replicated rather than its cascode, whose lvt device's Vth spread is seven times
    the pass device's by the kit's Avt (2.4 against 0.33 mV)."""
    return "\n".join(["* The resistor's current comes from a replica of the pass device, since extraction renumbers the",
                      "* converter's devices and no port carries it.",
                      *replica.lines("xconverter", [PASS_DEVICE], {"vdd": "vdd", "vss": "0"})])


def converter_run(environment):
    """{label: (iout in uA, resistor current in uA)} of the converter alone into the bias mirror.

    One ramp at 27 C steps the trim pins through every code, a window each; one ramp at each temperature of
    the fit holds code 17."""
    figures = [("iout", "i(viout)", "1e6"), ("ipass", PASS_CURRENT, "1e6"), ("vres", f"v({RESISTOR_NODE})", "")]
    points = converter_points()
    codes = [label for label, temp, _ in points if temp == parameters.TEMP_REF]
    temps = [(label, temp) for label, temp, _ in points if label not in codes]
    if codes != [f"c{code}" for code in range(design.TRIM_CODES)]:
        raise ngspice.SimulationError("converter: the code sweep is not every trim code in order at 27 C")
    steps = ["alterparam sweep=1", "reset", f"option temp={parameters.TEMP_REF:g}",
             *converter_start.window_lines(codes, figures, "i(viout)", TRIMS)]
    for label, temp in temps:
        steps += ["alterparam sweep=0", "reset", f"option temp={temp:g}",
                  *converter_start.window_lines([label], figures, "i(viout)", TRIMS)]
    supply_lines = SUPPLY.format(vref=VREF, trim_pins=swept_trim_pins())
    deck = CONVERTER_DECK.format(header=environment.header, netlist=environment.netlist, supply=supply_lines,
                                 mirror=ngspice.ROOT / "cells" / "bias_mirror.spice", pass_current=PASS_CURRENT,
                                 replicas=replica_lines(),
                                 options=converter_start.ramp_options(), steps="\n".join(steps))
    values = ngspice.run(converter_start.ramp_sources(deck), environment.folder / "converter.sp")
    labels = [label for label, _, _ in points]
    converter_start.window_times(values, codes, "converter", TRIMS)
    for label, _ in temps:
        converter_start.window_times(values, [label], "converter", TRIMS)
    for label in labels:
        converter_start.settled(values, label, "converter")
    check_vres(values, labels, "converter")
    resistor_nodes = [values[f"vres_{label}"] for label in labels]
    print(f"converter: vres {min(resistor_nodes):.4f} to {max(resistor_nodes):.4f} V over {len(labels)} points", flush=True)
    found = {}
    for label, temp, code in points:
        iout = ngspice.need(values, f"iout_{label}", "converter")
        ipass = abs(ngspice.need(values, f"ipass_{label}", "converter"))
        if not iout > 0 or not ipass > 0:
            raise ngspice.SimulationError(f"converter: no output or pass current at {temp:g} C, trim {code}")
        found[label] = (iout, ipass)
    return found


def fit_converter(found):
    """(r_unit, k_copy, a1, a2, worst fit error in percent) from the converter run.

    r_unit is the least-squares slope of vref over the resistor current against the resistor's units, through
    zero, at 27 C. k_copy is the mean ratio of output to resistor current there. a1 and a2 fit the output
    current at trim 17 over temperature, so the copy's own drift is folded into them."""
    codes = range(design.TRIM_CODES)
    units = [design.resistor_units(code) for code in codes]
    resistances = [VREF / (found[f"c{code}"][1] * 1e-6) for code in codes]
    r_unit = sum(r * u for r, u in zip(resistances, units)) / sum(u * u for u in units)
    k_copy = sum(found[f"c{code}"][0] / found[f"c{code}"][1] for code in codes) / len(units)

    # Solve the 2 x 2 normal equations of ratio - 1 = a1 d + a2 d^2
    reference = found[f"c{TRIM_CODE}"][0]
    deltas = [temp - parameters.TEMP_REF for temp in FIT_TEMPS]
    ratios = [reference / found[f"t{index}"][0] - 1 for index in range(len(FIT_TEMPS))]
    s11 = sum(d ** 2 for d in deltas)
    s12 = sum(d ** 3 for d in deltas)
    s22 = sum(d ** 4 for d in deltas)
    b1 = sum(y * d for y, d in zip(ratios, deltas))
    b2 = sum(y * d ** 2 for y, d in zip(ratios, deltas))
    determinant = s11 * s22 - s12 * s12
    if not determinant > 0:
        raise ngspice.SimulationError("the temperature points can't fit a1 and a2")
    a1 = (b1 * s22 - b2 * s12) / determinant
    a2 = (s11 * b2 - s12 * b1) / determinant

    # Compare the fitted reference current with every point
    values = {"r_unit": r_unit, "k_copy": k_copy, "a1": a1, "a2": a2}
    worst = 0.0
    for label, temp, code in converter_points():
        modelled = parameters.iref(values, VREF, code, temp) * 1e6
        worst = max(worst, abs(modelled / found[label][0] - 1) * 100)
    return r_unit, k_copy, a1, a2, worst


CORE_STATES = [("off", []), *((f"s{k}", [k]) for k in range(parameters.SEGMENTS)),
               ("all", list(range(parameters.SEGMENTS)))]


def core_run(environment, trim_code=TRIM_CODE):
    """(iref in uA, [19 segment currents in uA], code-255 full scale in uA) of converter and core in one run.

    Every segment is measured alone on outp, less the outp current with all segments on outn, so that the
    draw of the sample is the same for all of them. Each state is an operating point. A first run finds the
    state with every segment off by gmin stepping, about 2 s with the drawn core, and writes its node
    voltages; the run of all the states holds every node there (converter_start.held_start), about 0.3 s a
    state where gmin stepping took 1.8 s. Where the held run fails, or a state is false, every state is taken
    again by gmin stepping from the chain node sets. Where ngspice's solver fails on the first state or on
    that run, or a point is false, the run is taken again from one supply ramp through all the states, about
    55 s."""
    labels = [label for label, _ in CORE_STATES]
    figures = [("ip", "i(voutp)", "1e6"), ("iref", "i(viref)", "1e6")]

    def core_deck(options, steps):
        return CORE_DECK.format(header=environment.header, netlist=environment.netlist, supply=supply(trim_code),
                                gates=gate_lines(CORE_STATES[:1]), options=options, steps="\n".join(steps))

    def operating_points():
        # Find the first state from zero, then hold every node there for all of them
        start = converter_start.start(environment.netlist.read_text(),
                                      [("xconverter", trim_code, {"vres": RESISTOR_NODE})])
        first = ngspice.run(core_deck(start, [*fullscale.operating_point("vres_start", []),
                                              *converter_start.point_lines(CORE_POINT)]),
                            environment.folder / "core_start.sp")
        check_vres(first, ["start"], "core_start")
        steps = []
        for label, on in CORE_STATES:
            steps += [*switch(on, True, environment.vdd),
                      *fullscale.operating_point(f"vres_{label}", [(f"{prefix}_{label}", vector, scale)
                                                                  for prefix, vector, scale in figures]),
                      *switch(on, False, environment.vdd)]
        def held():
            path = environment.folder / "core.sp"
            values = ngspice.run(core_deck(converter_start.held_start(environment.folder / CORE_POINT), steps), path)
            stepped = path.with_suffix(".log").read_text().count(GMIN_START)
            print(f"core: {len(CORE_STATES)} states from the first state's point, {stepped} of them by gmin "
                  "stepping", flush=True)
            return core_readings(values)

        # Take every state again by gmin stepping from the chain node sets where the held run fails
        return converter_start.with_gmin_fallback(
            "core", held, lambda: core_readings(ngspice.run(core_deck(start, steps), environment.folder / "core_gmin.sp")))

    def ramp():
        steps = converter_start.window_lines(labels, [*figures, ("vres", f"v({RESISTOR_NODE})", "")],
                                             "i(voutp)-i(voutn)", GATES)
        deck = CORE_DECK.format(header=environment.header, netlist=environment.netlist, supply=supply(trim_code),
                                gates=gate_lines(CORE_STATES), options=converter_start.ramp_options(),
                                steps="\n".join(steps))
        values = ngspice.run(converter_start.ramp_sources(deck), environment.folder / "core_ramp.sp")
        converter_start.window_times(values, labels, "core", GATES)
        for label in labels:
            converter_start.settled(values, label, "core")
        return core_readings(values)

    return converter_start.with_ramp_fallback("core", operating_points, ramp)


def core_readings(values):
    """The core run's figures from its printed values."""
    check_vres(values, [label for label, _ in CORE_STATES], "core")
    offset = ngspice.need(values, "ip_off", "core")
    reference = ngspice.need(values, "iref_off", "core")
    if not reference > 0:
        raise ngspice.SimulationError(f"core: the converter delivers {reference} uA into the core")
    currents = [ngspice.need(values, f"ip_s{k}", "core") - offset for k in range(parameters.SEGMENTS)]
    if any(not current > 0 for current in currents):
        raise ngspice.SimulationError("core: a segment turned on adds no current to outp")
    full = ngspice.need(values, "ip_all", "core")
    print(f"core: iref {reference:.4f} uA, outp {offset * 1e3:.4f} nA with every segment off, "
          f"{full:.4f} uA with every segment on", flush=True)
    return reference, currents, full


def segment_errors(reference, currents):
    """e_k of each segment: its current over n_k sixteenths of the reference, less one."""
    return [current / (units * reference / parameters.REFERENCE_UNITS) - 1
            for current, units in zip(currents, parameters.SEGMENT_UNITS)]


def sample_name(environment):
    return environment.seed if environment.seed else "nominal"


def block_parameters(environment, name, t_wake_us, wake_source):
    """Write the parameter file of this corner and sample from the two block runs and the wake-up time; return
    it, the file's terms up to t_wake_us and the code-255 current of the core run."""
    r_unit, k_copy, a1, a2, fit = fit_converter(converter_run(environment))
    print(f"{name}: r_unit {r_unit:.3f} Ohm, k_copy {k_copy:.5f}, a1 {a1:.4e}/C, a2 {a2:.4e}/C2, "
          f"fit within {fit:.3f}%", flush=True)
    reference, currents, full = core_run(environment)
    errors = segment_errors(reference, currents)
    terms = (r_unit, k_copy, a1, a2, t_wake_us)
    path = parameters.write(environment.folder / "model.params", environment.corner, sample_name(environment),
                            *terms, errors,
                            source=f"written by python3 -m nooktrim.modelbench {name} from its converter and core "
                                   f"runs, t_wake_us {wake_source}")
    superposition = (sum(currents) / full - 1) * 100
    print(f"{name}: wrote {path.name}, segment errors {min(errors) * 100:+.3f}% to {max(errors) * 100:+.3f}%")
    print(f"fit_error_pct = {fit:.4f}")
    print(f"superposition_pct = {round(superposition, 4) + 0.0:.4f}")
    if abs(superposition) > SUPERPOSITION_LIMIT_PCT:
        raise ngspice.SimulationError(f"{name}: the segments alone add up to {superposition:+.3f}% off the code-255 "
                                      "current, so segment currents do not compose")
    return path, terms, full


def model_levels(path, environment, folder_name):
    folder = environment.folder / folder_name
    folder.mkdir(exist_ok=True)
    return logic.model_currents(path, environment.corner, TRIM_CODE, environment.temp, folder)


def write_levels(levels, path):
    path.write_text("code,outp_a\n" + "".join(f"{code},{level!r}\n" for code, level in enumerate(levels)))


def inl_model(environment):
    # Take t_wake_us from the nominal file, because the code sweep holds en high and never reads it.
    t_wake_us = parameters.read(NOMINAL)["t_wake_us"]
    path, _, _ = block_parameters(environment, "inl_model", t_wake_us,
                                  f"from tests/cases/{NOMINAL.name}, unused with en held high")
    levels = model_levels(path, environment, "model")
    write_levels(levels, environment.folder / "levels.csv")
    code, worst_inl = linearity.worst(linearity.inl(levels))
    step, worst_dnl = linearity.worst(linearity.dnl(levels))
    print(f"inl_model: worst INL {worst_inl:+.4f} LSB at code {code}, worst DNL {worst_dnl:+.4f} LSB at "
          f"{step} to {step + 1}")
    print(f"inl_lsb = {abs(worst_inl):.5f}")
    print(f"dnl_lsb = {abs(worst_dnl):.5f}")


def wake_deck(text, header, netlist, folder=WAKE.parent):
    """The wake deck's text with the header and netlist included after its title line and its own includes
    made absolute against folder."""
    title, _, body = text.partition("\n")
    if not body.strip():
        raise ngspice.SimulationError("the wake deck has nothing after its title line")
    return f"{title}\n.include {header}\n.include {netlist}\n{fullscale.absolute_includes(body, folder)}"


def wake_time(environment, text, folder=WAKE.parent):
    """t_wake_us that the wake deck prints, run at this corner in the bench's folder."""
    values = ngspice.run(wake_deck(text, environment.header, environment.netlist, folder),
                         environment.folder / "wake.sp")
    t_wake_us = ngspice.need(values, "t_wake_us", "wake")
    if not t_wake_us > 0:
        raise ngspice.SimulationError(f"wake: t_wake_us = {t_wake_us:g} is not a positive time")
    print(f"wake: outp within 1% {t_wake_us:.3f} us after en rises, the worse of the two cases", flush=True)
    return t_wake_us


def model_fs(environment):
    # run the wake deck first
    if not WAKE.is_file():
        raise ngspice.SimulationError(f"{WAKE} is missing, so no wake-up time can be taken")
    t_wake_us = wake_time(environment, WAKE.read_text())
    print(f"t_wake_us = {t_wake_us:.4f}")

    path, terms, transistors = block_parameters(environment, "model_fs", t_wake_us,
                                                f"from {WAKE.parent.name}/{WAKE.name} at this corner")
    modelled = model_levels(path, environment, "model")[design.CODES - 1] * 1e6
    error = (modelled / transistors - 1) * 100
    print(f"model_fs: model {modelled:.4f} uA, transistors {transistors:.4f} uA at code 255, trim {TRIM_CODE}")
    print(f"fs_model_ua = {modelled:.4f}")
    print(f"fs_transistors_ua = {transistors:.4f}")
    print(f"error_pct = {error:.4f}")

    # Run the model on gradient errors of the drawn and of a row-by-row placement
    for gradient in layout_gradient.GRADIENTS:
        for placement in layout_gradient.PLACEMENTS:
            errors = layout_gradient.segment_errors(gradient, placement)
            name = f"{gradient}_{placement}"
            gradient_path = parameters.write(environment.folder / f"{name}.params", environment.corner, "nominal",
                                             *terms, errors,
                                             source=f"{layout_gradient.describe(gradient)}, {placement} placement")
            levels = model_levels(gradient_path, environment, name)
            print(f"inl_{name}_lsb = {abs(linearity.worst(linearity.inl(levels))[1]):.5f}")


def converter_stress(environment):
    """The converter run alone, failed on any solver error, fallback of ngspice, unsettled ramp or resistor node
    out of range; the converter run itself fails on the last two."""
    found = converter_run(environment)
    log = (environment.folder / "converter.log").read_text()
    fallbacks = len(FALLBACK.findall(log))
    r_unit, k_copy, _, _, fit = fit_converter(found)
    print(f"converter_stress: r_unit {r_unit:.3f} Ohm, k_copy {k_copy:.5f}, fit within {fit:.3f}%", flush=True)
    print(f"fallbacks = {fallbacks}")
    if fallbacks:
        raise ngspice.SimulationError(f"converter_stress: {fallbacks} steps needed a fallback of ngspice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.modelbench")
    parser.add_argument("bench", choices=["inl_model", "model_fs", "converter_stress"])
    args = parser.parse_args(argv)
    try:
        environment = ngspice.Environment()
        {"inl_model": inl_model, "model_fs": model_fs, "converter_stress": converter_stress}[args.bench](environment)
    except (ngspice.SimulationError, parameters.ParameterError, icarus.SimulationError, linearity.LevelError,
            trim.TrimError, converter_start.StartError, replica.ReplicaError) as error:
        print(f"{args.bench}: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
