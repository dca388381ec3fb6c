"""Low-level reference loop bench, against loops with known answers."""

import cmath
import math
from pathlib import Path

import pytest

from nooktrim import loopgain, ngspice, reference_loop

FREQUENCIES = [10 ** (exponent / 50) for exponent in range(-50, 451)]
NAMES = ("voltage_return", "voltage_forward", "current_return", "closed_tap", "closed_vref")


def two_pole(frequency, dc_gain=2000.0, first_hz=40.0, second_hz=300e3):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def exact_loop(dc_gain=2000.0, first_hz=40.0, second_hz=300e3):
    """(phase margin in degrees, unity-gain frequency in Hz) of the two-pole loop, by bisection."""
    low, high = first_hz, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, dc_gain, first_hz, second_hz)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz)), unity


def write_runs(folder, loop, reference_gain=1.0, return_impedance=20e3, forward_impedance=1e9):
    """The five AC files of a loop broken between a source of return_impedance and a load of forward_impedance."""
    columns = {name: [] for name in NAMES}
    for frequency in FREQUENCIES:
        gain = loop(frequency)
        ratio = return_impedance / forward_impedance
        v_forward = 1 / (1 + gain + ratio)
        v_node = 1 / (1 / forward_impedance + (1 + gain) / return_impedance)
        values = {"voltage_return": -(gain + ratio) * v_forward, "voltage_forward": v_forward,
                  "current_return": v_node * (1 + gain) / return_impedance,
                  "closed_tap": reference_gain * 0.9 * gain / (1 + gain), "closed_vref": 0.9}
        for name, value in values.items():
            columns[name].append(f" {frequency:.12e} {value.real:.12e} {value.imag:.12e}")
    for name, lines in columns.items():
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def test_two_pole_loop_gives_its_margin_gain_and_crossing(tmp_path):
    write_runs(tmp_path, two_pole)
    injected, closed = reference_loop.responses(tmp_path)
    margin, unity = exact_loop()
    assert injected["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert injected["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert injected["loop_gain_db"] == pytest.approx(20 * math.log10(2000), abs=0.05)
    assert closed["phase_margin_closed_deg"] == pytest.approx(margin, abs=0.2)
    assert closed["ugf_closed_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert closed["loop_gain_closed_db"] == pytest.approx(20 * math.log10(2000), abs=0.05)


def test_doubled_gain_and_a_lower_second_pole_are_seen(tmp_path):
    write_runs(tmp_path, lambda frequency: two_pole(frequency, dc_gain=4000.0))
    doubled, _ = reference_loop.responses(tmp_path)
    assert doubled["loop_gain_db"] == pytest.approx(20 * math.log10(4000), abs=0.05)
    write_runs(tmp_path, lambda frequency: two_pole(frequency, second_hz=60e3))
    slow, _ = reference_loop.responses(tmp_path)
    assert slow["phase_margin_deg"] == pytest.approx(exact_loop(second_hz=60e3)[0], abs=0.2)
    assert slow["phase_margin_deg"] < 60 < exact_loop()[0]


def test_loading_does_not_move_the_injected_margin(tmp_path):
    write_runs(tmp_path, two_pole, return_impedance=50e3, forward_impedance=50e3)
    injected, _ = reference_loop.responses(tmp_path)
    exact = [two_pole(frequency) / 2 for frequency in FREQUENCIES]
    margin, unity = loopgain.phase_margin(FREQUENCIES, exact)
    assert injected["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert injected["ugf_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)


def test_reference_gain_above_one_keeps_the_closed_loop_margin(tmp_path):
    write_runs(tmp_path, two_pole, reference_gain=1.01)
    injected, closed = reference_loop.responses(tmp_path)
    margin, unity = exact_loop()
    assert closed["reference_gain"] == pytest.approx(1.0095, rel=1e-3)
    assert closed["phase_margin_closed_deg"] == pytest.approx(margin, abs=1.0)
    assert closed["ugf_closed_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert closed["loop_gain_closed_db"] < injected["loop_gain_db"] - 20
    assert injected["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize("phase_deg, margin_deg", [(-100, 80), (-179, 1), (-190, -10), (100, -80)])
def test_first_crossing_wraps_the_phase_into_a_margin(phase_deg, margin_deg):
    crossing = cmath.exp(1j * math.radians(phase_deg))
    gains = [4 * crossing, 2 * crossing, 0.5 * crossing, 0.25 * crossing, 2 * crossing]
    margin, unity = reference_loop.first_crossing([1.0, 10.0, 100.0, 1e3, 1e4], gains)
    assert margin == pytest.approx(margin_deg, abs=1e-9)
    assert unity == pytest.approx(10 ** 1.5, rel=1e-9)


def test_closed_loop_that_never_falls_through_one_fails():
    with pytest.raises(loopgain.LoopError, match="never falls"):
        reference_loop.first_crossing([1.0, 10.0], [5.0, 2.0])


def test_unstable_loop_fails(tmp_path):
    write_runs(tmp_path, lambda frequency: -two_pole(frequency))
    with pytest.raises(loopgain.LoopError, match="not negative"):
        reference_loop.responses(tmp_path)


@pytest.mark.parametrize("name", NAMES)
def test_missing_file_fails(tmp_path, name):
    write_runs(tmp_path, two_pole)
    (tmp_path / f"{name}.txt").unlink()
    with pytest.raises(loopgain.LoopError):
        reference_loop.responses(tmp_path)


@pytest.mark.parametrize("text", ["", "1.0 2.0\n", "1.0 nan 0\n10.0 1 0\n", "1.0 1 x\n10.0 1 0\n"])
def test_garbled_file_fails(tmp_path, text):
    write_runs(tmp_path, two_pole)
    (tmp_path / "current_return.txt").write_text(text)
    with pytest.raises(loopgain.LoopError):
        reference_loop.responses(tmp_path)


def test_files_on_other_frequencies_fail(tmp_path):
    write_runs(tmp_path, two_pole)
    path = tmp_path / "closed_vref.txt"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[1:]))
    with pytest.raises(loopgain.LoopError, match="different frequency"):
        reference_loop.responses(tmp_path)


def test_silent_reference_fails():
    with pytest.raises(loopgain.LoopError, match="no signal"):
        reference_loop.ratio([1.0, 0.5], [1.0, 0.0])


NETLIST = """.subckt low_level_reference vdd vss vref vbp vbc vlow
xdivider_top target tap vss sky130_fd_pr__res_high_po w=0.35 l=220
xreplica replica_drain vlow target target sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xintap load_diode tap tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xinref error vref tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4
.ends
"""


def test_probed_netlist_moves_only_the_pair_input():
    text = reference_loop.probed_netlist(NETLIST)
    assert text.startswith(NETLIST)
    copy = text[len(NETLIST):]
    assert f".subckt {reference_loop.PROBED} vdd vss vref vbp vbc vlow tap amp_input" in copy
    assert "xintap load_diode amp_input tail tail" in copy
    assert "xdivider_top target tap vss" in copy
    assert "xinref error vref tail tail" in copy


def test_probed_netlist_puts_an_ammeter_in_the_replica_drain():
    copy = reference_loop.probed_netlist(NETLIST)[len(NETLIST):]
    assert "xreplica replica_sense vlow target target" in copy
    assert "vreplica replica_sense replica_drain 0" in copy
    with pytest.raises(ngspice.SimulationError):
        reference_loop.probed_netlist(NETLIST.replace("xreplica replica_drain", "xreplica other_drain"))


def test_probed_netlist_fails_without_one_pair_input():
    with pytest.raises(ngspice.SimulationError):
        reference_loop.probed_netlist(NETLIST.replace("low_level_reference", "other"))
    with pytest.raises(ngspice.SimulationError):
        reference_loop.probed_netlist(NETLIST.replace("xintap load_diode tap", "xintap load_diode vref"))
    with pytest.raises(ngspice.SimulationError):
        reference_loop.probed_netlist(NETLIST.replace("xinref error vref", "xintap error tap"))


def test_deck_names_every_driver_and_the_probed_copy():
    environment = ngspice.Environment({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                                       "SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    text = reference_loop.deck(environment, Path("cells_probed.spice"))
    assert text.count(" switch_driver\n") == reference_loop.SEGMENTS
    assert text.count(" swn0 vdd switch_driver\n") == 1, "every driver takes en tied high"
    assert f"vlow tap amp_input {reference_loop.PROBED}" in text
    assert "{vdd}" in text and "{{" not in text
