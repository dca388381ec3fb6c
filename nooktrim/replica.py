"""Replicas of converter devices."""

import argparse
import re
import sys
from pathlib import Path

from . import converter_start

ROOT = converter_start.ROOT
SCHEMATIC = converter_start.CONVERTER
GROUND = "0"

# Plain decks with replicas: the converter's instance path, the deck's net on each port that a replica reaches
# and the devices replicated
DECKS = {
    "vi_converter_op": ("xdut", {"vdd": "vdd_converter", "vss": GROUND, "vres": "resistor_node", "iout": "iout"},
                        ("pass", "passcasc", "copy", "copycasc", "drivedown", "driveupcasc")),
    "startup": ("xdut", {"vss": GROUND}, ("kick",)),
    "power_down": ("xdut.xconverter", {"en": "en", "vss": GROUND}, ("footer",)),
}
FOLDER = ROOT / "benches" / "replicas"


class ReplicaError(ValueError):
    """The schematic has no such device, or a port that a replica reaches has no net in the deck."""


def device(name, text=None):
    """(converter ports, [drain, gate, source, body], model, [size words], fingers) of the schematic's device
    x{name}, or of the equal fingers x{name}1, x{name}2 and so on that the layout draws in its place."""
    text = SCHEMATIC.read_text() if text is None else text
    ports, lines = converter_start.subcircuit(text)
    found = [words for words in lines if re.fullmatch(rf"x{name}\d*", words[0])]
    if not found or (len(found) > 1 and any(words[0] == f"x{name}" for words in found)):
        raise ReplicaError(f"{converter_start.SUBCIRCUIT} has {len(found)} devices named x{name} or x{name} and a "
                           "finger number, where one device or a set of fingers was expected")
    shapes = {tuple(words[1:]) for words in found}
    if len(shapes) != 1:
        raise ReplicaError(f"the fingers of x{name} differ in their nodes, model or sizes")
    _, nodes, model, _ = converter_start.element(found[0])
    if len(nodes) != 4 or not converter_start.MOSFET.fullmatch(model):
        raise ReplicaError(f"x{name} of {converter_start.SUBCIRCUIT} is no kit MOSFET")
    return ports, nodes, model, [word for word in found[0] if "=" in word], len(found)


def fingers(name, text=None):
    """How many equal fingers make up the device x{name}."""
    return device(name, text)[4]


def vector(name, quantity, tag="", text=None):
    """The vector of a replica's operating-point quantity, such as id or vdsat. A device of several fingers is
    replicated finger for finger, so that the replica spreads as the device does; its current is then the
    ammeter's in the fingers' common drain, and any other quantity is the first finger's."""
    model, count = device(name, text)[2::2]
    if count == 1:
        return f"@m.xreplica{tag}_{name}.m{model}[{quantity}]"
    if quantity == "id":
        return f"i(vreplica{tag}_{name})"
    return f"@m.xreplica{tag}_{name}1.m{model}[{quantity}]"


def lines(path, names, outer, tag="", text=None):
    """Deck lines that copy every node of the named devices of the converter at path, each by a voltage-controlled
    source, and hold a replica of each device on the copies. A port takes the net that outer names for it in
    the deck, and a port on the ground net joins the replica directly.

    Extraction renumbers the converter's devices, so a bench reads a replica where it read a device: the
    schematic's model and sizes at the device's bias, taking nothing from the converter. On a mismatch sample
    the replica differs from its device by its own draw. Put the lines last in a deck, after every converter:
    a replica ahead of the converter shifted every draw of the converter. Even last, the start-up leg's
    replica moved the converter's current by up to 0.13% on ten tt samples with the resistor node unchanged,
    so a sample with replicas is near the die without them, not the same die."""
    copies, replicas = {}, []
    for name in names:
        ports, nodes, model, sizes, count = device(name, text)
        terminals = []
        for node in nodes:
            if node in ports and node not in outer:
                raise ReplicaError(f"port {node} of {converter_start.SUBCIRCUIT}, which x{name} reaches, has no net "
                                   "in the deck")
            net = outer[node] if node in ports else f"{path}.{node}"
            if net == GROUND:
                terminals.append(GROUND)
                continue
            copies.setdefault(node, f"ereplica{tag}_{node} replica{tag}_{node} 0 {net} 0 1")
            terminals.append(f"replica{tag}_{node}")
        if count == 1:
            replicas.append(f"xreplica{tag}_{name} {' '.join(terminals)} {model} {' '.join(sizes)}")
            continue

        # Join the fingers' drains through an ammeter, which reads the whole device's current
        drain = f"replica{tag}_{name}_drain"
        replicas.append(f"vreplica{tag}_{name} {drain} {terminals[0]} 0")
        replicas += [f"xreplica{tag}_{name}{finger} {' '.join([drain, *terminals[1:]])} {model} {' '.join(sizes)}"
                     for finger in range(1, count + 1)]
    return [f"* replicas of {', '.join(f'x{name}' for name in names)} at {path}, on copies of its nodes",
            *copies.values(), *replicas]


def write_includes(folder=FOLDER):
    """Type out the replicas of the plain decks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for deck, (path, outer, names) in DECKS.items():
        target = folder / f"{deck}.inc"
        target.write_text(f"* Replicas of benches/{deck}.sp, typed out by python3 -m nooktrim.replica from "
                          f"{SCHEMATIC.relative_to(ROOT)}\n" + "\n".join(lines(path, names, outer)) + "\n")
        print(f"replica: wrote {target}", flush=True)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.replica",
                                     description="Type out the replicas of the plain decks.")
    parser.add_argument("--out", default=str(FOLDER))
    args = parser.parse_args(argv)
    try:
        write_includes(args.out)
    except (OSError, ReplicaError, converter_start.StartError) as error:
        print(f"replica: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
