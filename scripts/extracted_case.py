"""Extracted-style converter netlist for the tests."""

import argparse
import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nooktrim import converter_start  # noqa: E402

OUTPUT = ROOT / "tests" / "cases" / "vi_converter_extracted.spice"
SEED = 130

# Fixed-width names that Magic gives the kit generator's resistors, which carry the length alone
FIXED_WIDTH = {("sky130_fd_pr__res_high_po", "1.41"): "sky130_fd_pr__res_high_po_1p41",
               ("sky130_fd_pr__res_xhigh_po", "5.73"): "sky130_fd_pr__res_xhigh_po_5p73"}

# Magic's order of a MOSFET's parameters
MOSFET_ORDER = ("ad", "pd", "as", "ps", "w", "l")

# A switch drawn as two fingers, the second with drain and source swapped
SPLIT = "xswitch4"

# Dummies with every terminal on a rail, and wiring capacitance on a few labelled nets
DUMMIES = ["vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75",
           "vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=0.6",
           "vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75",
           "vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=8",
           "vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=4"]
WIRING = [("gate", "vdd", "4.2117e-15"), ("vres", "vss", "2.871e-15"), ("fb", "nres", "3.12e-17"),
          ("f1", "fixed1_b", "1.05e-17"), ("top0", "vss", "8.826e-16"), ("fixed16_a", "vss", "6.04e-17")]


def extracted_line(words):
    """An element of the schematic as Magic writes it, without its name: nodes, model and parameters."""
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    nodes, model = positional[1:-1], positional[-1]
    if (model, parameters.get("w")) in FIXED_WIDTH:
        return f"{' '.join(nodes)} {FIXED_WIDTH[model, parameters['w']]} l={float(parameters['l']):g}"
    if converter_start.MOSFET.fullmatch(model):
        return f"{' '.join(nodes)} {model} " + " ".join(f"{key}={parameters[key]}" for key in MOSFET_ORDER)
    return " ".join(words[1:])


def fingers(words):
    """The split switch as two fingers of half its width, or the element unchanged."""
    if words[0] != SPLIT:
        return [words]
    parameters = {word.split("=", 1)[0]: word for word in words if "=" in word}
    half = {**parameters, "w": f"w={float(parameters['w'][2:]) / 2:g}"}
    drain, gate, source, body = words[1:5]
    return [[words[0], drain, gate, source, body, words[5], *half.values()],
            [words[0], source, gate, drain, body, words[5], *half.values()]]


def netlist(schematic):
    ports, lines = converter_start.subcircuit(schematic)
    elements = [extracted_line(split) for words in lines for split in fingers(words)]
    elements += DUMMIES

    # Shuffle as an extraction orders its devices, then number them
    random.Random(SEED).shuffle(elements)
    body = [f"X{index} {element}" for index, element in enumerate(elements)]
    body += [f"Cw{index} {first} {second} {farads}" for index, (first, second, farads) in enumerate(WIRING)]
    head = [f"* vi_converter in the form of Magic's extraction, typed out by python3 scripts/extracted_case.py "
            f"from cells/vi_converter.spice",
            f".subckt vi_converter {' '.join(ports)}"]
    return "\n".join(head + body + [".ends vi_converter", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/extracted_case.py",
                                     description="Type out the extracted-style converter netlist of the tests.")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    text = netlist(converter_start.CONVERTER.read_text())
    if re.search(r"(?i)\bx(fixed|seg)\w*\b|composite_unit", text):
        print("extracted_case: a schematic instance name is left in the netlist", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"extracted_case: wrote {args.out}, {text.count(chr(10) + 'X')} devices", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
