"""Icarus runner and the decoder's reset test."""

from pathlib import Path

import pytest

from nooktrim import icarus

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic_reset.sv"
DECODER = ROOT / "rtl" / "thermometer_decoder.sv"
UNRESET = ROOT / "tests" / "cases" / "decoder_unreset_bit.sv"


def test_decoder_comes_out_of_reset_known(tmp_path):
    values = icarus.run([DECODER, BENCH], "logic_reset", tmp_path, figures=("unknown_outputs",))
    assert values["unknown_outputs"] == 0


def test_count_sees_a_bit_left_out_of_reset(tmp_path):
    values = icarus.run([UNRESET, BENCH], "logic_reset", tmp_path, figures=("unknown_outputs",))
    assert values["unknown_outputs"] == 1


def test_missing_source_fails(tmp_path):
    with pytest.raises(icarus.SimulationError, match="missing"):
        icarus.run([tmp_path / "absent.sv", BENCH], "logic_reset", tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module thermometer_decoder (input logic clk\nendmodule\n")
    with pytest.raises(icarus.SimulationError, match="iverilog failed"):
        icarus.run([broken, BENCH], "logic_reset", tmp_path)


def test_missing_figure_fails(tmp_path):
    quiet = tmp_path / "quiet.sv"
    quiet.write_text("module quiet;\n  initial $display(\"quiet: running\");\nendmodule\n")
    with pytest.raises(icarus.SimulationError, match="printed no unknown_outputs"):
        icarus.run([quiet], "quiet", tmp_path, figures=("unknown_outputs",))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(icarus.SimulationError, match="iverilog is not on PATH"):
        icarus.run([DECODER, BENCH], "logic_reset", tmp_path)
