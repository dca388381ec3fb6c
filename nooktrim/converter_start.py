"""Converter operating-point start."""

import argparse
import re
from pathlib import Path

from . import design

ROOT = Path(__file__).resolve().parent.parent
CONVERTER = ROOT / "cells" / "vi_converter.spice"
VRES = 0.5
TOP = "vres"
GROUND = ("vss", "0")
UNIT = "composite_unit"

# Sheet and end resistance of each poly kind, as the kit's Magic generator sizes them
SECTION_OHMS = {"sky130_fd_pr__res_high_po": (319.8, 194.82), "sky130_fd_pr__res_xhigh_po": (2000.0, 188.2)}

# A closed trim switch is a conductance far above a unit's
CLOSED_SWITCH = 1e6
PER_LINE = 4

# Plain benches that take an operating point, and the instance path of their converter
INCLUDES = {"converter": "xconverter", "macro": "xdut.xconverter"}
INCLUDE_FOLDER = ROOT / "benches" / "start"


class StartError(ValueError):
    """The netlist has no resistor chain that the start can be written for."""


def subcircuit(text, name):
    """(ports, [instance lines as word lists]) of a subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise StartError(f"the netlist holds no {name} subcircuit")
    lines = [line.split() for line in found[2].split("\n") if line.strip() and line.strip()[0] not in "*.$"]
    return found[1].split(), lines


def unit_taps(text):
    """[(inner node, share of the unit's resistance between it and r1)] of the composite unit."""
    ports, lines = subcircuit(text, UNIT)
    if len(ports) < 2:
        raise StartError(f"{UNIT} has no r0 and r1")
    top, bottom = ports[0], ports[1]
    sections = {}
    for words in lines:
        if len(words) < 5 or words[4].lower() not in SECTION_OHMS:
            raise StartError(f"{UNIT} holds {' '.join(words)!r}, which is no kit poly resistor")
        sizes = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise StartError(f"{UNIT}: {words[0]} has no numeric w and l") from None
        sheet, end = SECTION_OHMS[words[4].lower()]
        sections[words[1]] = (words[2], (2 * end + length * sheet) / width)

    # Walk from r0 to r1
    walk, node = [], top
    while node != bottom:
        if node not in sections or len(walk) > len(sections):
            raise StartError(f"{UNIT} is no single series chain from {top} to {bottom}")
        following, ohms = sections[node]
        walk.append((following, ohms))
        node = following
    total = sum(ohms for _, ohms in walk)
    taps, above = [], 0.0
    for following, ohms in walk[:-1]:
        above += ohms
        taps.append((following, 1 - above / total))
    return taps


def chain(text):
    """([(instance, r0 node, r1 node)] of the composite units, {trim bit: (node, node)} of its switches)."""
    _, lines = subcircuit(text, "vi_converter")
    units = [(words[0], words[1], words[2]) for words in lines if words[-1].lower() == UNIT]
    switches = {}
    for words in lines:
        gate = re.fullmatch(r"trim(\d+)", words[2]) if len(words) > 2 else None
        if gate and words[0].lower().startswith("x"):
            switches[int(gate[1])] = (words[1], words[3])
    if not units:
        raise StartError("vi_converter holds no composite unit")
    if sorted(switches) != list(range(design.TRIM_BITS)):
        raise StartError(f"vi_converter has trim switches on bits {sorted(switches)}, not 0 to {design.TRIM_BITS - 1}")
    return units, switches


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
    units, switches = chain(text)
    taps = unit_taps(text)
    branches = [(top, bottom, 1.0) for _, top, bottom in units]
    branches += [(*switches[bit], CLOSED_SWITCH) for bit in switches if (trim_code >> bit) & 1]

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
    for name, top, bottom in units:
        for inner, share in taps:
            voltages[f"{name}.{inner}"] = voltages[bottom] + share * (voltages[top] - voltages[bottom])
    return {node: volts for node, volts in voltages.items() if node not in GROUND}


def nodeset_lines(text, path, trim_code, outer=None, vres=VRES):
    """.nodeset lines for one converter instance, with its ports named as the deck outside names them."""
    outer = outer or {}
    voltages = node_voltages(text, trim_code, vres)
    pairs = [f"v({outer.get(node, f'{path}.{node}')})={volts:.5f}" for node, volts in sorted(voltages.items())]
    lines = [".nodeset " + " ".join(pairs[:PER_LINE])]
    lines += ["+ " + " ".join(pairs[start:start + PER_LINE]) for start in range(PER_LINE, len(pairs), PER_LINE)]
    return lines


def start(text, instances):
    """The start of a converter deck for [(instance path, trim code)] or [(path, code, {port: outer net})]."""
    lines = ["* Start from gmin stepping with every node of the resistor chain set near its point at the",
             "* intended current, because res_xhigh_po's voltage coefficient overflows in a start far from it.",
             "* Source stepping was tried and is worse: adaptive steps overflowed more often, and fixed steps",
             "* failed into ngspice's transient operating point, which left the output copy unsettled.",
             ".option noopiter"]
    for path, code, *outer in instances:
        lines += nodeset_lines(text, path, code, *outer)
    return "\n".join(lines)


def write_includes(folder=INCLUDE_FOLDER, netlist=CONVERTER):
    """Type out the start of the plain benches, at trim code 17."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    written = []
    for name, path in INCLUDES.items():
        target = folder / f"{name}.inc"
        target.write_text(f"* Converter start for {path} at trim code {design.TRIM_MEASURE_CODE}, "
                          f"typed out by python3 -m nooktrim.converter_start\n"
                          + start(text, [(path, design.TRIM_MEASURE_CODE)]) + "\n")
        print(f"converter_start: wrote {target}", flush=True)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.converter_start",
                                     description="Type out the converter start of the plain benches.")
    parser.add_argument("--out", default=str(INCLUDE_FOLDER))
    args = parser.parse_args(argv)
    write_includes(args.out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
