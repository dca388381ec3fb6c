"""Replicas of converter devices against the schematic."""

import re

import pytest

from nooktrim import converter_start, replica

SCHEMATIC = converter_start.CONVERTER.read_text()


def schematic_line(name):
    return next(line.split() for line in SCHEMATIC.split("\n") if line.startswith(f"x{name} "))


@pytest.mark.parametrize("name", ["pass", "passcasc", "copy", "copycasc", "drivedown", "driveupcasc", "kick", "footer"])
def test_a_replica_takes_the_model_and_sizes_of_its_device(name):
    print(f"replica of x{name}")
    words = schematic_line(name)
    lines = replica.lines("xdut", [name], {"vdd": "vdd", "vss": "0", "vres": "resistor_node", "iout": "iout", "en": "en"})
    device = next(line.split() for line in lines if line.startswith(f"xreplica_{name} "))
    assert device[5:] == words[5:]
    for node, terminal in zip(words[1:5], device[1:5]):
        assert terminal == ("0" if node == "vss" else f"replica_{node}")
        if terminal != "0":
            source = "vdd" if node == "vdd" else {"vres": "resistor_node", "iout": "iout", "en": "en"}.get(node, f"xdut.{node}")
            assert f"ereplica_{node} replica_{node} 0 {source} 0 1" in lines


def test_shared_nodes_are_copied_once_and_tags_keep_two_converters_apart():
    print("replicas of two converters in one deck")
    first = replica.lines("xdut0", ["drivedown", "driveupcasc"], {"vdd": "vdd", "vss": "0"}, tag=0)
    second = replica.lines("xdut31", ["drivedown", "driveupcasc"], {"vdd": "vdd", "vss": "0"}, tag=31)
    assert sum(line.startswith("ereplica0_gate ") for line in first) == 1
    names = {line.split()[0] for line in first + second if not line.startswith("*")}
    assert len(names) == len([line for line in first + second if not line.startswith("*")])
    assert replica.vector("drivedown", "vdsat", tag=31) == "@m.xreplica31_drivedown.msky130_fd_pr__nfet_01v8[vdsat]"


def test_a_port_without_a_net_or_a_missing_device_is_refused():
    print("replica of a device on a port that the deck does not name, and of no device")
    with pytest.raises(replica.ReplicaError, match="port vres"):
        replica.lines("xdut", ["passcasc"], {"vdd": "vdd", "vss": "0"})
    with pytest.raises(replica.ReplicaError, match="0 devices named xnothing"):
        replica.lines("xdut", ["nothing"], {})
    with pytest.raises(replica.ReplicaError, match="no kit MOSFET"):
        replica.device("comp1")


def test_committed_includes_match_the_generator(tmp_path):
    print("benches/replicas against a fresh copy")
    for written in replica.write_includes(tmp_path):
        assert written.read_text() == (replica.FOLDER / written.name).read_text()


@pytest.mark.parametrize("deck", sorted(replica.DECKS))
def test_each_deck_reads_its_replicas_and_no_converter_device(deck):
    print(f"benches/{deck}.sp")
    path, _, names = replica.DECKS[deck]
    text = (replica.ROOT / "benches" / f"{deck}.sp").read_text()
    assert f".include replicas/{deck}.inc\n" in text
    assert not re.search(rf"@m\.{re.escape(path)}\.", text)
    for name in names:
        assert f"@m.xreplica_{name}." in text
