"""Segment net capacitance from an extracted netlist with known values."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import segment_caps  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "segment_caps.spice"
OUTPUTS = CASE.with_name("output_load.spice")


def test_every_capacitor_on_a_net_counts():
    values = segment_caps.segment_capacitance(CASE.read_text())
    assert values[0] == pytest.approx(10 + 2.5 + 1 + 1.5)
    assert values[1] == pytest.approx(20 + 2.5 + 1)
    assert values[3] == pytest.approx(40 + 2.5 + 0.5)
    assert values[18] == pytest.approx(190 + 2.5 + 3)


def test_units_are_read():
    assert segment_caps.femtofarads("1.5e-15") == pytest.approx(1.5)
    assert segment_caps.femtofarads("0.2p") == pytest.approx(200)
    assert segment_caps.femtofarads("30f") == pytest.approx(30)


def test_a_missing_segment_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if "xarray_seg7 " not in line)
    with pytest.raises(segment_caps.CapacitanceError, match="xarray_seg7"):
        segment_caps.segment_capacitance(text)


def test_a_garbled_value_fails():
    with pytest.raises(segment_caps.CapacitanceError):
        segment_caps.segment_capacitance("Cw0 xarray_seg0 vdd twelve\n")


def test_bias_coupling_counts_only_segment_nets():
    coupling = segment_caps.bias_coupling(CASE.read_text())
    assert coupling["vbp"] == pytest.approx(1.5 + 0.5)
    assert coupling["vbc"] == pytest.approx(3)


def test_a_missing_bias_net_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if "vbc" not in line)
    with pytest.raises(segment_caps.CapacitanceError, match="vbc"):
        segment_caps.bias_coupling(text)


def test_output_load_counts_wiring_and_switch_diffusion():
    loads = segment_caps.output_load(OUTPUTS.read_text())
    assert loads["outp"]["wiring_ff"] == pytest.approx(20.5)
    assert loads["outn"]["wiring_ff"] == pytest.approx(15.5)
    assert loads["outp"]["terminals"] == 2
    assert loads["outp"]["area_um2"] == pytest.approx(0.4872)
    assert loads["outp"]["perimeter_um"] == pytest.approx(3.94)
    assert loads["outn"]["area_um2"] == pytest.approx(0.1218)


def test_an_output_without_a_switch_fails():
    text = "\n".join(line for line in OUTPUTS.read_text().splitlines() if not line.startswith("X2"))
    with pytest.raises(segment_caps.CapacitanceError, match="outn"):
        segment_caps.output_load(text)
