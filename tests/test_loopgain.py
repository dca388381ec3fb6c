"""Loop gain by double injection, against loops with known answers."""

import cmath
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from nooktrim import loopgain

FREQUENCIES = [10 ** (exponent / 50) for exponent in range(-50, 451)]


def two_pole(frequency, dc_gain=1000.0, first_hz=10.0, second_hz=1e6):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def injections(forward_gain, return_impedance, forward_impedance):
    """Node voltages and returned current of the two injection runs on a loop with loading on both sides."""
    ratio = return_impedance / forward_impedance
    v_forward = 1 / (1 + forward_gain + ratio)
    v_return = -(forward_gain + ratio) * v_forward
    v_node = 1 / (1 / forward_impedance + (1 + forward_gain) / return_impedance)
    i_return = v_node * (1 + forward_gain) / return_impedance
    return v_return, v_forward, i_return


def test_double_injection_recovers_a_loaded_loop():
    for frequency in (1.0, 1e3, 1e5, 3e6):
        gain = two_pole(frequency)
        return_impedance = 2e3 + 1e-6j * frequency
        forward_impedance = 5e3 / (1 + 1e-6j * frequency)
        v_return, v_forward, i_return = injections(gain, return_impedance, forward_impedance)
        found = loopgain.injected_loop_gain([v_return], [v_forward], [i_return])[0]
        exact = gain * forward_impedance / (forward_impedance + return_impedance)
        assert abs(found - exact) <= 1e-9 * abs(exact)


def test_voltage_injection_alone_is_wrong_under_loading():
    gain = two_pole(1.0)
    v_return, v_forward, i_return = injections(gain, 5e3, 5e3)
    found = loopgain.injected_loop_gain([v_return], [v_forward], [i_return])[0]
    assert found == pytest.approx(gain / 2, rel=1e-9)
    assert abs(-v_return / v_forward - (gain + 1)) <= 1e-9 * abs(gain)


def test_ideal_source_makes_voltage_and_loop_gain_equal():
    assert loopgain.middlebrook(400.0, 1e12) == pytest.approx(400.0, rel=1e-9)
    assert loopgain.middlebrook(1e12, 250.0) == pytest.approx(250.0, rel=1e-9)


def exact_margin(dc_gain=1000.0, first_hz=10.0, second_hz=1e6):
    low, high = first_hz, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, dc_gain, first_hz, second_hz)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz)), unity


@pytest.mark.parametrize("second_hz", [1e6, 2e4])
def test_phase_margin_of_two_poles(second_hz):
    gains = [two_pole(frequency, second_hz=second_hz) for frequency in FREQUENCIES]
    margin, unity = loopgain.phase_margin(FREQUENCIES, gains)
    expected_margin, expected_unity = exact_margin(second_hz=second_hz)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_phase_unwraps_past_minus_180():
    frequencies = [frequency for frequency in FREQUENCIES if frequency <= 3e8]
    gains = [two_pole(frequency) * cmath.exp(-1j * frequency / 3e7) for frequency in frequencies]
    phases = loopgain.unwrapped_phases(gains)
    assert phases[-1] < -360
    assert all(abs(later - earlier) < 90 for earlier, later in zip(phases, phases[1:]))


def test_positive_feedback_and_missing_crossings_fail():
    with pytest.raises(loopgain.LoopError, match="not negative"):
        loopgain.phase_margin(FREQUENCIES, [-two_pole(frequency) for frequency in FREQUENCIES])
    with pytest.raises(loopgain.LoopError, match="below 1"):
        loopgain.phase_margin(FREQUENCIES, [two_pole(frequency, dc_gain=0.5) for frequency in FREQUENCIES])
    with pytest.raises(loopgain.LoopError, match="never falls"):
        loopgain.phase_margin(FREQUENCIES[:100], [two_pole(frequency) for frequency in FREQUENCIES[:100]])


def test_closed_loop_gain_inverts_unity_feedback():
    for frequency in (1.0, 1e4, 1e6):
        gain = two_pole(frequency)
        assert loopgain.closed_loop_gain([gain / (1 + gain)])[0] == pytest.approx(gain, rel=1e-9)


def test_least_over_codes_in_both_orders():
    low = {"phase_margin_deg": 62.0, "loop_gain_db": 48.0}
    high = {"phase_margin_deg": 81.0, "loop_gain_db": 41.0}
    for results in ([low, high], [high, low]):
        assert loopgain.least_over_codes(results) == {"phase_margin_deg": 62.0, "loop_gain_db": 41.0}
    with pytest.raises(loopgain.LoopError):
        loopgain.least_over_codes([low, {"phase_margin_deg": 70.0}])
    with pytest.raises(loopgain.LoopError):
        loopgain.least_over_codes([])


def test_table_rows_give_gain_in_db_and_unwrapped_phase():
    gains = [100.0, 10j, -0.1 - 0.001j]
    rows = loopgain.table_rows(31, [1.0, 10.0, 100.0], gains)
    assert [row[:3] for row in rows] == [["1", 31, "40.0000"], ["10", 31, "20.0000"], ["100", 31, "-19.9996"]]
    assert [float(row[3]) for row in rows] == pytest.approx([0.0, 90.0, 180.573], abs=1e-3)


def test_read_complex(tmp_path):
    path = tmp_path / "h.txt"
    path.write_text(" 1.0e+00 2.0e-01 -3.0e-01\n 1.0e+01 4.0e-01 5.0e-01\n")
    frequencies, values = loopgain.read_complex(path)
    assert frequencies == [1.0, 10.0]
    assert values == [complex(0.2, -0.3), complex(0.4, 0.5)]


@pytest.mark.parametrize("text", ["", "1.0 2.0\n10.0 3.0\n", "1.0 2.0 x\n10.0 1.0 1.0\n", "10.0 1 1\n1.0 1 1\n",
                                  "1.0 nan 1\n10.0 1 1\n"])
def test_read_complex_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "h.txt"
    path.write_text(text)
    with pytest.raises(loopgain.LoopError):
        loopgain.read_complex(path)


def test_read_complex_rejects_a_missing_file(tmp_path):
    with pytest.raises(loopgain.LoopError):
        loopgain.read_complex(tmp_path / "absent.txt")


def test_window_margins_against_known_values():
    low, high = loopgain.window_margins(0.30, 0.07, 1.25)
    assert low == pytest.approx(0.23, abs=1e-12)
    assert high == pytest.approx(0.95, abs=1e-12)
    low, high = loopgain.window_margins(1.20, 0.07, 1.25)
    assert low == pytest.approx(1.13, abs=1e-12)
    assert high == pytest.approx(0.05, abs=1e-12)


def test_window_margins_go_negative_outside_the_window():
    assert loopgain.window_margins(0.05, 0.07, 1.25)[0] == pytest.approx(-0.02, abs=1e-12)
    assert loopgain.window_margins(1.30, 0.07, 1.25)[1] == pytest.approx(-0.05, abs=1e-12)


@pytest.mark.parametrize("floor, ceiling", [(1.25, 0.07), (0.5, 0.5), (float("nan"), 1.25), (0.07, float("inf"))])
def test_window_margins_reject_a_garbled_window(floor, ceiling):
    with pytest.raises(loopgain.LoopError):
        loopgain.window_margins(0.3, floor, ceiling)


def test_deck_breaks_the_loop_at_the_fb_port():
    netlist = Path(__file__).resolve().parent.parent / "cells" / "vi_converter.spice"
    text = loopgain.deck(SimpleNamespace(header="header.spice", netlist=netlist))
    assert f".include {netlist}\n" in text
    for code in loopgain.CODES:
        assert (f"xdut{code} vdd 0 vref{code} {' '.join([f'trim{code}'] * 5)} iout{code} vdd vres{code} input{code} "
                "vi_converter\n") in text
        assert f"vinject{code} input{code} vres{code} dc 0 ac 0\n" in text
        assert f"v(vres{code})=0.50000" in text
    assert "xinres" not in text and "xinref" not in text


def held_deck(tmp_path):
    """The deck of the operating point and AC runs, held at a node file in the ramp deck's form."""
    netlist = Path(__file__).resolve().parent.parent / "cells" / "vi_converter.spice"
    nodes = tmp_path / loopgain.RAMP_POINT
    nodes.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n.ic v(xdut0.gate) = 0.61828\n")
    return loopgain.deck(SimpleNamespace(header="header.spice", netlist=netlist), ramp=False, held=nodes)


def test_deck_reads_the_window_from_replicas_of_the_output_stage(tmp_path):
    text = held_deck(tmp_path)
    for code in loopgain.CODES:
        assert (f"let floor_{code} = v(xdut{code}.foot) + "
                f"abs(@m.xreplica{code}_drivedown.msky130_fd_pr__nfet_01v8[vdsat])") in text
        assert (f"let ceiling_{code} = v(xdut{code}.upmid) - "
                f"abs(@m.xreplica{code}_driveupcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat])") in text
        assert (f"xreplica{code}_drivedown replica{code}_gate replica{code}_nres replica{code}_foot 0 "
                "sky130_fd_pr__nfet_01v8 w=6 l=8") in text
        assert f"ereplica{code}_upmid replica{code}_upmid 0 xdut{code}.upmid 0 1\n" in text
        assert "@m.xdut" not in text

    # Replicas after every converter, so that the converters keep their mismatch draws
    circuit = text[:text.index(".control")]
    assert circuit.index("xreplica0_") > circuit.index("xmirror31 ")


def test_deck_checks_its_operating_point_against_a_supply_ramp(tmp_path):
    print("the ramp deck and the deck of the operating point held at the ramp's end")
    netlist = Path(__file__).resolve().parent.parent / "cells" / "vi_converter.spice"
    text = loopgain.deck(SimpleNamespace(header="header.spice", netlist=netlist))
    assert "vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})" in text
    control = text[text.index(".control"):]
    assert control.index("\ntran ") < control.index(f"\nwrnodev {loopgain.RAMP_POINT}\n")
    assert "\nop\n" not in control and "\nac " not in control
    for code in loopgain.CODES:
        assert f"let ramp_gate_{code} = v(xdut{code}.gate)[length(time) - 1]" in control
        assert f"let ramp_vres_{code} = v(vres{code})[length(time) - 1]" in control
    held = held_deck(tmp_path)
    held_control = held[held.index(".control"):]
    assert "\ntran " not in held_control and held_control.index("\nop\n") < held_control.index("\nac ")
    assert ".nodeset v(xdut0.gate)=0.61828" in held and ".option noopiter" not in held

    # Same circuit text in both, so that a seed draws the same sample
    def circuit(deck_text):
        lines = deck_text.split(".control")[0].replace("\n+", " ").split("\n")
        return [line for line in lines if not line.startswith((".option", ".nodeset", "*"))]

    assert circuit(text) == circuit(held)
