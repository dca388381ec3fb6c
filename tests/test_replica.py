"""Replicas of converter devices against the schematic."""

import re

import pytest

from nooktrim import converter_start, replica

SCHEMATIC = converter_start.CONVERTER.read_text()


def schematic_lines(name):
    """The schematic's device x{name}, or its fingers x{name}1, x{name}2 and so on."""
    return [line.split() for line in SCHEMATIC.split("\n") if re.match(rf"x{name}\d* ", line)]


@pytest.mark.parametrize("name", ["pass", "passcasc", "copy", "copycasc", "drivedown", "driveupcasc", "kick", "footer"])
def test_a_replica_takes_the_model_and_sizes_of_its_device(name):
    print(f"replica of x{name}")
    fingers = schematic_lines(name)
    words = fingers[0]
    lines = replica.lines("xdut", [name], {"vdd": "vdd", "vss": "0", "vres": "resistor_node", "iout": "iout", "en": "en"})
    devices = [line.split() for line in lines if re.match(rf"xreplica_{name}\d* ", line)]
    assert len(devices) == len(fingers) == replica.fingers(name)
    for device in devices:
        assert device[5:] == words[5:]
        for index, (node, terminal) in enumerate(zip(words[1:5], device[1:5])):
            if index == 0 and len(fingers) > 1:
                assert terminal == f"replica_{name}_drain"
                assert f"vreplica_{name} replica_{name}_drain replica_{node} 0" in lines
                continue
            assert terminal == ("0" if node == "vss" else f"replica_{node}")
            if terminal != "0":
                source = "vdd" if node == "vdd" else {"vres": "resistor_node", "iout": "iout", "en": "en"}.get(node, f"xdut.{node}")
                assert f"ereplica_{node} replica_{node} 0 {source} 0 1" in lines


def test_a_device_of_fingers_reads_its_current_from_the_ammeter_and_the_rest_from_its_first_finger():
    print("replica vectors of the pass device, drawn as four fingers, and of the leg, drawn as one device")
    assert replica.fingers("pass") == 4 and replica.fingers("kick") == 1
    assert replica.vector("pass", "id") == "i(vreplica_pass)"
    assert replica.vector("pass", "vdsat") == "@m.xreplica_pass1.msky130_fd_pr__pfet_01v8[vdsat]"
    assert replica.vector("kick", "id") == "@m.xreplica_kick.msky130_fd_pr__nfet_01v8[id]"


def test_fingers_of_another_size_or_a_device_beside_its_fingers_are_refused():
    print("a schematic whose pass fingers differ, and one with xpass beside xpass1")
    unequal = SCHEMATIC.replace("xpass2 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 w=20", "xpass2 pdrain gate vdd vdd sky130_fd_pr__pfet_01v8 w=21")
    assert unequal != SCHEMATIC
    with pytest.raises(replica.ReplicaError, match="fingers of xpass differ"):
        replica.device("pass", unequal)
    doubled = SCHEMATIC.replace("xpass1 ", "xpass ", 1)
    with pytest.raises(replica.ReplicaError, match="where one device or a set of fingers"):
        replica.device("pass", doubled)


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
        assert any(read in text for read in (f"@m.xreplica_{name}.", f"@m.xreplica_{name}1.", f"i(vreplica_{name})"))
