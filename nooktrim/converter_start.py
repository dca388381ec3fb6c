"""Converter start: the supply ramp that every converter deck takes its points from, and the chain node sets
of the plain benches.

A DC operating point of the converter can overflow in res_xhigh_po's voltage coefficient, or land on a
false point, during ngspice's gmin stepping, whatever node sets it is given: 17 of 100 ss_cold stress
samples failed so. A supply ramp from zero is the power-up that the silicon sees and has no such start,
so the converter-alone decks take every point as the end of a short transient instead: the supply and
every pin tied to it rise from 0 in RAMP_US, the output is read at CHECK_US and STOP_US, and the point
counts only if the two readings agree within SETTLED. The decks that also hold the drawn core take operating
points first, since a ramp costs them about 16 s a point, and go to the ramps through with_ramp_fallback
only where the solver failed or a point is false; the full-scale benches take a false point alone again.
Their first deck finds its point by gmin stepping from the chain node sets and writes every node voltage
(point_lines); their later decks of the same circuit text hold every node there (held_start), which cuts an
operating point with the drawn core from about 450 Newton steps to about ten.
The transient runs at RELTOL, since ngspice's default tolerance leaves a steady current wandering by about
1e-4 of itself, and by Gear's method, since the trapezoidal rule can leave a capacitive current ringing in
an ammeter without decay.

The plain benches, whose own transients start from an operating point, keep the chain node sets.
"""

import argparse
import re
import sys
from pathlib import Path

from . import design, ngspice

ROOT = Path(__file__).resolve().parent.parent
CONVERTER = ROOT / "cells" / "vi_converter.spice"
SUBCIRCUIT = "vi_converter"
VRES = 0.5
TOP = "vres"
GROUND = ("vss", "0")
RAILS = ("vdd", "vss", "0")

# Poly resistor sections under the kit's generic names or the fixed-width names that Magic extracts, such as
# sky130_fd_pr__res_xhigh_po_5p73, whose width the name gives
SECTION = re.compile(r"(sky130_fd_pr__res_x?high_po)(?:_(\d+)p(\d+))?")

# Sheet and end resistance of each poly kind, as the kit's Magic generator sizes them
SECTION_OHMS = {"sky130_fd_pr__res_high_po": (319.8, 194.82), "sky130_fd_pr__res_xhigh_po": (2000.0, 188.2)}
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
TRIM_GATE = re.compile(r"trim(\d+)")

# A closed trim switch is a conductance far above a unit's
CLOSED_SWITCH = 1e6
PER_LINE = 4

# Supply ramp of the converter decks
RAMP_US = 10.0
CHECK_US = 30.0
STOP_US = 40.0
STEP_NS = 100.0
MAX_STEP_US = 1.0
RELTOL = 1e-5
METHOD = "gear"
SETTLED = 1e-5
UNSETTLED = "converter_start: unsettled point"
RAMPED = "fullscale: operating point failed, every point taken again from a supply ramp"
UNHELD = "converter_start: operating point held at an earlier point failed, every point taken again by gmin stepping"

# Tolerance of the operating points that start from an earlier run's point (held_start)
HELD_RELTOL = 1e-5
NODE_LINE = re.compile(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")

# Windows of one ramp that holds several states, such as the converter's trim codes or the core's gate
# settings: the first state is read at STOP_US, each later one a window after the one before, and each is
# checked a window's check time before its reading. After a trim step the converter's loop rings for about
# 5 us before its output holds to 1e-8 (ss_cold, -40 C), and the core's outputs settle in tens of ns after a
# gate step.
TRIM_WINDOW = (8.0, 2.0)
GATE_WINDOW = (2.0, 1.0)
EDGE_NS = 10.0

# Plain benches that take an operating point, the instance path of their converter and the net of its vres port
INCLUDES = {"converter": ("xconverter", "resistor_node"), "macro": ("xdut.xconverter", "xdut.vres")}
INCLUDE_FOLDER = ROOT / "benches" / "start"


class StartError(ValueError):
    """The netlist has no resistor chain that the start can be written for."""


class FalsePoint(ngspice.SimulationError):
    """A converter point came out with its resistor node outside its range, or off the supply ramp's point."""


class UnsettledPoint(ngspice.SimulationError):
    """A ramp point read differently at its check time and at its reading."""


def subcircuit(text, name=SUBCIRCUIT):
    """(ports, [instance lines as lowercase word lists]) of a subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise StartError(f"the netlist holds no {name} subcircuit")
    lines = [line.lower().split() for line in found[2].split("\n") if line.strip() and line.strip()[0] not in "*.$"]
    return found[1].lower().split(), lines


def element(words):
    """(name, nodes, model, {parameter: value}) of an instance line; the model is the last word before the
    parameters."""
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return positional[0], positional[1:-1], positional[-1], parameters


def unit_names():
    """The composite units as the layout labels them: fixed1 to fixed16, then each trim segment from bit 4 down,
    with a letter for each unit of a segment of more than one."""
    names = [f"fixed{index}" for index in range(1, design.FIXED_UNITS + 1)]
    for bit in reversed(range(design.TRIM_BITS)):
        weight = design.TRIM_WEIGHTS[bit]
        count = round(max(weight, 1 / weight))
        names += [f"seg{bit}"] if count == 1 else [f"seg{bit}{chr(ord('a') + index)}" for index in range(count)]
    return names


def inner_nodes(unit):
    return (f"{unit}_a", f"{unit}_b")


def section(words):
    """(name, r0, r1, ohms) of a kit poly resistor section, or None for any other element."""
    name, nodes, model, parameters = element(words)
    kind = SECTION.fullmatch(model)
    if not kind:
        return None
    try:
        width = float(parameters["w"] if "w" in parameters else f"{kind[2]}.{kind[3]}")
        length = float(parameters["l"])
    except (KeyError, ValueError):
        raise StartError(f"{SUBCIRCUIT}: {name} has no numeric w and l") from None
    if len(nodes) < 2 or not width > 0 or not length > 0:
        raise StartError(f"{SUBCIRCUIT}: {name} is no two-terminal section of positive size")
    sheet, end = SECTION_OHMS[kind[1]]
    return name, nodes[0], nodes[1], (2 * end + length * sheet) / width


def live(first, second):
    """Whether a section reaches a node other than a rail, as no dummy does."""
    return not (first in RAILS and second in RAILS)


def unit_path(unit, sections):
    """(end node, end node, ohms, [(inner node, share of ohms from the first end)]) of one unit, walked along its
    sections from one end through its two inner nodes to the other."""
    inner = inner_nodes(unit)
    touching = [found for found in sections if found[1] in inner or found[2] in inner]
    entries = [found for found in touching if not (found[1] in inner and found[2] in inner)]
    if len(touching) != 3 or len(entries) != 2:
        raise StartError(f"{SUBCIRCUIT}: unit {unit} is no series chain of sections through {inner[0]} and {inner[1]}")

    # Walk from the first end to the other
    name, first, second, ohms = entries[0]
    start, node = (first, second) if second in inner else (second, first)
    walk, used, total = [], {name}, ohms
    while node in inner:
        walk.append((node, total))
        step = [found for found in touching if found[0] not in used and node in found[1:3]]
        if len(step) != 1:
            raise StartError(f"{SUBCIRCUIT}: unit {unit} branches at {node}")
        name, first, second, ohms = step[0]
        used.add(name)
        total += ohms
        node = second if first == node else first
    if len(used) != 3 or node == start or sorted(inner) != sorted(inner_node for inner_node, _ in walk):
        raise StartError(f"{SUBCIRCUIT}: unit {unit} is no series chain of sections through {inner[0]} and {inner[1]}")
    return start, node, total, [(inner_node, above / total) for inner_node, above in walk]


def chain(text):
    """(ports, {unit: unit_path()}, {trim bit: (node, node)} of its switches) of the converter in text, schematic
    or extraction, found by the labelled node names. Stops unless every composite unit is found and every live
    resistor section belongs to one."""
    ports, lines = subcircuit(text)
    sections = [found for found in map(section, lines) if found]
    names = unit_names()
    missing = [unit for unit in names if not all(any(node in found[1:3] for found in sections)
                                                  for node in inner_nodes(unit))]
    if missing:
        raise StartError(f"{SUBCIRCUIT} holds {len(names) - len(missing)} of the {len(names)} composite units by "
                         f"their labelled inner nodes; missing {', '.join(missing)}")
    units = {unit: unit_path(unit, sections) for unit in names}
    inner = {node for unit in names for node in inner_nodes(unit)}
    stray = [name for name, first, second, _ in sections
             if live(first, second) and first not in inner and second not in inner]
    if stray:
        raise StartError(f"{SUBCIRCUIT} has live resistor sections outside the {len(names)} units: {', '.join(stray)}")

    # Switches by their gates on the trim pins, one drain and source pair a bit over all its fingers
    pairs = {}
    for words in lines:
        _, nodes, model, _ = element(words)
        gate = TRIM_GATE.fullmatch(nodes[1]) if len(nodes) == 4 and MOSFET.fullmatch(model) else None
        if gate:
            pairs.setdefault(int(gate[1]), set()).add(frozenset((nodes[0], nodes[2])))
    if sorted(pairs) != list(range(design.TRIM_BITS)) or any(len(found) != 1 or len(next(iter(found))) != 2
                                                            for found in pairs.values()):
        raise StartError(f"{SUBCIRCUIT} has trim switches on bits {sorted(pairs)}, not one pair of nodes on each of "
                         f"bits 0 to {design.TRIM_BITS - 1}")
    switches = {bit: tuple(sorted(next(iter(found)))) for bit, found in sorted(pairs.items())}
    return ports, units, switches


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise StartError("the resistor chain has a node with no path to vres or vss")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def node_voltages(text, trim_code, vres=VRES):
    """{node inside the converter: volts} along the resistor chain at the current that vres over the chain sets."""
    design.resistor_units(trim_code)
    _, units, switches = chain(text)
    branches = [(first, second, 1 / ohms) for first, second, ohms, _ in units.values()]
    closed = CLOSED_SWITCH * max(conductance for _, _, conductance in branches)
    branches += [(*switches[bit], closed) for bit in switches if (trim_code >> bit) & 1]

    # Nodal equations of the chain, vres and vss held
    fixed = {TOP: vres, **{name: 0.0 for name in GROUND}}
    nodes = sorted({node for top, bottom, _ in branches for node in (top, bottom)} - set(fixed))
    index = {node: position for position, node in enumerate(nodes)}
    matrix = [[0.0] * len(nodes) for _ in nodes]
    vector = [0.0] * len(nodes)
    for top, bottom, conductance in branches:
        for here, there in ((top, bottom), (bottom, top)):
            if here not in index:
                continue
            matrix[index[here]][index[here]] += conductance
            if there in index:
                matrix[index[here]][index[there]] -= conductance
            else:
                vector[index[here]] += conductance * fixed[there]
    voltages = dict(zip(nodes, solve(matrix, vector)))
    voltages.update(fixed)

    # Inner nodes of each unit
    for first, second, _, taps in units.values():
        for inner, share in taps:
            voltages[inner] = voltages[first] + share * (voltages[second] - voltages[first])
    return {node: volts for node, volts in voltages.items() if node not in GROUND}


def nodeset_lines(text, path, trim_code, outer=None, vres=VRES):
    """.nodeset lines for one converter instance, its inner nodes under the instance path and its ports, vres
    among them, under the nets that outer names for them in the deck."""
    outer = {port.lower(): net for port, net in (outer or {}).items()}
    ports, _ = subcircuit(text)
    voltages = node_voltages(text, trim_code, vres)
    unnamed = sorted(node for node in voltages if node in ports and node not in outer)
    if unnamed:
        raise StartError(f"the ports {', '.join(unnamed)} of {SUBCIRCUIT} at {path} have no net named in the deck")
    pairs = [f"v({outer[node] if node in ports else f'{path}.{node}'})={volts:.5f}"
             for node, volts in sorted(voltages.items())]
    lines = [".nodeset " + " ".join(pairs[:PER_LINE])]
    lines += ["+ " + " ".join(pairs[start:start + PER_LINE]) for start in range(PER_LINE, len(pairs), PER_LINE)]
    return lines


def start(text, instances):
    """The start of a converter deck for [(instance path, trim code, {port: outer net})]."""
    lines = ["* Start from gmin stepping with every node of the resistor chain set near its point at the",
             "* intended current, because res_xhigh_po's voltage coefficient overflows in a start far from it.",
             "* Source stepping was tried and is worse: adaptive steps overflowed more often, and fixed steps",
             "* failed into ngspice's transient operating point, which left the output copy unsettled.",
             ".option noopiter"]
    for path, code, outer in instances:
        lines += nodeset_lines(text, path, code, outer)
    return "\n".join(lines)


def point_lines(file_name):
    """Control lines that write every node voltage of the last operating point to file_name in the run folder,
    as .ic lines, for held_start() to read. ngspice lowercases the name, so it must be lowercase."""
    if file_name != file_name.lower():
        raise StartError(f"{file_name} is not lowercase, and ngspice writes node files under lowercase names")
    return [f"wrnodev {file_name}"]


def held_start(path, skip=()):
    """The start of a deck that holds every node at the point that an earlier run of the same circuit text wrote
    through point_lines(), with the tolerance at HELD_RELTOL. Nodes named in skip are left free: ngspice's KLU
    solver can set no node that only a voltage source drives, such as a bench's probe, and aborts the run.

    Each operating point still starts afresh in ngspice, but from node sets at that point, so the Newton
    iteration converges in about ten steps, where gmin stepping from zero takes about 450; ngspice falls back
    to gmin stepping by itself where it does not. The tighter tolerance keeps a point started near, rather
    than at, its solution to 1e-7 of the gmin-stepped one, where the default left 6e-5 (converter, 5% off)."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} is missing, so the deck has no point to start from")
    text = path.read_text()
    lines = [line for line in text.split("\n") if line.strip() and not line.startswith("*")]
    nodes = [NODE_LINE.fullmatch(line.strip()) for line in lines]
    if not lines or not all(nodes):
        raise ngspice.SimulationError(f"{path} holds no node voltage or a line that is no finite one")
    nodes = [(found[1], found[2]) for found in nodes if found[1].lower() not in {name.lower() for name in skip}]
    lines = [f"* Every node held at the point of {path.name}, written by an earlier run of the same circuit",
             f".option reltol={HELD_RELTOL:g}"]
    return "\n".join(lines + [f".nodeset v({node})={volts}" for node, volts in nodes])


def ramped(level):
    """A source value that rises from 0 to level, a braced expression such as {vdd}, over the ramp."""
    return f"pwl(0 0 {RAMP_US:g}u {level})"


# A voltage source whose value is a braced expression of vdd, with or without dc before it
SUPPLY_SOURCE = re.compile(r"(?im)^(v\S+[ \t]+\S+[ \t]+\S+[ \t]+)(?:dc[ \t]+)?(\{[^}\n]*\bvdd\b[^}\n]*\})[ \t]*$")


def ramp_sources(text):
    """The deck text with the supply and every source that follows vdd rising together over the ramp, each
    keeping its level as its DC value for an operating point."""
    rewritten = SUPPLY_SOURCE.sub(lambda found: f"{found[1]}dc {found[2]} {ramped(found[2])}", text)
    if not re.search(r"(?im)^vsupply\s+vdd\s+0\s+dc\s+\S+\s+pwl\(", rewritten):
        raise StartError("the deck has no supply source vsupply from vdd to 0 at {vdd} to ramp")
    return rewritten


def ramp_options():
    """Deck lines that set the transient's tolerance."""
    return "\n".join(["* Every converter point is the end of a supply ramp (nooktrim/converter_start.py), at a tolerance",
                      "* that holds a steady current to about 1e-6 of itself, where the default wanders by 1e-4, and by",
                      "* Gear's method, since the trapezoidal rule left the output ammeter's current ringing 0.3% off",
                      "* the steady value after a 2 us ramp.",
                      f".option reltol={RELTOL:g} method={METHOD}"])


def let_lines(figures, index=None):
    """let lines of [(name, vector, scale)], each vector taken at index where one is given and times scale
    where scale is not empty."""
    lines = []
    for name, vector, scale in figures:
        value = vector if index is None else f"{vector}[{index}]"
        lines.append(f"let {name} = {value}*{scale}" if scale else f"let {name} = {value}")
    return lines


def ramp_lines(figures, checks):
    """Control lines that take one point from a supply ramp.

    figures is [(name, vector, scale)] read at the ramp's end; checks is [(label, vector)], each vector read
    at its first point saved, at CHECK_US, and at its last, STOP_US, printed as {label}_early and
    {label}_late, whose agreement settled() tests."""
    lines = [f"tran {STEP_NS:g}n {STOP_US:g}u {CHECK_US:g}u {MAX_STEP_US:g}u"]
    for label, vector in checks:
        lines += [f"let {label}_early = {vector}[0]", f"let {label}_late = {vector}[length(time) - 1]",
                  f"print {label}_early {label}_late"]
    lines += let_lines(figures, "length(time) - 1")
    return lines + [f"print {' '.join(name for name, _, _ in figures)}"]


def same_point(values, pairs, name):
    """Fail unless each (operating-point figure, ramp figure) pair of printed names agrees within SETTLED,
    which shows that the operating point is the one that the supply ramp reaches."""
    for point, ramp in pairs:
        found, reached = ngspice.need(values, point, name), ngspice.need(values, ramp, name)
        if not abs(found - reached) <= SETTLED * abs(reached):
            raise FalsePoint(f"{name}: the operating point has {point} = {found:.9g}, where the supply "
                             f"ramp reaches {reached:.9g}: a false operating point")


def settled(values, label, name):
    """Fail unless the check vector of a ramp point or window reads the same at its check time and its reading."""
    early, late = values.get(f"{label}_early".lower()), values.get(f"{label}_late".lower())
    if early is None or late is None:
        raise ngspice.SimulationError(f"{name}: the ramp at {label} printed no check readings")
    if not abs(early - late) <= SETTLED * abs(late):
        raise UnsettledPoint(f"{UNSETTLED}: {name} at {label} read {early:.9g} at its check time and "
                             f"{late:.9g} at its reading, apart by more than {SETTLED:g} of itself")
    return late


def window_ends(count, window):
    """Reading times in us of count windows of one ramp, for a window of (length, check time) in us."""
    return [STOP_US + window[0] * index for index in range(count)]


def stepped(levels, window):
    """A source value that rises with the ramp to levels[0] and steps to levels[w] at the end of window w - 1,
    each level 0 or a braced expression such as {vdd}."""
    points = ["0 0", f"{RAMP_US:g}u {levels[0]}"]
    for end, before, level in zip(window_ends(len(levels), window), levels, levels[1:]):
        points += [f"{end:g}u {before}", f"{end + EDGE_NS / 1000:g}u {level}"]
    return f"pwl({' '.join(points)})"


def window_lines(labels, figures, check, window):
    """Control lines that take one point at the end of each window of one ramp, in the order of labels.

    figures is [(prefix, vector, scale)], printed as {prefix}_{label}; check is a vector expression also read
    before the end of each window, as {label}_early and {label}_late for settled(). The run is put on a grid
    of STEP_NS, whose times at each reading are printed as {label}_time for window_times() to test."""
    ends = window_ends(len(labels), window)
    grid = lambda us: round(us * 1000 / STEP_NS)
    lines = [f"tran {STEP_NS:g}n {ends[-1]:g}u 0 {MAX_STEP_US:g}u", "linearize", f"let check = {check}"]
    for label, end in zip(labels, ends):
        early = end - (STOP_US - CHECK_US if end == ends[0] else window[1])
        named = [(f"{prefix}_{label}", vector, scale) for prefix, vector, scale in figures]
        lines += [f"let {label}_time = time[{grid(end)}]",
                  f"let {label}_early = check[{grid(early)}]",
                  f"let {label}_late = check[{grid(end)}]",
                  *let_lines(named, grid(end)),
                  f"print {label}_time {label}_early {label}_late {' '.join(name for name, _, _ in named)}"]
    return lines


def window_times(values, labels, name, window):
    """Fail unless each window was read at its own time on the grid."""
    for label, end in zip(labels, window_ends(len(labels), window)):
        read = values.get(f"{label}_time".lower())
        if read is None or not abs(read - end * 1e-6) <= 1e-12:
            raise ngspice.SimulationError(f"{name}: window {label} was read at {read} s, not at {end:g} us")


# Failures that a deck taken again from supply ramps can cure
RAMP_CURES = (ngspice.SolverFailure, FalsePoint, UnsettledPoint)


def with_gmin_fallback(name, held, from_gmin):
    """The result of held(), the points held at an earlier deck's node file, or of from_gmin() where they fail in
    a way that a ramp cures, which gmin stepping from the chain node sets may cure first."""
    try:
        return held()
    except RAMP_CURES as error:
        print(f"{UNHELD}: {name}: {error}", flush=True)
    return from_gmin()


def with_ramp_fallback(name, operating_points, ramps):
    """The result of operating_points(), or of ramps() where the operating points fail in a way that a ramp
    cures; any other failure stops the run with its own error."""
    try:
        return operating_points()
    except RAMP_CURES as error:
        print(f"{RAMPED}: {name}: {error}", flush=True)
    return ramps()


def write_includes(folder=INCLUDE_FOLDER, netlist=CONVERTER):
    """Type out the start of the plain benches, at trim code 17. The chain's nodes carry the same names in the
    schematic and in the extraction, so that one start serves both."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    written = []
    for name, (path, resistor_node) in INCLUDES.items():
        target = folder / f"{name}.inc"
        target.write_text(f"* Converter start for {path} at trim code {design.TRIM_MEASURE_CODE}, "
                          f"typed out by python3 -m nooktrim.converter_start\n"
                          + start(text, [(path, design.TRIM_MEASURE_CODE, {TOP: resistor_node})]) + "\n")
        print(f"converter_start: wrote {target}", flush=True)
        written.append(target)
    return written


def check(netlist):
    """Read the chain of a netlist, such as an extraction of the converter, and print what was found."""
    ports, units, switches = chain(Path(netlist).read_text())
    print(f"converter_start: {netlist}: {len(units)} composite units, trim switches on bits "
          f"{', '.join(str(bit) for bit in switches)}, ports {' '.join(ports)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.converter_start",
                                     description="Type out the converter start of the plain benches.")
    parser.add_argument("--out", default=str(INCLUDE_FOLDER))
    parser.add_argument("--check", metavar="NETLIST", help="only read the chain of NETLIST and print what was found")
    args = parser.parse_args(argv)
    try:
        if args.check:
            check(args.check)
        else:
            write_includes(args.out)
    except (OSError, StartError) as error:
        print(f"converter_start: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
