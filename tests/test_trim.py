"""Trim script: the design's law, range and rejections."""

import math
import subprocess
import sys

import pytest

from nooktrim import design, trim

TYPICAL_UA = 255.0


def test_typical_part_stays_at_measurement_code():
    assert trim.trim_code(TYPICAL_UA) == design.TRIM_MEASURE_CODE


def test_round_trip_on_the_trim_law():
    for code in range(design.TRIM_CODES):
        untrimmed = design.FULL_SCALE_UA * design.resistor_units(code) / design.resistor_units(design.TRIM_MEASURE_CODE)
        assert trim.real_code(untrimmed) == pytest.approx(code, abs=1e-9)
        assert trim.trim_code(untrimmed) == code
        assert trim.predicted_ua(untrimmed, code) == pytest.approx(design.FULL_SCALE_UA)


def test_low_and_high_parts_move_the_right_way():
    assert trim.trim_code(240.0) > design.TRIM_MEASURE_CODE
    assert trim.trim_code(270.0) < design.TRIM_MEASURE_CODE


def test_resistance_falls_one_quarter_unit_a_code():
    assert design.resistor_units(0) == pytest.approx(23.75)
    assert design.resistor_units(31) == pytest.approx(16.0)
    assert design.resistor_units(17) == pytest.approx(19.5)
    steps = [design.resistor_units(code) - design.resistor_units(code + 1) for code in range(31)]
    assert steps == pytest.approx([0.25] * 31)


@pytest.mark.parametrize("factor", [2.0, 0.75, 1.3])
def test_out_of_range_measurement_is_rejected(factor):
    with pytest.raises(trim.TrimError, match="out of range"):
        trim.trim_code(TYPICAL_UA * factor)


def test_doubled_reading_of_a_legal_part_is_flagged():
    legal = 262.0
    assert 0 <= trim.trim_code(legal) < design.TRIM_CODES
    with pytest.raises(trim.TrimError):
        trim.trim_code(2 * legal)


@pytest.mark.parametrize("reading", [None, "", "abc", math.nan, math.inf, -255.0, 0.0])
def test_missing_or_garbled_measurement_is_rejected(reading):
    with pytest.raises(trim.TrimError):
        trim.trim_code(reading)


def test_edges_of_the_range_are_kept_and_never_clamped():
    lowest = design.FULL_SCALE_UA * design.resistor_units(31) / design.resistor_units(17)
    assert trim.trim_code(lowest * 1.0001) == 31
    beyond = design.FULL_SCALE_UA * (design.resistor_units(31) - 0.25 * 0.6) / design.resistor_units(17)
    with pytest.raises(trim.TrimError):
        trim.trim_code(beyond)


def test_command_line_prints_code_and_rejects_missing_reading():
    done = subprocess.run([sys.executable, "-m", "nooktrim.trim", "255"], capture_output=True, text=True)
    assert done.returncode == 0 and "trim_code = 17" in done.stdout
    missing = subprocess.run([sys.executable, "-m", "nooktrim.trim"], capture_output=True, text=True)
    assert missing.returncode == 2 and "rejected" in missing.stderr
    doubled = subprocess.run([sys.executable, "-m", "nooktrim.trim", "510"], capture_output=True, text=True)
    assert doubled.returncode == 2
