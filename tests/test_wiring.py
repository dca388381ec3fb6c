"""Inner-net names that the benches join or probe resolve to nets of the cells."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
INNER = re.compile(r"(?i)^x\w*(\.\w+)+$")


def statements(path):
    """Lines of a netlist with continuations joined, comments dropped, lower case."""
    joined = []
    for line in Path(path).read_text().lower().split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits():
    """{name: (ports, {instance: subcircuit}, nets)} from every file under cells/."""
    found = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        current = None
        for line in statements(path):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                found[current] = (words[2:], {}, set(words[2:]))
            elif words[0].startswith(".ends"):
                current = None
            elif current and not words[0].startswith("."):
                add_element(found[current], words)
    return found


def add_element(cell, words):
    nodes = [word for word in words[1:] if "=" not in word]
    if words[0].startswith("x"):
        cell[1][words[0]] = nodes[-1]
        nodes = nodes[:-1]
    cell[2].update(nodes)


def deck_level(path):
    """Top-level instances and element lines of a deck and the bench files it includes."""
    top = ([], {}, set())
    lines = []
    for line in statements(path):
        words = line.split()
        if words[0] == ".include" and not words[1].startswith("stimulus") and "cells/" not in words[1]:
            more_top, more_lines = deck_level(Path(path).parent / words[1])
            top[1].update(more_top[1])
            lines += more_lines
        elif not words[0].startswith("."):
            add_element(top, words)
            lines.append(words)
    return top, lines


def resolve(name, top, cells):
    *path, net = name.split(".")
    scope = top
    for instance in path:
        assert instance in scope[1], f"{name}: no instance {instance}"
        scope = cells[scope[1][instance]]
    assert net in scope[2], f"{name}: no net {net} in that subcircuit"


@pytest.mark.parametrize("deck", ["core.inc", "macro.inc", "dac_core_op.sp"])
def test_inner_net_names_resolve(deck):
    cells = subcircuits()
    top, lines = deck_level(BENCHES / deck)
    inner = [word for words in lines for word in words[1:] if INNER.match(word)]
    assert inner
    for name in inner:
        resolve(name, top, cells)


@pytest.mark.parametrize("deck", ["core.inc", "macro.inc"])
def test_every_segment_net_gets_its_wiring(deck):
    cells = subcircuits()
    ports = cells["dac_core_segment_wires"][0]
    assert ports == ["vss"] + [f"seg{k}" for k in range(19)]
    instance = next(words for words in deck_level(BENCHES / deck)[1] if words[0] == "xsegment_wires")
    nodes = instance[1:-1]
    assert len(nodes) == len(ports)
    assert [node.rsplit(".", 1)[-1] for node in nodes[1:]] == ports[1:]


def test_a_misspelled_inner_net_is_caught():
    cells = subcircuits()
    top, _ = deck_level(BENCHES / "core.inc")
    resolve("xcore.xarray.seg18", top, cells)
    with pytest.raises(AssertionError):
        resolve("xcore.xarray.seg19", top, cells)
    with pytest.raises(AssertionError):
        resolve("xcore.xarry.seg0", top, cells)
